* settle.sp: a step of a1 times the reference, half of integrator 1's largest
* step, with four ideal phases
*
* integrator1 runs two bench periods from its operating point with both inputs
* at VCM. In the first phi2 the bit is 1: side P's bottom plate steps from VCM
* to VREFP and side N's to VREFN, the reference in opposite directions, and the
* output steps by a1 times 0.9 V; the largest step, a 0 dBFS input against the
* opposite reference, is twice that. In the second phi2 the bit is 0 and
* the output steps back. Each phi2 lasts 40 ns, twice the settling row, so that
* a slow output is timed past the row's 20 ns.
* benches/settle_post.py takes settle_ns, the longer of the two times from the
* start of phi2, when the bottom plates move, until the output stays within
* 0.1 % of the step about its value where phi2e opens.
*
* Phases as modulator/phases.py draws them: phi1e from 0 to T/2 - gap - lead,
* phi1 lead later at both edges, phi2e from T/2 and phi2 lead after it, edges
* of 0.1 ns, with T = 52.08 ns (19.2 MHz): the top plate is held before its
* bottom plate moves and let go before it. phi1 and phi1e are on at the
* operating point, so the run starts from the sampling state. RP is phi2 with
* the bit and RN phi2 without it, RPB and RNB their complements.
*
* A 100 MOhm path with VCM - VCMI in series lies across each Ci, so the
* operating point has the summing nodes near VCMI and no offset can rail the
* outputs. The switches' junctions leak up to about 0.2 nA at 125 C, 20 mV
* across the path (0.2 V across 1 GOhm); an output step of 0.15 V moves Ci1's
* charge through it by under 0.1 mV of output in a phi2.

.param vcm=0.9 vcmi=0.25 vrefp=1.35 vrefn=0.45 rpath=100meg
.param period=52.0833333n gap=1n lead=1n edge=0.1n long=40n
.param half={period/2} bench={half + long}
.param w2={long - gap - lead - edge} w2e={long - gap - lead - edge}
.param off1={bench + lead - half + gap - edge} off1e={bench - half + gap + lead - 2*edge}

* 10 TOhm from every node to ground keeps the matrix whole where a node between
* two xhigh_po segments loses its conductance in a Newton step (benches/psrr.sp).
* trtol=1 (7 by default) takes short steps through every edge and the settling,
* with steps of up to 0.05 ns elsewhere.
.option rshunt=1e13 trtol=1

Vdd   AVDD  0 {vdd}
Vcm   VCM   0 {vcm}
Vcmi  VCMI  0 {vcmi}
Ib    AVDD  IBIAS 10u
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vinp  INP   0 {vcm}
Vinn  INN   0 {vcm}

* ---- Four phases and the bit ----------------------------------------------
Vp1   P1    0 pulse({vdd} 0 {half - gap} {edge} {edge} {off1} {bench})
Vp1b  P1B   0 pulse(0 {vdd} {half - gap} {edge} {edge} {off1} {bench})
Vp1e  P1E   0 pulse({vdd} 0 {half - gap - lead} {edge} {edge} {off1e} {bench})
Vp1eb P1EB  0 pulse(0 {vdd} {half - gap - lead} {edge} {edge} {off1e} {bench})
Vp2e  P2E   0 pulse(0 {vdd} {half} {edge} {edge} {w2e} {bench})
Vp2eb P2EB  0 pulse({vdd} 0 {half} {edge} {edge} {w2e} {bench})
Vrp   RP    0 pulse(0 {vdd} {half + lead} {edge} {edge} {w2} {2*bench})
Vrpb  RPB   0 pulse({vdd} 0 {half + lead} {edge} {edge} {w2} {2*bench})
Vrn   RN    0 pulse(0 {vdd} {half + lead + bench} {edge} {edge} {w2} {2*bench})
Vrnb  RNB   0 pulse({vdd} 0 {half + lead + bench} {edge} {edge} {w2} {2*bench})

Xdut INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS P1 P1B P1E P1EB P2E P2EB RP RPB RN RNB
+ AVDD 0 integrator1

* ---- DC path across each Ci -----------------------------------------------
Rdp   OUTP  RDP {rpath}
Vdp   RDP   xdut.sumn {vcm - vcmi}
Rdn   OUTN  RDN {rpath}
Vdn   RDN   xdut.sump {vcm - vcmi}

* ---- Outputs held at VCM for the operating point ----------------------------
* At ss_cold and ff_cold the kit's xhigh_po model lets the extracted
* integrator's operating point settle with the CMFB's sense node millions of
* volts away and the outputs at a rail, from any starting values. Each output
* is tied to VCM through 1 kOhm for the operating point, and let go from 1 ns,
* 25 ns before the first phi2.
Vhold HOLD  0 pwl(0 1 1n 1 1.1n 0)
.model hold sw(vt=0.5 vh=0.1 ron=1k roff=1e16)
Shp   OUTP  VCM HOLD 0 hold
Shn   OUTN  VCM HOLD 0 hold

* ---- Starting values: outputs at VCM, summing nodes at VCMI, and ota1's
* inner nodes (modulator/ota.py, START_V) ----------------------------------
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sump)=0.25 v(xdut.sumn)=0.25
.nodeset v(xdut.xota.cms)=0.9 v(xdut.xota.ya)=0.85 v(xdut.xota.yb)=0.85
+ v(xdut.xota.xa)=0.35 v(xdut.xota.xb)=0.35 v(xdut.xota.za)=1.5 v(xdut.xota.zb)=1.5
+ v(xdut.xota.tail)=1.3 v(xdut.xota.vbp)=0.65 v(xdut.xota.vbnc)=1.2
+ v(xdut.xota.vbpc)=0.3 v(xdut.xota.vcmc)=0.65 v(xdut.xota.ct)=0.25
+ v(xdut.xota.cd2)=0.65 v(xdut.xota.sr)=0.05

.control
tran 0.05n 132.0834n 0 0.05n
let out = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
set wr_singlescale
set numdgt=12
wrdata settle.txt out cm
.endc
.end
