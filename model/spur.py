"""Reference spur of the loop model in lock, from the DCO edges, and its closed form for a residual charge."""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))

import loop_model  # noqa: E402
import measure  # noqa: E402

RATIO = 16
# Lock takes about 300 cycles at every corner, so the spur is read over the last 100 of 1200.
LOCK_CYCLES = 1200
SPUR_CYCLES = 100
# The phase is sampled at least this often and the edges are interpolated linearly between samples.
# Over a pump pulse the phase bends by well under a microcycle within one sample.
TICK_STEP = 2e-12


class SpurError(RuntimeError):
    pass


class TickedPlant(loop_model.Plant):
    """Plant that keeps the DCO phase against time from cycle record_from on."""

    def __post_init__(self):
        super().__post_init__()
        self.record_from = math.inf
        self.clock = 0.0
        self.samples = []

    def cycle(self, codes, length=None):
        self.clock = self.time
        return super().cycle(codes, length)

    def advance(self, span, frequency, kvp, varactor, current):
        if span <= 0:
            return
        pieces = 1 if self.cycles < self.record_from else max(1, math.ceil(span / TICK_STEP))
        for _ in range(pieces):
            super().advance(span / pieces, frequency, kvp, varactor, current)
            self.clock += span / pieces
            if self.cycles >= self.record_from:
                self.samples.append((self.clock, self.phase))


def lock_spur(table, n=RATIO, cycles=LOCK_CYCLES, window=SPUR_CYCLES, start_phase=0.0):
    """Reference spur (dBc) of the DCO over the final window cycles of a lock run from the band search, and
    the mean phase error (s) over them. The logic must hold lock over the whole window."""
    if not 0 < window < cycles:
        raise SpurError(f"a window of {window} cycles in a run of {cycles}")
    plant = TickedPlant(table, n)
    plant.record_from = cycles - window - 1
    errors = []
    for number, (lock, error, _) in zip(range(cycles), loop_model.lock_run(table, n, start_phase, plant=plant)):
        if number >= cycles - window:
            if not lock:
                raise SpurError(f"the logic is out of lock at cycle {number} of {cycles}")
            if error is not None:
                errors.append(error)
    if len(errors) < window // 2:
        raise SpurError(f"{len(errors)} comparisons over the final {window} cycles")
    times, phases = zip(*plant.samples)
    ticks = measure.phase_ticks(times, phases)
    spur, _ = measure.spur_from_ticks(ticks, table["f_ref_hz"], window)
    return spur, sum(errors) / len(errors)


def residual_spur_dbc(kvp, charge, r, c, f_ref):
    """Reference spur (dBc) of a net charge (C) that the pump delivers at every reference edge.

    The charge's line at f_ref is charge f_ref in amplitude, which the filter (R to vrest, C to ground)
    turns into vctrl and Kvp into frequency. The phase deviation at f_ref is then 2 Kvp charge |Z| rad
    peak, and each sideband half of that: spur = 20 log10(Kvp |charge| R / sqrt(1 + (2 pi f_ref R C)^2)).
    """
    for name, value in (("kvp", kvp), ("r", r), ("c", c), ("f_ref", f_ref)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SpurError(f"{name} must be a positive number, got {value!r}")
    if not (isinstance(charge, (int, float)) and math.isfinite(charge)) or charge == 0:
        raise SpurError(f"charge must be a finite non-zero number, got {charge!r}")
    impedance = r / math.hypot(1.0, 2 * math.pi * f_ref * r * c)
    return 20 * math.log10(kvp * abs(charge) * impedance)


def seed_table(table, zero_s, decision_s):
    """The table with the detector's zero-charge point and the flop's decision point of one seed."""
    return dict(table, pfd_offset_s=zero_s, flop_offset_s=decision_s)
