# sislay

sislay is a Python library of typed layout primitives for the SKY130 process. Each
primitive is a frozen dataclass whose parameters are checked when it is made, and it
writes its own SPICE subcircuit, its GDS (drawn with klayout.db, devices included) and
its LEF. The first release builds the second-order first stage of a 2-1 cascaded
switched-capacitor sigma-delta modulator from these primitives and signs it off over
corners, mismatch and extraction.

## 1 Primitives

The primitives of the first release are listed below. Each is drawn inside its own guard
ring.

| primitive | class | parameters |
|---|---|---|
| differential pair | `sislay.primitives.DiffPair` | device (nfet, pfet), w_um and l_um per finger, fingers per side, dummies per end, pattern (abba, abab), body (well, source) |
| cascoded current mirror | `sislay.primitives.CurrentMirror` | device, w_um and l_um of the mirror, cascode_w_um and cascode_l_um, ratios of one to four outputs to the reference (1 to 32), dummies per end, taps (none, all) |
| guard ring | `sislay.primitives.GuardRing` | kind (ptap, ntap), inner_w_um, inner_h_um, width_um |
| deep n-well ring | `sislay.primitives.DnwRing` | inner_w_um, inner_h_um |
| cap_mim_m3_1 unit array | `sislay.primitives.MimArray` | unit_w_um, unit_l_um, groups (units of each capacitor), rows, columns, placement (centroid, mirrored) |
| res_xhigh_po segment array | `sislay.primitives.ResArray` | width_um (0.35, 0.69, 1.41, 2.85, 5.73), length_um, groups (segments of each), connection (series, parallel), dummies per end |
| res_generic_po segment array | `sislay.primitives.PolyRes` | width_um (0.33 to 10), length_um, groups (segments of each), connection (series, parallel), dummies per end |
| pnp_05v5 array | `sislay.primitives.PnpArray` | emitter (W3p40L3p40, W0p68L0p68), ratio (8) |
| MOS switch | `sislay.primitives.Switch` | device (nfet, pfet), w_um and l_um per finger, fingers (1 to 32), dummy fingers (0 to 16, no more than fingers) |

The pair places its fingers in units of two that share a drain. Pattern abba puts the
units in common centroid and needs a multiple of four fingers a side; abab interleaves
them. Side A's gate and drain buses lie above the finger row and side B's below it,
mirrored, and a source bus runs on each side. Dummies are tied to the common source,
gate included, so they are shorted devices. A pfet pair may tie its n-well to its
source. The ports are DA, DB, GA, GB, S and, with a well tie, B; all but B are on met2,
and B is the ring's met1.

```python
from sislay.primitives import DiffPair

pair = DiffPair("pfet", w_um=3.0, l_um=1.0, fingers=8, dummies=2, pattern="abba")
pair.write("out")          # out/spice, out/gds and out/lef
```

The mirror's devices carry the match on one diffusion: units of two fingers, interleaved
by ratio, with shorted dummies at both ends. Their gates tie to IN, the drain of the
reference cascode (the wide-swing connection); the cascode gates come out on CG, and
each branch's cascodes sit on a diffusion of their own above, the reference's between
the outputs. With two outputs the drain buses are stacked CG, OUT1, IN, OUT2, CG, so
that they see alike neighbours. An nfet mirror carries two p-tap strips across its ring
beside its rows, because inside a deep n-well each p-well island needs a tap within 1
um. The reference has one unit and each of up to four outputs 1 to 32, so a 1 : 20 : 20
mirror is a row of 82 fingers and its dummies. The ports are IN, OUT1 to OUTn, CG, S and
B.

A folded cascode also needs the node between each output's mirror devices and its
cascodes, where the input pair's drain lands. With taps "all" these nodes come out on X1
to Xn, after the outputs, and the reference's node stays inside. Each tap is the met2
track between the rows that collects its branch's mirror drains, drawn across the whole
cell and past the jumpers at the right, so that a route above can reach it along the
whole width. Such a mirror's name ends in _tapsall, and a mirror without taps keeps the
name it had before taps were added.

The deep n-well ring is the island that every analog cell of the stage sits in: a DNW, a
closed n-well ring with its n-tap on NW, and an inner p-tap ring on B. The probe cell
DnwProbe puts an nMOS in such an island and a substrate tap ring around it; its LVS
holds the island's AVSS apart from the substrate's DVSS.

The MiM array places each group point-symmetric about the array's centre, interleaved
from the centre outwards, inside one ring of dummy units on DUM. Each unit's top plate is
reached through its own via3 array; top plates leave on met4 spines at the left (TOP1,
TOP2, ...) and bottom plates on met1 spines at the right (BOT1, ...). A group list that
cannot be placed in common centroid, such as two groups of odd count, is refused. The
mirrored placement, which the integrators use, keeps each group in common centroid and
places group n+1-i as the left-right mirror of group i, so that the two halves of a
differential array see alike neighbours; its group list must read the same from both
ends, and on an odd grid the pair that takes the centre row and column is only
centred, not mirrored.

The resistor array stands its segments side by side with dummy segments at both ends;
a series group is a meander linked on met1, and each group's ends come out on met2 (A1,
B1, ...). The PNP array is nine units in a 3 x 3 grid, drawn to the geometry that the
kit's models name: Q1 at the centre on E1 and the eight around it on E8, a common base
B, and the collector on the substrate and the guard ring (C).

The poly resistor array draws the same row in res_generic_po: plain n+ poly under the
poly.res marker, with no rpm or urpm, which Magic reads as mrp1. Its body has no
substrate terminal, so only the dummies reach B. The model leaves the contacts out, and
Magic takes 152 Ohm for each, so every head holds three rows of licon. A segment 1 um
wide has six contacts a head, about 50 Ohm in its two heads, beside the model's
48.2 L / (W - 0.056) Ohm at tt, which is 204 Ohm for ota1's source resistor (W=1, L=4).

The switch is one MOSFET between S and D on a single diffusion, its strips running
S D S D from the left, so that a row of odd fingers ends on a drain. Its dummy fingers,
meant to cancel charge injection, are of the same size and stand at the left end beside
a source strip, with both strips on S and their gates on GD, which the opposite phase
drives. The switch's gate heads and the G and D buses lie above the row, the dummies'
heads and the GD and S buses below it. The ports are S, D, G and, with dummies, GD on
met2, and B on the ring's met1. The ring's inner edge lies about 0.34 um from both ends
of the diffusion, so an nfet switch keeps its p-tap within the 1 um reach when it is
placed inside a deep n-well island.

A parameter out of range, off the 5 nm grid or of the wrong type raises ValueError
naming the field, its value and what is allowed.

## 2 First stage

The stage is sized in code before it is drawn. modulator/ota.py is the two-stage OTA
(folded-cascode first stage with pMOS inputs, common-source second stage, Ahuja
compensation with Cc returned to the folding nodes, resistive CMFB): a cell that
composes the primitives, writes its schematic from them and, through
modulator/ota_layout.py, draws ota1 and ota2 inside a deep n-well island, with the input
pair on the substrate beside it. modulator/loop.py is the behavioural two-integrator
loop and modulator/spectrum.py the Hann-window SNDR and peak search; modulator/phases.py
writes integrator 1 switched by four ideal phases. `make sizing` runs the sizing (16
minutes of ngspice, one run at a time, for the doc/sizing.rst committed) and rewrites
doc/sizing.rst, which records every figure with the run that made it: the noise budget,
the headroom ledger, the OTA and its inner loop at each corner, compensation and
settling, device sizes, budgets and the loop study. The review table, with the findings
of the sizing, is doc/design_review.rst.

The OTA's ports are below. IBIAS takes 10 uA from AVDD, and every bias line follows
from it.

| port | function |
|---|---|
| INP, INN | inputs, resting at VCMI (0.25 V) |
| OUTP, OUTN | outputs, common mode at VCM |
| VCM | output common mode, the CMFB's reference |
| IBIAS | 10 uA bias current in |
| AVDD | analog supply, 1.8 V; the specification's rows hold at 1.8 V only. At 1.62 V and ss, -40 C, integrator 2 fails to sample Cs2 and to settle |
| AVSS | ground, the deep n-well island's p-well |

modulator/integrator.py composes integrator1 and integrator2 from their OTA, one
MimArray and Switch primitives, and modulator/integrator_layout.py draws each with its
switches and capacitor array in a deep n-well ring of its own beside the OTA, clock pins
on the bottom edge, signal pins on the top and outputs on the right. Both sample on the
bottom plates with four phases. In phi1 the input switch, a transmission gate of 4/0.15
fingers (12 a device in integrator1, 6 in integrator2), charges each bottom plate while
P1E holds its top plate at VCMI; in phi2 the bottom plate takes VREFP through a pMOS or
VREFN through an nMOS by the bit, and P2E joins the top plate to the summing node. The
top-plate switches carry half-size dummies driven by the opposite phase, P1E's on the top
plate and P2E's on the summing node. Each early phase runs 1 ns ahead of its phase at
both edges, so a top plate is held before its bottom plate moves and let go before it:
with the two closing together, the input gate pulled the bottom plate down before the
top plate was held and kicked it below ground. Integrator 2 samples integrator 1's
output on Cs2 in phi1 and takes VCM in phi2; Cr2 shares the top plate, takes VCM in phi1
and the reference by the bit in phi2. Each array's groups stand as Cs P, Ci P, Ci N,
Cs N (integrator2: Cs2, Cr2, Ci2 of P, then of N reversed), so that the array's tracks
give the two summing nodes alike neighbours.

The integrators' ports are below. The common-mode range is the one that the cmrange
check runs (section 5).

| port | function |
|---|---|
| INP, INN | inputs, differential about VCM; common mode within VCM +- 0.1 V |
| OUTP, OUTN | outputs, common mode at VCM |
| VREFP, VREFN | references, 1.35 V and 0.45 V; their common mode moves the summing node as the input's does with the other sign, so input and reference offsets together stay within 0.1 V |
| VCM | 0.9 V: the OTA's output common mode, and Cs2's and Cr2's other level in integrator2 |
| VCMI | 0.25 V: the top plates' reset level, the OTA's input common mode |
| IBIAS | 10 uA bias current in |
| P1, P1B | phi1 and its complement: the input transmission gates (and Cr2's VCM gate) |
| P2, P2B | integrator2 only: phi2 and its complement, Cs2's VCM gate |
| P1E, P1EB, P2E, P2EB | the early phases and their complements: top-plate switches and their dummies |
| RP, RPB, RN, RNB | phi2 with the bit, phi2 without it, and their complements: VREFP and VREFN |
| AVDD | analog supply, 1.8 V; the specification's rows hold at 1.8 V only. At 1.62 V and ss, -40 C, integrator 2 fails to sample Cs2 and to settle |
| AVSS | ground |

## 3 Set-up

Two commands do all the set-up on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | installs the package and builds every view of every drawn cell, the gallery's and the stage's, into build/ |
| `make test` | the tests and sign-off as CI runs them: pytest, the guard check, `signoff run signoff/primitives.toml` and `signoff run signoff/stage1.toml`, each whole, then the OTAs' hot-corner gain on their extracted netlists (benches/ota_hot.py) and the extracted integrator1's common-mode range (benches/cmrange.py) |

`make views` rewrites the committed schematics and abstracts in views/ after a
generator changes; sign-off's rebuilt check holds them equal to build/.

## 4 Tools

The project needs the tools below on PATH, with the SKY130 kit under `$PDK_ROOT`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout deck and Magic's full rules), LVS, extraction, LEF, specification rows and planted faults |
| ngspice | benches and tests |
| Magic, Netgen, KLayout | called by sign-off |
| Python 3.11 with klayout and numpy | the library; pytest for the tests |

Only a sign-off run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending, the list of open items, which CI
prints at its end.

## 5 Sign-off

signoff/primitives.toml checks the gallery of sislay/gallery.py: four pairs (an nfet and
a pfet pair in each pattern, with different fingers and dummies), three mirrors (one with
taps and the OTA's ratios) and the DNW probe, the capacitor arrays of both integrators,
two xhigh_po arrays (one is a CMFB half), two res_generic_po arrays, two PNP arrays and
eleven switches (every size that the integrators use, and an odd one). Its own rows hold
each pair's drain and gate capacitance balance (benches/pair_balance.sp) and each mirror
output's current against its ratio (benches/mirror_ratio.sp), on the extracted netlists
at every corner, to 2 % or less, and the integrators' capacitor ratios
(benches/mim_ratio.sp) to 1 % or less, and the CMFB half to 1 MOhm or more at every
corner (benches/res_value.sp with res_post.py, which adds the body's temperature
coefficient that ngspice leaves out of the kit's model). `make arrays` writes the
extracted array figures into doc/arrays.rst. Two planted faults test the MiM array: a
capm spacing under 0.84 um (tests/faults/mim_spacing_cut.patch) must fail drc and a unit
with its whole via3 array left out (array_via_open) must fail lvs; sign-off catches both.
tests/test_faults.py also builds a patched copy and finds the cut spacing with
klayout.db, and holds every patch to its opening statement.

signoff/stage1.toml declares the cells of the first stage at the paths where the build
writes them, and its faults with the patches they use. ota1, ota2, integrator1 and
integrator2 are drawn and pass drc, lvs, pex, lef and rebuilt; the other cells are not
drawn yet, so each fails by name and stands as an open item in signoff/pending, as do the
rows and faults that wait for them. Four benches hold the cells on their extracted
netlists. benches/ota.sp runs both OTAs open loop with the integrator's load at every
corner and prints, through benches/ota_post.py, the DC gain (rows ota_gain, 70 dB, and
ota_gain_stretch, 80 dB), the unity-gain frequency, the least phase margin over every
unity crossing, the least saturation margin and the linear output range. benches/psrr.sp
runs ota1 in the hold configuration with 40 mismatch samples at tt (row psrr, 50 dB at
100 kHz); a sample whose DC output lies more than 10 mV from balance, whose input common
mode lies more than 25 mV from VCMI or whose tail current lies more than 20 % from its
design value is a failed run. benches/settle.sp steps integrator1 by a1 times the
reference, half of its largest step, at every corner with four ideal phases, and
benches/settle_post.py prints settle_ns, the time from the start of phi2 to the 0.1 %
band (row settling, 20 ns); its phi2 lasts 40 ns so that a slow step is timed past the
row. benches/sample.sp, which benches/sample_deck.py writes, runs the sampling phase of
both integrators at every corner over DC levels from 0.45 to 1.35 V, and
benches/sample_post.py prints the worst charge error of Cs1 and Cs2 at the end of
sampling and its level (row sampling_error, 0.1 %) and the largest gate-source,
gate-drain and drain-source voltage of every switch device; a device past 1.95 V, the
top of the range where the kit's documentation gives the 1.8 V devices' models as valid,
is a failed run. Both integrator decks tie the outputs to VCM through 1 kOhm for the
operating point and let them go at 1 ns, because at the cold corners the kit's xhigh_po
model lets ngspice settle the extracted integrator with the CMFB's sense node millions
of volts away. The planted fault tail_quarter_settle (tests/faults/tail_quarter.patch)
cuts ota1's tail to a quarter and must fail the settling row.

Two of the project's own checks run after sign-off in `make test`. benches/ota_hot.py
runs the extracted OTAs at ff_hot and ss_hot with every xhigh_po body corrected for the
temperature coefficient that ngspice leaves out, and fails under 70 dB.
benches/cmrange.py runs the extracted integrator1 with its summing nodes free at the
edges of its input common-mode range, VCM +- 0.1 V, at ss_cold and ff_hot for 20
periods, and at VCM at tt and ss_cold: a case fails if the output common mode settles
more than 20 mV from VCM or the OTA's tail keeps less than 50 mV of saturation margin
(design review R4 and DR1). `make ota-report` writes the OTA figures into doc/ota.rst,
and `make integrators` the figures that the loop model takes from each extracted
integrator into doc/integrators.rst.

The project's own tests and checks hold these listed misses, kept in as expected
failures. The 2^15-sample SNDR of the ideal loop misses the 2^18-sample reference by more
than 0.5 dB at 10 of 31 amplitudes, because single records scatter by about 0.5 dB rms
(tests/test_spectrum.py, doc/design_review.rst, DR11). A quarter tail no longer rails
ota1, as it did the first sizing's OTA, because the CMFB takes up the current that the
pair no longer carries (tests/test_sizing.py, DR6). The top-plate switches' channel
charge lifts the free summing node 27 to 59 mV above the charge-balance value
(tests/test_cmrange.py). And the extracted integrator1 holds its output common mode 30 to
35 mV under VCM at ss_cold in all three of cmrange's cases there, past its 20 mV bar
(benches/cmrange.py lists them; a listed case that passes fails the check).

## 6 CI time

.ci/run installs what it uses, builds every view, runs `make test` (pytest on every core,
the guard check, both sign-off runs, the hot-corner check of the extracted OTAs and the
common-mode range of the extracted integrator1) and prints the open items, with the time
of each step. The figures below come from two runs of `CI=true HOME=$(mktemp -d) bash
.ci/run` on clean clones of commit 070fe78, both of which passed: one on all 8 cores of
the development machine and one under `taskset -c 0,1`. A helper's four ngspice runs
shared the machine during both, and the 2-core run started seven minutes before the
8-core one ended. Most of the time is ngspice: the sample bench's five corners, each a
transient of both extracted integrators over 20 periods, take most of the stage1
sign-off, then the settle bench, the tail_quarter fault, the 40 psrr samples and the ota
bench.

| step | 8 cores | 2 cores |
|---|---|---|
| install | 15 s | 14 s |
| build every view | 16 s | 15 s |
| pytest | 289 s | 516 s |
| guard check | 2 s | 3 s |
| signoff primitives | 53 s | 76 s |
| signoff stage1 | 1015 s (spec 791 s, faults 223 s) | 1989 s (spec 1672 s, faults 316 s) |
| extract and the OTAs' hot-corner gain | 130 s | 133 s |
| integrator1's common-mode range | 183 s | 280 s |
| whole run | 1720 s | 3042 s |

Both runs are over the project's budget, 15 minutes on 8 cores and 45 on two. The
sample bench is the largest item: each corner's run holds both integrators for all 20
periods, although integrator 2 needs 11 of them, and one deck per integrator would let
the corners run on more cores at once.
