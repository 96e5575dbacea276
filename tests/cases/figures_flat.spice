* integrator1, flat as extraction writes it, ports on continuation lines
.subckt integrator1 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS
+ P1 P1B P1E P1EB P2E P2EB RP RPB RN RNB
+ AVDD AVSS
X0 xota_xa SUMP xota_tail xota_tail sky130_fd_pr__pfet_01v8 w=5 l=0.5
X1 xota_cms OUTP xota_cms AVSS sky130_fd_pr__res_xhigh_po_0p35 l=21
X2 AVSS xota_ya xota_sr AVSS sky130_fd_pr__nfet_01v8 w=4 l=1
X3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 xota_za AVSS 1.5f
.ends integrator1
