# ----------------------------------------------------------------------------
# settle_post.py          Settling time of integrator 1's steps of a1 times the
#                         reference, half of its largest step
# ----------------------------------------------------------------------------
# Reads settle.txt that benches/settle.sp writes in SIGNOFF_DIR and prints
# settle_ns, the longer of the two steps' times from the start of phi2 until
# the output stays within 0.1 % of the step about its value where phi2e opens,
# 38 ns later.
# A step whose output still moves by more than the band in its last
# nanosecond has not settled and reads as the whole window. A step smaller
# than half of a1 times the reference, or two steps of one sign, is a failed
# run: the integrator did not integrate. So is an output common mode more than
# 0.2 V from VCM where the run starts: the operating point is not the stage's
# (the kit's xhigh_po model lets ngspice settle with the outputs above AVDD).
# The bound is wide because a weak OTA, such as the quarter-tail fault's, holds
# its common mode 50 to 80 mV high and must still be timed.

import os
import sys
from pathlib import Path

import numpy as np

PERIOD_NS = 1e3 / 19.2         # the stage's clock
GAP_NS = 1.0
LEAD_NS = 1.0
LONG_NS = 40.0                  # the bench's phi2
BENCH_NS = PERIOD_NS / 2 + LONG_NS
BAND = 1e-3                     # 0.1 % of the step
STEP_V = 0.9 / 3                # a1 times the differential reference
SMALLEST_STEP = 0.5             # of STEP_V, under which the run fails
LAST_NS = 1.0                   # the stretch before phi2e opens that must be still
VCM_V = 0.9
CM_TOLERANCE_V = 0.2


class BenchError(RuntimeError):
    """The transient is missing, garbled or shows no integration."""


def windows(periods: int = 2) -> list:
    """(start of phi2, phi2e starting to open) of each bench period, ns."""
    return [(BENCH_NS * index + PERIOD_NS / 2 + LEAD_NS,
             BENCH_NS * (index + 1) - GAP_NS - LEAD_NS) for index in range(periods)]


def read(path: Path) -> np.ndarray:
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from error
    if data.shape[0] < 100 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} is garbled: {data.shape[0]} rows of {data.shape[1]}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name}: time does not rise")
    return data


def step_ns(time_ns: np.ndarray, out: np.ndarray, start: float, end: float) -> tuple:
    """(settling time, step) of the output between start and end, ns and V."""
    if time_ns[0] > start or time_ns[-1] < end:
        raise BenchError(f"the transient does not span {start:.4g} to {end:.4g} ns")
    initial = float(np.interp(start, time_ns, out))
    final = float(np.interp(end, time_ns, out))
    step = final - initial
    band = BAND * abs(step)
    inside = (time_ns >= start) & (time_ns <= end)
    times, values = time_ns[inside], out[inside]
    still = times >= end - LAST_NS
    if np.ptp(values[still]) > band:
        return end - start, step
    outside = np.where(np.abs(values - final) > band)[0]
    if not len(outside):
        return 0.0, step
    return float(times[min(outside[-1] + 1, len(times) - 1)] - start), step


def settle(data: np.ndarray) -> tuple:
    """(settle_ns, [step of each period]) from the rows time, out, cm."""
    if data.shape[1] < 3:
        raise BenchError("settle.txt holds no output common mode")
    time_ns, out = data[:, 0] * 1e9, data[:, 1]
    if abs(data[0, 2] - VCM_V) > CM_TOLERANCE_V:
        raise BenchError(f"the output common mode starts at {data[0, 2]:.4g} V, more than "
                         f"{CM_TOLERANCE_V * 1e3:g} mV from VCM")
    results = [step_ns(time_ns, out, start, end) for start, end in windows()]
    steps = [step for _, step in results]
    for index, step in enumerate(steps, 1):
        if abs(step) < SMALLEST_STEP * STEP_V:
            raise BenchError(f"step {index} is {step * 1e3:.4g} mV, under half of "
                             f"{STEP_V * 1e3:.4g} mV: the integrator did not integrate")
    if np.sign(steps[0]) == np.sign(steps[1]):
        raise BenchError("both steps have one sign: the bit did not reverse the reference")
    return max(time for time, _ in results), steps


def main() -> int:
    if not os.environ.get("SIGNOFF_DIR"):
        print("settle_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        settle_ns, steps = settle(read(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt"))
    except BenchError as error:
        print(f"settle_post: failed run, not a figure: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle_ns:.6g}")
    print(f"step_up_mv = {1e3 * max(steps):.6g}")
    print(f"step_down_mv = {1e3 * min(steps):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
