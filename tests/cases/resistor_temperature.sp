res_xhigh_po and triode nfet_01v8 resistance at -40, 27 and 125 C
* run from the project root: sed "s#PDK_ROOT#$PDK_ROOT#" tests/cases/resistor_temperature.sp | ngspice -b

.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* kit resistor, 20 um of 0.35 um xhigh poly
vres rtop 0 0.1
xres rtop 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20

* the same resistor as a plain element with the kit's coefficients at nominal sheet
vref reftop 0 0.1
rref reftop 0 rsilicon r=1
.model rsilicon r tc1=-2.47e-3 tc2=2.7e-6 tnom=25

* triode nfet, 50 mV across the channel
vgate gate 0 1.8
vmos drain 0 0.05
xmos drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8

.control
set num_threads=1
let r_xhigh = vector(3)
let r_plain = vector(3)
let r_mos = vector(3)
let index = 0
foreach celsius -40 27 125
  option temp=$celsius
  op
  let r_xhigh[index] = 0.1 / (-i(vres)) / 1e3
  let r_plain[index] = 0.1 / (-i(vref))
  let r_mos[index] = 0.05 / (-i(vmos)) / 1e3
  let index = index + 1
end

* kit resistor in ngspice, kOhm
let xhigh_kohm_m40 = r_xhigh[0]
let xhigh_kohm_27 = r_xhigh[1]
let xhigh_kohm_125 = r_xhigh[2]
print xhigh_kohm_m40 xhigh_kohm_27 xhigh_kohm_125

* what silicon does, relative to 27 C
let silicon_ratio_m40 = r_plain[0] / r_plain[1]
let silicon_ratio_125 = r_plain[2] / r_plain[1]
print silicon_ratio_m40 silicon_ratio_125

* triode nfet in ngspice, kOhm and relative to 27 C
let mos_kohm_m40 = r_mos[0]
let mos_kohm_27 = r_mos[1]
let mos_kohm_125 = r_mos[2]
let mos_ratio_m40 = r_mos[0] / r_mos[1]
let mos_ratio_125 = r_mos[2] / r_mos[1]
print mos_kohm_m40 mos_kohm_27 mos_kohm_125 mos_ratio_m40 mos_ratio_125
.endc

.end
