* ota.sp: open-loop gain, phase margin, headroom and linear range of ota1 and ota2
*
* Each OTA drives its integrator's load on each output, 0.42 pF for ota1 and
* 0.21 pF for ota2 (modulator/sizing.py, load_pf: Ci in series with Cs and the
* summing node, or the next stage, plus wiring), with its inputs at VCMI.
* A 1 GH inductor from each output's copy to the opposite input closes the
* loop at DC only, so the inputs take up the OTA's offset and .ac from 1 Hz is
* open loop; 1 F capacitors carry the AC drive to the inputs. The copy is
* VCMI plus half the differential output, so no common mode is fed back: a
* series source of VCM - VCMI from each output also closes a common-mode loop,
* and ngspice's .op then settles with the pair off and both outputs at AVDD
* (tt, ss_cold and ff_hot, with and without HSPICE compatibility). For the DC
* transfer the inductors are cut off and the inputs driven through 1 Ohm,
* about the offset found at the .op. benches/ota_post.py reads the device
* listing and the files written here.

.param vcm_v=0.9 vcmi_v=0.25

* 10 TOhm from every node to ground keeps the matrix whole where a node between
* two xhigh_po segments loses its conductance in a Newton step (benches/psrr.sp).
.option rshunt=1e13

Vdd  AVDD 0 {vdd}
Vcm  VCM  0 {vcm_v}
Vcmi VCMI 0 {vcmi_v}

* ---- ota1 ------------------------------------------------------------------
Ib1   AVDD IBIAS1 10u
Vd1   D1   0    dc 0 ac 1 pwl(0 0 1 0)
Ep1   SP1  VCMI D1 0 0.5
En1   SN1  VCMI D1 0 -0.5
Cp1   SP1  INP1 1
Cn1   SN1  INN1 1
Rp1   SP1  INP1 1e15
Rn1   SN1  INN1 1e15
Efp1  FP1  VCMI OUTP1 OUTN1 0.5
Efn1  FN1  VCMI OUTN1 OUTP1 0.5
Lfp1  FP1  GP1  1G
Lfn1  FN1  GN1  1G
Rfp1  GP1  INN1 1
Rfn1  GN1  INP1 1
Xota1 INP1 INN1 OUTP1 OUTN1 VCM IBIAS1 AVDD 0 ota1
Clp1  OUTP1 0 0.42p
Cln1  OUTN1 0 0.42p

* ---- ota2 ------------------------------------------------------------------
Ib2   AVDD IBIAS2 10u
Vd2   D2   0    dc 0 ac 1 pwl(0 0 1 0)
Ep2   SP2  VCMI D2 0 0.5
En2   SN2  VCMI D2 0 -0.5
Cp2   SP2  INP2 1
Cn2   SN2  INN2 1
Rp2   SP2  INP2 1e15
Rn2   SN2  INN2 1e15
Efp2  FP2  VCMI OUTP2 OUTN2 0.5
Efn2  FN2  VCMI OUTN2 OUTP2 0.5
Lfp2  FP2  GP2  1G
Lfn2  FN2  GN2  1G
Rfp2  GP2  INN2 1
Rfn2  GN2  INP2 1
Xota2 INP2 INN2 OUTP2 OUTN2 VCM IBIAS2 AVDD 0 ota2
Clp2  OUTP2 0 0.21p
Cln2  OUTN2 0 0.21p

* ---- Starting values of the inner nodes (modulator/ota.py, START_V) -------
.nodeset v(xota1.cms)=0.9 v(xota1.ya)=0.85 v(xota1.yb)=0.85 v(xota1.xa)=0.35
+ v(xota1.xb)=0.35 v(xota1.za)=1.5 v(xota1.zb)=1.5 v(xota1.tail)=1.3
+ v(xota1.vbp)=0.65 v(xota1.vbnc)=1.2 v(xota1.vbpc)=0.3 v(xota1.vcmc)=0.65
+ v(xota1.ct)=0.25 v(xota1.cd2)=0.65 v(xota1.sr)=0.05
.nodeset v(xota2.cms)=0.9 v(xota2.ya)=0.85 v(xota2.yb)=0.85 v(xota2.xa)=0.35
+ v(xota2.xb)=0.35 v(xota2.za)=1.5 v(xota2.zb)=1.5 v(xota2.tail)=1.3
+ v(xota2.vbp)=0.65 v(xota2.vbnc)=1.2 v(xota2.vbpc)=0.3 v(xota2.vcmc)=0.65
+ v(xota2.ct)=0.25 v(xota2.cd2)=0.65 v(xota2.sr)=0.05

.control

* ---- Operating point -------------------------------------------------------
op
set altshow
show m : id vds vgs vdsat > ota_devices.txt
let offset = v(inp1) - v(inn1)
set offset1 = $&offset
let offset = 1e6 * offset
echo ota1_offset_uv = $&offset
let offset = v(inp2) - v(inn2)
set offset2 = $&offset
let offset = 1e6 * offset
echo ota2_offset_uv = $&offset

* ---- Open loop -------------------------------------------------------------
ac dec 40 1 10g
let ratio = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let gain = db(ratio)
let phase = 180 / pi * cph(ratio)
wrdata ota1_ac.txt gain phase
let dc_gain1 = mag(ratio[0])
let ratio = (v(outp2) - v(outn2)) / (v(inp2) - v(inn2))
let gain = db(ratio)
let phase = 180 / pi * cph(ratio)
wrdata ota2_ac.txt gain phase
let dc_gain2 = mag(ratio[0])

* ---- DC transfer about the offset ------------------------------------------
* A 1 s ramp of the input, open loop, from 4 V over the gain below the offset
* to as much above it. Under HSPICE compatibility, which sign-off sets, .dc
* restarts the operating point at every point (about 0.2 s each here); a ramp
* this much slower than the dominant pole reads the same transfer within a
* few mV of output. The ramp starts at the offset and falls to its low end in
* 50 ms, so that the transient's own operating point is the balanced one that
* .op found; an operating point with the outputs at a rail can leave the CMFB
* sense node far outside the supply. The post keeps the rising part.
let low = $offset1 - 4 / dc_gain1
let high = $offset1 + 4 / dc_gain1
alter @vd1[pwl] = [ 0 $offset1 0.05 $&low 1 $&high ]
let low = $offset2 - 4 / dc_gain2
let high = $offset2 + 4 / dc_gain2
alter @vd2[pwl] = [ 0 $offset2 0.05 $&low 1 $&high ]
alter rp1 = 1
alter rn1 = 1
alter rfp1 = 1e15
alter rfn1 = 1e15
alter rp2 = 1
alter rn2 = 1
alter rfp2 = 1e15
alter rfn2 = 1e15
tran 0.5m 1 0 0.5m
let vin = v(inp1) - v(inn1)
let vout = v(outp1) - v(outn1)
wrdata ota1_transfer.txt vin vout
let vin = v(inp2) - v(inn2)
let vout = v(outp2) - v(outn2)
wrdata ota2_transfer.txt vin vout
.endc

.end
