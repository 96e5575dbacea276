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
cases, by reading alone, and nothing was simulated for them.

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
     - Partly exists. doc/sizing.rst, section 4, is the ledger (ota1 .op at every
       corner with the inputs at VCMI, which the sizing set to 0.25 V); the tail keeps
       112 mV or more. tests/test_sizing.py holds the tail to 50 mV at tt and ss, -40 C.
       The .op of the integrator1 cell comes with the integrator.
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
     - To come with the OTA benches.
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
     - Partly exists. The sizing's .ac runs give 99.8 dB or more for both OTAs at every
       corner, with the CMFB halves loading them (doc/sizing.rst, sections 5 and 7), and
       the hand gain agrees within 6 dB (tests/test_sizing.py). Each half keeps 1.047 MOhm
       at ff_hot with the body's temperature coefficient (S6). The ota bench on the
       extracted OTA comes with the OTA layout.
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
     - Partly exists. doc/sizing.rst, section 10: slowing ota1 by four alone
       keeps the peak at 61.2 dB, but a quarter tail leaves the folding sinks at full
       current, so both outputs go to the supply at every corner and the fault fails by
       construction (tests/test_sizing.py). The fault entry comes with the OTA and stage
       benches.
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
       peak swing against ota1's linear range at every corner (0.81 to 0.89 V against
       1.04 to 1.11 V) and at ff_hot and 1.62 V (0.82 V of range; the loop still peaks at
       60.1 dB). The sndr command comes with the stage.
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
     - Exists. The loop model takes integrator 1's .noise in its integrating
       phase (doc/sizing.rst, section 2). That noise is 6 to 7 dB over the
       architecture's estimate, because the kit's nfet_01v8 has about three times the
       long-channel thermal noise; a hand figure with the kit's own noise factors and the
       second stage agrees within 30 %, which tests/test_sizing.py holds to a factor of
       2. The loop then peaks at 60.9 dB or more, 0.9 dB over the row.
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
found the cases below in the architecture's choices. Each was mended in the design or
stands as stated.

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
     - Cc with a 1 kOhm nulling resistor into the first-stage output (Miller). The
       phase margin is judged at every unity crossing.
     - doc/sizing.rst, section 6: transient of integrator 1 at every corner, both
       compensations; tests/test_sizing.py for the settling budget and the crossings.
     - Exists. 8 to 13 ns at every corner.
   * - S2
     - Common-mode latch with VCMI at 0.35 V
     - A 0.3 V common-mode step of the bottom plates pushed the tail out of saturation at
       ss, -40 C. The first stage lost its balance and both outputs latched at the
       supply, since Ci feeds the output common mode back to the inputs.
     - High
     - VCMI is 0.25 V, which leaves the tail 112 mV or more at every corner.
     - doc/sizing.rst, section 6: the kick at every corner for both values of VCMI;
       tests/test_sizing.py at tt.
     - Exists. The output common mode returns to VCM at every corner.
   * - S3
     - OTA noise over the architecture's budget
     - The kit's nfet_01v8 gives about twice 4kT gm of drain noise. The folding sinks
       then dominate, and the integrating-phase noise sits 62.6 dB under the signal at
       ff_hot against the budget's 71.9 dB.
     - Medium
     - None kept. A scratch run outside the project's code, with 1.5 times the first
       stage's current and Cc, bought 1.1 dB of noise and slowed the ss_hot step from 8.7
       to 17.2 ns. The design keeps the loop's 0.9 dB margin and states it.
     - doc/sizing.rst, sections 2 and 10; DR10.
     - Stands. Peak SNDR 60.9 dB or more in the loop model.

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
     - To come with the integrator benches and the sizing work. Pending row in
       signoff/pending.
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
     - To come with the OTA benches. Pending row in signoff/pending.
