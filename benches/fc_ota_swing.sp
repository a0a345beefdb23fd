* fc_ota swing: differential output range over which the small-signal gain is within 3 dB of its peak

.param vdd=1.8
.param level=0

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* unity-gain differential feedback; Vlevel sets the differential output and carries the test signal
Vlevel level 0 dc {level} ac 1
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
* the first point resets
alterparam start_temp = $temp

* The differential gain at 1 Hz, from the inputs to the outputs, is taken on a coarse grid of
* levels from -1.6 V to 1.6 V, then each end is halved three times and interpolated in dB. The
* output follows the level within 1/gain, so the level is read as the output. Every point is
* solved afresh from its own nodeset, and every vector is made before the first analysis, so
* that it stays in the constant plot across the resets.
let grid = vector(9) * 0.4 - 1.6
let gain = vector(9)
let k = 0
let value = 0
let a = 0
let b = 0
let ga = 0
let gb = 0
let middle = 0
let gmiddle = 0
let vod_low_v = 0
let vod_high_v = 0
let vpp_diff = 0
let bounded = 0
let n = 0
let threshold = 0
while k < 9
  let value = grid[k]
  alterparam level = $&value
  reset
  ac lin 1 1 1
  let gain[k] = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
  let k = k + 1
end
let threshold = vecmax(gain) / sqrt(2)

* Each failure prints an Error line, which voids the run.
if gain[4] < 10
  echo Error: the differential gain at level 0 is under 10, so the amplifier is off
else
  * negative end: the first grid point under the threshold below the peak
  let k = 3
  while k > 0 and gain[k] >= threshold
    let k = k - 1
  end
  if gain[k] >= threshold
    let vod_low_v = grid[0]
    let bounded = 1
  else
    let a = grid[k]
    let ga = gain[k]
    let b = grid[k + 1]
    let gb = gain[k + 1]
    let n = 0
    while n < 3
      let middle = (a + b) / 2
      alterparam level = $&middle
      reset
      ac lin 1 1 1
      let gmiddle = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
      if gmiddle < threshold
        let a = middle
        let ga = gmiddle
      else
        let b = middle
        let gb = gmiddle
      end
      let n = n + 1
    end
    let vod_low_v = a + (b - a) * (db(threshold) - db(ga)) / (db(gb) - db(ga))
  end

  * positive end, the same way above the peak
  let k = 5
  while k < 8 and gain[k] >= threshold
    let k = k + 1
  end
  if gain[k] >= threshold
    let vod_high_v = grid[8]
    let bounded = bounded + 2
  else
    let a = grid[k - 1]
    let ga = gain[k - 1]
    let b = grid[k]
    let gb = gain[k]
    let n = 0
    while n < 3
      let middle = (a + b) / 2
      alterparam level = $&middle
      reset
      ac lin 1 1 1
      let gmiddle = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
      if gmiddle < threshold
        let b = middle
        let gb = gmiddle
      else
        let a = middle
        let ga = gmiddle
      end
      let n = n + 1
    end
    let vod_high_v = a + (b - a) * (db(threshold) - db(ga)) / (db(gb) - db(ga))
  end

  * an end beyond the grid is printed at the grid's edge, which is on the safe side of the row
  if bounded > 0
    echo Note: the gain holds to the edge of the grid, so vpp_diff is a lower bound
  end
  let vpp_diff = vod_high_v - vod_low_v
  print vpp_diff vod_low_v vod_high_v
end
.endc

.end
