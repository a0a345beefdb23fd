* pair_offset: systematic input offset of dp_lvt_cc_f10

.param vdd=1.8
.param tail=2.5u common=0.9 drain=0.4

Vsupply vdd 0 {vdd}
Itail vdd s {tail}
xdut da db ga gb s s dp_lvt_cc_f10

* gates, half the differential input on each side
Vcommon cm 0 {common}
Vhalf ga cm 0
Ehalf gb cm ga cm -1

* drains through current sensors
Vdrain dbias 0 {drain}
Vsensea da dbias 0
Vsenseb db dbias 0

.control
set num_threads=1
dc Vhalf -0.5m 0.5m 0.5m
let input = v(ga) - v(gb)
let imbalance = i(Vsensea) - i(Vsenseb)
let tail_node = v(s)
let supply = v(vdd)
* Each failure prints an Error line, which voids the run.
if length(imbalance) <> 3
  echo Error: the differential sweep did not run
else
  let slope = (imbalance[2] - imbalance[0]) / (input[2] - input[0])
  * an open source or tail leaves the tail node above the supply
  if tail_node[1] >= supply[1]
    echo Error: tail node at or above the supply, so the pair carries no tail current
  else
    * a pfet pair's slope is negative
    if slope < -1u
      let offset = input[1] - imbalance[1] / slope
      let offset_abs_mv = 1000 * abs(offset)
      print offset_abs_mv
    else
      echo Error: no transconductance to take an offset from
    end
  end
end
.endc

.end
