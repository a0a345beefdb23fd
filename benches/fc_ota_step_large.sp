* fc_ota step_large: 1 V differential step in unity gain, slew rate of the slower edge

.param vdd=1.8

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback; the output follows Vlevel, -0.5 V to +0.5 V and back
Vlevel level 0 pwl(0 -0.5 0.5u -0.5 0.501u 0.5 2.5u 0.5 2.501u -0.5)
Efbp INP OUTN level 0 0.5
Efbn OUTP INN level 0 0.5

* a 2 ms transient as the last resort for the operating point lets the sense chains settle
.option itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2 - 0.25} v(OUTN)={vdd/2 + 0.25}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
alterparam start_temp = $temp
reset
tran 10n 4.5u 0 25n
let vd = v(OUTP) - v(OUTN)
meas tran high max vd from=0.5u to=2.5u
meas tran low min vd from=2.5u to=4.5u

* 30 % and 70 % of each edge
* Each failure prints an Error line, which voids the run.
if high < 0.2 or low > -0.2
  echo Error: the output does not reach 70 % of the step, so it is railed or the bias is off
else
  meas tran rise30 when vd=-0.2 rise=1 from=0.5u
  meas tran rise70 when vd=0.2 rise=1 from=0.5u
  meas tran fall30 when vd=0.2 fall=1 from=2.5u
  meas tran fall70 when vd=-0.2 fall=1 from=2.5u
  let rising = 0.4 / (rise70 - rise30) / 1e6
  let falling = 0.4 / (fall70 - fall30) / 1e6
  if rising < falling
    let sr_vus = rising
  else
    let sr_vus = falling
  end
  print sr_vus rising falling
end
.endc

.end
