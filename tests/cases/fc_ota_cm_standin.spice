* fc_ota common-mode test stand-in: an ideal two-pole common-mode loop with a planted sense doublet, not a layout view
* loop: gmc into rk and ck, then a unit-gain stage with pole r3 c3, to CMFB_OUT; CMFB_IN sets the outputs
.param gmc=10u rk=10meg ck=1p r3=1k c3=53.05p
* sense network: the outputs' mean through dr to SENSE, dcz across dr, dcp from SENSE to ground;
* (1 + s dr dcz) / (1 + s dr (dcz + dcp)), flat for dcp = 0
.param dr=1meg dcz=1p dcp=0
.param cm_rest=0.9

.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START
Isupply VDD VSS 8u
Istart VDD_START VSS 1n
Rvcm VCM VSS 1g
Rinp INP VSS 1t
Rinn INN VSS 1t

* outputs at cm_rest less CMFB_IN, so the loop is negative
Boutp outp_int VSS V = {cm_rest} - v(CMFB_IN)
Boutn outn_int VSS V = {cm_rest} - v(CMFB_IN)
Routp outp_int OUTP 10
Routn outn_int OUTN 10

* sense network
Emean mean VSS VOL = (v(OUTP) + v(OUTN)) / 2
Rd mean SENSE {dr}
Cz mean SENSE {dcz}
Cp SENSE VSS {max(dcp, 1e-21)}

* VCM sets the loop's input through the sense node only
Bsense VSS k I = {gmc} * (v(SENSE) - v(VCM))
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
Rinner_start start VSS 1g noisy=0
Rinner_top1 top1 VSS 1g noisy=0
Rinner_top2 top2 VSS 1g noisy=0
Rinner_vbn vbn VSS 1g noisy=0
.ends fc_ota
