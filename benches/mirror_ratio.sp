* mirror_ratio: output over input current of mir_nfet_cc_1to4 against 4, equal drain voltages

.param vdd=1.8
.param iref=1u

Vsupply vdd 0 {vdd}
xdut in out 0 0 mir_nfet_cc_1to4

* input through a current sensor, output held at the input's voltage
Iref vdd inref {iref}
Vsensein inref in 0
Eout hold 0 in 0 1
Vsenseout hold out 0

.control
set num_threads=1
op
let iin = i(Vsensein)
let iout = i(Vsenseout)
let vin = v(in)
* Each failure prints an Error line, which voids the run.
if vin >= 1.5
  echo Error: input node near the supply, so the reference carries no current
else
  if iout < 0.1 * iin
    echo Error: no output current
  else
    let ratio_error_pct = 100 * abs(iout / (4 * iin) - 1)
    print ratio_error_pct
  end
end
.endc

.end
