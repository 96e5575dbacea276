* sample_charge.sp: one capacitor charged through a known resistor in phi1
*
* The bottom plate of Csample takes VREFN through 10 Ohm in phi2 and the input
* through rsample in phi1, and its top plate is VCMI itself, so each phi1
* charges it by 0.9 V with a time constant of rsample csample (3 ns). The
* phases are those of benches/sample.sp: phi1 from lead to T/2 - gap, phi1e
* from 0 to T/2 - gap - lead, a phi2 of 8 ns; the file is the one that
* benches/sample_post.py reads.

.param vcmi=0.25 vrefn=0.45 vin=1.35 rsample=3k csample=1p
.param period=52.0833333n gap=1n lead=1n edge=0.1n short=8n
.param half={period/2} bench={half + short}
.param w1={half - gap - lead - edge} w1e={half - gap - lead - edge}
.param w2={short - gap - lead - edge}

Vcmi  VCMI  0 {vcmi}
Vrefn VREFN 0 {vrefn}
Vin   IN    0 {vin}
Vp1   P1    0 pulse(0 {vdd} {lead} {edge} {edge} {w1} {bench})
Vp1e  P1E   0 pulse(0 {vdd} 0 {edge} {edge} {w1e} {bench})
Vp2   P2    0 pulse(0 {vdd} {half + lead} {edge} {edge} {w2} {bench})

Ssample IN    BOT P1 0 sampling
Sref    VREFN BOT P2 0 reference
Csample BOT   VCMI {csample}
.model sampling  sw(vt={vdd/2} vh=0 ron={rsample} roff=1e15)
.model reference sw(vt={vdd/2} vh=0 ron=10 roff=1e15)

.control
tran 0.02n 130n 0 0.02n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sample.txt v(bot) v(vcmi) v(in) v(p1) v(p1e)
.endc
.end
