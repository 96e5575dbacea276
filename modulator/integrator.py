# ----------------------------------------------------------------------------
# integrator.py           Switched-capacitor integrators from the primitives
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from modulator.ota import Ota
from sislay.cell import Cell, choice
from sislay.primitives import MimArray, Switch

# ---- Ports -----------------------------------------------------------------
# P1, P2: phi1 and phi2 with their complements P1B, P2B (transmission gates).
# P1E, P2E: the early phases of the top-plate switches, P1EB and P2EB their
# complements on the half-size dummies. RP = phi2 and the bit, RN = phi2 and
# not the bit, RPB and RNB their complements: they steer VREFP and VREFN.

SIGNAL = ("INP", "INN", "OUTP", "OUTN", "VREFP", "VREFN", "VCM", "VCMI", "IBIAS")
CLOCKS = {
    "integrator1": ("P1", "P1B", "P1E", "P1EB", "P2E", "P2EB", "RP", "RPB", "RN", "RNB"),
    "integrator2": ("P1", "P1B", "P2", "P2B", "P1E", "P1EB", "P2E", "P2EB",
                    "RP", "RPB", "RN", "RNB"),
}
SUPPLY = ("AVDD", "AVSS")

# ---- Sizes -----------------------------------------------------------------
# Every switch finger is 4/0.15. A transmission gate of one such finger a
# device has about 50 kOhm at 1.0 V at ss, -40 C, so integrator 1's input
# gates take 12 fingers a device; integrator 2's Cs2 is 0.15 pF and takes 6.
# VREFP passes a pMOS alone and VREFN an nMOS alone, each with 1.35 V of drive.

FINGER = (4.0, 0.15)
SIZES = {
    "integrator1": {"input": 12, "refp": 8, "refn": 4, "top": 4, "unit_um": 5.0,
                    "groups": (8, 24, 24, 8), "grid": (8, 8)},
    "integrator2": {"input": 6, "common": 4, "reference": 2, "refp": 2, "refn": 2,
                    "top": 4, "unit_um": 3.535, "groups": (6, 4, 12, 12, 4, 6),
                    "grid": (7, 7)},
}
OTA_OF = {"integrator1": "ota1", "integrator2": "ota2"}


def switch(device: str, fingers: int, dummy: int = 0) -> Switch:
    return Switch(device, *FINGER, fingers, dummy)


@dataclass(frozen=True)
class Integrator(Cell):
    """A fully differential integrator with bottom-plate sampling and four phases.

    Side P samples INP on its bottom plate in phi1 while P1E holds its top
    plate at VCMI; in phi2 the bottom plate takes VREFP or VREFN by the bit and
    P2E joins the top plate to the summing node on the OTA's INN, whose Ci
    returns from OUTP. The output therefore integrates a (Vin - Vref) each
    period. The top-plate switches carry half-size dummies driven by the
    opposite phase: P1E's on the top plate, P2E's on the summing node.
    integrator2 samples integrator 1's output on Cs2 in phi1 and takes VCM in
    phi2; its Cr2 shares the top plate, takes VCM in phi1 and the reference by
    the bit in phi2.
    """

    label: str = choice("integrator1", ("integrator1", "integrator2"))

    @property
    def name(self) -> str:
        return self.label

    def ports(self):
        return SIGNAL + CLOCKS[self.label] + SUPPLY

    def sizes(self) -> dict:
        return SIZES[self.label]

    def ota(self) -> Ota:
        return Ota(OTA_OF[self.label])

    def caps(self) -> MimArray:
        size = self.sizes()
        unit = size["unit_um"]
        return MimArray(unit, unit, size["groups"], *size["grid"], placement="mirrored")

    # ---- Parts and their nets ----------------------------------------------

    def parts(self) -> dict:
        """Each part by its role, with the nets on its ports in port order."""
        size = self.sizes()
        ota = self.ota()
        parts = {"ota": (ota, ("SUMP", "SUMN", "OUTP", "OUTN", "VCM", "IBIAS", "AVDD", "AVSS"))}
        if self.label == "integrator1":
            # Cs1 P, Ci1 P, Ci1 N, Cs1 N: each capacitor's halves stand at mirrored
            # places in the group list, as the array pairs them. Top plates on the
            # summing side.
            caps = ("TOPP", "BOTP", "SUMN", "OUTP", "SUMP", "OUTN", "TOPN", "BOTN")
        else:
            # Cs2 P, Cr2 P, Ci2 P, Ci2 N, Cr2 N, Cs2 N, paired likewise
            caps = ("TOPP", "BOTP", "TOPP", "BOTRP", "SUMN", "OUTP",
                    "SUMP", "OUTN", "TOPN", "BOTRN", "TOPN", "BOTN")
        parts["caps"] = (self.caps(), caps + ("AVSS", "AVSS"))
        for side, summing, ref_on, ref_off in (("P", "SUMN", "RP", "RN"), ("N", "SUMP", "RN", "RP")):
            bottom, top = f"BOT{side}", f"TOP{side}"
            fingers = size["input"]
            parts[f"s1n{side}"] = (switch("nfet", fingers), (bottom, f"IN{side}", "P1", "AVSS"))
            parts[f"s1p{side}"] = (switch("pfet", fingers), (bottom, f"IN{side}", "P1B", "AVDD"))
            reference = bottom
            if self.label == "integrator2":
                # Cs2's bottom plate takes VCM in phi2; Cr2 takes VCM in phi1
                common = size["common"]
                parts[f"s2n{side}"] = (switch("nfet", common), (bottom, "VCM", "P2", "AVSS"))
                parts[f"s2p{side}"] = (switch("pfet", common), (bottom, "VCM", "P2B", "AVDD"))
                reference = f"BOTR{side}"
                fingers = size["reference"]
                parts[f"scn{side}"] = (switch("nfet", fingers), (reference, "VCM", "P1", "AVSS"))
                parts[f"scp{side}"] = (switch("pfet", fingers), (reference, "VCM", "P1B", "AVDD"))
            # VREFP on this side with the bit that matches it, VREFN with the other
            parts[f"srp{side}"] = (switch("pfet", size["refp"]),
                                   (reference, "VREFP", f"{ref_on}B", "AVDD"))
            parts[f"srn{side}"] = (switch("nfet", size["refn"]),
                                   (reference, "VREFN", ref_off, "AVSS"))
            top_fingers = size["top"]
            parts[f"s1e{side}"] = (switch("nfet", top_fingers, top_fingers // 2),
                                   (top, "VCMI", "P1E", "P1EB", "AVSS"))
            parts[f"s2e{side}"] = (switch("nfet", top_fingers, top_fingers // 2),
                                   (summing, top, "P2E", "P2EB", "AVSS"))
        return parts

    # ---- Schematic ---------------------------------------------------------

    def children(self):
        seen = {}
        for part, _ in self.parts().values():
            seen.setdefault(part.name, part)
        return list(seen.values())

    def devices(self):
        lines = []
        for role, (part, nets) in self.parts().items():
            if len(nets) != len(part.ports()):
                raise ValueError(f"{self.name}: {role} has {len(part.ports())} ports, "
                                 f"{len(nets)} nets")
            lines.append(f"X{role} {' '.join(nets)} {part.name}")
        return lines

    def switch_roles(self) -> dict:
        """Each switch's role with its device and its nets by port name."""
        return {role: (part.device, dict(zip(part.ports(), nets)))
                for role, (part, nets) in self.parts().items() if isinstance(part, Switch)}

    def draw(self):
        from modulator.integrator_layout import draw_integrator
        return draw_integrator(self)
