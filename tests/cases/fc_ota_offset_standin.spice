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
.ends fc_ota
