* fc_ota cmrr: DC common-mode rejection, one source in series with both inputs in unity-gain differential feedback

.param vdd=1.8

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback at level 0
.param level=0
Vlevel level 0 {level}
Efbp INP sidep level 0 0.5
Efbn OUTP siden level 0 0.5

* common-mode injection, the same on both inputs
Vinject inject 0 dc 0 ac 1
Ecmp sidep OUTN inject 0 1
Ecmn INN siden inject 0 1

* a 2 ms transient as the last resort for the operating point lets the sense chains settle, and
* reltol is tightened because a close start can stop Newton early at the default
.option reltol=1e-5 itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(INP)={vdd/2} v(INN)={vdd/2}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
alterparam start_temp = $temp
reset
op
let idd_ua = -1e6 * (i(Vsupply) + i(Vstart))
let diff = abs(v(OUTP) - v(OUTN))
let error = abs((v(OUTP) + v(OUTN)) / 2 - v(VCM))
ac lin 1 1 1
let conversion = abs(v(OUTP) - v(OUTN)) / abs(v(inject))

* Each failure prints an Error line, which voids the run.
* A balanced circuit converts almost nothing, so the figure is capped at 160 dB.
if op1.idd_ua < 0.5
  echo Error: supply current under 0.5 uA, so the bias is off
else
  if op1.diff > 0.1 | op1.error > 0.1
    echo Error: the outputs do not hold the operating point, so the rejection is not measured
  else
    if conversion < 1e-8
      let cmrr_db = 160
      print cmrr_db
    else
      if conversion >= 1e-8
        let cmrr_db = -db(conversion)
        print cmrr_db
      else
        echo Error: the common-mode conversion is not a number
      end
    end
  end
end
.endc

.end
