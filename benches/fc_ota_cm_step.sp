* fc_ota cm_step: output common mode after a step of VCM, and the sense node's transfer from it

.param vdd=1.8
* VCM held at vdd/2 over the divider, stepped by cm_step at 1 us; the run lasts run_us
.param cm_step=10m run_us=400
.csparam cm_step={cm_step}
.csparam run_us={run_us}

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0
Vvcm VCM 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 1u {vdd/2} 1.01u {vdd/2 + cm_step})

* unity-gain differential feedback, as the op bench at level 0
Vfbp INN OUTP 0
Vfbn INP OUTN 0

* a 2 ms transient as the last resort for the operating point lets the sense chains settle;
* trtol=1, because at the default a stand-in loop with no overshoot showed 1 %
.option method=gear trtol=1 itl1=500 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2}

.control
set num_threads=1
optran 1 1 20 1u 2m 0

* sense node over the outputs' common mode; a doublet shows as a dip of the phase
* Above the loop's crossover the outputs barely move and other paths set the ratio, so the
* dip is sought up to 300 kHz.
ac dec 40 1 300k
let h = v(xdut.SENSE) / ((v(OUTP) + v(OUTN)) / 2)
let hphase = 180 / pi * cph(h)
let hmag = abs(h)
let k = 0
let low = 0
while k < length(hphase)
  if hphase[k] < hphase[low]
    let low = k
  end
  let k = k + 1
end
let phase_min_deg = hphase[low]
let f_min_hz = real(frequency[low])
let sense_min = hmag[low]
print phase_min_deg f_min_hz sense_min

let run_s = run_us * 1u
let step_max = run_s / 1000
tran 5n $&run_s 0 $&step_max
let cm = (v(OUTP) + v(OUTN)) / 2
meas tran cm_start find cm at=1u
let cm_end = cm[length(cm) - 1]
let change = cm_end - cm_start
* Each failure prints an Error line, which voids the run.
if abs(change) < 0.1 * abs(cm_step)
  echo Error: the common mode moved under a tenth of the step, so the loop does not follow VCM
else
  let rel = (cm - cm_start) / change
  let band = abs(rel - 1)
  meas tran peak_ratio max rel from=1u
  meas tran settle_1_s when band=0.01 cross=last
  meas tran settle_01_s when band=0.001 cross=last
  let settle_1_us = (settle_1_s - 1u) / 1u
  let settle_01_us = (settle_01_s - 1u) / 1u
  let change_mv = 1000 * change
  if settle_01_us > 2 / 3 * (run_us - 1)
    echo Error: the common mode is not inside 0.1 % of its last value for the run's last third
  else
    print change_mv peak_ratio settle_1_us settle_01_us
    wrdata cm_step.txt rel
  end
end
.endc

.end
