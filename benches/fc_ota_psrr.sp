* fc_ota psrr: DC supply rejection to the differential output in unity-gain differential feedback

.param vdd=1.8

* both supplies carry the injection, since both feed the block
Vsupply VDD 0 dc {vdd} ac 1
Vstart VDD_START 0 dc {vdd} ac 1
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback at level 0
.param level=0
Vlevel level 0 {level}
Efbp INP OUTN level 0 0.5
Efbn OUTP INN level 0 0.5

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
let conversion = abs(v(OUTP) - v(OUTN)) / abs(v(VDD))

* Each failure prints an Error line, which voids the run.
* A balanced circuit converts almost nothing, so the figure is capped at 160 dB.
if op1.idd_ua < 0.5
  echo Error: supply current under 0.5 uA, so the bias is off
else
  if op1.diff > 0.1 | op1.error > 0.1
    echo Error: the outputs do not hold the operating point, so the rejection is not measured
  else
    if conversion < 1e-8
      let psrr_db = 160
      print psrr_db
    else
      if conversion >= 1e-8
        let psrr_db = -db(conversion)
        print psrr_db
      else
        echo Error: the supply conversion is not a number
      end
    end
  end
end
.endc

.end
