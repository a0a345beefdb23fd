* fc_ota stand-in for the offset report: two devices whose gates move the outputs by known gains
.subckt standin_fet d g s b
Bd d s V = v(g) - v(b)
Rg g b 1g
.ends standin_fet
.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START
Vref VCM VSS 0.9
Rcmfb CMFB_OUT VSS 1k
Rcmfbin CMFB_IN VSS 1k
Rstart VDD_START VSS 1meg
Rinp INP VSS 1t
Rinn INN VSS 1t
Vna NA VSS 0
Vnb NB VSS 0
XMA DA NA VSS VSS standin_fet
XMB DB NB VSS VSS standin_fet
* differential gain 1e4 with an internal offset of 2 v(DA) - 0.5 v(DB); common mode VCM + 3 v(DB)
Bdiff DIFF VSS V = 1e4 * (v(INP) - v(INN) + 2 * v(DA) - 0.5 * v(DB))
Bp OUTP_I VSS V = v(VCM) + 3 * v(DB) + v(DIFF) / 2
Rp OUTP_I OUTP 1k
Bn OUTN_I VSS V = v(VCM) + 3 * v(DB) - v(DIFF) / 2
Rn OUTN_I OUTN 1k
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
