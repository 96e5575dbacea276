# ----------------------------------------------------------------------------
# phases.py               Integrator 1 switched by four ideal phases
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np

from modulator import sizing, spice
from modulator.ota import Ota
from sislay.cell import Checked, choice, count, number

HOLD_OHM       = 1e12          # DC path of each summing node to VCMI
SWITCH_OFF_OHM = 1e12
LEVEL_V        = 1.0           # high level of the phase sources
SHORTEST_WALK  = 32            # samples that walk_variance needs


# ---- Clock -----------------------------------------------------------------


@dataclass(frozen=True)
class Clock(Checked):
    """Non-overlapping phi1 and phi2 with their early copies phi1e and phi2e.

    Each early copy runs lead_ns ahead of its phase at both edges: it closes
    at the start of its half period and the phase lead_ns later, so the top
    plate is held before the bottom plate moves; phi1 and phi2 open gap_ns
    before the other half starts and the early copies lead_ns before them, so
    the top plate is let go before the bottom plate moves. An early copy that
    closed with its phase would leave the top plate floating while the bottom
    plate swings, and kick it below ground.
    """

    gap_ns: float = number(1.0, 0.1, 5.0, "ns")
    lead_ns: float = number(1.0, 0.1, 5.0, "ns")
    edge_ns: float = number(0.1, 0.01, 1.0, "ns")
    delay_ns: float = number(0.0, 0.0, 100.0, "ns")

    def period_ns(self, inputs: sizing.Inputs) -> float:
        """The clock period as the deck writes it."""
        return float(f"{1e3 / inputs.fs_mhz:.9g}")

    def windows(self, inputs: sizing.Inputs) -> dict:
        """Closing and opening time of each phase within its period, ns."""
        half = self.period_ns(inputs) / 2
        first, second = half - self.gap_ns, 2 * half - self.gap_ns
        if first - 2 * self.lead_ns < 4 * self.edge_ns:
            raise ValueError(f"Clock: a gap of {self.gap_ns} ns and a lead of {self.lead_ns} ns "
                             f"leave no phase at {inputs.fs_mhz} MHz")
        lead = self.lead_ns
        return {"phi1": (lead, first), "phi1e": (0.0, first - lead),
                "phi2": (half + lead, second), "phi2e": (half, second - lead)}

    def source(self, name: str, inputs: sizing.Inputs) -> str:
        """PULSE source of one phase, on the node of its name in capitals."""
        start, end = self.windows(inputs)[name]
        width = end - start - self.edge_ns
        return (f"V{name} {name.upper()} 0 pulse(0 {LEVEL_V:g} {self.delay_ns + start:.9g}n "
                f"{self.edge_ns:g}n {self.edge_ns:g}n {width:.9g}n {self.period_ns(inputs):.9g}n)")

    def breakpoints_ns(self, inputs: sizing.Inputs, periods: int) -> np.ndarray:
        """Start and end of every edge of every phase, ns."""
        within = [self.delay_ns + time + shift for start, end in self.windows(inputs).values()
                  for time in (start, end) for shift in (0.0, self.edge_ns)]
        starts = self.period_ns(inputs) * np.arange(periods)
        return (starts[:, None] + np.array(within)[None, :]).ravel()

    def ends_ns(self, inputs: sizing.Inputs, periods: int, phase: str = "phi2") -> np.ndarray:
        """The instant each period's phase starts to open, ns."""
        _, end = self.windows(inputs)[phase]
        return self.delay_ns + end + self.period_ns(inputs) * np.arange(periods)


# ---- Bench -----------------------------------------------------------------


@dataclass(frozen=True)
class Bench(Checked):
    """What drives integrator 1, and the length and largest step of the run.

    The input is differential around VCM, shifted by input_shift_v in common
    mode. reference is what both bottom plates see in phi2: "common" ties them
    to VCM (no feedback), "positive" puts VREFP on the side that samples VINP,
    "negative" VREFN. offset_v and a trnoise source of noise_v rms lie in series
    with ota1's INP; the source draws noise_steps samples a clock period, and
    the largest time step, step_ns, must not exceed their spacing.
    """

    periods: int = count(10, 1, 100000)
    input_v: float = number(0.0, -1.8, 1.8, "V")
    input_shift_v: float = number(0.0, -0.9, 0.9, "V")
    reference: str = choice("common", ("common", "positive", "negative"))
    offset_v: float = number(0.0, -0.1, 0.1, "V")
    noise_v: float = number(0.0, 0.0, 0.1, "V")
    noise_steps: int = count(40, 4, 1000)
    step_ns: float = number(0.1, 0.01, 10.0, "ns")
    switch_ohm: float = number(300.0, 1.0, 1e4, "Ohm")

    def noise_ns(self, inputs: sizing.Inputs) -> float:
        """Time between two samples of the trnoise source, as the deck writes it."""
        return float(f"{1e3 / inputs.fs_mhz / self.noise_steps:.9g}")


NEAREST_BREAK_NS = 0.01        # closest approach of a clock edge to a noise sample


def timing(inputs: sizing.Inputs, bench: Bench, clock: Clock = Clock()) -> Clock:
    """The clock as the deck runs it: with noise, delayed to keep off its samples.

    ngspice ends a run with "timestep too small" where a clock edge falls within
    femtoseconds of a trnoise sample, so the clock is delayed to put every edge
    as far from the noise samples as the edges allow.
    """
    if not bench.noise_v:
        return clock
    noise = bench.noise_ns(inputs)
    if bench.step_ns > noise * (1 + 1e-6):
        raise ValueError(f"Bench.step_ns = {bench.step_ns!r}: must not exceed the noise "
                         f"sample time of {noise:.4g} ns")
    offsets = np.sort(np.mod(replace(clock, delay_ns=0.0).breakpoints_ns(inputs, 1), noise))
    gaps = np.diff(np.append(offsets, offsets[0] + noise))
    widest = int(np.argmax(gaps))
    middle = offsets[widest] + gaps[widest] / 2
    placed = replace(clock, delay_ns=float(f"{np.mod(-middle, noise):.9g}"))
    edges = placed.breakpoints_ns(inputs, bench.periods)
    edges = np.append(edges, [clock.edge_ns, 2 * clock.edge_ns])
    nearest = np.min(np.abs(edges - noise * np.round(edges / noise)))
    if nearest < NEAREST_BREAK_NS:
        raise ValueError(f"Bench.noise_steps = {bench.noise_steps!r}: a clock edge comes within "
                         f"{nearest * 1e3:.2g} ps of a noise sample")
    return placed


# ---- Integrating and sampling deck -----------------------------------------


def bottom_levels(inputs: sizing.Inputs, bench: Bench) -> tuple:
    """Bottom-plate levels in phi2 of the sides that sample VINP and VINN."""
    high = inputs.vcm_v + inputs.vref_v / 2
    low = inputs.vcm_v - inputs.vref_v / 2
    return {"common": (inputs.vcm_v, inputs.vcm_v), "positive": (high, low),
            "negative": (low, high)}[bench.reference]


def deck(ota: Ota, inputs: sizing.Inputs, bench: Bench, clock: Clock = Clock()) -> str:
    """ota1 in integrator 1 with bottom-plate sampling, for bench.periods periods.

    The side that samples VINP feeds the summing node on INN, whose Ci returns
    from OUTP, so the differential output integrates a1 (Vin - Vref). tran.txt
    holds the differential output, the output common mode, the differential
    summing node (SUMN - SUMP, the caps' side of the series sources) and its
    common mode.
    """
    clock = timing(inputs, bench, clock)
    stop = clock.ends_ns(inputs, bench.periods)[-1] + clock.gap_ns
    refp, refn = bottom_levels(inputs, bench)
    middle = inputs.vcm_v + bench.input_shift_v
    load = inputs.cs2_pf + inputs.output_wiring_pf
    lines = [f"* {ota.name} in integrator 1, four ideal phases, {bench.periods} periods",
             ota.spice(),
             "Vdd AVDD 0 {vdd}", "Vss AVSS 0 0", f"Vcm VCM 0 {inputs.vcm_v}",
             "Ib AVDD IBIAS 10u", f"Vcmi VCMI 0 {inputs.vcmi_v}",
             f"Vinp VINP 0 {middle + bench.input_v / 2:.9g}",
             f"Vinn VINN 0 {middle - bench.input_v / 2:.9g}",
             f"Vrefp REFP 0 {refp:.9g}", f"Vrefn REFN 0 {refn:.9g}"]
    lines += [clock.source(name, inputs) for name in ("phi1", "phi1e", "phi2", "phi2e")]
    lines.append(f".model ideal sw vt={LEVEL_V / 2:g} vh=0 ron={bench.switch_ohm:g} "
                 f"roff={SWITCH_OFF_OHM:g}")

    # sampling network and Ci, one side per input
    for side, summing, output in (("P", "SUMN", "OUTP"), ("N", "SUMP", "OUTN")):
        bottom, top = f"BOT{side}", f"TOP{side}"
        lines += [f"Cs{side} {top} {bottom} {inputs.cs1_pf}p",
                  f"S1{side} {bottom} VIN{side} PHI1 0 ideal",
                  f"S1e{side} {top} VCMI PHI1E 0 ideal",
                  f"S2{side} {bottom} REF{side} PHI2 0 ideal",
                  f"S2e{side} {top} {summing} PHI2E 0 ideal",
                  f"Ci{side} {summing} {output} {inputs.ci1_pf}p",
                  f"Cw{side} {summing} 0 {inputs.input_wiring_pf}p",
                  f"Rh{side} {summing} VCMI {HOLD_OHM:g}",
                  f"Cl{side} {output} 0 {load}p"]

    # The offset steps in during the first phi1: the summing nodes have no DC
    # path but to VCMI, so an offset present at the operating point would rail ota1.
    edge = clock.edge_ns
    offset = f"pwl(0 0 {edge:g}n 0 {2 * edge:g}n {bench.offset_v:.9g})"
    noise = (f" trnoise({bench.noise_v:.9g} {bench.noise_ns(inputs):.9g}n 0 0)"
             if bench.noise_v else "")
    lines += [f"Voffset OFFSET SUMP dc 0 {offset}", f"Vnoise INPX OFFSET dc 0{noise}",
              f"Xdut INPX SUMN OUTP OUTN VCM IBIAS AVDD AVSS {ota.name}",
              ".control",
              f"tran {bench.step_ns:.9g}n {stop:.9g}n 0 {bench.step_ns:.9g}n",
              "let out = v(outp) - v(outn)", "let outcm = (v(outp) + v(outn)) / 2",
              "let summing = v(sumn) - v(sump)", "let summingcm = (v(sump) + v(sumn)) / 2",
              "set wr_singlescale", "set numdgt=12",
              "wrdata tran.txt out outcm summing summingcm", ".endc", ".end"]
    return "\n".join(lines)


@dataclass
class Record:
    out: np.ndarray            # differential output at the end of each phi2, V
    out_cm: np.ndarray         # output common mode there
    summing: np.ndarray        # differential summing node as phi2e opens
    summing_cm: np.ndarray     # its common mode there
    summing_end: np.ndarray    # differential summing node at the end of phi2
    rows: int                  # time points of the run


def run(ota: Ota, inputs: sizing.Inputs, bench: Bench, corner: spice.Corner,
        clock: Clock = Clock(), timeout: int = 1200) -> Record:
    figures = spice.run(deck(ota, inputs, bench, clock), corner, files=("tran.txt",),
                        timeout=timeout)
    rows = figures["tran.txt"]
    clock = timing(inputs, bench, clock)
    ends = clock.ends_ns(inputs, bench.periods) * 1e-9

    # phi2e's switch opens as its edge crosses the threshold, half way down
    opens = (clock.ends_ns(inputs, bench.periods, "phi2e") + clock.edge_ns / 2) * 1e-9
    return Record(samples(rows, ends, 1), samples(rows, ends, 2), samples(rows, opens, 3),
                  samples(rows, opens, 4), samples(rows, ends, 3), len(rows))


# ---- Reading records -------------------------------------------------------


def samples(rows, times, column: int = 1) -> np.ndarray:
    """Values of one column of a wrdata record at the given times (s), interpolated."""
    try:
        data = np.array(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise spice.SpiceError("the transient record is garbled") from error
    if data.ndim != 2 or len(data) < 2 or data.shape[1] <= column:
        raise spice.SpiceError("the transient record is too short or lacks the column")
    time, value = data[:, 0], data[:, column]
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)) \
            or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise spice.SpiceError("the transient record is garbled")
    times = np.asarray(times, dtype=float)
    if not len(times) or times.min() < time[0] or times.max() > time[-1]:
        raise spice.SpiceError("the transient record does not cover every sampling instant")
    return np.interp(times, time, value)


def series(values, shortest: int) -> np.ndarray:
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise spice.SpiceError("the record is garbled") from error
    if data.ndim != 1 or len(data) < shortest:
        raise spice.SpiceError(f"a record of {shortest} samples or more is needed")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError("the record holds a value that is not a number")
    return data


def mean_step(values) -> float:
    """Mean change from one sample to the next."""
    data = series(values, 2)
    return float((data[-1] - data[0]) / (len(data) - 1))


def walk_variance(values) -> float:
    """Variance a step of the random walk in a record, its white part set apart.

    A sample is a walk plus white noise, the noise of the instant it was taken,
    which may correlate with that step's own increment. The steps then have
    the spectrum A + B (1 - cos w), and A, their density at zero frequency, is
    the walk's variance a step. A and B are fitted to the periodogram of the
    steps by least squares weighted by the fitted spectrum (Whittle), so the
    white part, which can be many times A, does not bias the result.
    """
    steps = np.diff(series(values, SHORTEST_WALK))
    steps = steps - steps.mean()
    periodogram = np.abs(np.fft.rfft(steps)) ** 2 / len(steps)
    omega = 2 * np.pi * np.arange(len(periodogram)) / len(steps)
    inner = slice(1, (len(steps) + 1) // 2)
    periodogram, omega = periodogram[inner], omega[inner]
    if not np.any(periodogram > 0):
        raise spice.SpiceError("the record holds no variation")
    design = np.column_stack([np.ones_like(omega), 1 - np.cos(omega)])
    weights = np.ones_like(omega)
    for _ in range(50):
        weighted = design * weights[:, None]
        fit = np.linalg.solve(design.T @ weighted, weighted.T @ periodogram)
        spectrum = np.maximum(design @ fit, 1e-6 * periodogram.mean())
        if np.allclose(weights, 1 / spectrum ** 2, rtol=1e-9):
            break
        weights = 1 / spectrum ** 2
    return float(fit[0])


def kept_share(out, summing, summing_end) -> float:
    """Share of the summing node that each integration leaves on Ci.

    The output at the end of phi2 n holds what Ci has kept, k summing[n] each
    period, plus the noise of that instant, which follows the summing node as
    phi2e opens and at the end of phi2. A step of the output is then
    k summing[n] + e[n] - e[n-1], so in a least-squares fit of the steps on
    both summing-node records at n and n - 1 the instant's terms cancel in the
    sum of the four coefficients, which is k.
    """
    records = [series(values, SHORTEST_WALK) for values in (out, summing, summing_end)]
    if len({len(values) for values in records}) != 1:
        raise spice.SpiceError("the output and summing-node records differ in length")
    out, opened, ended = records
    design = np.column_stack([opened[1:], opened[:-1], ended[1:], ended[:-1],
                              np.ones(len(out) - 1)])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise spice.SpiceError("the summing-node records do not vary independently")
    fit = np.linalg.lstsq(design, np.diff(out), rcond=None)[0]
    return float(np.sum(fit[:4]))


def kept_variance(out, summing, summing_end) -> float:
    """Variance a period of what the integrations leave on Ci, the walk of the output.

    Each integration keeps kept_share of the summing node as phi2e opens, and
    the node's values there are independent from one period to the next.
    """
    share = kept_share(out, summing, summing_end)
    return float(share ** 2 * np.var(series(summing, SHORTEST_WALK)))


# ---- Series noise source ---------------------------------------------------


def trnoise_density(noise_v: float, noise_ns: float, frequency) -> np.ndarray:
    """One-sided density of ngspice's trnoise, V^2/Hz.

    ngspice draws a Gaussian sample of noise_v rms every noise_ns and joins the
    samples by straight lines: white samples convolved with a triangle of
    2 noise_ns base, 2 noise_v^2 noise_ns sinc^4(f noise_ns).
    """
    period = noise_ns * 1e-9
    return 2 * noise_v ** 2 * period * np.sinc(np.asarray(frequency, dtype=float) * period) ** 4


def series_deck(ota: Ota, inputs: sizing.Inputs) -> str:
    """sizing's integrating-phase deck with a source in series with ota1's INP.

    The noise runs name that source as their input, so the ratio of output to
    input noise is its gain: to the differential output (noise.txt) and to the
    differential summing node on the caps' side of the source (summing.txt).
    """
    text = sizing.integrator_deck(ota, inputs, "noise")
    netlist, anchor, _ = text.partition(".control")
    instance = "Xdut INP INN"
    if not anchor or netlist.count(instance) != 1:
        raise spice.SpiceError("sizing's integrator deck no longer has the expected Xdut line")
    netlist = netlist.replace(instance, "Vseries INPX INP dc 0 ac 1\nXdut INPX INN")
    sweep = f"dec 40 {inputs.band_low_hz:g} 1e11"
    return netlist + "\n".join([
        ".control",
        f"noise v(outp, outn) vseries {sweep}", "setplot noise1",
        "wrdata noise.txt onoise_spectrum inoise_spectrum",
        f"noise v(inn, inp) vseries {sweep}", "setplot noise3",
        "wrdata summing.txt onoise_spectrum inoise_spectrum",
        ".endc", ".end"])


def gain_rows(rows) -> list:
    """(frequency, |gain|) from a noise run's output and input spectra."""
    try:
        data = np.array(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise spice.SpiceError("the noise run is garbled") from error
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 2:
        raise spice.SpiceError("the noise run is too short or lacks a spectrum")
    if not np.all(np.isfinite(data)) or np.any(data[:, 3] <= 0):
        raise spice.SpiceError("the noise run is garbled")
    return np.column_stack([data[:, 0], data[:, 1] / data[:, 3]]).tolist()


def shaped_power(rows, noise_v: float, noise_ns: float) -> float:
    """Power at a node from the series trnoise source, given the gain to it, V^2."""
    data = np.array(gain_rows(rows))
    frequency, gain = data[:, 0], data[:, 1]
    density = np.sqrt(trnoise_density(noise_v, noise_ns, frequency)) * gain
    return sizing.band_power(np.column_stack([frequency, density]).tolist())
