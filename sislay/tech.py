# ----------------------------------------------------------------------------
# tech.py                 SKY130 layers, drawing rules and device names
# ----------------------------------------------------------------------------

from dataclasses import dataclass

KIT = "sky130"
PROCESS = "sky130A"
DBU_UM = 0.001
GRID_NM = 5


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


# ---- Layers (GDS layer, datatype) ------------------------------------------

LAYERS = {
    "dnwell":     (64, 18),
    "nwell":      (64, 20),
    "nwell.lbl":  (64, 5),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "hvtp":       (78, 44),
    "li1":        (67, 20),
    "li1.lbl":    (67, 5),
    "li1.pin":    (67, 16),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1.lbl":   (68, 5),
    "met1.pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2.lbl":   (69, 5),
    "met2.pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3.lbl":   (70, 5),
    "met3.pin":   (70, 16),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4.lbl":   (71, 5),
    "met4.pin":   (71, 16),
    "capm":       (89, 44),
    "poly.res":   (66, 13),     # poly resistor marker
    "urpm":       (79, 20),     # 2 kOhm/sq implant of the xhigh_po body; rpm (86/20) is high_po
    "pnp":        (82, 44),     # PNP identification
    "boundary":   (235, 4),
}

# Routing layers in LEF order, with the cut below each
METALS = ("li1", "met1", "met2", "met3", "met4")
LEF_NAMES = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


# ---- Rules -----------------------------------------------------------------


@dataclass(frozen=True)
class Rule:
    value_um: float
    name: str          # the rule's name in the kit's decks
    deck: str          # "klayout" or "magic": where tests find the value

    @property
    def nm(self) -> int:
        return nm(self.value_um)


# Each value is read back from its deck by tests/test_tech.py.
RULES = {
    # diffusion and tap
    "diff_width":            Rule(0.15, "difftap.1", "klayout"),
    "gate_width_min":        Rule(0.42, "diff/tap.2", "magic"),
    "difftap_space":         Rule(0.27, "difftap.3", "klayout"),
    "nwell_enc_pdiff":       Rule(0.18, "diff/tap.8", "magic"),
    "nwell_width":           Rule(0.84, "nwell.1", "klayout"),
    "nwell_space":           Rule(1.27, "nwell.2a", "klayout"),
    # poly
    "poly_width":            Rule(0.15, "poly.1a", "klayout"),
    "poly_space":            Rule(0.21, "poly.2", "klayout"),
    "poly_diff_space":       Rule(0.075, "poly.4", "magic"),
    "poly_tap_space":        Rule(0.055, "poly.5", "magic"),
    "diff_ext_gate":         Rule(0.25, "poly.7", "magic"),
    "poly_endcap":           Rule(0.13, "poly.8", "magic"),
    # contacts to diffusion and poly
    "licon_size":            Rule(0.17, "licon.3", "klayout"),
    "licon_space":           Rule(0.17, "licon.2", "klayout"),
    "diff_enc_licon":        Rule(0.04, "licon.5a", "magic"),
    "diff_enc_licon_one":    Rule(0.06, "licon.5c", "magic"),
    "tap_enc_licon_one":     Rule(0.12, "licon.7", "magic"),
    "poly_enc_licon":        Rule(0.05, "licon.8", "magic"),
    "poly_enc_licon_one":    Rule(0.08, "licon.8a", "magic"),
    "licon_gate_space":      Rule(0.055, "licon.11", "magic"),
    "polycon_diff_space":    Rule(0.19, "licon.14", "magic"),
    "npc_width":             Rule(0.27, "npc.1", "klayout"),
    "npc_space":             Rule(0.27, "npc.2", "klayout"),
    "npc_difflicon_space":   Rule(0.09, "licon.4", "klayout"),
    "npc_enc_licon":         Rule(0.1, "licon.15", "klayout"),
    # implants
    "implant_width":         Rule(0.38, "nsdm.2", "klayout"),
    "implant_enc_diff":      Rule(0.125, "psd.5a", "magic"),
    "nwell_enc_ntap":        Rule(0.18, "diff/tap.10", "magic"),
    # local interconnect
    "li_width":              Rule(0.17, "li.1", "klayout"),
    "li_space":              Rule(0.17, "li.3", "klayout"),
    "li_enc_licon_one":      Rule(0.08, "li.5", "klayout"),
    "li_area":               Rule(0.0561, "li.6", "klayout"),
    # mcon and metal 1
    "mcon_size":             Rule(0.17, "ct.1_a", "klayout"),
    "mcon_space":            Rule(0.19, "ct.2", "klayout"),
    "m1_width":              Rule(0.14, "m1.1", "klayout"),
    "m1_space":              Rule(0.14, "m1.2", "klayout"),
    "m1_enc_mcon":           Rule(0.03, "791_m1.4", "klayout"),
    "m1_enc_mcon_one":       Rule(0.06, "m1.5", "klayout"),
    "m1_area":               Rule(0.083, "m1.6", "klayout"),
    # via and metal 2
    "via_size":              Rule(0.15, "via.1a_a", "klayout"),
    "via_space":             Rule(0.17, "via.2", "klayout"),
    "m1_enc_via":            Rule(0.055, "via.4a", "klayout"),
    "m1_enc_via_one":        Rule(0.085, "via.5a", "klayout"),
    "m2_width":              Rule(0.14, "m2.1", "klayout"),
    "m2_space":              Rule(0.14, "m2.2", "klayout"),
    "m2_enc_via":            Rule(0.055, "m2.4", "klayout"),
    "m2_enc_via_one":        Rule(0.085, "m2.5", "klayout"),
    "m2_area":               Rule(0.0676, "m2.6", "klayout"),
    # via2, metal 3, via3 and metal 4
    "via2_size":             Rule(0.2, "via2.1a_a", "klayout"),
    "via2_space":            Rule(0.2, "via2.2", "klayout"),
    "m2_enc_via2":           Rule(0.04, "via2.4", "klayout"),
    "m2_enc_via2_one":       Rule(0.085, "via2.5", "klayout"),
    "m3_enc_via2":           Rule(0.065, "m3.4", "klayout"),
    "m3_enc_via2_one":       Rule(0.085, "via2.5", "klayout"),
    "m3_width":              Rule(0.3, "m3.1", "klayout"),
    "m3_space":              Rule(0.3, "m3.2", "klayout"),
    "via3_size":             Rule(0.2, "via3.1_a", "klayout"),
    "via3_space":            Rule(0.2, "via3.2", "klayout"),
    "m3_enc_via3":           Rule(0.06, "via3.4", "klayout"),
    "m3_enc_via3_one":       Rule(0.09, "via3.5", "klayout"),
    "m4_enc_via3":           Rule(0.065, "m4.3", "klayout"),
    "m3_area":               Rule(0.24, "m3.6", "klayout"),
    "m4_width":              Rule(0.3, "m4.1", "klayout"),
    "m4_space":              Rule(0.3, "m4.2", "klayout"),
    "m4_area":               Rule(0.24, "m4.4a", "klayout"),
    "dnwell_nwell_space":    Rule(4.5, "nwell.7", "magic"),
    # MiM capacitor
    "capm_width":            Rule(1.0, "capm.1", "klayout"),
    "capm_space":            Rule(0.84, "capm.2a", "klayout"),
    "plate_space":           Rule(1.2, "capm.2b", "klayout"),
    "m3_enc_capm":           Rule(0.14, "capm.3", "klayout"),
    "capm_enc_via3":         Rule(0.14, "capm.4", "klayout"),
    "capm_via3_space":       Rule(0.14, "capm.5", "klayout"),
    "capm_m3_space":         Rule(1.34, "capm.11", "magic"),
    # xhigh_po resistor; rpm.3 to rpm.5 are written for rpm, and Magic draws urpm,
    # npc and psdm around an xhigh_po body to the same figures
    "res_space":             Rule(0.48, "poly.9", "klayout"),
    "res_contact_width":     Rule(0.35, "licon.1b + 2 * li.5", "magic"),
    "res_head_extension":    Rule(2.16, "licon.1c + li.5", "magic"),
    "res_licon_width":       Rule(0.19, "licon.1b/c", "klayout"),
    "res_licon_space":       Rule(0.35, "licon.2b", "klayout"),
    "urpm_width":            Rule(1.27, "urpm.1a", "klayout"),
    "urpm_enc_res":          Rule(0.2, "rpm.3", "klayout"),
    "psdm_enc_res":          Rule(0.11, "rpm.4", "klayout"),
    "npc_enc_res":           Rule(0.095, "rpm.5", "klayout"),
    # res_generic_po: plain poly under poly.res, read by Magic as mrp1; poly.9
    # (res_space) holds for it too
    "polyres_width":         Rule(0.33, "poly.3", "magic"),
}


def rule(key: str) -> int:
    """Rule value in nm."""
    return RULES[key].nm


# ---- Devices ---------------------------------------------------------------

MOS_MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# Gate sizes that the kit's 1.8 V models bin (W per finger, L)
MOS_W_UM = (0.42, 100.0)
MOS_L_UM = (0.15, 20.0)


# ---- Resistor model --------------------------------------------------------

XHIGH_SHEET = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}   # Ohm/sq at each level


def xhigh_body_factor(temp_c: float, sheet: float) -> float:
    """Temperature factor of the xhigh_po body in the kit's model, about 25 C.

    tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6. ngspice drops them because the
    body's value depends on its own voltage.
    """
    tc1 = -1.47e-3 - 5e-7 * sheet
    delta = temp_c - 25.0
    return 1 + tc1 * delta + 2.7e-6 * delta ** 2
