* fc_ota icmr: unity-gain input common-mode range, read at the pair's own input common mode

.param vdd=1.8
.param src=0.9

Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0

* inverting unity gain through equal input and feedback resistors; the pair sits near (src + VCM) / 2
Vsrc src 0 {src}
Vdiffp srcp src dc 0 ac 0.5
Vdiffn srcn src dc 0 ac 0.5 180
Rinp srcp INP 10g
Rinn srcn INN 10g
Rfbp OUTN INP 10g
Rfbn OUTP INN 10g

* a 2 ms transient as the last resort for the operating point lets the sense chains settle, and
* reltol is tightened because a close start can stop Newton early at the default
.option reltol=1e-5 itl1=100 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(INP)={(src + vdd/2)/2} v(INN)={(src + vdd/2)/2}
.include fc_ota_start.inc

.control
set num_threads=1
optran 1 1 20 1u 2m 0
* the first point resets
alterparam start_temp = $temp

* The differential gain at 1 Hz, from the pair's inputs to the outputs, is taken on a coarse
* grid of the source from -0.8 V to 2.6 V (the pair near -0.05 V to 1.75 V; the source at 0.9 V
* is the reference), then each end is halved three times and interpolated in dB. Every point is
* solved afresh from its own nodeset, which is far quicker here than a dc sweep. Every vector is
* made before the first analysis, so that it stays in the constant plot across the resets.
let grid = vector(7) * 1.7 / 3 - 0.8
let gain = vector(7)
let k = 0
let value = 0
let a = 0
let b = 0
let ga = 0
let gb = 0
let middle = 0
let gmiddle = 0
let edge = 0
let low_v = 0
let high_v = 0
let bounded = 0
let n = 0
let threshold = 0
while k < 7
  let value = grid[k]
  alterparam src = $&value
  reset
  ac lin 1 1 1
  let gain[k] = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
  let k = k + 1
end
let threshold = gain[3] / sqrt(2)

* Each failure prints an Error line, which voids the run.
if gain[3] < 10
  echo Error: the differential gain at a 0.9 V source is under 10, so the amplifier is off
else
  * lower end: the first grid point under the threshold below the reference
  let k = 2
  while k > 0 and gain[k] >= threshold
    let k = k - 1
  end
  if gain[k] >= threshold
    let edge = grid[0]
    let bounded = 1
  else
    let a = grid[k]
    let ga = gain[k]
    let b = grid[k + 1]
    let gb = gain[k + 1]
    let n = 0
    while n < 3
      let middle = (a + b) / 2
      alterparam src = $&middle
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
    let edge = a + (b - a) * (db(threshold) - db(ga)) / (db(gb) - db(ga))
  end
  alterparam src = $&edge
  reset
  op
  let low_v = (v(INP) + v(INN)) / 2

  * upper end, the same way above the reference
  let k = 4
  while k < 6 and gain[k] >= threshold
    let k = k + 1
  end
  if gain[k] >= threshold
    let edge = grid[6]
    let bounded = bounded + 2
  else
    let a = grid[k - 1]
    let ga = gain[k - 1]
    let b = grid[k]
    let gb = gain[k]
    let n = 0
    while n < 3
      let middle = (a + b) / 2
      alterparam src = $&middle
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
    let edge = a + (b - a) * (db(threshold) - db(ga)) / (db(gb) - db(ga))
  end
  alterparam src = $&edge
  reset
  op
  let high_v = (v(INP) + v(INN)) / 2

  * an end beyond the grid is printed at the grid's edge, which is on the safe side of both rows
  if bounded = 1 or bounded = 3
    echo Note: the gain holds down to the lowest source, so low_v is an upper bound
  end
  if bounded >= 2
    echo Note: the gain holds up to the highest source, so high_v is a lower bound
  end
  print low_v high_v
end
.endc

.end
