* fc_ota loop_cm: common-mode loop gain, Tian probe between CMFB_OUT and CMFB_IN

.param vdd=1.8

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p

* unity-gain differential feedback
Vfbp INN OUTP 0
Vfbn INP OUTN 0

* the probe breaks the pins' tie
Vprobe CMFB_IN CMFB_OUT dc 0 ac 0
Iprobe 0 CMFB_IN dc 0 ac 0

* a 2 ms transient as the last resort for the operating point lets the sense chains settle, and
* reltol is tightened because a close start can stop Newton early at the default
.option reltol=1e-5 itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
alterparam start_temp = $temp
reset

* voltage injection, then current injection
alter @Vprobe[acmag] = 1
ac dec 50 0.1 1g
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 50 0.1 1g

* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(CMFB_OUT) / ac1.v(CMFB_IN)
let forward = -i(Vprobe)
let ti = -forward / (forward + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(t)
let phase = 180 / pi * cph(t)
let top = length(mag) - 1

* Each failure prints an Error line, which voids the run.
if mag[0] < 1
  echo Error: the loop gain is under unity at the lowest frequency, so the common-mode loop has no gain
else
  if mag[top] >= 1
    echo Error: the loop gain does not fall to unity below the top frequency
  else
    let gain_db = db(mag[0])
    meas ac ugb_hz when mag=1 fall=1
    meas ac phase_ugb find phase when mag=1 fall=1
    let ugb_khz = ugb_hz / 1e3
    let pm_deg = 180 + phase_ugb
    print gain_db ugb_khz pm_deg
  end
end
.endc

.end
