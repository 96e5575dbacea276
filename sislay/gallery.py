# ----------------------------------------------------------------------------
# gallery.py              Primitive gallery that sign-off checks
# ----------------------------------------------------------------------------

from sislay.primitives import (CurrentMirror, DiffPair, DnwProbe, MimArray, PnpArray, PolyRes,
                               ResArray, Switch)

CELLS = (
    DiffPair("nfet", w_um=2.0, l_um=0.5, fingers=4, dummies=1, pattern="abba"),
    DiffPair("nfet", w_um=1.0, l_um=0.15, fingers=6, dummies=2, pattern="abab"),
    DiffPair("pfet", w_um=3.0, l_um=1.0, fingers=8, dummies=2, pattern="abba", body="well"),
    DiffPair("pfet", w_um=1.5, l_um=0.5, fingers=2, dummies=0, pattern="abab", body="source"),
    CurrentMirror("nfet", w_um=2.0, l_um=1.0, cascode_w_um=2.0, cascode_l_um=0.5,
                  ratios=(1, 2), dummies=1),
    CurrentMirror("pfet", w_um=3.0, l_um=1.0, cascode_w_um=2.0, cascode_l_um=0.5,
                  ratios=(2, 4), dummies=2),
    # the OTA's folding sinks, with the folding nodes out on X1 to X3
    CurrentMirror("nfet", w_um=2.0, l_um=2.0, cascode_w_um=1.0, cascode_l_um=0.25,
                  ratios=(20, 20, 1), dummies=2, taps="all"),
    DnwProbe(w_um=2.0, l_um=0.5, fingers=2),
    # integrator 1: Cs1 and Ci1 of each half in 50 fF units (doc/sizing.rst), the
    # second half's groups reversed
    MimArray(unit_w_um=5.0, unit_l_um=5.0, groups=(8, 24, 24, 8), rows=8, columns=8,
             placement="mirrored"),
    # integrator 2: Cs2, Cr2 and Ci2 of each half in 25 fF units, likewise
    MimArray(unit_w_um=3.535, unit_l_um=3.535, groups=(6, 4, 12, 12, 4, 6), rows=7,
             columns=7, placement="mirrored"),
    # ota1's CMFB half: 10 segments of 21 um in series
    ResArray(width_um=0.35, length_um=21.0, groups=(10,), connection="series", dummies=1),
    ResArray(width_um=1.41, length_um=10.0, groups=(4, 4), connection="parallel", dummies=2),
    # ota1's source resistor, W=1 L=4, as one segment
    PolyRes(width_um=1.0, length_um=4.0, groups=(1,), connection="series", dummies=1),
    # two matched series groups of three segments
    PolyRes(width_um=1.0, length_um=7.0, groups=(3, 3), connection="series", dummies=2),
    PnpArray("W3p40L3p40"),
    PnpArray("W0p68L0p68"),
    # the integrators' switches
    Switch("nfet", w_um=4.0, l_um=0.15, fingers=12),
    Switch("pfet", w_um=4.0, l_um=0.15, fingers=12),
    Switch("nfet", w_um=4.0, l_um=0.15, fingers=6),
    Switch("pfet", w_um=4.0, l_um=0.15, fingers=6),
    Switch("nfet", w_um=4.0, l_um=0.15, fingers=4, dummy=2),
    Switch("nfet", w_um=4.0, l_um=0.15, fingers=4),
    Switch("pfet", w_um=4.0, l_um=0.15, fingers=4),
    Switch("nfet", w_um=4.0, l_um=0.15, fingers=2),
    Switch("pfet", w_um=4.0, l_um=0.15, fingers=2),
    Switch("pfet", w_um=4.0, l_um=0.15, fingers=8),
    # odd fingers, so the row ends on a drain
    Switch("nfet", w_um=1.0, l_um=0.5, fingers=3, dummy=1),
)
