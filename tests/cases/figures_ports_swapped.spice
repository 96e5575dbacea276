* integrator1 with INP and INN swapped in its port list
.subckt integrator1 INN INP OUTP OUTN VREFP VREFN VCM VCMI IBIAS P1 P1B P1E P1EB P2E P2EB RP RPB
+ RN RNB AVDD AVSS
Xcaps TOPP BOTP SUMN OUTP TOPN BOTN SUMP OUTN AVSS AVSS mimarray_w5_l5_g8x24x8x24_r8_c8
.ends integrator1
