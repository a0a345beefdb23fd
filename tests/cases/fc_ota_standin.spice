* fc_ota test stand-in: ideal two-pole differential and common-mode loops with known answers, not a layout view
* differential path: clipped transconductor gm1 into r1 and c1, then a unit-gain stage with pole r2 c2
.param gm1=20u r1=50meg c1=1p rise_ua=2.5 fall_ua=2.5 r2=1k c2=31.83p vos_mv=0
* input-referred terms: common mode and supply into the differential path (cmdm, psdm, in V/V)
.param cmdm=0 psdm=0
* gain window over the input common mode: logistic edges at icm_a and icm_b, width icm_w
.param icm_a=-10 icm_b=10 icm_w=20m
* output stage: y = clip tanh(x / clip)
.param clip=100
* common-mode path: gmc into rk and ck, then a unit-gain stage with pole r3 c3
.param gmc=10u rk=10meg ck=1p r3=1k c3=53.05p
* output common mode off by offset_mv plus slope_mv per volt of differential output
.param offset_mv=0 slope_mv=0
* supply, start-up branch and a slow charging load on the supply (charge_f = 0 for none)
.param supply_ua=8 startup_na=1 charge_f=0 charge_ohm=100k

.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START
Isupply VDD VSS {supply_ua * 1u}
Istart VDD_START VSS {startup_na * 1n}
Rcharge VDD charge {charge_ohm}
Ccharge charge VSS {max(charge_f, 1e-18)}
Evcm vcm_int VSS VDD VSS 0.5
Rvcm vcm_int VCM 1k

* inputs
Rinp INP VSS 1t
Cinp INP VSS 10f
Rinn INN VSS 1t
Cinn INN VSS 10f

* differential path
Bwindow window VSS V = 1 / (1 + exp(({min(icm_a, icm_b)} - (v(INP) + v(INN)) / 2) / {icm_w}))
+ / (1 + exp(((v(INP) + v(INN)) / 2 - {max(icm_a, icm_b)}) / {icm_w}))
Bstage1 VSS x I = min(max({gm1} * v(window) * (v(INP) - v(INN) + {vos_mv * 1m}
+ + {cmdm} * ((v(INP) + v(INN)) / 2 - v(VCM)) + {psdm} * (v(VDD) - 1.8)), {-fall_ua * 1u}), {rise_ua * 1u})
R1 x VSS {r1}
C1 x VSS {c1}
Bstage2 y_int VSS V = {clip} * tanh(v(x) / {clip})
R2 y_int y {r2}
C2 y VSS {c2}

* outputs around the common mode that CMFB_IN sets
Bcm ocm VSS V = v(VCM) - v(CMFB_IN)
Boutp outp_int VSS V = v(ocm) + v(y) / 2
Boutn outn_int VSS V = v(ocm) - v(y) / 2
Routp outp_int OUTP 10
Routn outn_int OUTN 10

* common-mode path
Bsense VSS k I = {gmc} * ((v(OUTP) + v(OUTN)) / 2 - v(VCM) - {offset_mv * 1m} - {slope_mv * 1m} * (v(OUTP) - v(OUTN)))
Rk k VSS {rk}
Ck k VSS {ck}
Ecm2 cm_int VSS k VSS 1
R3 cm_int cm2 {r3}
C3 cm2 VSS {c3}
Ecmo cmo_int VSS cm2 VSS 1
Rcmo cmo_int CMFB_OUT 10
Rcmi CMFB_IN VSS 1g
Ccmi CMFB_IN VSS 10f
* the real cell's inner nets, which the benches' starting values name
Rinner_biasn biasn VSS 1g noisy=0
Rinner_biasp biasp VSS 1g noisy=0
Rinner_biass biass VSS 1g noisy=0
Rinner_cm1 cm1 VSS 1g noisy=0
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
