# ----------------------------------------------------------------------------
# ota.py                  Two-stage folded-cascode OTA from the primitives
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from sislay.cell import Cell, choice, count
from sislay.primitives import CurrentMirror, DiffPair, MimArray, PolyRes, ResArray

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "AVDD", "AVSS")

# ---- Sizes -----------------------------------------------------------------
# A mirror unit is two fingers and carries 10 uA, the IBIAS current. Devices
# that mirror each other keep the mirror's finger width and length, because
# the kit's models are binned by finger width. Pair fingers are per side.

SIZES = {
    "ota1": {
        "pair": (5.0, 0.5, 8),          # pMOS input pair, w, l, fingers
        "tail": 8,                      # tail fingers a side, 5 uA each
        "sinks": 20,                    # units under each folding node
        "sources": 10,                  # fixed pMOS units above each first-stage output
        "steered": 12,                   # CMFB-steered fingers a side, 5 uA each
        "loads": 24,                    # second-stage load fingers a side
        "drivers": 6,                   # second-stage nMOS fingers a side
        "rs_l_um": 4.0,
        "cap_unit_um": 5.9,             # Cc is eight units a side
    },
    "ota2": {
        "pair": (5.0, 0.5, 6),
        "tail": 6,
        "sinks": 15,
        "sources": 7,
        "steered": 10,
        "loads": 16,
        "drivers": 4,
        "rs_l_um": 6.3,
        "cap_unit_um": 5.1,
    },
}

N_MIRROR = (2.0, 2.0, 1.0, 0.25)        # w, l, cascode w, cascode l
P_MIRROR = (4.0, 1.0, 2.0, 0.5)
CC_UNITS = 8
SENSE_CAP_UNITS = 2                     # across each CMFB half, keeps the CM loop stable
CM_RES_W_UM = 0.35
CM_SEGMENTS = 10
CM_SEGMENT_UM = 21.0
CM_RES_L_UM = CM_SEGMENTS * CM_SEGMENT_UM


# Starting values of the DC solution, near the typical operating point. The
# kit's xhigh_po body grows with the voltage across it, so without them the
# solver can settle with the sense node a kilovolt outside the rails, where the
# sense halves carry almost no current.
START_V = {"CMS": 0.9, "YA": 0.85, "YB": 0.85, "XA": 0.35, "XB": 0.35, "ZA": 1.5, "ZB": 1.5,
           "TAIL": 1.3, "VBP": 0.65, "VBNC": 1.2, "VBPC": 0.3, "VCMC": 0.65, "CT": 0.25,
           "CD2": 0.65, "SR": 0.05}


def pair_pattern(fingers: int) -> str:
    return "abba" if fingers % 4 == 0 else "abab"


@dataclass(frozen=True)
class Ota(Cell):
    """Folded-cascode first stage with pMOS inputs, common-source second stage.

    Cc returns from each output to its folding node (Ahuja). Every bias line
    follows from IBIAS through uncascoded feeds (VBP and VBPC from IBIAS,
    VBNC from VBP), so no loop of bias branches can rest at zero current. The nMOS cascodes
    carry about four times the input pair's current, so that the inner loop
    (output, Cc, folding node, cascode, first-stage output, second stage)
    crosses over below the cascode's pole. One polysilicon resistor under both
    second-stage sources lifts the first-stage outputs; it is a virtual ground
    for differential signals. The CMFB senses the outputs through two xhigh_po
    halves, each bridged by a MiM capacitor, and steers part of the pMOS
    sources. ota2 is ota1 scaled down. tail_units other than the size's own
    cuts the tail alone, compensation "miller" (Cc with a nulling resistor into
    the first-stage output) is the rejected alternative, and sense_units sets
    the MiM units across each sense half; all three are for studies, and only
    the size's own values are drawn.
    """

    label: str = choice("ota1", ("ota1", "ota2"))
    tail_units: int = count(0, 0, 16)
    compensation: str = choice("ahuja", ("ahuja", "miller"))
    sense_units: int = count(SENSE_CAP_UNITS, 0, 4)

    @property
    def name(self) -> str:
        name = self.label
        if self.tail_units not in (0, SIZES[self.label]["tail"]):
            name += f"_tail{self.tail_units}"
        if self.compensation != "ahuja":
            name += f"_{self.compensation}"
        if self.sense_units != SENSE_CAP_UNITS:
            name += f"_sense{self.sense_units}"
        return name

    def ports(self):
        return PORTS

    # ---- Parts -------------------------------------------------------------

    def sizes(self) -> dict:
        return SIZES[self.label]

    def tail_fingers(self) -> int:
        return self.tail_units or self.sizes()["tail"]

    def tail_current_ua(self) -> float:
        """Design value of the tail current: 5 uA a finger, both halves."""
        return 2 * 5.0 * self.tail_fingers()

    def parts(self) -> dict:
        size = self.sizes()
        w, l, fingers = size["pair"]
        nw, nl, ncw, ncl = N_MIRROR
        pw, pl, pcw, pcl = P_MIRROR
        tail = self.tail_fingers()
        unit = size["cap_unit_um"]
        parts = {
            "pair": DiffPair("pfet", w, l, fingers, 2, pair_pattern(fingers), "source"),
            "sinks": CurrentMirror("nfet", nw, nl, ncw, ncl, (size["sinks"], size["sinks"]), 2,
                                   taps="all"),
            "sources": CurrentMirror("pfet", pw, pl, pcw, pcl, (size["sources"], size["sources"]),
                                     2, taps="all"),
            "tail": DiffPair("pfet", pw, pl, tail, 2, pair_pattern(tail)),
            "loads": DiffPair("pfet", pw, pl, size["loads"], 2, pair_pattern(size["loads"])),
            "steered": DiffPair("pfet", pw, pl, size["steered"], 2,
                                pair_pattern(size["steered"])),
            "cmload": DiffPair("pfet", pw, pl, 2, 2, "abab"),
            "cmpair": DiffPair("nfet", 8.0, 1.0, 8, 2, "abba"),
            "nbias": DiffPair("nfet", nw, nl, 2, 2, "abab"),
            "cmtail": DiffPair("nfet", nw, nl, 2, 2, "abab"),
            "ncasfeed": DiffPair("pfet", pw, pl, 2, 2, "abab"),
            "drivers": DiffPair("nfet", 4.0, 1.0, size["drivers"], 2,
                                pair_pattern(size["drivers"])),
            "ncasbias": DiffPair("nfet", 0.42, 3.35, 2, 1, "abab"),
            "pcasbias": DiffPair("pfet", 1.0, 4.0, 2, 1, "abab"),
            "rs": PolyRes(1.0, size["rs_l_um"], (1,), "series", 1),
            "sense": ResArray(CM_RES_W_UM, CM_SEGMENT_UM, (CM_SEGMENTS, CM_SEGMENTS), "series", 1),
            "caps": MimArray(unit, unit, self.cap_groups(), 3, 8),
        }
        if self.compensation == "miller":
            parts["nulling"] = PolyRes(1.0, 7.0, (3, 3), "series", 2)
        return parts

    def cap_groups(self) -> tuple:
        """Sense A, Cc A, Cc B, sense B: each Cc's top plate lies between a sense cap's and
        the other Cc's, in the array's spines and tracks alike."""
        sense = (self.sense_units,) if self.sense_units else ()
        return sense + (CC_UNITS, CC_UNITS) + sense

    def connections(self) -> dict:
        """Nets on each part's ports, in the part's port order."""
        cc_a, cc_b = ("XA", "XB") if self.compensation == "ahuja" else ("YA", "YB")
        bottom_a, bottom_b = ("OUTP", "OUTN") if self.compensation == "ahuja" else ("CZA", "CZB")
        nets = {
            "pair": ("XA", "XB", "INP", "INN", "TAIL"),
            "sinks": ("IBIAS", "YA", "YB", "XA", "XB", "VBNC", "AVSS", "AVSS"),
            "sources": ("VBP", "YA", "YB", "ZA", "ZB", "VBPC", "AVDD", "AVDD"),
            "tail": ("TAIL", "TAIL", "VBP", "VBP", "AVDD", "AVDD"),
            "loads": ("OUTP", "OUTN", "VBP", "VBP", "AVDD", "AVDD"),
            "steered": ("ZA", "ZB", "VCMC", "VCMC", "AVDD", "AVDD"),
            "cmload": ("VCMC", "CD2", "VCMC", "CD2", "AVDD", "AVDD"),
            "cmpair": ("VCMC", "CD2", "CMS", "VCM", "CT", "AVSS"),
            "nbias": ("VBP", "VBPC", "IBIAS", "IBIAS", "AVSS", "AVSS"),
            "cmtail": ("CT", "CT", "IBIAS", "IBIAS", "AVSS", "AVSS"),
            "ncasfeed": ("VBNC", "VBNC", "VBP", "VBP", "AVDD", "AVDD"),
            "drivers": ("OUTP", "OUTN", "YA", "YB", "SR", "AVSS"),
            "ncasbias": ("VBNC", "VBNC", "VBNC", "VBNC", "AVSS", "AVSS"),
            "pcasbias": ("VBPC", "VBPC", "VBPC", "VBPC", "AVDD", "AVDD"),
            "rs": ("SR", "AVSS", "AVSS"),
            "sense": ("OUTP", "CMS", "OUTN", "CMS", "AVSS"),
            "caps": (("CMS", "OUTP") if self.sense_units else ()) + (cc_a, bottom_a, cc_b, bottom_b)
                    + (("CMS", "OUTN") if self.sense_units else ()) + ("AVSS", "AVSS"),
        }
        if self.compensation == "miller":
            nets["nulling"] = ("OUTP", "CZA", "OUTN", "CZB", "AVSS")
        return nets

    # ---- Schematic ---------------------------------------------------------

    def children(self):
        return list(self.parts().values())

    def devices(self):
        parts, nets = self.parts(), self.connections()
        lines = []
        for role, part in parts.items():
            if len(nets[role]) != len(part.ports()):
                raise ValueError(f"{self.name}: {role} has {len(part.ports())} ports, "
                                 f"{len(nets[role])} nets")
            lines.append(f"X{role} {' '.join(nets[role])} {part.name}")
        return lines

    # ---- Devices by their role, for the sizing's operating-point ledger ----

    def device_table(self) -> list:
        """(name, kind, w, l, fingers, [instance paths]) of each logical device."""
        parts = self.parts()
        table = []

        def add(name, role, *devices):
            part = parts[role]
            kind = part.device
            if role in ("sinks", "sources"):
                mirror = devices[0].startswith("xm")
                w = part.w_um if mirror else part.cascode_w_um
                l = part.l_um if mirror else part.cascode_l_um
                branch = int(devices[0][2:])
                fingers = 2 * part.units()[branch]
            else:
                w, l, fingers = part.w_um, part.l_um, part.fingers * len(devices)
            table.append((name, kind, w, l, fingers, [f"x{role}.{item}" for item in devices]))

        add("MT", "tail", "xa", "xb")
        add("M1A", "pair", "xa")
        add("M1B", "pair", "xb")
        add("M3A", "sinks", "xm1")
        add("M3B", "sinks", "xm2")
        add("M5A", "sinks", "xc1")
        add("M5B", "sinks", "xc2")
        add("M7A", "sources", "xc1")
        add("M7B", "sources", "xc2")
        add("M9A", "sources", "xm1")
        add("M9B", "sources", "xm2")
        add("M9CA", "steered", "xa")
        add("M9CB", "steered", "xb")
        add("M11A", "drivers", "xa")
        add("M11B", "drivers", "xb")
        add("M13A", "loads", "xa")
        add("M13B", "loads", "xb")
        add("MC1", "cmpair", "xa")
        add("MC2", "cmpair", "xb")
        add("MC3", "cmload", "xa")
        add("MC4", "cmload", "xb")
        add("MCT", "cmtail", "xa", "xb")
        add("MB1", "sinks", "xm0")
        add("MB1C", "sinks", "xc0")
        add("MB2", "nbias", "xa")
        add("MB3", "sources", "xm0")
        add("MB3C", "sources", "xc0")
        add("MB4", "ncasbias", "xa", "xb")
        add("MB5", "pcasbias", "xa", "xb")
        add("MB6", "ncasfeed", "xa", "xb")
        add("MB7", "nbias", "xb")
        return table

    def device_names(self) -> list:
        return [(name, kind) for name, kind, *_ in self.device_table()]

    def cc_pf_nominal(self) -> float:
        """Cc of one side at typical capacitance: the model adds 0.15 um to each side."""
        side = self.sizes()["cap_unit_um"] + 0.15
        return CC_UNITS * side * side * 2.0e-3

    def draw(self):
        if self.name != self.label:
            raise NotImplementedError(f"{self.name} is a study variant and is not drawn")
        from modulator.ota_layout import draw_ota
        return draw_ota(self)
