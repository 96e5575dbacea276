# ----------------------------------------------------------------------------
# sizing.py               Hand sizing of the first stage, from the kit's models
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

from modulator import spice
from modulator.loop import Integrator, Loop, peak_sndr
from modulator.ota import CC_UNITS, CM_RES_L_UM, CM_RES_W_UM, START_V, Ota
from sislay.primitives import MimArray
from sislay.tech import XHIGH_SHEET, xhigh_body_factor
from sislay.cell import Checked, count, number

BOLTZMANN = 1.380649e-23
LN_1000 = math.log(1000.0)


@dataclass(frozen=True)
class Inputs(Checked):
    """System figures that the sizing starts from."""

    fs_mhz: float = number(19.2, 1.0, 100.0, "MHz")
    osr: int = count(48, 8, 512)
    order: int = count(2, 1, 4)
    vref_v: float = number(0.9, 0.1, 1.8, "V")
    signal_dbfs: float = number(-6.0, -40.0, 0.0, "dBFS")
    cs1_pf: float = number(0.4, 0.4, 10.0, "pF")
    a1: float = number(1 / 3, 0.05, 1.0)
    cs2_pf: float = number(0.15, 0.05, 10.0, "pF")
    noise_temp_c: float = number(125.0, -40.0, 150.0, "C")
    gamma: float = number(2 / 3, 0.5, 2.0)
    vcmi_v: float = number(0.25, 0.1, 0.9, "V")
    vcm_v: float = number(0.9, 0.5, 1.3, "V")
    window_ns: float = number(20.0, 5.0, 26.0, "ns")
    input_wiring_pf: float = number(0.02, 0.0, 1.0, "pF")
    output_wiring_pf: float = number(0.05, 0.0, 1.0, "pF")
    band_low_hz: float = number(586.0, 1.0, 1e4, "Hz")

    @property
    def ci1_pf(self) -> float:
        return self.cs1_pf / self.a1

    @property
    def band_hz(self) -> float:
        return self.fs_mhz * 1e6 / (2 * self.osr)

    @property
    def signal_power(self) -> float:
        """Mean square of the test sine, differential V^2."""
        amplitude = self.vref_v * 10 ** (self.signal_dbfs / 20)
        return amplitude ** 2 / 2


def db(ratio: float) -> float:
    return 10 * math.log10(ratio)


def kelvin(celsius: float) -> float:
    return celsius + 273.15


# ---- Dynamic range and noise -----------------------------------------------


def ideal_dynamic_range_db(order: int, osr: int) -> float:
    """The paper's equation (1)."""
    return db(1.5 * (2 * order + 1) / math.pi ** (2 * order) * osr ** (2 * order + 1))


def ktc_inband_v2(cs_pf: float, temp_c: float, osr: int) -> float:
    """Sampling noise of a differential integrator, equation (2), in band."""
    return 8 * BOLTZMANN * kelvin(temp_c) / (cs_pf * 1e-12) / osr


def integrating_referral(inputs: Inputs, input_pf: float) -> float:
    """Input-referred share of integrator 1's output noise while it integrates.

    The summing node sees only capacitors, so its noise is beta times the
    output noise. When phi2 ends Cs1 leaves with Cs1 times that noise on it,
    and Ci1 passes a1 of it to the output, one to one at the input: the share
    is beta^2. The OTA's input capacitance and the wiring stay on the node, so
    they enter beta only.
    """
    cp = input_pf + inputs.input_wiring_pf
    beta = inputs.ci1_pf / (inputs.ci1_pf + inputs.cs1_pf + cp)
    return beta ** 2


def ota_inband_v2(inputs: Inputs, alpha: float, beta: float, cc_pf: float,
                  input_pf: float) -> float:
    """OTA thermal noise of the integrating phase, referred to the input, in band.

    The closed loop's output noise, 2kT gamma (1 + alpha) / (beta Cc), is referred
    to the input as the summing node's noise and divided by OSR for the band.
    """
    output = 2 * BOLTZMANN * kelvin(inputs.noise_temp_c) * inputs.gamma * (1 + alpha) \
        / (beta * cc_pf * 1e-12)
    return output * integrating_referral(inputs, input_pf) / inputs.osr


# ---- OTA runs --------------------------------------------------------------

OP_FIELDS = ("id", "gm", "gds", "vds", "vdsat", "vgs", "vth")
NODES = ("TAIL", "XA", "YA", "ZA", "SR", "IBIAS", "VBP", "VBNC", "VBPC", "VCMC", "CT", "CMS")


COMPARATOR_INPUT_PF = 0.05


def load_pf(inputs: Inputs, ota: Ota, input_pf: float) -> float:
    """Load on each OTA output while it integrates, or the next stage while it holds.

    ota1: Ci1 in series with Cs1 and its summing node, or Cs2 of integrator 2.
    ota2: Ci2 in series with Cs2, Cr2 and its summing node, or the comparator.
    """
    if ota.label == "ota1":
        ci, cs, next_pf = inputs.ci1_pf, inputs.cs1_pf, inputs.cs2_pf
    else:
        ci, cs, next_pf = 2 * inputs.cs2_pf, inputs.cs2_pf * 5 / 3, COMPARATOR_INPUT_PF
    cs += input_pf + inputs.input_wiring_pf
    return max(ci * cs / (ci + cs), next_pf) + inputs.output_wiring_pf


def sense_nodeset(inputs: Inputs) -> str:
    """Starting values of the OTA's inner nodes and both outputs (modulator.ota.START_V),
    and 10 TOhm from every node to ground, which keeps the matrix whole where a node
    between two xhigh_po segments loses its conductance in a Newton step."""
    values = [f"v(xdut.{node.lower()})={value:g}" for node, value in START_V.items()]
    return ".option rshunt=1e13\n.nodeset " + " ".join(
        values + [f"v(outp)={inputs.vcm_v:g}", f"v(outn)={inputs.vcm_v:g}"])


def run_ota_deck(deck: str, corner: spice.Corner, wanted=(), files=()) -> dict:
    """Run an OTA deck from the typical start values, and once more from ngspice's own.

    The start values suit the chosen design; a study variant can find its DC
    solution only from ngspice's own start. A deck that fails both ways fails.
    """
    try:
        return physical(spice.run(deck, corner, wanted, files=files), corner)
    except spice.SpiceError as first:
        starts = [line for line in deck.splitlines() if line.startswith(".nodeset v(xdut.")]
        if not starts:
            raise
        bare = "\n".join(line for line in deck.splitlines() if line not in starts)
        try:
            return physical(spice.run(bare, corner, wanted, files=files), corner)
        except spice.SpiceError as second:
            raise spice.SpiceError(f"{first}; from ngspice's own start: {second}") from second


def physical(figures: dict, corner: spice.Corner) -> dict:
    """The figures of a run whose printed node voltages all lie within the supply.

    The kit's xhigh_po body lets ngspice settle in states with nodes far outside
    it, which no circuit of these devices can reach.
    """
    for name, value in figures.items():
        if name.startswith("node_") and not -0.1 <= value <= corner.vdd + 0.1:
            raise spice.SpiceError(f"{name[5:]} = {value:.4g} V lies outside the supply at "
                                   f"{corner.name}")
    return figures


def ota_deck(ota: Ota, inputs: Inputs, cload_pf: float) -> str:
    """One run: .op with every device, .ac open loop, .noise, DC transfer.

    The DC transfer is a ramp of the input over 1 s, far slower than the open
    loop's dominant pole, because a .dc sweep restarts the operating point at its
    first point, where the xhigh_po body's voltage term can stop the solver. The
    ramp starts balanced, falls to its low end in 50 ms and then rises; the
    rising part is the transfer.
    """
    lines = [f"* {ota.name} open loop with the integrator's load", ota.spice(),
             "Vdd AVDD 0 {vdd}", "Vss AVSS 0 0", f"Vcm VCM 0 {inputs.vcm_v}",
             "Ib AVDD IBIAS 10u", sense_nodeset(inputs),
             f"Vcmi VCMI 0 dc {inputs.vcmi_v}", "Vd VD 0 dc 0 ac 1 pwl(0 0 1 0)",
             "Eip INP VCMI VD 0 0.5", "Ein INN VCMI VD 0 -0.5",
             f"Xdut INP INN OUTP OUTN VCM IBIAS AVDD AVSS {ota.name}",
             f"Cla OUTP 0 {cload_pf}p", f"Clb OUTN 0 {cload_pf}p",
             ".control", "op",
             "let supply = -i(vdd)", "echo op_supply_a = $&supply"]
    for node in NODES:
        path = node.lower() if node in ota.ports() else f"xdut.{node.lower()}"
        lines += [f"let node = v({path})", f"echo node_{node} = $&node"]
    lines += ["let node = (v(outp) + v(outn)) / 2", "echo node_OUTCM = $&node"]
    for name, kind, _, _, _, paths in ota.device_table():
        for index, path in enumerate(paths):
            probe = f"@m.xdut.{path}.msky130_fd_pr__{kind}_01v8"
            for item in OP_FIELDS:
                lines += [f"let value = {probe}[{item}]",
                          f"echo op_{name}_{index}_{item} = $&value"]
    lines += [
        "ac dec 40 1 10g",
        "let gain = db(v(outp) - v(outn))",
        "let phase = 180 / pi * cph(v(outp) - v(outn))",
        "meas ac gain_db find gain at=1",
        "wrdata open_loop.txt gain phase",
        f"noise v(outp, outn) vd dec 40 {inputs.band_low_hz} {inputs.band_hz}",
        "setplot noise1", "wrdata noise.txt inoise_spectrum",
        "alter @vd[pwl] = [ 0 0 0.05 -200u 1 200u ]",
        "tran 0.5m 1 0 0.5m",
        "let vin = v(vd)",
        "let vout = v(outp) - v(outn)",
        "wrdata transfer.txt vin vout",
        ".endc", ".end"]
    return "\n".join(lines)


@dataclass
class OtaRun:
    corner: str
    devices: dict           # name -> {id, gm, ...}
    nodes: dict
    supply_ma: float
    gain_db: float
    ugf_mhz: float
    pm_deg: float
    inoise_v2: float
    linear_range_v: float
    cload_pf: float

    def margin(self, name: str) -> float:
        op = self.devices[name]
        return abs(op["vds"]) - abs(op["vdsat"])

    def smallest_margin(self) -> tuple:
        name = min(self.devices, key=self.margin)
        return name, self.margin(name)


def unity_crossings(rows: list) -> tuple:
    """First unity-gain frequency, and the least phase margin over every crossing.

    A response that comes back above 0 dB after its first crossing is judged at
    each crossing, so a resonance past the first one cannot hide.
    """
    data = np.array(rows)
    if data.ndim != 2 or len(data) < 3:
        raise spice.SpiceError("the open-loop sweep has too few points")
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, -1]
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(phase)):
        raise spice.SpiceError("the open-loop sweep is garbled")
    above = gain > 0
    crossings = np.where(above[:-1] != above[1:])[0]
    if not above[0] or not len(crossings):
        raise spice.SpiceError("the open-loop gain does not cross 0 dB")
    margins, first = [], None
    for index in crossings:
        share = gain[index] / (gain[index] - gain[index + 1])
        at = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        first = at if first is None else first
        margins.append(180 + angle)
    return float(first), float(min(margins))


def band_power(rows: list) -> float:
    """Integral of a noise density (V/sqrt(Hz), as ngspice writes it) over its sweep, V^2."""
    data = np.array(rows)
    if data.ndim != 2 or len(data) < 2:
        raise spice.SpiceError("the noise sweep has too few points")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise spice.SpiceError("the noise sweep is garbled")
    return float(np.trapezoid(density ** 2, frequency))


SUPPLY_LIMIT_V = 2.0            # no differential output of a 1.8 V OTA reaches it


def linear_range(rows: list) -> float:
    """Output range, +- differential, over which the gain is within 6 dB of its peak."""
    if len(rows) < 5:
        raise spice.SpiceError("the DC transfer has too few points")
    data = np.array(rows)
    vin, vout = data[:, 0], data[:, -1]
    if not np.all(np.isfinite(vout)) or np.max(np.abs(vout)) > SUPPLY_LIMIT_V:
        raise spice.SpiceError("the DC transfer leaves the supply")
    slope = np.gradient(vout, vin)
    peak = np.max(np.abs(slope))
    inside = np.abs(slope) >= peak / 2
    if not inside.any():
        raise spice.SpiceError("the DC transfer has no linear part")
    low, high = vout[inside].min(), vout[inside].max()
    return float(min(-low, high))


def run_ota(ota: Ota, inputs: Inputs, corner: spice.Corner, input_pf: float) -> OtaRun:
    cload = load_pf(inputs, ota, input_pf)
    wanted = ["gain_db", "op_supply_a"]
    figures = run_ota_deck(ota_deck(ota, inputs, cload), corner, wanted,
                        files=("transfer.txt", "noise.txt", "open_loop.txt"))
    ugf_hz, pm_deg = unity_crossings(figures["open_loop.txt"])
    devices = {name: merged_op(figures, name, len(paths))
               for name, _, _, _, _, paths in ota.device_table()}
    nodes = {node: figures[f"node_{node}"] for node in NODES + ("OUTCM",)}
    rows = figures["transfer.txt"]
    start = min(range(len(rows)), key=lambda index: rows[index][1]) if rows else 0
    transfer = [[row[1], row[3]] for row in rows[start:]]
    return OtaRun(corner.name, devices, nodes, figures["op_supply_a"] * 1e3,
                  figures["gain_db"], ugf_hz / 1e6, pm_deg,
                  band_power(figures["noise.txt"]), linear_range(transfer), cload)


SUMMED = ("id", "gm", "gds")


def merged_op(figures: dict, name: str, parts: int) -> dict:
    """One logical device's operating point from its parts in parallel.

    Currents and conductances add; voltages are the first part's.
    """
    values = [{item: figures[f"op_{name}_{index}_{item}"] for item in OP_FIELDS}
              for index in range(parts)]
    merged = dict(values[0])
    for item in SUMMED:
        merged[item] = sum(value[item] for value in values)
    return merged


def input_capacitance_pf(ota: Ota) -> float:
    """Gate capacitance of one input device in saturation, 2/3 W L Cox."""
    part = ota.parts()["pair"]
    width, length, fingers = part.w_um, part.l_um, part.fingers
    cox_f_per_um2 = 8.5e-15
    return 2 / 3 * width * length * fingers * cox_f_per_um2 * 1e12


# ---- Settling --------------------------------------------------------------


@dataclass
class Settling:
    beta: float
    step_v: float           # largest output step, differential
    slew_v_per_us: float
    slew_ns: float
    tau_ns: float
    settle_ns: float
    tau_needed_ns: float


def settling(inputs: Inputs, run: OtaRun, ci_pf: float, cs_pf: float, step_v: float,
             cc_pf: float) -> Settling:
    """Slew, then settle linearly to 0.1 %, within the window.

    cs_pf is all that hangs on the summing node besides Ci, the OTA's input included.
    """
    beta = ci_pf / (ci_pf + cs_pf)
    slew = abs(run.devices["MT"]["id"]) * 1e6 / cc_pf          # uA / pF = V / us
    slew_ns = step_v / 2 / slew * 1e3
    tau = 1 / (2 * math.pi * beta * run.ugf_mhz * 1e6) * 1e9
    needed = (inputs.window_ns - slew_ns) / LN_1000
    return Settling(beta, step_v, slew, slew_ns, tau, slew_ns + LN_1000 * tau, needed)


def first_settling(inputs: Inputs, run: OtaRun, input_pf: float, cc: float) -> Settling:
    """Integrator 1: its largest step is a1 times the input plus the reference."""
    cs = inputs.cs1_pf + input_pf + inputs.input_wiring_pf
    return settling(inputs, run, inputs.ci1_pf, cs, inputs.a1 * 2 * inputs.vref_v, cc)


def second_settling(inputs: Inputs, run: OtaRun, input_pf: float, cc: float) -> Settling:
    """Integrator 2: g2 times the first output at its ideal peak, plus h2 times Vref."""
    ci = 2 * inputs.cs2_pf
    cs = inputs.cs2_pf * 5 / 3 + input_pf + inputs.input_wiring_pf
    step = (0.5 * 0.91 + 1 / 3) * inputs.vref_v
    return settling(inputs, run, ci, cs, step, cc)


# ---- Thermal noise factor of the kit's devices ------------------------------


def gamma_deck(kind: str, width: float, length: float, fingers: int, gate_v: float,
               device: str = "") -> str:
    """Drain noise current of one device at its operating point, gate held by a source.

    The current through Vsense comes out as a voltage of 1 V/A on node O. A plain
    element line in device replaces the transistor, for tests of the bench.
    """
    n = kind == "nfet"
    rails = "0 0" if n else "AVDD AVDD"
    element = device or f"Xm DM G {rails} sky130_fd_pr__{kind}_01v8 W={width:g} L={length:g} m={fingers}"
    conductance = f"@m.xm.msky130_fd_pr__{kind}_01v8[gm]" if not device else "1 / @r1[r]"
    return "\n".join([
        f"* thermal noise factor of {kind}", "Vdd AVDD 0 {vdd}", f"Vg G 0 {gate_v}",
        f"Vd D 0 dc {0.5 if n else 1.3} ac 1", element,
        "Vsense D DM 0", "Hout O 0 Vsense 1", "Rout O 0 1e9 noisy=0",
        ".control", "op", f"let value = {conductance}",
        "echo gm_s = $&value", "noise v(o) vd lin 2 1e9 1.1e9", "setplot noise1",
        "let value = onoise_spectrum[0]", "echo density = $&value", ".endc", ".end"])


def gamma_eff(ota: Ota, run: OtaRun, device: str, corner: spice.Corner) -> float:
    """Drain thermal noise over 4kT gm of one of the OTA's devices at 1 GHz."""
    kind, width, length, fingers = next(row[1:5] for row in ota.device_table() if row[0] == device)
    op = run.devices[device]
    gate = abs(op["vgs"]) if kind == "nfet" else corner.vdd - abs(op["vgs"])
    figures = spice.run(gamma_deck(kind, width, length, fingers, gate), corner,
                        ["gm_s", "density"])
    return figures["density"] ** 2 / (4 * BOLTZMANN * kelvin(corner.temp) * figures["gm_s"])


def second_stage_noise_v2(inputs: Inputs, run: OtaRun, gammas: dict, beta: float,
                          temp_c: float) -> float:
    """Output noise of the second stage while integrator 1 integrates, by hand.

    2kT gamma_n (1 + alpha2) / CL: the output node's kT/C with the drivers' and
    loads' noise, CL being the load and Ci in series with Cs.
    """
    op = run.devices
    kt = BOLTZMANN * kelvin(temp_c)
    gamma_n, gamma_p = gammas["nfet"], gammas["pfet"]
    alpha2 = gamma_p * op["M13A"]["gm"] / (gamma_n * op["M11A"]["gm"])
    ci, cs = inputs.ci1_pf, inputs.ci1_pf * (1 - beta) / beta
    load = inputs.cs2_pf + inputs.output_wiring_pf + ci * cs / (ci + cs)
    return 2 * kt * gamma_n * (1 + alpha2) / (load * 1e-12)


def hand_integrating_noise_v2(inputs: Inputs, run: OtaRun, gammas: dict, beta: float,
                              cc_pf: float, temp_c: float) -> float:
    """Output noise of integrator 1 while it integrates, by hand.

    First stage: 2kT gamma_p (1 + alpha) / (beta Cc), alpha weighting the sinks and
    pMOS sources by their own gamma. Second stage: second_stage_noise_v2.
    """
    op = run.devices
    kt = BOLTZMANN * kelvin(temp_c)
    gamma_n, gamma_p = gammas["nfet"], gammas["pfet"]
    alpha = (gamma_n * op["M3A"]["gm"] + gamma_p * (op["M9A"]["gm"] + op["M9CA"]["gm"])) \
        / (gamma_p * op["M1A"]["gm"])
    first = 2 * kt * gamma_p * (1 + alpha) / (beta * cc_pf * 1e-12)
    return first + second_stage_noise_v2(inputs, run, gammas, beta, temp_c)


# ---- Integrator 1 in its integrating phase ---------------------------------

KICK_V = 0.3                   # common-mode step of both bottom plates
KICK_NS = 300                  # long enough to show a slow common-mode ring


def integrator_deck(ota: Ota, inputs: Inputs, analysis: str) -> str:
    """ota1 with Ci back to its inputs, Cs and the next stage's load; DC paths to VCMI.

    analysis: "step" (both bottom plates step by Vref, opposite: integrator 1's largest step),
    "kick" (both step together by KICK_V) or "noise" (.noise of the output).
    """
    cs = inputs.cs1_pf + inputs.input_wiring_pf
    load = inputs.cs2_pf + inputs.output_wiring_pf
    half = inputs.vref_v
    plates = {
        "step": (f"pwl 0 0 1n 0 1.05n {half}", f"pwl 0 0 1n 0 1.05n {-half}"),
        "kick": (f"pwl 0 0 1n 0 1.05n {KICK_V}", f"pwl 0 0 1n 0 1.05n {KICK_V}"),
        "noise": ("dc 0 ac 1", "dc 0"),
    }[analysis]
    lines = [f"* {ota.name} in integrator 1, integrating phase", ota.spice(),
             "Vdd AVDD 0 {vdd}", f"Vcm VCM 0 {inputs.vcm_v}", "Ib AVDD IBIAS 10u",
             sense_nodeset(inputs),
             f"Vcmi VCMI 0 {inputs.vcmi_v}", f"Va SA 0 {plates[0]}", f"Vb SB 0 {plates[1]}",
             f"Xdut INP INN OUTP OUTN VCM IBIAS AVDD 0 {ota.name}",
             f"Cia OUTP INN {inputs.ci1_pf}p", f"Cib OUTN INP {inputs.ci1_pf}p",
             f"Csa INP SA {cs}p", f"Csb INN SB {cs}p",
             f"Cla OUTP 0 {load}p", f"Clb OUTN 0 {load}p",
             "Rda INP VCMI 1e12 noisy=0", "Rdb INN VCMI 1e12 noisy=0", ".control"]
    if analysis == "noise":
        lines += ["noise v(outp, outn) va dec 20 1e5 1e11", "setplot noise1",
                  "wrdata noise.txt onoise_spectrum"]
    else:
        step, stop = (50, KICK_NS) if analysis == "kick" else (10, 80)
        lines += [f"tran {step}p {stop}n", "let out = v(outp) - v(outn)",
                  "let cm = (v(outp) + v(outn)) / 2", "wrdata tran.txt out cm"]
    return "\n".join(lines + [".endc", ".end"])


def settle_time_ns(rows: list, start_ns: float = 1.0) -> float:
    """Time from start_ns until the output stays within 0.1 % of its step."""
    data = np.array(rows)
    if data.ndim != 2 or len(data) < 10:
        raise spice.SpiceError("the transient has too few points")
    time, out = data[:, 0] * 1e9, data[:, 1]
    before = out[time <= start_ns]
    if not len(before) or not np.all(np.isfinite(out)):
        raise spice.SpiceError("the transient is garbled")
    final = out[-1]
    band = 1e-3 * abs(final - before[-1])
    if band == 0:
        raise spice.SpiceError("the transient holds no step")
    outside = np.where(np.abs(out - final) > band)[0]
    settled = time[outside[-1] + 1] if len(outside) else time[0]
    if settled > start_ns + 0.8 * (time[-1] - start_ns):
        raise spice.SpiceError("the output did not settle within the run")
    return float(settled - start_ns)


def integrating_noise_v2(ota: Ota, inputs: Inputs, corner: spice.Corner) -> float:
    """Differential output noise of integrator 1 while it integrates, 100 kHz up.

    Below 100 kHz the OTA's flicker noise dominates; it is counted apart.
    """
    figures = run_ota_deck(integrator_deck(ota, inputs, "noise"), corner, files=("noise.txt",))
    return band_power(figures["noise.txt"])


def kick_common_mode(rows: list, last_ns: float = 100.0) -> float:
    """The output common mode over the last part of a kick, farthest from its end value.

    A common-mode loop that rings slowly or latches shows here, not in the
    end value alone.
    """
    data = np.array(rows)
    if data.ndim != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise spice.SpiceError("the kick transient is garbled")
    time, common = data[:, 0] * 1e9, data[:, 3]
    tail = common[time >= time[-1] - last_ns]
    end = common[-1]
    return float(tail[np.argmax(np.abs(tail - end))]) if len(tail) else float(end)


def input_noise_density(ota: Ota, inputs: Inputs, corner: spice.Corner,
                        frequency_hz: float) -> float:
    """The open-loop OTA's input-referred noise density at one frequency, V/sqrt(Hz)."""
    deck = ota_deck(ota, inputs, load_pf(inputs, ota, input_capacitance_pf(ota)))
    deck = deck[:deck.index(".control\nop\n") + len(".control\n")] + "\n".join([
        f"noise v(outp, outn) vd lin 2 {frequency_hz:g} {1.1 * frequency_hz:g}",
        "setplot noise1", "let value = inoise_spectrum[0]", "echo density = $&value",
        ".endc", ".end"])
    return run_ota_deck(deck, corner, ["density"])["density"]


def integrator_choice(ota: Ota, inputs: Inputs, corner: spice.Corner) -> tuple:
    """Like integrator_transient, with None where the output did not settle in the run."""
    try:
        return integrator_transient(ota, inputs, corner)
    except spice.SpiceError as error:
        if "did not settle" not in str(error):
            raise
        kick = run_ota_deck(integrator_deck(ota, inputs, "kick"), corner, files=("tran.txt",))
        return None, kick["tran.txt"][-1][3], kick_common_mode(kick["tran.txt"])


def integrator_step_ns(ota: Ota, inputs: Inputs, corner: spice.Corner) -> float:
    """Settling time of integrator 1's largest step, a1 times twice the reference, ns."""
    step = run_ota_deck(integrator_deck(ota, inputs, "step"), corner, files=("tran.txt",))
    return settle_time_ns(step["tran.txt"])


def integrator_transient(ota: Ota, inputs: Inputs, corner: spice.Corner) -> tuple:
    """(settling time in ns, common mode at the end of a kick and farthest from it in V)."""
    kick = run_ota_deck(integrator_deck(ota, inputs, "kick"), corner, files=("tran.txt",))
    return (integrator_step_ns(ota, inputs, corner), kick["tran.txt"][-1][3],
            kick_common_mode(kick["tran.txt"]))


# ---- Inner loop of the Ahuja compensation ----------------------------------
# Tian's method: a voltage source in series with the cut and a current source
# into its driving side, two .ac runs, one formula. The cut is at the second
# stage's gates, driven differentially.

def tian_lines(node: str, source: str) -> list:
    """Control lines that write loop.txt (dB and degrees) of the loop cut at node.

    source is the series voltage source of the cut, from node to the far side;
    the deck's parameters inject_v and inject_i switch the two runs.
    """
    return ["ac dec 40 1e5 1e10",
            f"let first_v = v({node})", f"let first_i = i({source})",
            "alterparam inject_v = 0", "alterparam inject_i = 1", "reset",
            "ac dec 40 1e5 1e10",
            "let a = ac1.first_v", "let b = ac1.first_i",
            f"let c = v({node})", f"let d = i({source})",
            "let loop = -1 / (1 - 1 / (2 * (b * c - a * d) + a + d))",
            "let gain = db(loop)", "let phase = 180 / pi * cph(loop)",
            "wrdata loop.txt gain phase"]


def cut_inner_loop(ota: Ota) -> str:
    """The OTA's schematic with the second stage's gates cut from the first-stage outputs."""
    text = ota.spice()
    drivers = ota.parts()["drivers"].name
    line = f"Xdrivers OUTP OUTN YA YB SR AVSS {drivers}"
    end = f".ends {ota.name}"
    if text.count(line) != 1 or text.count(end) != 1:
        raise spice.SpiceError(f"{ota.name}: the second stage's gates cannot be cut")
    text = text.replace(line, f"Xdrivers OUTP OUTN GA GB SR AVSS {drivers}")
    probes = ["Vcut_a YA GA dc 0 ac {inject_v}", "Vcut_b YB GB dc 0 ac {-inject_v}",
              "Iinj_a 0 YA dc 0 ac {inject_i}", "Iinj_b 0 YB dc 0 ac {-inject_i}"]
    return text.replace(end, "\n".join(probes + [end]))


def inner_loop_deck(ota: Ota, inputs: Inputs, cload_pf: float) -> str:
    lines = [f"* {ota.name} inner loop, cut at the second stage's gates", cut_inner_loop(ota),
             ".param inject_v=1 inject_i=0",
             "Vdd AVDD 0 {vdd}", f"Vcm VCM 0 {inputs.vcm_v}", "Ib AVDD IBIAS 10u",
             sense_nodeset(inputs),
             f"Vcmi INP 0 {inputs.vcmi_v}", "Vshort INN INP 0",
             f"Xdut INP INN OUTP OUTN VCM IBIAS AVDD 0 {ota.name}",
             f"Cla OUTP 0 {cload_pf}p", f"Clb OUTN 0 {cload_pf}p", ".control", "op"]
    lines += tian_lines("xdut.ya", "v.xdut.vcut_a")
    return "\n".join(lines + [".endc", ".end"])


def inner_loop(ota: Ota, inputs: Inputs, corner: spice.Corner, input_pf: float) -> tuple:
    """(first crossing in MHz, least phase margin over every crossing) of the inner loop."""
    figures = run_ota_deck(inner_loop_deck(ota, inputs, load_pf(inputs, ota, input_pf)), corner,
                           files=("loop.txt",))
    frequency, margin = unity_crossings(figures["loop.txt"])
    return frequency / 1e6, margin


# ---- Hand figures of the OTA from its operating point ----------------------


def hand_gain_db(run: OtaRun) -> float:
    """First-stage gm times its cascoded output resistance, times the second stage's."""
    op = run.devices
    down = op["M5A"]["gm"] / op["M5A"]["gds"] / (op["M3A"]["gds"] + op["M1A"]["gds"])
    up = op["M7A"]["gm"] / op["M7A"]["gds"] / (op["M9A"]["gds"] + op["M9CA"]["gds"])
    first = op["M1A"]["gm"] * (down * up / (down + up))
    second = op["M11A"]["gm"] / (op["M11A"]["gds"] + op["M13A"]["gds"])
    return 20 * math.log10(first * second)


def hand_ugf_mhz(run: OtaRun, cc_pf: float) -> float:
    return run.devices["M1A"]["gm"] / (2 * math.pi * cc_pf * 1e-12) / 1e6


def noise_alpha(run: OtaRun) -> float:
    """Thermal noise of the folding sinks and pMOS sources against the input pair's."""
    op = run.devices
    return (op["M3A"]["gm"] + op["M9A"]["gm"] + op["M9CA"]["gm"]) / op["M1A"]["gm"]


def cc_pf(ota: Ota, corner: spice.Corner) -> float:
    """Cc of one side from its MiM units, at the corner's capacitance level.

    The kit's model adds 0.15 um to each side of a unit.
    """
    side = ota.sizes()["cap_unit_um"] + 0.15
    density = {"typical": 2.0, "high": 2.23, "low": 1.78}[corner.cap]
    return CC_UNITS * side * side * density * 1e-3


# ---- Reset switch at VCMI --------------------------------------------------


def reset_switch_deck(inputs: Inputs) -> str:
    """nMOS reset switch on, its source at VCMI: overdrive with body effect."""
    return "\n".join([
        "* reset switch overdrive at VCMI",
        "Vg G 0 {vdd}", f"Vs S 0 {inputs.vcmi_v}", f"Vd D 0 {inputs.vcmi_v + 0.001}",
        "Xsw D G S 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15",
        ".control", "op",
        "let value = @m.xsw.msky130_fd_pr__nfet_01v8[vgs] - @m.xsw.msky130_fd_pr__nfet_01v8[vth]",
        "echo overdrive_v = $&value",
        "let value = 0.001 / @m.xsw.msky130_fd_pr__nfet_01v8[id]",
        "echo on_resistance_ohm = $&value",
        ".endc", ".end"])


# ---- Capacitor arrays ------------------------------------------------------

@dataclass
class Array:
    name: str
    unit_ff: float              # cap_mim_m3_1 unit, square, 2 fF/um2
    groups: dict                # capacitor -> units on each half
    rows: int
    columns: int

    @property
    def side_um(self) -> float:
        return round(math.sqrt(self.unit_ff / 2.0) / 0.005) * 0.005

    @property
    def units(self) -> int:
        return 2 * sum(self.groups.values())

    @property
    def with_ring(self) -> int:
        return (self.rows + 2) * (self.columns + 2)


def drawn_array(item: Array) -> MimArray:
    """The MimArray primitive of an integrator's array, both halves: the second
    in reverse and placed as the mirror of the first, so that the two halves'
    plates and tracks see alike neighbours (modulator/integrator.py)."""
    counts = tuple(item.groups.values())
    return MimArray(item.side_um, item.side_um, counts + counts[::-1], item.rows, item.columns,
                    placement="mirrored")


def arrays(inputs: Inputs) -> list:
    """Both integrators' arrays. Integrator 2 takes half-size units so that every
    group has an even count, which a common-centroid grid needs."""
    first_unit, second_unit = 50.0, 25.0
    cs1 = round(inputs.cs1_pf * 1000 / first_unit)
    ci1 = round(inputs.ci1_pf * 1000 / first_unit)
    cs2 = round(inputs.cs2_pf * 1000 / second_unit)
    first = Array("integrator1", first_unit, {"Cs1": cs1, "Ci1": ci1}, 8, 8)
    second = Array("integrator2", second_unit,
                   {"Cs2": cs2, "Cr2": cs2 * 2 // 3, "Ci2": cs2 * 2}, 7, 7)
    for item in (first, second):
        drawn_array(item)
    return [first, second]


# ---- Budgets ---------------------------------------------------------------

# Supply current of the parts not designed yet, from the architecture's budget
OTHER_CURRENT_MA = {"comparator, mean": 0.05, "bias branches, VCMI and IBIAS": 0.08}


def device_area_um2(ota: Ota) -> float:
    """Gate area with source and drain strips, times fingers, of every device."""
    total = 0.0
    for _, _, width, length, fingers, _ in ota.device_table():
        total += width * (length + 0.6) * fingers
    return total


# ---- The study -------------------------------------------------------------


@dataclass
class Study:
    inputs: Inputs
    runs: dict                 # (ota name, corner name) -> OtaRun
    inner: dict                # (ota name, corner name) -> (crossing MHz, least margin deg)
    settle: dict               # corner name -> Settling of integrator 1
    settle2: dict              # the same of integrator 2
    switch: dict               # corner name -> (overdrive V, on resistance)
    input_pf: float
    cc: dict                   # corner name -> Cc of ota1, pF
    arrays: list
    quarter: dict              # corner name -> figures of ota1 with a quarter tail
    transient: dict            # corner name -> (settling ns, kick end V, kick farthest V)
    choices: dict              # design choice -> corner name -> the same
    integrating: dict          # corner name -> output noise of integrator 1 integrating, V^2
    gammas: dict               # corner name -> {"nfet": sinks', "pfet": pair's}


def quarter_tail(ota: Ota, inputs: Inputs, corner: spice.Corner) -> dict:
    """ota1 with its tail cut to a quarter: operating point, open loop and settling.

    Where the cut leaves the outputs at a rail, the open loop has no unity crossing;
    the operating point and the DC gain stand alone then, with no run or settling.
    """
    input_pf = input_capacitance_pf(ota)
    try:
        run = run_ota(ota, inputs, corner, input_pf)
    except spice.SpiceError as error:
        if "does not cross 0 dB" not in str(error):
            raise
        deck = ota_deck(ota, inputs, load_pf(inputs, ota, input_pf))
        deck = deck[:deck.index("ac dec")] + "\n".join([
            "ac dec 10 1 10", "let gain = db(v(outp) - v(outn))", "meas ac gain_db find gain at=1",
            ".endc", ".end"])
        figures = run_ota_deck(deck, corner, ["gain_db", "node_OUTCM"])
        tail = sum(abs(figures[f"op_MT_{index}_id"]) for index in range(2))
        return {"out_cm_v": figures["node_OUTCM"], "fold_v": figures["node_XA"],
                "gain_db": figures["gain_db"], "tail_ua": tail * 1e6, "settle_ns": None,
                "run": None}
    try:
        settled = integrator_step_ns(ota, inputs, corner)
    except spice.SpiceError as error:
        if "did not settle" not in str(error):
            raise
        settled = None
    return {"out_cm_v": run.nodes["OUTCM"], "fold_v": run.nodes["XA"], "gain_db": run.gain_db,
            "tail_ua": abs(run.devices["MT"]["id"]) * 1e6, "settle_ns": settled, "run": run}


QUARTER = 2                    # tail fingers a side, a quarter of ota1's eight
ALTERNATIVES = {
    "Miller: Cc with a nulling resistor into the first-stage output": ({"compensation": "miller"},
                                                                       None),
    "no capacitors across the CMFB sense halves": ({"sense_units": 0}, None),
    "VCMI 0.35 V": ({}, 0.35),
}


def study(inputs: Inputs = Inputs()) -> Study:
    runs, inner, settle, settle2, switch, cc, quarter, transient, integrating, gammas = (
        {}, {}, {}, {}, {}, {}, {}, {}, {}, {})
    first, second = Ota("ota1"), Ota("ota2")
    input_pf = input_capacitance_pf(first)
    input2_pf = input_capacitance_pf(second)
    for corner in spice.corners():
        for ota, pf in ((first, input_pf), (second, input2_pf)):
            runs[ota.label, corner.name] = run_ota(ota, inputs, corner, pf)
            inner[ota.label, corner.name] = inner_loop(ota, inputs, corner, pf)
        cc[corner.name] = cc_pf(first, corner)
        settle[corner.name] = first_settling(inputs, runs["ota1", corner.name], input_pf,
                                             cc[corner.name])
        settle2[corner.name] = second_settling(inputs, runs["ota2", corner.name], input2_pf,
                                               cc_pf(second, corner))
        figures = spice.run(reset_switch_deck(inputs), corner, ["overdrive_v", "on_resistance_ohm"])
        switch[corner.name] = (figures["overdrive_v"], figures["on_resistance_ohm"])
        try:
            quarter[corner.name] = quarter_tail(Ota("ota1", tail_units=QUARTER), inputs, corner)
        except spice.SpiceError as error:
            if "outside the supply" not in str(error):
                raise
            quarter[corner.name] = None
        transient[corner.name] = integrator_transient(first, inputs, corner)
        integrating[corner.name] = integrating_noise_v2(first, inputs, corner)
        run = runs["ota1", corner.name]
        gammas[corner.name] = {"nfet": gamma_eff(first, run, "M3A", corner),
                               "pfet": gamma_eff(first, run, "M1A", corner)}
    choices = {}
    for label, (changes, vcmi) in ALTERNATIVES.items():
        chosen = replace(inputs, vcmi_v=vcmi) if vcmi else inputs
        ota = Ota("ota1", **changes)
        choices[label] = {corner.name: integrator_choice(ota, chosen, corner)
                          for corner in spice.corners()}
    return Study(inputs, runs, inner, settle, settle2, switch, input_pf, cc, arrays(inputs),
                 quarter, transient, choices, integrating, gammas)


# ---- Loop study ------------------------------------------------------------

CROSSING = spice.Corner("ff_hot_1v62", "ff", 1.62, 125.0, "low", "low")


def integrator_model(inputs: Inputs, run: OtaRun, settle: Settling, parasitic: float) -> Integrator:
    return Integrator(gain_db=run.gain_db, parasitic=parasitic,
                      slew_v_per_us=2 * settle.slew_v_per_us, tau_ns=settle.tau_ns,
                      window_ns=inputs.window_ns, range_v=run.linear_range_v)


def noise_model(inputs: Inputs, study_: "Study", corner: str) -> tuple:
    """White rms per sample and 1/f corner of the input-referred noise.

    The white part is kT/C of Cs1 and the sampled output noise of integrator 1
    in its integrating phase from .noise, referred to the input as the summing
    node's noise.
    """
    run = study_.runs["ota1", corner]
    temp = spice.corner(corner).temp
    thermal = ktc_inband_v2(inputs.cs1_pf, temp, inputs.osr) \
        + study_.integrating[corner] * integrating_referral(inputs, study_.input_pf) / inputs.osr
    rms = math.sqrt(thermal * inputs.osr)
    white_density = rms ** 2 / (inputs.fs_mhz * 1e6 / 2)
    spread = math.log(inputs.band_hz / inputs.band_low_hz)
    corner_hz = run.inoise_v2 / (white_density * spread)
    return rms, corner_hz


def corner_loop(study_: "Study", corner: str, **changes) -> Loop:
    inputs = study_.inputs
    parasitic1 = (study_.input_pf + inputs.input_wiring_pf) / inputs.ci1_pf
    first = integrator_model(inputs, study_.runs["ota1", corner], study_.settle[corner], parasitic1)
    parasitic2 = (input_capacitance_pf(Ota("ota2")) + inputs.input_wiring_pf) / (2 * inputs.cs2_pf)
    second = integrator_model(inputs, study_.runs["ota2", corner], study_.settle2[corner],
                              parasitic2)
    rms, corner_hz = noise_model(inputs, study_, corner)
    values = dict(a1=inputs.a1, first=first, second=second, noise_rms_v=rms,
                  noise_corner_hz=corner_hz)
    values.update(changes)
    return Loop(**values)


@dataclass
class LoopStudy:
    ideal: tuple                    # (peak dB, amplitude dBFS)
    coefficients: list              # (a1, g2, h2, peak, amplitude, swing1, swing2)
    corners: dict                   # corner -> (peak, amplitude, swing1 / Vref)
    doubled: tuple
    quarter: tuple                  # loop with the quarter-tail ota1's own figures at ss_hot
    gain_sweep: list                # (gain dB, peak dB)
    crossing_range_v: float
    crossing: tuple                 # loop at ff_hot with the 1.62 V linear range


def loop_study(study_: "Study") -> LoopStudy:
    inputs = study_.inputs
    ideal = peak_sndr(Loop())
    coefficients = []
    for a1, g2 in ((1 / 3, 1 / 2), (1 / 2, 1 / 2), (1 / 4, 1 / 2)):
        h2 = 2 * g2 * a1
        loop = Loop(a1=a1, g2=g2, h2=h2)
        peak, amplitude = peak_sndr(loop)
        run = loop.record(amplitude)
        coefficients.append((a1, g2, h2, peak, amplitude,
                             run.swing_first / loop.vref, run.swing_second / loop.vref))
    corners = {}
    for corner in study_.settle:
        loop = corner_loop(study_, corner)
        peak, amplitude = peak_sndr(loop)
        corners[corner] = (peak, amplitude, loop.record(amplitude).swing_first / loop.vref)
    doubled = peak_sndr(Loop(a1=2 * inputs.a1))
    run = study_.quarter["ss_hot"]["run"]
    if run is None:
        raise spice.SpiceError("the quarter-tail ota1 has no open loop at ss_hot")
    parasitic = (study_.input_pf + inputs.input_wiring_pf) / inputs.ci1_pf
    slow = first_settling(inputs, run, study_.input_pf, study_.cc["ss_hot"])
    quarter_first = integrator_model(inputs, run, slow, parasitic)
    quarter = peak_sndr(corner_loop(study_, "ss_hot", first=quarter_first))
    gain_sweep = [(gain, peak_sndr(Loop(first=Integrator(gain_db=gain),
                                        second=Integrator(gain_db=gain)))[0])
                  for gain in (30, 40, 50, 60, 70, 80)]
    crossing = run_ota(Ota("ota1"), inputs, CROSSING, study_.input_pf).linear_range_v
    hot = corner_loop(study_, "ff_hot")
    clipped = replace(hot.first, range_v=crossing)
    crossing_peak = peak_sndr(replace(hot, first=clipped))
    return LoopStudy(ideal, coefficients, corners, doubled, quarter, gain_sweep, crossing,
                     crossing_peak)


# ---- CMFB resistor ---------------------------------------------------------


def cm_resistor_deck() -> str:
    return "\n".join([
        "* CMFB sense half",
        "Va A 0 1", "Vb B 0 0",
        f"Xr A B 0 sky130_fd_pr__res_xhigh_po W={CM_RES_W_UM} L={CM_RES_L_UM:g}",
        ".control", "op", "let value = 1 / (-i(va)) / 1e6", "echo resistance_mohm = $&value",
        ".endc", ".end"])


def cm_resistance_mohm() -> dict:
    """Each corner's (simulated, with the body's temperature coefficient) value."""
    values = {}
    for corner in spice.corners():
        simulated = spice.run(cm_resistor_deck(), corner, ["resistance_mohm"])["resistance_mohm"]
        factor = xhigh_body_factor(corner.temp, XHIGH_SHEET[corner.res])
        values[corner.name] = (simulated, simulated * factor)
    return values


# ---- Report ----------------------------------------------------------------

RUN = "``make doc/sizing.rst``"


def table(header: list, rows: list) -> list:
    cells = [header] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    return lines + [rule, ""]


def section(number: int, title: str) -> list:
    text = f"{number} {title}"
    return [text, "-" * len(text), ""]


def report(study_: Study, loops: LoopStudy, resistance: dict) -> str:
    inputs = study_.inputs
    corners = list(study_.settle)
    hot = "ss_hot"
    signal = inputs.signal_power
    referral = integrating_referral(inputs, study_.input_pf)
    ktc = ktc_inband_v2(inputs.cs1_pf, inputs.noise_temp_c, inputs.osr)
    alpha = noise_alpha(study_.runs["ota1", hot])
    beta = study_.settle[hot].beta
    thermal = ota_inband_v2(inputs, alpha, beta, study_.cc[hot], study_.input_pf)
    flicker = max(study_.runs["ota1", name].inoise_v2 for name in corners)
    quantization = signal / 10 ** (loops.ideal[0] / 10)
    first = Ota("ota1")
    out = [".. Generated by python3 -m modulator.sizing (make doc/sizing.rst); do not edit", "",
           "Hand sizing of the first stage", "=" * 30, "",
           "The first stage is sized in code before it is drawn. The sizing takes the system",
           "figures below, runs ngspice on the kit's models at the five corners of the",
           "specification on the schematics that modulator/ota.py writes, and records each",
           "figure that the generators and the benches use. Every table in this document was",
           f"made by {RUN}, which runs ``python3 -m modulator.sizing``.", ""]

    out += section(1, "System figures")
    out += ["The system figures below are the inputs of the sizing.", ""]
    out += table(["figure", "value"], [
        ["sampling clock", f"{inputs.fs_mhz} MHz"], ["oversampling ratio", inputs.osr],
        ["signal band", f"{inputs.band_hz / 1e3:.0f} kHz"],
        ["reference and full scale", f"{inputs.vref_v} V differential"],
        ["a1, g2, h2", f"{inputs.a1:.4f}, 0.5, {inputs.a1:.4f}"],
        ["Cs1, Ci1", f"{inputs.cs1_pf} pF, {inputs.ci1_pf:.2f} pF"],
        ["Cs2, Cr2, Ci2", f"{inputs.cs2_pf} pF, {inputs.cs2_pf * 2 / 3:.2f} pF, {inputs.cs2_pf * 2:.2f} pF"],
        ["VCMI, VCM", f"{inputs.vcmi_v} V, {inputs.vcm_v} V"],
        ["noise figures at", f"{inputs.noise_temp_c:g} C, under a {inputs.signal_dbfs:g} dBFS sine"]])

    out += section(2, "Dynamic range and noise")
    worst = max(study_.integrating, key=study_.integrating.get)
    integrating = study_.integrating[worst] * referral / inputs.osr
    hand = hand_integrating_noise_v2(inputs, study_.runs["ota1", worst], study_.gammas[worst],
                                     study_.settle[worst].beta, study_.cc[worst],
                                     spice.corner(worst).temp) * referral / inputs.osr
    total = quantization + ktc + integrating + flicker
    out += ["The noise budget below is for the peak amplitude, in band, referred to the input.",
            "The ideal dynamic range is the paper's equation (1) and the kT/C term its equation",
            "(2) at 125 C. The ideal loop is the behavioural model of modulator/loop.py (2^15",
            "samples, Hann window). The flicker term is the in-band input noise of the ota1",
            f".noise runs, the largest over the corners, from {inputs.band_low_hz:g} Hz to the",
            "band edge.", "",
            "The OTA's noise while integrator 1 integrates is the integrated output noise of a",
            ".noise run of that configuration (Ci back to the inputs, Cs and the next stage's",
            "load on them). In that phase the summing node sees only capacitors, so its noise",
            "is beta times the output noise. When phi2 ends, Cs1 leaves the node with Cs1",
            "times that noise, and Ci1 passes a1 of it to the output. Referred to the input it",
            f"is therefore the summing node's noise, beta^2 = {referral:.3f} of the output",
            "noise, before the division by OSR. A 1 mV offset at the OTA's",
            "input shows the rule: it moves each integration by a1 times 1 mV, one to one at",
            "the input (tests/test_referral.py runs both this and a trnoise record). Dividing",
            f"by a1^2 instead, as an earlier version of this sizing did, reads "
            f"{db(1 / (referral * inputs.a1 ** 2)):.1f} dB too high.", "",
            "Two hand figures stand beside the .noise figure. The first is the architecture's",
            f"estimate, 2kT gamma (1 + alpha) / (beta Cc) with gamma = {inputs.gamma:.3f}",
            f"(alpha = {alpha:.2f}, beta = {beta:.3f} at ss_hot), referred the same way. The",
            "second takes the kit's own noise factors (table below) and adds the second",
            "stage's kT/C-like term.", ""]
    out += table(["term", "power (V^2)", "under the signal (dB)"], [
        ["ideal dynamic range, L = 2, M = 48", "", f"{ideal_dynamic_range_db(inputs.order, inputs.osr):.1f}"],
        ["quantization, ideal loop", f"{quantization:.3g}", f"{db(signal / quantization):.1f}"],
        [f"kT/C of Cs1 = {inputs.cs1_pf} pF", f"{ktc:.3g}", f"{db(signal / ktc):.1f}"],
        ["OTA integrating, architecture's estimate", f"{thermal:.3g}", f"{db(signal / thermal):.1f}"],
        [f"OTA integrating, hand with the kit's gamma, {worst}", f"{hand:.3g}", f"{db(signal / hand):.1f}"],
        [f"OTA integrating, .noise, {worst}", f"{integrating:.3g}", f"{db(signal / integrating):.1f}"],
        ["OTA input noise in band, flicker included", f"{flicker:.3g}", f"{db(signal / flicker):.1f}"],
        ["total, with the .noise figure", f"{total:.3g}", f"{db(signal / total):.1f}"]])
    out += ["The kit's nfet_01v8 model gives a drain thermal noise of about twice 4kT gm, three",
            "times the long-channel value, while its pfet_01v8 gives about 4kT gm. The table",
            "below is that ratio, gamma, for ota1's folding sinks and input pair at their",
            "operating points, measured at 1 GHz, with the integrated output noise of the",
            "integrating phase from .noise and by hand. The folding sinks run at a low gm/Id",
            "(section 8), because their current is four times the pair's (section 6).", ""]
    out += table(["corner", "gamma, nfet sinks", "gamma, pfet pair", "output noise, .noise (V^2)",
                  "hand (V^2)"],
                 [[name, f"{study_.gammas[name]['nfet']:.2f}", f"{study_.gammas[name]['pfet']:.2f}",
                   f"{study_.integrating[name]:.3g}",
                   f"{hand_integrating_noise_v2(inputs, study_.runs['ota1', name], study_.gammas[name], study_.settle[name].beta, study_.cc[name], spice.corner(name).temp):.3g}"]
                  for name in corners])

    out += section(3, "Capacitors")
    cc = ", ".join(f"{study_.cc[name]:.3f}" for name in ("tt", "ss_cold", "ff_cold"))
    unit1, unit2 = first.sizes()["cap_unit_um"], Ota("ota2").sizes()["cap_unit_um"]
    out += [f"Cc is {CC_UNITS} cap_mim_m3_1 units of {unit1:g} um a side on each output of ota1",
            f"({cc} pF at typical, high and low capacitance) and of {unit2:g} um in ota2. Each",
            "OTA's units, both halves of Cc and the two capacitors across the CMFB sense",
            "halves, share one array in common centroid inside a ring of dummy units. The",
            "integrator capacitors are arrays of the same kind (sislay.primitives.MimArray).",
            "The kit's model adds 0.15 um to each side, so a 5 um unit is 53 fF and Cs1",
            "0.42 pF; the ratios hold.", ""]
    out += table(["array", "unit (fF)", "unit side (um)", "units per half", "active grid",
                  "with the dummy ring"],
                 [[item.name, f"{item.unit_ff:g}", f"{item.side_um:g}",
                   ", ".join(f"{name} {units}" for name, units in item.groups.items()),
                   f"{item.rows} x {item.columns}", f"{item.rows + 2} x {item.columns + 2}"]
                  for item in study_.arrays])

    out += section(4, "Headroom")
    out += ["The ledger below is the .op of ota1 at each corner with its inputs at VCMI, body",
            "effect included. The pair's n-well is tied to its source. The reset switch is an",
            "nfet_01v8 of 1/0.15 with its gate at the supply and its source at VCMI.", ""]
    rows = []
    for name in corners:
        run = study_.runs["ota1", name]
        device, margin = run.smallest_margin()
        overdrive, resistance_on = study_.switch[name]
        rows.append([name, f"{abs(run.devices['M1A']['vgs']):.3f}", f"{run.nodes['TAIL']:.3f}",
                     f"{run.margin('MT') * 1e3:.0f}", f"{run.nodes['XA']:.3f}",
                     f"{run.nodes['YA']:.3f}", f"{run.nodes['OUTCM']:.3f}",
                     f"{margin * 1e3:.0f} ({device})", f"{overdrive:.3f}", f"{resistance_on:.0f}"])
    out += table(["corner", "pair Vsg (V)", "tail (V)", "tail margin (mV)", "fold (V)",
                  "stage 1 out (V)", "out CM (V)", "least margin (mV)", "switch Vov (V)",
                  "switch R (Ohm)"], rows)

    out += section(5, "OTA figures")
    out += ["The figures below come from the same runs: .ac open loop with the integrator's",
            f"load ({study_.runs['ota1', 'tt'].cload_pf:.2f} pF on each output of ota1,",
            f"{study_.runs['ota2', 'tt'].cload_pf:.2f} pF of ota2), and a 1 s ramp of the",
            "differential input for the linear range (gain within 6 dB of its peak). The hand",
            "gain is the product of the two stages' gm/gds from the .op, and the hand unity-gain",
            "frequency gm1 / (2 pi Cc). The phase margin is the least over every unity crossing",
            "of the open loop. The inner loop is the Ahuja loop (section 6) cut at the second",
            "stage's gates, by Tian's method: its first crossing and its least margin.", ""]
    rows = []
    for ota in ("ota1", "ota2"):
        for name in corners:
            run = study_.runs[ota, name]
            crossing, margin = study_.inner[ota, name]
            rows.append([ota, name, f"{run.gain_db:.1f}", f"{hand_gain_db(run):.1f}",
                         f"{run.ugf_mhz:.0f}",
                         f"{hand_ugf_mhz(run, cc_pf(Ota(ota), spice.corner(name))):.0f}",
                         f"{run.pm_deg:.0f}", f"{crossing:.0f}", f"{margin:.0f}",
                         f"{run.linear_range_v:.2f}", f"{run.supply_ma:.3f}"])
    out += table(["OTA", "corner", "gain (dB)", "hand (dB)", "UGF (MHz)", "hand (MHz)", "PM (deg)",
                  "inner loop (MHz)", "inner PM (deg)", "linear range (V)", "supply (mA)"], rows)

    out += section(6, "Compensation and settling")
    typical = study_.runs["ota1", "tt"].devices
    out += ["Cc returns from each output to its folding node (Ahuja). That closes an inner",
            "loop: output, Cc, folding node, nMOS cascode, first-stage output, second stage. It",
            "crosses over near the outer loop's second pole, several hundred MHz, and its",
            "margin is set by the return path's pole, the cascode's gm over the folding node's",
            "capacitance plus Cc in series with the load. The cascodes therefore carry about",
            f"four times the pair's current: {abs(typical['M5A']['id']) * 1e6:.0f} uA each at tt,",
            f"with gm = {typical['M5A']['gm'] * 1e3:.2f} mS on short channels, where the first",
            "sizing had 38 uA and 0.49 mS. The folding sinks that carry that current run at a",
            "low gm/Id, and the second stage's gm is lowered by a longer driver channel, so",
            "that the inner loop crosses over below the return pole. The inner loop keeps",
            f"{min(margin for (_, _), (_, margin) in study_.inner.items()):.0f} degrees or more at "
            "every corner (section 5).", "",
            "The settling budget below takes each integrator's largest step (for the first, a1",
            "times twice the reference), slews it at the tail current over Cc, and settles the rest",
            "linearly to 0.1 % with the closed-loop time constant of beta times the unity-gain",
            f"frequency. The window is {inputs.window_ns:g} ns. The specification's settling",
            "row is integrator 1's; integrator 2's error enters after the first integrator's",
            "gain, and the loop study below includes it.", ""]
    rows = [[number, name, f"{item.beta:.3f}", f"{item.step_v:.2f}", f"{item.slew_v_per_us:.0f}",
             f"{item.slew_ns:.2f}", f"{item.tau_ns:.2f}", f"{item.tau_needed_ns:.2f}",
             f"{item.settle_ns:.1f}"]
            for number, items in (("1", study_.settle), ("2", study_.settle2))
            for name, item in items.items()]
    out += table(["integrator", "corner", "beta", "step (V)", "slew (V/us)", "slewing (ns)",
                  "tau (ns)", "tau needed (ns)", "settled (ns)"], rows)
    out += ["A transient of ota1 in integrator 1's integrating phase checks the budget: Ci",
            "back to the inputs, Cs on them, Cs2 and wiring as the load, and the summing nodes",
            "held at VCMI through 1 TOhm. Both bottom plates step by the reference, 0.9 V, in",
            "opposite directions, so that the output steps by a1 times twice the reference,",
            "integrator 1's largest step; the settle bench's step is half of it. For the",
            f"common-mode kick both step by {KICK_V} V together, and the output common mode",
            f"must come back to VCM and stay there; the table gives it at the end of {KICK_NS} ns",
            "and the value farthest from that over the last 100 ns. The rows after the chosen",
            "design are the alternatives that the same runs rejected.", ""]

    def shown(value):
        return "no" if value is None else f"{value:.1f}"

    def cell(values):
        settled, end, farthest = values
        return f"{shown(settled)} / {end:.2f} / {farthest:.2f}"

    rows = [["chosen: Ahuja, VCMI " + f"{inputs.vcmi_v:g} V"]
            + [cell(study_.transient[name]) for name in corners]]
    rows += [[label] + [cell(values[name]) for name in corners]
             for label, values in study_.choices.items()]
    out += table(["integrator 1: settled (ns) / kick end (V) / farthest (V)"] + corners, rows)
    out += ["Miller compensation with a nulling resistor into the first-stage output, with the",
            "same parts otherwise, settles slower, and the CMFB sized for Ahuja's rings with it",
            "after the kick. The specification names Ahuja's, which also keeps Cc's supply path",
            "away from the first-stage output. The common-mode loop runs through the",
            "sense halves, whose megaohms with the CMFB pair's gates make a pole under 1 MHz,",
            "and the capacitors across the halves hold its phase; the row without them shows",
            "what they prevent. With VCMI at 0.35 V the kick no longer latches this OTA, as it",
            "did the first sizing's at ss_cold; VCMI stays 0.25 V, as the architecture sets it,",
            "which leaves the tail 0.1 V more (section 4).", ""]

    out += section(7, "Gain")
    out += ["The loop model with both integrators at the gain below and no other fault gives",
            "the peak SQNR in the table; its record-to-record scatter is about 0.5 dB, so the",
            "loop alone loses nothing measurable above 30 dB. The specification's 70 dB and the",
            "paper's 80 dB for the cascade (section 2.3.3) set the target. Each CMFB half",
            "loads the outputs; its value at every corner is in the second table, as ngspice",
            "simulates it and with the body's temperature coefficient, which ngspice leaves",
            "out of the kit's model. The half must keep 1 MOhm (the architecture, 3.3).", ""]
    out += table(["OTA gain (dB)", "peak SQNR (dB)"], [[gain, f"{peak:.1f}"] for gain, peak in loops.gain_sweep])
    out += table(["corner", "CMFB half, simulated (MOhm)", "with the body's tc (MOhm)"],
                 [[name, f"{simulated:.3f}", f"{corrected:.3f}"]
                  for name, (simulated, corrected) in resistance.items()])

    out += section(8, "Devices")
    out += ["The ota1 devices are listed below by their role, with their current and gm/Id at",
            "three corners and their least saturation margin over all five, from the .op runs.",
            "A device drawn as two halves of a pair in parallel (the tail and the bias diodes)",
            "is one row.", ""]
    rows = []
    for name, kind, width, length, fingers, _ in first.device_table():
        typical = study_.runs["ota1", "tt"].devices[name]
        ratios = [study_.runs["ota1", corner].devices[name] for corner in ("tt", "ss_cold", "ff_hot")]
        least = min(study_.runs["ota1", corner].margin(name) for corner in corners)
        rows.append([name, kind, f"{width:g}", f"{length:g}", fingers,
                     f"{abs(typical['id']) * 1e6:.1f}",
                     " / ".join(f"{op['gm'] / abs(op['id']):.1f}" for op in ratios),
                     f"{least * 1e3:.0f}"])
    out += table(["device", "type", "W (um)", "L (um)", "fingers", "Id tt (uA)",
                  "gm/Id tt / ss_cold / ff_hot", "least margin (mV)"], rows)

    out += section(9, "Budgets")
    ota1 = max(study_.runs["ota1", name].supply_ma for name in corners)
    ota2 = max(study_.runs["ota2", name].supply_ma for name in corners)
    rest = sum(OTHER_CURRENT_MA.values())
    out += ["The analog supply current below takes each OTA's largest .op current over the",
            "corners, IBIAS included, and the architecture's budget for the parts not designed",
            "yet. The specification allows 1.5 mA.", ""]
    rows = [["ota1", f"{ota1:.3f}", "ngspice .op"], ["ota2", f"{ota2:.3f}", "ngspice .op"]]
    rows += [[name, f"{value:.3f}", "budget"] for name, value in OTHER_CURRENT_MA.items()]
    rows.append(["total", f"{ota1 + ota2 + rest:.3f}", ""])
    out += table(["item", "current (mA)", "source"], rows)
    array_area = sum(drawn_array(item).outline().area() for item in study_.arrays) / 1e6
    ota_area = sum(part.outline().area() for label in ("ota1", "ota2")
                   for part in Ota(label).parts().values()) / 1e6
    out += ["The area estimate below takes the integrators' capacitor arrays and the OTAs'",
            "parts as sislay draws them, each in its own ring, without the OTAs' wiring and",
            "deep n-well rings. The rest of the architecture's area budget is carried over. The",
            "specification allows 0.2 mm2.", ""]
    rows = [["capacitor arrays with dummy rings", f"{array_area / 1e6:.4f}", "drawn"],
            ["two OTAs' parts", f"{ota_area / 1e6:.4f}", "drawn"],
            ["switches, comparator, latch, clock, DNW rings, routing", "0.0640", "budget"]]
    rows.append(["total", f"{(array_area + ota_area) / 1e6 + 0.064:.4f}", ""])
    out += table(["item", "area (mm2)", "source"], rows)

    out += section(10, "Loop study")
    out += ["The coefficients keep h2 = 2 g2 a1, so the noise transfer function is",
            "(1 - z^-1)^2 for each choice and the peak SQNR does not move. a1 sets the first",
            "integrator's swing. The table below is the ideal loop.", ""]
    out += table(["a1", "g2", "h2", "peak SQNR (dB)", "at (dBFS)", "swing 1 (Vref)", "swing 2 (Vref)"],
                 [[f"{a1:.3f}", f"{g2:.2f}", f"{h2:.3f}", f"{peak:.1f}", f"{amplitude:g}",
                   f"{one:.2f}", f"{two:.2f}"] for a1, g2, h2, peak, amplitude, one, two in loops.coefficients])
    out += ["The sound design at each corner takes both OTAs' gain, slew rate, time constant and",
            "linear range from the tables above, and as input noise the kT/C of Cs1, the .noise",
            "figure of integrator 1 integrating referred as in section 2, and the OTA's flicker",
            "noise, at the corner's temperature. Its peak SNDR and the first integrator's swing",
            "at the peak are below, against the linear range of ota1. The design target is",
            "62 dB or more at every corner in this model, which holds 2 dB for extraction.", ""]
    out += table(["corner", "peak SNDR (dB)", "at (dBFS)", "swing 1 (V)", "linear range (V)"],
                 [[name, f"{peak:.1f}", f"{amplitude:g}", f"{swing * inputs.vref_v:.2f}",
                   f"{study_.runs['ota1', name].linear_range_v:.2f}"]
                  for name, (peak, amplitude, swing) in loops.corners.items()])
    worst = min(peak for peak, _, _ in loops.corners.values())
    quarter = study_.quarter["ss_hot"]
    out += [f"The least peak SNDR is {worst:.1f} dB, {worst - 60:.1f} dB over the 60 dB row. The cases",
            "below complete the study.", ""]
    out += table(["case", "result"], [
        ["Cs1/Ci1 doubled (a1 = 2/3, h2 = 1/3)",
         f"peak {loops.doubled[0]:.1f} dB at {loops.doubled[1]:g} dBFS"],
        ["ota1 tail cut to a quarter, .op at ss_hot",
         f"tail {quarter['tail_ua']:.0f} uA, outputs at {quarter['out_cm_v']:.2f} V, folding "
         f"nodes at {quarter['fold_v']:.2f} V, DC gain {quarter['gain_db']:.0f} dB"],
        ["the same, integrator 1 transient at each corner (ns)",
         ", ".join(f"{name} {quarter_settled(item)}" for name, item in study_.quarter.items())],
        ["loop with the quarter-tail ota1's own figures at ss_hot",
         f"peak {loops.quarter[0]:.1f} dB at {loops.quarter[1]:g} dBFS"],
        ["ota1 linear range at ff_hot and 1.62 V", f"{loops.crossing_range_v:.2f} V"],
        ["loop at ff_hot with that range",
         f"peak {loops.crossing[0]:.1f} dB at {loops.crossing[1]:g} dBFS"]])
    out += ["At the hot corners and tt a quarter tail leaves this OTA biased: the CMFB steers",
            "enough of the pMOS sources to take up the 30 uA a side that the pair no longer",
            "carries, so the outputs stay near VCM and the gain stays high, and the fault slows",
            "the OTA instead, which the settling row sees. How much SNDR it costs is the loop",
            "model's row above, against the margin of the sound design (design review DR6).",
            "Where the table says \"no DC solution\", ngspice found none with every node",
            "within the supply, from either start; the cut OTA's state there is unknown. The",
            "crossing study takes up the first integrator's peak swing against ota1's linear",
            "range at the 1.62 V crossing.", ""]
    return "\n".join(out)


def quarter_settled(item) -> str:
    if item is None:
        return "no DC solution"
    return "not settled" if item["settle_ns"] is None else f"{item['settle_ns']:.1f}"


def main(argv=None) -> int:
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m modulator.sizing",
                                     description="Size the first stage and write the report.")
    parser.add_argument("--report", default="doc/sizing.rst")
    args = parser.parse_args(argv)
    try:
        found = study()
        text = report(found, loop_study(found), cm_resistance_mohm())
    except (spice.SpiceError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    with open(args.report, "w") as handle:
        handle.write(text)
    print(f"sizing: wrote {args.report}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
