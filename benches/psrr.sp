* psrr.sp: open-loop PSRR of ota1 in integrator 1's hold configuration
*
* ota1 holds with Ci1 from each output back to the opposite input and the
* next stage's Cs2 on each output. A 1 GOhm path with VCM - VCMI in series
* lies across each Ci, so the inputs rest at VCMI and no offset can rail the
* outputs; at 100 kHz it is about 750 times the impedance of Ci. The first .ac
* puts 1 V on AVDD, the second 1 V differential in series with the inputs.
* Both see the same loop, so the ratio of their outputs is the open-loop PSRR.
* benches/psrr_post.py computes the figures from the files written here; VCMI
* drives nothing and is the post's reference for the input common mode.

.param vcm=0.9 vcmi=0.25 ci=1.2p cnext=0.15p rpath=1g
.option savecurrents

* A node between two xhigh_po segments can lose its conductance in a Newton
* step, because the body grows with the voltage across it, and gmin and source
* stepping then fail. 10 TOhm from every node to ground keeps the matrix whole
* and moves no figure by more than its last digits.
.option rshunt=1e13

Vdd  AVDD  0     dc {vdd} ac 1
Ib   AVDD  IBIAS 10u
Vcm  VCM   0     {vcm}
Vcmi VCMI  0     {vcmi}
Xdut INP INN OUTP OUTN VCM IBIAS AVDD 0 ota1

* ---- Hold configuration of integrator 1 -----------------------------------
Cia  OUTP  SN    {ci}
Cib  OUTN  SP    {ci}
Cla  OUTP  0     {cnext}
Clb  OUTN  0     {cnext}

* ---- DC path across each Ci -----------------------------------------------
Ra   OUTP  RA    {rpath}
Vra  RA    SN    {vcm - vcmi}
Rb   OUTN  RB    {rpath}
Vrb  RB    SP    {vcm - vcmi}

* ---- Differential source in series with the inputs ------------------------
Vdp  INP   SP    dc 0 ac 0
Vdn  INN   SN    dc 0 ac 0

* The DC paths also allow a state with both outputs at AVDD and the pair cut
* off, which ngspice finds from its own start. The nodesets start every
* operating point from the inputs at VCMI, the outputs at VCM and ota1's inner
* nodes near their typical values (modulator/ota.py, START_V).
.nodeset v(inp)={vcmi} v(inn)={vcmi} v(outp)={vcm} v(outn)={vcm}
.nodeset v(xdut.cms)=0.9 v(xdut.ya)=0.85 v(xdut.yb)=0.85 v(xdut.xa)=0.35
+ v(xdut.xb)=0.35 v(xdut.za)=1.5 v(xdut.zb)=1.5 v(xdut.tail)=1.3
+ v(xdut.vbp)=0.65 v(xdut.vbnc)=1.2 v(xdut.vbpc)=0.3 v(xdut.vcmc)=0.65
+ v(xdut.ct)=0.25 v(xdut.cd2)=0.65 v(xdut.sr)=0.05

.control
* ---- Operating point ------------------------------------------------------
* print all writes every node voltage and, with savecurrents, every device's
* current; the expanded listing gives each MOSFET's terminals.
op
print all > psrr_op.txt
listing e > psrr_listing.txt

* ---- 1 V on AVDD ----------------------------------------------------------
ac lin 1 100k 100k
let gain = mag(v(outp) - v(outn))
let hz = real(frequency)
echo supply_gain = $&gain > psrr_ac.txt
echo supply_hz = $&hz >> psrr_ac.txt

* ---- 1 V differential at the inputs ---------------------------------------
alter vdd acmag = 0
alter vdp acmag = 0.5
alter vdn acmag = 0.5
alter vdn acphase = 180
ac lin 1 100k 100k
let gain = mag(v(outp) - v(outn))
let hz = real(frequency)
echo input_gain = $&gain >> psrr_ac.txt
echo input_hz = $&hz >> psrr_ac.txt
.endc

.end
