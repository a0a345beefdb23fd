* fc_ota: starting values of the inner nets for every operating point
* tt at 1.8 V and -40, 27 or 125 C in 10 mV steps; the nets above mid-supply are given from VDD.
* TAIL and VBP are left free: their spread over the process corners, 0.14 V either way at sf
* and fs, slowed the solution more than a free start.
* A bench sets start_temp to the circuit's temperature and resets before its first analysis.
.param start_temp=27
.func start_pick(cold, room, hot) {start_temp < -6 ? cold : (start_temp > 76 ? hot : room)}

.param start_biasn={start_pick(0.60, 0.55, 0.48)}
.param start_biasp={vdd - start_pick(1.11, 1.00, 0.82)}
.param start_biass={start_pick(0.77, 0.76, 0.74)}
.param start_cm1={start_pick(0.68, 0.78, 0.95)}
.param start_cm2={start_pick(0.68, 0.78, 0.95)}
.param start_cmt={start_pick(0.26, 0.30, 0.36)}
.param start_fold1={start_pick(0.21, 0.27, 0.33)}
.param start_fold2={start_pick(0.21, 0.27, 0.33)}
.param start_refa={start_pick(0.49, 0.55, 0.68)}
.param start_refx={vdd - start_pick(0.08, 0.10, 0.11)}
.param start_sense={vdd / 2}
.param start_start={vdd}
.param start_top1={vdd - start_pick(0.18, 0.22, 0.24)}
.param start_top2={vdd - start_pick(0.18, 0.22, 0.24)}
.param start_vbn={start_pick(0.89, 0.93, 0.93)}

* one net a line: ngspice refuses the rest of a line after a net it cannot find
.nodeset v(xdut.biasn)={start_biasn}
.nodeset v(xdut.biasp)={start_biasp}
.nodeset v(xdut.biass)={start_biass}
.nodeset v(xdut.cm1)={start_cm1}
.nodeset v(xdut.cm2)={start_cm2}
.nodeset v(xdut.cmt)={start_cmt}
.nodeset v(xdut.fold1)={start_fold1}
.nodeset v(xdut.fold2)={start_fold2}
.nodeset v(xdut.refa)={start_refa}
.nodeset v(xdut.refx)={start_refx}
.nodeset v(xdut.sense)={start_sense}
.nodeset v(xdut.start)={start_start}
.nodeset v(xdut.top1)={start_top1}
.nodeset v(xdut.top2)={start_top2}
.nodeset v(xdut.vbn)={start_vbn}
