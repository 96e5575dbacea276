# ----------------------------------------------------------------------------
# ota.py                  Two-stage folded-cascode OTA schematic
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from sislay import tech
from sislay.cell import Cell, choice, count

NFET, PFET = tech.MOS_MODELS["nfet"], tech.MOS_MODELS["pfet"]

# ---- Device groups ---------------------------------------------------------
# Width and length per finger in um. Devices on one bias line share its unit,
# so finger counts set the current ratios: a pMOS unit on VBP and an nMOS unit
# on the IBIAS line each carry 10 uA. The CMFB steers 10 uA a side, the middle
# of its range, on top of the fixed pMOS sources.

P_UNIT = (8.0, 1.0)
N_UNIT = (4.0, 1.0)

GROUPS = {
    #  group       type    w, l         role
    "tail":      ("pfet", P_UNIT),      # tail current source
    "input":     ("pfet", (5.0, 0.5)),  # input pair, n-well on its source
    "sink":      ("nfet", N_UNIT),      # folding node current sinks
    "ncascode":  ("nfet", (4.0, 0.5)),
    "pcascode":  ("pfet", (4.0, 0.5)),
    "source":    ("pfet", P_UNIT),      # fixed part of the pMOS sources
    "steered":   ("pfet", P_UNIT),      # part that the CMFB steers
    "driver":    ("nfet", (4.0, 0.5)),  # second stage
    "load":      ("pfet", P_UNIT),      # second-stage current source
    "cm_pair":   ("nfet", (8.0, 1.0)),
    "cm_load":   ("pfet", P_UNIT),
    "cm_tail":   ("nfet", N_UNIT),
    "bias_n":    ("nfet", N_UNIT),
    "bias_p":    ("pfet", P_UNIT),
    "bias_nc":   ("nfet", (1.0, 4.0)),  # cascode gate bias diodes
    "bias_pc":   ("pfet", (2.0, 2.0)),
}

# Fingers of each group, and the passives, of the two sizes
SIZES = {
    "ota1": {"tail": 8, "input": 8, "sink": 8, "ncascode": 2, "pcascode": 4, "source": 3,
             "driver": 5, "load": 11, "cc_side_um": 17.0, "source_res_l_um": 4.0},
    "ota2": {"tail": 6, "input": 6, "sink": 6, "ncascode": 2, "pcascode": 3, "source": 2,
             "driver": 4, "load": 7, "cc_side_um": 14.7, "source_res_l_um": 6.3},
}
COMMON = {"steered": 1, "cm_pair": 2, "cm_load": 1, "cm_tail": 2,
          "bias_n": 1, "bias_p": 1, "bias_nc": 1, "bias_pc": 1}

# Passives: res_generic_po 1 um wide under the second-stage sources and in
# series with Cc, xhigh_po halves that sense the output common mode,
# cap_mim_m3_1 for Cc
CM_RES_W_UM = 0.35
CM_RES_L_UM = 210.0
NULLING_RES_L_UM = 21.0        # about 1 kOhm, near 1 / gm of the second stage

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "AVDD", "AVSS")

# (device, group, drain, gate, source, body)
NETLIST = [
    ("MT",   "tail",     "TAIL", "VBP",  "AVDD", "AVDD"),
    ("M1A",  "input",    "XA",   "INP",  "TAIL", "TAIL"),
    ("M1B",  "input",    "XB",   "INN",  "TAIL", "TAIL"),
    ("M3A",  "sink",     "XA",   "IBIAS", "AVSS", "AVSS"),
    ("M3B",  "sink",     "XB",   "IBIAS", "AVSS", "AVSS"),
    ("M5A",  "ncascode", "YA",   "VBNC", "XA",   "AVSS"),
    ("M5B",  "ncascode", "YB",   "VBNC", "XB",   "AVSS"),
    ("M7A",  "pcascode", "YA",   "VBPC", "ZA",   "AVDD"),
    ("M7B",  "pcascode", "YB",   "VBPC", "ZB",   "AVDD"),
    ("M9A",  "source",   "ZA",   "VBP",  "AVDD", "AVDD"),
    ("M9B",  "source",   "ZB",   "VBP",  "AVDD", "AVDD"),
    ("M9CA", "steered",  "ZA",   "VCMC", "AVDD", "AVDD"),
    ("M9CB", "steered",  "ZB",   "VCMC", "AVDD", "AVDD"),
    ("M11A", "driver",   "OUTP", "YA",   "SR",   "AVSS"),
    ("M11B", "driver",   "OUTN", "YB",   "SR",   "AVSS"),
    ("M13A", "load",     "OUTP", "VBP",  "AVDD", "AVDD"),
    ("M13B", "load",     "OUTN", "VBP",  "AVDD", "AVDD"),
    ("MC1",  "cm_pair",  "VCMC", "CMS",  "CT",   "AVSS"),
    ("MC2",  "cm_pair",  "CD2",  "VCM",  "CT",   "AVSS"),
    ("MC3",  "cm_load",  "VCMC", "VCMC", "AVDD", "AVDD"),
    ("MC4",  "cm_load",  "CD2",  "CD2",  "AVDD", "AVDD"),
    ("MCT",  "cm_tail",  "CT",   "IBIAS", "AVSS", "AVSS"),
    ("MB1",  "bias_n",   "IBIAS", "IBIAS", "AVSS", "AVSS"),
    ("MB2",  "bias_n",   "VBP",  "IBIAS", "AVSS", "AVSS"),
    ("MB3",  "bias_p",   "VBP",  "VBP",  "AVDD", "AVDD"),
    ("MB4",  "bias_nc",  "VBNC", "VBNC", "AVSS", "AVSS"),
    ("MB5",  "bias_pc",  "VBPC", "VBPC", "AVDD", "AVDD"),
    ("MB6",  "bias_p",   "VBNC", "VBP",  "AVDD", "AVDD"),
    ("MB7",  "bias_n",   "VBPC", "IBIAS", "AVSS", "AVSS"),
]


@dataclass(frozen=True)
class Ota(Cell):
    """Folded-cascode first stage with pMOS inputs, common-source second stage.

    One resistor under both second-stage sources lifts the first-stage output
    so that the nMOS cascodes stay saturated; it is a virtual ground for
    differential signals. Cc with a nulling resistor returns from each output
    to its first-stage output (Miller). Returning Cc to the folding node
    (Ahuja) rings near 600 MHz in the integrator (doc/sizing.rst, section 6).
    The CMFB senses the outputs through two xhigh_po halves and steers part of
    the first stage's pMOS sources. ota2 is ota1 with fewer fingers.
    tail_units other than the size's own cuts the tail alone, for studies.
    """

    label: str = choice("ota1", ("ota1", "ota2"))
    tail_units: int = count(0, 0, 8)
    compensation: str = choice("miller", ("miller", "ahuja"))

    @property
    def name(self) -> str:
        name = self.label
        if self.tail_units not in (0, SIZES[self.label]["tail"]):
            name += f"_tail{self.tail_units}"
        if self.compensation != "miller":
            name += f"_{self.compensation}"
        return name

    def ports(self):
        return PORTS

    def size(self, group: str) -> tuple:
        kind, (width, length) = GROUPS[group]
        fingers = SIZES[self.label].get(group, COMMON.get(group))
        if group == "tail" and self.tail_units:
            fingers = self.tail_units
        return kind, width, length, fingers

    def cc_side_um(self) -> float:
        return SIZES[self.label]["cc_side_um"]

    def devices(self):
        lines = []
        for name, group, drain, gate, source, body in NETLIST:
            kind, width, length, fingers = self.size(group)
            model = NFET if kind == "nfet" else PFET
            lines.append(f"X{name} {drain} {gate} {source} {body} {model} "
                         f"W={width:g} L={length:g} m={fingers}")
        cc = self.cc_side_um()
        res_l = SIZES[self.label]["source_res_l_um"]
        lines += [
            f"XRS SR AVSS sky130_fd_pr__res_generic_po W=1 L={res_l:g}",
            f"XRCA OUTP CMS AVSS sky130_fd_pr__res_xhigh_po W={CM_RES_W_UM} L={CM_RES_L_UM:g}",
            f"XRCB OUTN CMS AVSS sky130_fd_pr__res_xhigh_po W={CM_RES_W_UM} L={CM_RES_L_UM:g}",
        ]
        if self.compensation == "miller":
            lines += [
                f"XRZA OUTP CZA sky130_fd_pr__res_generic_po W=1 L={NULLING_RES_L_UM:g}",
                f"XRZB OUTN CZB sky130_fd_pr__res_generic_po W=1 L={NULLING_RES_L_UM:g}",
                f"XCCA CZA YA sky130_fd_pr__cap_mim_m3_1 W={cc:g} L={cc:g}",
                f"XCCB CZB YB sky130_fd_pr__cap_mim_m3_1 W={cc:g} L={cc:g}",
            ]
        else:
            lines += [f"XCCA OUTP XA sky130_fd_pr__cap_mim_m3_1 W={cc:g} L={cc:g}",
                      f"XCCB OUTN XB sky130_fd_pr__cap_mim_m3_1 W={cc:g} L={cc:g}"]
        return lines

    def children(self):
        return []

    def draw(self):
        raise NotImplementedError(f"{self.name}: the OTA layout is not drawn yet")

    def device_names(self) -> list:
        return [(name, GROUPS[group][0]) for name, group, *_ in NETLIST]
