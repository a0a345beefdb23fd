* fc_ota step_small: loop margin beside the overshoot of a 10 mV and a 0.1 V differential step in unity gain

.param vdd=1.8

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback; the output follows Vlevel, 0 to 10 mV at 0.1 us, then to 110 mV at 0.9 us
Vlevel level 0 pwl(0 0 0.1u 0 0.101u 10m 0.9u 10m 0.901u 110m)
Efbp INP fbn level 0 0.5
Efbn INN fbp level 0 -0.5

* Tian probes at the outputs, driven in antiphase
Vprobep fbp OUTP dc 0 ac 0
Vproben fbn OUTN dc 0 ac 0 180
Iprobep 0 fbp dc 0 ac 0
Iproben 0 fbn dc 0 ac 0 180

* a 2 ms transient as the last resort for the operating point lets the sense chains settle
.option itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
alterparam start_temp = $temp
reset

* loop margin, voltage then current injection
alter @Vprobep[acmag] = 0.5
alter @Vproben[acmag] = 0.5
ac dec 20 1meg 20meg
alter @Vprobep[acmag] = 0
alter @Vproben[acmag] = 0
alter @Iprobep[acmag] = 0.5
alter @Iproben[acmag] = 0.5
ac dec 20 1meg 20meg
let tv = -(ac1.v(OUTP) - ac1.v(OUTN)) / (ac1.v(fbp) - ac1.v(fbn))
let id = (i(Vproben) - i(Vprobep)) / 2
let ti = -id / (id + 0.5)
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(t)
let phase = 180 / pi * cph(t)
let top = length(mag) - 1
* Each failure prints an Error line, which voids the run.
if mag[0] < 1 or mag[top] >= 1
  echo Error: the loop gain does not cross unity between 1 MHz and 20 MHz
else
  meas ac phase_ugb find phase when mag=1 fall=1
  let pm_deg = 180 + phase_ugb
  print pm_deg

  * both steps
  alter @Iprobep[acmag] = 0
  alter @Iproben[acmag] = 0
  tran 1n 1.71u 0 10n
  let vd = v(OUTP) - v(OUTN)
  meas tran start_small find vd at=0.1u
  meas tran end_small find vd at=0.9u
  meas tran peak_small max vd from=0.1u to=0.9u
  meas tran end_large find vd at=1.7u
  meas tran peak_large max vd from=0.9u to=1.7u
  let small = end_small - start_small
  let large = end_large - end_small
  if small < 8m or large < 80m
    echo Error: the output does not follow the steps, so the loop is open or the bias is off
  else
    * a response that never passes its end value has no overshoot
    let above_small = peak_small - end_small
    let above_large = peak_large - end_large
    if above_small < 0
      let above_small = 0
    end
    if above_large < 0
      let above_large = 0
    end
    let overshoot_small_pct = 100 * above_small / small
    let overshoot_pct = 100 * above_large / large

    * settling of the 0.1 V step to 1 %
    let band = abs(vd - end_large) - 0.01 * large
    meas tran settled when band=0 cross=last from=0.9u
    let settle_us = (settled - 0.9u) / 1u
    print overshoot_small_pct overshoot_pct settle_us
  end
end
.endc

.end
