.. ---------------------------------------------------------------------------
.. design_review.rst       Design review findings, fixes and their tests
.. ---------------------------------------------------------------------------

=============
Design review
=============

The first-stage plan was examined once before design work started, for three kinds of
failure: ordinary operation, limits and mode changes, and budgets. The cases were worked
by hand and with short behavioural runs, and no circuit simulation or sign-off was run.
Only the two headroom figures that carry the most weight (the pfet_01v8 source-gate
voltage at 10 uA, at tt and at ss, -40 C) were taken from ngspice on the kit's models.
Every finding was fixed in the architecture. A second review of the plan found three more
cases (C1 to C3), by reading alone, and nothing was simulated for them. The revisions
after the hand sizing were reviewed once more with short ngspice runs, which found four
cases (R1 to R4). The sizing and the sign-off runs found the cases S1 to S15.

------------------------
1 Design review findings
------------------------

The table below gives each finding of the design review with its fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 13 28 7 27 22 12

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - OTA input common mode without headroom
     - With the top plates reset to VCM, charge conservation brought the summing node to
       0.9 V within about 20 periods. At ss, -40 C the pMOS pair would then need its
       source near 2.17 V, above AVDD, and the nMOS reset switch would have almost no
       overdrive.
     - High
     - A new port VCMI near 0.35 V sets the OTA input common mode, and the top plates are
       reset to it. The sizing code keeps a headroom ledger from the kit's models at every
       corner (the architecture, sections 3.3 and 4).
     - An .op run of integrator1 at tt and at ss, -40 C prints the summing-node common
       mode and the tail's saturation margin, which must be 50 mV or more. The ota bench
       prints its smallest saturation margin.
     - Exists. doc/sizing.rst, section 4, is the ledger (ota1 .op at every corner with
       the inputs at VCMI, which the sizing set to 0.25 V). benches/cmrange.py runs the
       extracted integrator1 with four ideal phases and its summing nodes free at tt and
       ss, -40 C with the input at VCM, and reads the settled instants of the last five
       periods in place of an .op, because the free summing nodes have no DC path: the
       summing nodes sit at 0.277 and 0.266 V and the tail keeps 265 and 165 mV against
       the 50 mV bar (make test run of this issue on the final layout). The ota bench prints
       the least saturation margin of any device of the extracted OTAs at every corner.
   * - DR2
     - PSRR bench without a DC operating point
     - In the hold configuration the summing node had no DC path. With an offset sigma of
       1.3 to 1.9 mV and 70 dB of gain, about 30 of 40 Monte Carlo samples would rail
       their outputs, and .ac would then linearise a load in triode.
     - High
     - The deck places a DC path across each Ci (1 GH, or 1 GOhm or more) and prints the
       DC differential output of each sample. A sample more than 10 mV from balance is a
       failed run (the architecture, section 6.3).
     - The 40-sample psrr run prints vout_dc_mv for every sample.
     - Exists. benches/psrr.sp and benches/psrr_post.py run ota1's extracted netlist
       in the hold configuration with a 1 GOhm path and a VCM - VCMI source across each
       Ci, and fail a sample more than 10 mV from balance (tests/test_psrr_bench.py holds
       each rule just inside and just past it). In the sign-off run of this issue every
       one of the 40 samples lay within 7.5 mV, and the least psrr_db was 62.4 dB. The
       DC paths also allow a latched state with the pair cut off, so the deck starts
       from ota1's typical node voltages (modulator/ota.py, START_V).
   * - DR3
     - 70 dB gain out of reach at 125 C
     - The plan cascoded the first stage on one side only, put a source resistor under
       each second-stage nMOS (gm R near 0.9, a loss of 5.6 dB) and let the CMFB
       resistors fall to 338 kOhm at ff, 125 C with low resistor values. The gain then
       came to 62 to 68 dB.
     - High
     - The first stage is a folded cascode, cascoded on both sides. One resistor is
       shared by both second-stage sources, which makes it a virtual ground for
       differential signals, and each CMFB half stays at 1 MOhm or more at its low corner
       (the architecture, section 3.3).
     - The ota bench runs at every corner, and the product of the stage gains from .op
       must agree with gain_db within a factor of 2.
     - Exists. benches/ota.sp runs both extracted OTAs at every corner; in the sign-off
       run of this issue gain_db lay between 91.4 dB (ff_hot) and 96.3 dB.
       tests/test_ota_bench.py holds gain_db within 6 dB of the product of the stage
       gains from .op (1.3 dB apart at tt). benches/ota_hot.py runs the extracted OTAs at
       ff_hot and ss_hot with every xhigh_po body corrected (S6) and fails under 70 dB;
       it read 91.2 dB for ota1 at ff_hot (91.3 dB uncorrected), and runs in
       ``make test``.
   * - DR4
     - Deep n-well extraction split the AVSS p-well
     - Magic extracts each p-well island inside a DNW as a separate node, so an nMOS
       switch 3 um from its nearest tap has a floating body and stage1 LVS fails. A
       comparator cell holding AVSS and DVSS taps on the substrate also shorts the two
       grounds.
     - High
     - Every nMOS diffusion inside a DNW lies within 1.0 um of a p-tap of its own island,
       and the guard check enforces it. Each analog cell has its own DNW ring, and the
       comparator is split into an AVDD cell in a DNW and a DVDD latch cell (the
       architecture, sections 2.5 and 6.5).
     - A guard-check case with an nMOS 1.2 um from its tap must fail. LVS runs on the
       comparator and latch cells alone.
     - Partly exists. sislay/guard.py runs in ``make test`` on every built layout;
       tests/test_guard.py holds an nMOS 1.2 um (and 1.05 um) from its p-tap to a failure
       and 0.9 and 1.0 um to a pass. The DNW probe cell of the gallery passes LVS with
       its island's AVSS apart from the substrate's DVSS, without the substrate-cut
       marker. The comparator and latch LVS come with the stage benches.
   * - DR5
     - Via fault left the plate connected
     - A unit of a 0.4 pF-class array has tens of via3 cuts. Removing one changes no
       connectivity and extraction with "c" carries no via resistance, so LVS still
       matches.
     - High
     - The patch removes the whole via3 array of one unit's top plate, which leaves that
       unit open (the architecture, section 6.4).
     - The array_via_open fault must fail lvs on the primitives gallery.
     - Exists. tests/faults/array_via_open.patch leaves out the whole via3 array of one
       unit of integrator 1's array, and ``signoff run signoff/primitives.toml`` catches it
       in lvs.
   * - DR6
     - Quarter-tail fault may pass SNDR
     - A behavioural slew-then-linear model put the quarter-tail peak SNDR at 59.6 to
       64 dB against 63.2 dB for the sound design. The result depends on the slew margin
       and the inversion level of the first stage, so the fault may not fail the SNDR row.
     - High
     - The loop study computes the quarter-tail SNDR early. If the loss stays under the
       margin, tail_quarter_sndr becomes a listed miss with that analysis, and the OTA is
       not sized to make it fail (the architecture, section 6.4).
     - A pytest case runs the SNDR model with quarter-tail figures at ss, and the fault
       has its entry in sign-off.
     - Partly exists. The Ahuja OTA of this design keeps its bias with a quarter tail:
       the CMFB takes up the current that the pair no longer carries, and the outputs
       stay near 1.0 V at tt and the hot corners. Integrator 1 then settles in 38.5 to
       52.8 ns against 20 ns there, but the loop model with the quarter-tail OTA's own
       figures at ss_hot peaks at 63.2 dB, as high as the sound design (doc/sizing.rst,
       section 10). At ss_cold and ff_cold ngspice found no DC solution of the cut OTA
       within the supply. tests/test_sizing.py holds the quarter tail at ss_hot, and
       keeps the first sizing's case that the outputs rail as a listed miss.
       tests/faults/tail_quarter.patch cuts ota1's tail from 8 fingers a side to 2. With
       it the settle bench on the schematic read 24.6 to 47.4 ns at every corner (runs of
       issue 10 with an earlier version of the deck whose phi2 lasted 100 ns, the cold
       corners included), against 7.6 to 11.1 ns for the sound extracted integrator1
       away from ff_cold, for the bench's half-size step. Sign-off counts a fault only
       where the sound design meets the row, and settling misses it (S14), so
       tail_quarter_settle stays a pending row until S14 is mended. tail_quarter_sndr is
       likely to stay a listed miss; its entry waits for the stage benches.
   * - DR7
     - CI time over 60 minutes on two cores
     - The plan's table added up to 24 minutes rather than 20, and its own factor of three
       gave 72 minutes on two cores. About 170 ngspice runs spend 7 s each loading models,
       and three faults rebuild and re-extract stage1.
     - High
     - The budget is 15 minutes on 8 cores and 45 minutes measured on two. Five corners
       replace seven, one ngspice process per corner carries all analyses of a bench, and
       mismatch runs at tt only (the architecture, section 7.4).
     - ``.ci/run`` timed on 8 cores and on two (README, section on CI time).
     - Exists.
   * - DR8
     - Confirmation replayed the bit stream open loop
     - With the transistor bits driving the model, a difference d per step grows in the
       second integrator as a2 d n^2 / 2. A difference of 55 uV a step (0.006 % of full
       scale) reaches 0.9 V after 256 periods, so the figure would measure drift.
     - Medium
     - At each period the model starts from the states of the transistor run and predicts
       one step (the architecture, section 5.3).
     - A unit case with a constant step error of 50 uV must read near 0.006 %, and a model
       with g2 doubled must read more than ten times the true model.
     - To come with the stage benches.
   * - DR9
     - First integrator's swing pinned by a1 = 0.5
     - With one capacitor of integrator 2 sampling both the first output and the
       reference, a1 had to be 0.5 and the first output reached 1.34 Vref at the peak.
       Clipped at an OTA range of ±1.0 V, as near the 1.62 V crossing, the peak SNDR fell
       to 60.4 dB.
     - Medium
     - Integrator 2 has a separate reference capacitor (h2 = 2 g2 a1), with a1 = 1/3,
       g2 = 1/2 and h2 = 1/3. The peak stays at 63.4 dB with the first output within
       0.91 Vref (the architecture, section 1.1).
     - The sndr command prints the first integrator's peak against the measured linear
       range of the OTA at every corner and at the 1.62 V crossing.
     - Partly exists. doc/sizing.rst, section 10, prints the first integrator's
       peak swing against ota1's linear range at every corner (0.80 to 0.90 V against
       0.93 to 1.12 V) and at ff_hot and 1.62 V (0.82 V of range; the loop still peaks at
       63.5 dB). The sndr command comes with the stage.
   * - DR10
     - OTA noise underestimated and absent from the SNDR bench
     - The OTA noise of the integrating phase is several times the kT/C noise of Cs1 and
       grows as 1/a1^2, but the loop model took only the noise of the sampling network.
     - Medium
     - The model takes the .noise spectrum of the extracted integrators in both phases,
       flicker included. The noise budget carries Cs1 of 0.4 pF or more and Cc near
       0.6 pF (the architecture, sections 5.1 and 7.3).
     - The ratio of integrator1's .noise with and without the OTA must agree with the hand
       formula within a factor of 2.
     - Exists. The loop model takes integrator 1's .noise in its integrating phase,
       referred to the input as the summing node's noise (R1). The test in
       tests/test_sizing.py now compares input-referred figures: the .noise figure so
       referred against the OTA's own input-referred density over the closed loop's
       noise bandwidth, with the second stage by hand; they agree within 1.3 at ss_hot,
       and the test's window catches a factor of 2 either way. The loop model then peaks
       at 63.0 dB or more at every corner (doc/sizing.rst, section 10). The model of
       the extracted integrators in both phases comes with the integrator benches.
   * - DR11
     - Rectangular window read the SNDR up to 20 dB low
     - The record is not periodic in the integrator states, so a rectangular window leaks
       the shaped noise into the band. Seven of 31 sweep points read 18 to 20 dB low, and
       a test signal of a sine plus white noise cannot show it.
     - Medium
     - The spectrum uses a Hann window, and the signal occupies three bins (the
       architecture, section 5.2).
     - The spectrum code is compared with an ideal second-order record at every sweep
       amplitude and must lie within 0.5 dB of a 2^18-sample Hann run.
     - Exists, with a listed miss. modulator/spectrum.py uses a Hann window with
       the signal in three bins. Against the 2^18-sample run, 21 of 31 amplitudes agree
       within 0.5 dB; the other 10 miss by up to 1.15 dB, because single 2^15 records
       scatter by 0.5 to 0.66 dB rms. They stay in tests/test_spectrum.py as expected
       failures.
   * - DR12
     - Second-release rows in the list that bars a release
     - The monitor and cascade rows would keep the pending list non-empty after stage1 is
       finished.
     - Low
     - None. The rows stay because the list must show every item not built. A release bar
       reads only the rows of its own configuration, and the project tags no release
       while any row stands (the architecture, section 6.1).
     - signoff/pending holds the monitor and cascade rows beside the stage1 and
       primitives rows. The run ``signoff run signoff/stage1.toml --release`` reads only
       the rows of stage1.
     - The pending rows exist. The release run is to come when stage1 is complete.

--------------------------
2 Findings of the sizing
--------------------------

The hand sizing (doc/sizing.rst) ran ngspice on the kit's models at every corner and
found the cases S1 to S6 in the architecture's choices; the benches of the drawn cells
found the cases after them. Each was mended in the design or stands open as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 13 28 7 27 22 12

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - Ahuja compensation rang in the integrator
     - With Cc near 0.6 pF, the inner loop through the nMOS cascode crossed over above
       the folding node's pole. The open-loop gain came back above 0 dB near 600 MHz with
       -186 degrees, which the first-crossing phase margin hid, and integrator 1 settled
       a full-scale step in 28 to 32 ns against 20 ns.
     - High
     - The first sizing swapped in Miller compensation with a nulling resistor. Ahuja's
       is restored, because the specification names it, and the inner loop is mended at
       its cause (R2): the nMOS cascodes carry four times the pair's current on short
       channels (2.4 mS against 0.49 mS at tt), the folding sinks run at a low gm/Id and
       the second stage's drivers on a longer channel. The phase margin is judged at
       every unity crossing, of the open loop and of the inner loop.
     - doc/sizing.rst, sections 5 and 6: the inner loop by Tian's method, the open loop
       and the integrator 1 transient at every corner, with Miller as the rejected
       alternative; tests/test_sizing.py holds the loop probe to a known loop.
     - Exists. On the schematics the inner loop keeps 57 degrees or more and the open
       loop 65 degrees or more at every corner, and integrator 1 settles in 8.8 to
       13.6 ns. On the extracted netlists the open loop keeps 49.7 degrees or more
       (ota1 at ff_cold, doc/ota.rst); the settle bench on the extracted integrator
       comes with the integrator cells.
   * - S2
     - Common-mode latch with VCMI at 0.35 V
     - A 0.3 V common-mode step of the bottom plates pushed the tail out of saturation at
       ss, -40 C. The first stage lost its balance and both outputs latched at the
       supply, since Ci feeds the output common mode back to the inputs.
     - High
     - VCMI is 0.25 V, which leaves the tail 192 mV or more at every corner.
     - doc/sizing.rst, section 6: the kick at every corner for both values of VCMI;
       tests/test_sizing.py at tt.
     - Exists. The output common mode returns to VCM at every corner. The Ahuja OTA of
       this design no longer latches with VCMI at 0.35 V either; VCMI stays 0.25 V as
       the architecture sets it, with the tail 192 mV or more from the edge.
   * - S3
     - OTA noise over the architecture's budget
     - The kit's nfet_01v8 gives about twice 4kT gm of drain noise. The folding sinks
       then dominate, and the integrating-phase noise sits 62.6 dB under the signal at
       ff_hot against the budget's 71.9 dB.
     - Medium
     - Most of the shortfall was the referral of R1. With the summing node's noise
       referred to the input, the integrating-phase term of the Ahuja OTA, whose sinks
       carry four times the current, sits 72.4 dB under the signal at ff_hot.
     - doc/sizing.rst, sections 2 and 10; DR10.
     - Exists. Peak SNDR 63.0 dB or more in the loop model, 3.0 dB over the row.

   * - S4
     - PNP collector in a deep n-well
     - The architecture (section 2.3) lets the PNP's collector be the p-well or the
       substrate. Inside a deep n-well the base n-well would join the DNW, so only the
       substrate can be the collector, and the substrate is DVSS (section 2.5).
     - Medium
     - The pnp_05v5 array sits on the substrate with its collector on the guard ring's
       net; the monitor of the second release must take its collector on DVSS.
     - sislay/primitives/pnp.py; LVS of both gallery arrays.
     - Stands, for the monitor's design.
   * - S5
     - PNP mismatch overstated by m
     - The kit scales the PNP's mismatch by 1/sqrt(mult), and an instance multiplier m
       does not set mult, so a mismatch run of the eight (m = 8) would overstate their
       spread by about sqrt(8).
     - Low
     - None yet: no mismatch run of the PNP exists. The monitor's bench must set mult or
       draw the eight as separate devices.
     - None yet.
     - Stands, for the monitor's bench.

   * - S6
     - Temperature coefficient missing from simulations of xhigh_po
     - ngspice leaves the body's temperature coefficient out of the kit's xhigh_po model,
       because the body's value depends on its own voltage, so every corner bench reads
       the CMFB half near 1.31 MOhm at ff_hot. With the model's coefficients it is
       1.045 MOhm, 4.5 % over the 1 MOhm that the architecture (section 3.3) requires.
     - Medium
     - benches/res_post.py applies the model's body coefficients after each run, and the
       gallery's row cmfb_half holds the corrected value to 1 MOhm or more.
     - tests/test_res_post.py against a hand value and a plain ngspice resistor;
       doc/arrays.rst, section 3.
     - Exists.

   * - S7
     - Common-mode loop rang through the sense halves
     - The sense halves, some megaohms each, and the CMFB pair's gates put a pole under
       1 MHz in the common-mode loop. With the steered sources of the Ahuja OTA a 0.3 V
       common-mode kick rang and latched both outputs at a rail at ss_cold and ff_cold.
     - High
     - A MiM capacitor of two units across each sense half, in the OTA's own array.
     - doc/sizing.rst, section 6: the kick at every corner with and without them.
     - Exists. The output common mode comes back to 0.90 V at every corner.
   * - S8
     - Bias lines that could rest at zero current
     - Feeding the pMOS reference from a cascoded nMOS branch whose cascode bias came
       from the pMOS mirror closed a loop of bias branches with a zero-current state;
       operating points failed to converge or landed in it.
     - High
     - Every bias line follows from IBIAS through uncascoded feeds: VBP and VBPC from
       IBIAS, VBNC from VBP (modulator/ota.py).
     - The .op of both OTAs at every corner (doc/sizing.rst, sections 4 and 8).
     - Exists.
   * - S9
     - Mirror outputs drawn with another finger width
     - The kit's models are binned by finger width, so a tail of 8 um fingers carried
       12 % less than its 4 um reference predicts.
     - Medium
     - Every device that mirrors another keeps the mirror's finger width and length.
     - doc/sizing.rst, section 8: the tail at 83 uA against its 80 uA design value.
     - Exists.
   * - S10
     - A DC solution with the sense node a kilovolt away
     - The kit's xhigh_po body grows with the voltage across it, so the sense halves carry
       almost no current at a kilovolt, and ngspice can settle there or stop on an
       overflow in the body's expression.
     - Medium
     - The decks start the OTAs' inner nodes near their typical voltages (modulator/ota.py,
       START_V), and the sizing runs a study variant once more from ngspice's own start.
     - tests/test_ota_bench.py holds the decks' start values to START_V; the 40 psrr
       samples and every ota bench corner converge.
     - Exists.

   * - S11
     - Output common mode spread under mismatch
     - With 40 of ota1's 160 uA a side steered by the CMFB, the 40 psrr samples on the
       extracted ota1 put the input common mode between 0.223 and 0.275 V in a sign-off
       run of this issue, and two samples lay past the bench's rule of 25 mV from VCMI.
       The mismatch of the mirrors' one-unit references moves the current that the CMFB
       must take up, and the output common mode moves inversely with the CMFB's share.
     - High
     - The CMFB steers 60 uA a side of ota1 (12 fingers a side) and 50 uA of ota2, and
       the fixed sources carry the rest; the kick still comes back at every corner.
     - The psrr bench's 40 samples; doc/sizing.rst, section 6, for the kick.
     - Exists. The 40 samples lie between 0.237 and 0.269 V (doc/ota.rst, section 2).
   * - S12
     - Top plate kicked below ground at the start of phi1
     - With each early phase closing together with its phase, the input gate pulled a
       bottom plate from its reference to its level before P1E held the top plate, which
       dipped to -0.12 V: 1.92 V across the reset switch's gate (sample bench on the
       schematic, ss_cold).
     - High
     - Each early phase runs 1 ns ahead of its phase at both edges (modulator/phases.py,
       the settle, sample and cmrange decks), so a top plate is held before its bottom
       plate moves and let go before it. The clock generator must keep the same order.
     - The sample bench prints the largest gate-source, gate-drain and drain-source
       voltage of every switch device at every corner.
     - Exists. The largest now reads 1.82 to 1.88 V on the extracted integrators over
       the corners, under the kit's 1.95 V.
   * - S13
     - Operating point of the extracted integrator off the supply at the cold corners
     - At ss_cold and ff_cold ngspice settled the extracted integrator's operating point
       with the CMFB's sense node millions of volts away and the outputs at a rail, from
       the OTA's starting values, with or without HSPICE compatibility; a 1 GOhm path
       from the sense node to VCM held it at ss_cold only.
     - Medium
     - The integrator decks tie each output to VCM through 1 kOhm for the operating point
       and let go from 1 ns, 25 ns before the first phi2.
     - The settle and sample benches at ss_cold and ff_cold.
     - Exists. Both run at every corner.
   * - S14
     - Common-mode ringing of ota1 in the integrator
     - On the extracted integrator1 the output common mode of ota1 rings after each
       phase edge at every corner, and more for a larger step; part of it reaches the
       differential output (about 1 % at ff_cold for the settle bench's step, past the
       0.1 % band). For integrator 1's largest step, a1 times twice the reference, the
       settling row fails at tt, ss_cold and ff_cold (runs reported in issue 19, not
       repeated by the project). The schematic rings less, about +-10 mV at ff_cold for
       the bench's step. No bench looks at the OTA's common-mode loop in the
       integrator; the ota bench holds only the differential loop.
     - High
     - Not mended. The cause is ota1's common-mode loop (the CMFB of modulator/ota.py).
     - The settle bench, whose step of a1 times the reference is half of integrator 1's
       largest step.
     - Open (pending row stage1:spec:settling). For the bench's half-size step the row
       reads 28.0 ns at ff_cold and 7.6 to 11.1 ns at the other corners against 20 ns
       (stage1 sign-off of 070fe78).
   * - S15
     - Output common mode under VCM at ss_cold with the summing nodes free
     - The extracted integrator1 at ss_cold settles its output common mode 30 to 35 mV
       under VCM with the input at VCM and at both edges of its range; the schematic
       holds it within 8 mV, and the operating point starts at 0.904 V.
     - Medium
     - Not mended; likely the same common-mode loop as S14.
     - benches/cmrange.py.
     - Open: three listed misses of the check (README.md, section 5).

----------------------------
3 Cases of the second review
----------------------------

The table below gives the three cases of the second review. Each concerns a part not
built yet, so its fix is the rule that the part must keep.

.. list-table::
   :header-rows: 1
   :widths: 5 13 28 7 27 22 12

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - Sampling switches nearly off at ss_cold
     - At ss_cold with a -6 dBFS input the signal transmission gates are close to off (the
       pMOS has about 1.1 V of gate drive against the 1.27 V that 10 uA needs in a 10/1
       device, the nMOS about 0.7 V under about 1.1 V of body bias), so Cs1 and Cs2 charge
       short by an amount that depends on the signal. No row sees it, because the settle
       bench times only phi2 of integrator1 and the SNDR model has no switch settling.
     - High
     - Not built yet. The sampling switches must settle to 0.1 % within the sampling phase
       at every corner, and bootstrapped nMOS switches are one way to do it. The SNDR
       model takes the full-period transfer of each extracted integrator, both phases, at
       several input levels and every corner.
     - Sampling settling of both integrators at every corner, and the SNDR model fed with
       the full-period transfer.
     - Exists. The input switches are transmission gates of 4/0.15 fingers, 12 a device
       in integrator1 and 6 in integrator2: one finger of each device has about 50 kOhm
       at 1.0 V at ss, -40 C (ngspice .op on the kit's models), and 12 leave Cs1 a time
       constant near 2 ns. benches/sample.sp runs both extracted integrators at every
       corner (sampling_error, at most 0.1 %); the worst error reads 0.021 % at ss_cold
       and 1.0 V, and 0.0006 to 0.0041 % elsewhere (sign-off run of this issue). A device
       that passes the kit's 0.0 to 1.95 V range of VGS and VDS fails the run; the
       largest reads 1.88 V (ss_hot).
   * - C2
     - Clock phases unmeasured at the fast and slow corners
     - No bench measures the real clock phases at ff or ss. An overlap of phi1e and phi2e
       at ff_cold would tie the summing nodes to VCMI each period, and a gap and a lead of
       3.5 ns each at ss would leave 19 ns of integrating window.
     - High
     - Not built yet. The stage1 transient at every corner measures the non-overlap gap,
       the early-phase lead and the integrating window at the switch gates, and fails
       below 1 ns, 1 ns and 22 ns.
     - The stage1 transient at every corner with these three measurements.
     - To come with the stage benches. Pending row in signoff/pending.
   * - C3
     - PSRR bench biased at the output common mode
     - The DC paths across each Ci put the OTA inputs at VCM (0.9 V) instead of VCMI
       (0.35 V), which gives the pMOS pair at most 0.9 V of source-gate voltage against
       the 1.17 V it needs at tt. The tail collapses, and the PSRR belongs to an operating
       point that the stage does not use.
     - High
     - Not built yet. A DC source of VCM - VCMI is placed in series with each DC path, so
       the inputs rest at VCMI. A sample whose input common mode or tail current is wrong
       is a failed run.
     - The 40-sample psrr run checks the input common mode and the tail current of every
       sample.
     - Exists. benches/psrr.sp puts a VCM - VCMI source in each DC path; a sample whose
       input common mode lies more than 25 mV from VCMI or whose tail current lies more
       than 20 % from its design value is a failed run. In the sign-off run of this
       issue the 40 samples lay between 0.233 and 0.264 V and between 79 and 86 uA.

------------------------------------------
4 Cases of the review of the revisions
------------------------------------------

The table below gives the four cases of the review of the revisions after the hand
sizing, with their fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 13 28 7 27 22 12

   * - ID
     - Title
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Integrating-phase noise referred the wrong way
     - The sizing divided integrator 1's output noise while it integrates by a1^2. In
       phi2 the summing node sees only capacitors, so its noise is beta times the output
       noise, and that refers one to one to the input: the sizing read the term
       1/(a1 beta)^2 = 18.8 times (12.7 dB) too high.
     - High
     - The noise is referred as the summing node's noise, beta^2 times the output noise,
       in the budget and in what the loop model takes (modulator/sizing.py,
       integrating_referral). The review's wording adds (Cs1 + Cp)/Cs1; the transistor
       run shows that Ci1 keeps Cs1/Ci1 of the summing node's noise, because the OTA's
       input capacitance and the wiring stay on the node, so that factor is not applied.
     - tests/test_referral.py on integrator 1 with ideal phases at tt: 1 mV in series
       with ota1's input drifts the output by 0.3333 mV a period, and reversed by the
       same; a trnoise record gives a random-walk variance a period of 0.90 to 1.00
       times (a1 beta)^2 times the output noise. The record is 200 periods, not 2,000,
       because a run of the present OTA takes about a minute per 200 periods on one core;
       the walk is taken from the output's steps fitted against the summing node, which
       scatters by about 10 % at that length.
     - Exists. The loop model peaks at 63.0 dB or more at every corner.
   * - R2
     - Two of four mends of the Ahuja inner loop did not work
     - Less folding-node capacitance or a resistor in series with Cc does not move the
       inner loop's margin; only more return-path gm does.
     - High
     - See S1: the cascodes carry four times the pair's current, sized from a loop-broken
       .ac at every corner.
     - doc/sizing.rst, sections 5 and 6.
     - Exists. 57 degrees or more at every corner for both OTAs.
   * - R3
     - The sampling bench tested only the -6 dBFS extremes
     - A transmission gate is weakest near 1.0 V at ss, -40 C, which every zero crossing
       of the input passes.
     - Medium
     - The sample bench runs DC levels from 0.45 to 1.35 V in 50 mV steps from both
       reference levels for Cs1, and integrator 1's measured swing for Cs2.
     - The sample bench.
     - Exists. benches/sample.sp samples every level from 0.45 to 1.35 V in 50 mV steps
       on one side from VREFP and on the other from VREFN, so that 20 periods cover all
       38 cases; Cs2 and Cr2 take the same levels (integrator 1's swing at the loop's peak
       is 0.823 V differential, VCM +- 0.41 V). The worst level is 1.0 V at the cold
       corners, as the review found.
   * - R4
     - A steady input common-mode offset moves the summing node
     - Charge balance with the phi1 reset puts the summing node at VCMI plus the
       difference of the reference and input common modes; 0.3 V under VCM latches the
       outputs at ss, -40 C.
     - Medium
     - The port table states the common-mode range of the inputs and references, 0.1 V
       or more either side of VCM, and its edges are run at ss, -40 C and ff, 125 C.
     - The integrator's common-mode range run.
     - Partly exists. README.md, section 2, states the range: the input common mode
       within VCM +- 0.1 V, and the references' offset counts against it with the other
       sign. benches/cmrange.py, in make test, runs the extracted integrator1 at both
       edges at ss, -40 C and ff, 125 C, summing nodes free for 20 periods: the tail
       keeps 85.6 mV or more (bar 50 mV), the summing node settles within 59 mV above the
       charge-balance value, and at ff_hot the outputs come back within 11 mV of VCM. At
       ss_cold the output common mode settles 30 to 35 mV under VCM at both edges and at
       VCM itself (bar 20 mV), while the schematic holds it within 8 mV: three listed
       misses of the check (make test run of this issue). The switching kicks it down each phase and the CMFB does not
       pull it back within the phase.
