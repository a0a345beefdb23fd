* fc_ota noise stand-in: noiseless ideal amplifier with two resistors in series with INP, not a layout view
.param rfirst=1k rsecond=4k gain=1000 supply_ua=8

.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START
Isupply VDD VSS {supply_ua * 1u}
Evcm VCM VSS VDD VSS 0.5
Ecmfb CMFB_OUT VSS VCM VSS 1

* input path: buffer, then the two noisy elements in netlist order
Ebuffer buffered VSS INP VSS 1
Rfirst buffered middle {rfirst}
Rsecond middle noisy {rsecond}

* differential output around VCM
Eamplifier diff VSS noisy INN {gain}
Eoutp OUTP VCM diff VSS 0.5
Eoutn OUTN VCM diff VSS -0.5
* the real cell's inner nets, which the benches' starting values name
Rinner_biasn biasn VSS 1g noisy=0
Rinner_biasp biasp VSS 1g noisy=0
Rinner_biass biass VSS 1g noisy=0
Rinner_cm1 cm1 VSS 1g noisy=0
Rinner_cm2 cm2 VSS 1g noisy=0
Rinner_cmt cmt VSS 1g noisy=0
Rinner_fold1 fold1 VSS 1g noisy=0
Rinner_fold2 fold2 VSS 1g noisy=0
Rinner_refa refa VSS 1g noisy=0
Rinner_refx refx VSS 1g noisy=0
Rinner_sense sense VSS 1g noisy=0
Rinner_start start VSS 1g noisy=0
Rinner_top1 top1 VSS 1g noisy=0
Rinner_top2 top2 VSS 1g noisy=0
Rinner_vbn vbn VSS 1g noisy=0
.ends fc_ota
