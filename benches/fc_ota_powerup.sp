* fc_ota powerup: supply current 50 us after a 10 us supply ramp over the operating point's

.param vdd=1.8

* dc for the operating point, pwl for the transient
Vsupply VDD 0 dc {vdd} pwl(0 0 10u {vdd})
Vstart VDD_START 0 dc {vdd} pwl(0 0 10u {vdd})
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback
Vfbp INN OUTP 0
Vfbn INP OUTN 0

* gear, because trapezoidal integration shows start-up current at -40 C that neither solution has
* trtol=1 with steps of up to 1 us: at the default trtol the slow start at 1.62 V and -40 C read
* 0.37 where 20 ns steps read 0.98
* a 2 ms transient as the last resort for the operating point lets the sense chains settle
.option method=gear trtol=1 itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
alterparam start_temp = $temp
reset
tran 1u 60u
let idd = -(i(Vsupply) + i(Vstart))
let out_cm = (v(OUTP) + v(OUTN)) / 2
meas tran idd_ramp find idd at=60u
meas tran out_cm_read find out_cm at=60u
* the ratio's reference at the tighter tolerance of the operating-point benches
option reltol=1e-5
op
let idd_op = -(i(Vsupply) + i(Vstart))

* Each failure prints an Error line, which voids the run.
if idd_op < 0.5e-6
  echo Error: supply current under 0.5 uA at the operating point, so the bias is off
else
  let idd_ratio = tran1.idd_ramp / idd_op
  let idd_op_ua = 1e6 * idd_op
  let out_cm_v = tran1.out_cm_read
  print idd_ratio idd_op_ua out_cm_v
end
.endc

.end
