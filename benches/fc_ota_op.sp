* fc_ota op: supply and start-up currents, input offset, output common mode at three differential levels

.param vdd=1.8

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback; Vlevel sets the differential output
.param level=0
Vlevel level 0 {level}
Efbp INP OUTN level 0 0.5
Efbn OUTP INN level 0 0.5

* Each level is solved afresh from a start near its outputs and the inner nets' values, with
* dynamic gmin stepping after 100 Newton iterations. reltol is tightened because at the default a
* close start can stop Newton with the common mode still 0.5 mV from its solution. ngspice's last
* resort, a 2 ms transient, lets the sense chains settle.
.option reltol=1e-5 itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={(vdd + level)/2} v(OUTN)={(vdd - level)/2} v(INP)={vdd/2} v(INN)={vdd/2}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
alterparam start_temp = $temp
reset
op
* MOS operating points at level 0 into mos_op.txt for the op table. altshow writes each
* instance under its full name (the column form cuts names at 21 characters), and a netlist
* without MOS devices only gets a note in the log.
set altshow
show m : id vds vgs vth gm gds w l > mos_op.txt
unset altshow
let idd_ua = -1e6 * (i(Vsupply) + i(Vstart))
let startup_na = -1e9 * i(Vstart)
let error = abs((v(OUTP) + v(OUTN)) / 2 - v(VCM))
let diff = v(OUTP) - v(OUTN)
alterparam level=1
reset
op
let error = abs((v(OUTP) + v(OUTN)) / 2 - v(VCM))
let diff = v(OUTP) - v(OUTN) - 1
alterparam level=-1
reset
op
let error = abs((v(OUTP) + v(OUTN)) / 2 - v(VCM))
let diff = v(OUTP) - v(OUTN) + 1

let idd_ua = op1.idd_ua
let startup_na = op1.startup_na
let errors = vector(3)
let errors[0] = op1.error
let errors[1] = op2.error
let errors[2] = op3.error
let diffs = vector(3)
let diffs[0] = op1.diff
let diffs[1] = op2.diff
let diffs[2] = op3.diff
* A dead bias prints an Error line, which voids the run. Outputs that miss a level leave the
* common-mode figure unprinted, so that row fails while the currents are still judged.
if idd_ua < 0.5
  echo Error: supply current under 0.5 uA, so the bias is off
else
  * in unity gain the differential output at level 0 is the input offset
  let vos_mv = 1000 * op1.diff
  print idd_ua startup_na vos_mv
  if vecmax(abs(diffs)) > 0.1
    echo Note: the outputs do not follow the differential level, so vocm_error_mv is not printed
  else
    let vocm_error_mv = 1000 * vecmax(errors)
    print vocm_error_mv
  end
end
.endc

.end
