* fc_ota noise: input-referred noise in differential unity-gain feedback, 10 Hz to 1 MHz

.param vdd=1.8

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback; Vlevel sits in series with the differential input, so the
* noise referred to it is the OTA's own input noise
.param level=0
Vlevel level 0 {level} ac 1
Efbp INP OUTN level 0 0.5
Efbn OUTP INN level 0 0.5

* a 2 ms transient as the last resort for the operating point lets the sense chains settle, and
* reltol is tightened because a close start can stop Newton early at the default
.option reltol=1e-5 itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={(vdd + level)/2} v(OUTN)={(vdd - level)/2} v(INP)={vdd/2} v(INN)={vdd/2}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
alterparam start_temp = $temp
reset
op
let idd = -(i(Vsupply) + i(Vstart))
let diff = v(OUTP) - v(OUTN)

* Each failure prints an Error line, which voids the run.
if idd < 0.5e-6
  echo Error: supply current under 0.5 uA so the bias is off
else
  if abs(diff) > 0.1
    echo Error: the differential output sits at $&diff V with the level at 0 so the loop does not hold the outputs
  else
    * With 40 points per summary ngspice keeps only 10 Hz and 100 kHz in the noise1 plot, each
    * with every device's contribution. The integral in noise2 still covers every point.
    noise v(OUTP,OUTN) Vlevel dec 10 10 1meg 40
    setplot noise1
    set filetype=ascii
    write noise_contributions.raw
    setplot noise2
    let points = length(noise1.frequency)
    let grid = abs(noise1.frequency[points - 1] / 1e5 - 1)
    let vn_100k_nv = 1e9 * noise1.inoise_spectrum[points - 1]
    let vn_int_uv = 1e6 * inoise_total
    if points <> 2 | grid > 1e-6
      echo Error: the noise summary is not at 100 kHz alone so the contributions cannot be read
    else
      * a negative noise power reads as nan, which fails both comparisons
      if vn_100k_nv > 1e-6 & vn_100k_nv < 1e6 & vn_int_uv > 1e-6 & vn_int_uv < 1e6
        print vn_100k_nv vn_int_uv
      else
        echo Error: the input-referred noise is zero or negative or not a number
      end
    end
  end
end
.endc

.end
