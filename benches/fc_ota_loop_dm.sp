* fc_ota loop_dm: differential loop gain in unity-gain feedback, Tian probe on both outputs

.param vdd=1.8

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* one probe per side, OUTP to INN and OUTN to INP, driven in antiphase
Vprobep INN OUTP dc 0 ac 0
Vproben INP OUTN dc 0 ac 0 180
Iprobep 0 INN dc 0 ac 0
Iproben 0 INP dc 0 ac 0 180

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
alter @Vprobep[acmag] = 0.5
alter @Vproben[acmag] = 0.5
ac dec 50 0.1 1g
alter @Vprobep[acmag] = 0
alter @Vproben[acmag] = 0
alter @Iprobep[acmag] = 0.5
alter @Iproben[acmag] = 0.5
ac dec 50 0.1 1g

* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2), from differential quantities
let tv = -(ac1.v(OUTP) - ac1.v(OUTN)) / (ac1.v(INN) - ac1.v(INP))
let id = (i(Vproben) - i(Vprobep)) / 2
let ti = -id / (id + 0.5)
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(t)
let phase = 180 / pi * cph(t)
let top = length(mag) - 1

* Each failure prints an Error line, which voids the run.
if mag[0] < 1
  echo Error: the loop gain is under unity at the lowest frequency, so the amplifier has no gain
else
  if mag[top] >= 1
    echo Error: the loop gain does not fall to unity below the top frequency
  else
    let gain_db = db(mag[0])
    meas ac ugb_hz when mag=1 fall=1
    meas ac phase_ugb find phase when mag=1 fall=1
    let ugb_mhz = ugb_hz / 1e6
    let pm_deg = 180 + phase_ugb
    print gain_db ugb_mhz pm_deg
  end
end
.endc

.end
