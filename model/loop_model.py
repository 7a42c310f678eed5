"""Sampled model of the transmit-clock PLL, stepped once a reference cycle.

Within a cycle the model is exact for its blocks: the pump drives vctrl through R and C as piecewise
exponentials, the DCO integrates its frequency into phase, and the divider fires on whole multiples of N.
The logic (integral path, lock detection, coarse hop and the band search's arithmetic) mirrors the RTL.
"""
import bisect
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

RTL = Path(__file__).resolve().parent.parent / "rtl"
TABLES = Path(__file__).resolve().parent / "tables"
FINE_TOP = 127
COARSE_TOP = 31
LOCK_ERROR_S = 10e-12
KVP_STEP = 0.02
CLIP_TOLERANCE = 1e-9


class ModelError(RuntimeError):
    pass


def rtl_value(path, name):
    """A parameter's default or a localparam of the RTL, so that the mirror follows the logic."""
    text = (RTL / path).read_text()
    found = re.search(rf"\b{name}\s*=\s*(?:\d+'d)?(\d+)", text)
    if not found:
        raise ModelError(f"{path} sets no {name}")
    return int(found[1])


FRAC = rtl_value("txpll_ctrl.sv", "FRAC")
HOP_WAIT = rtl_value("txpll_ctrl.sv", "HOP_WAIT")
HOP_LOW = rtl_value("txpll_ctrl.sv", "HOP_LOW")
HOP_HIGH = rtl_value("txpll_ctrl.sv", "HOP_HIGH")
GRACE_WINDOWS = rtl_value("txpll_ctrl.sv", "GRACE_WINDOWS")
PUMP_CONSTANT = rtl_value("txpll_ctrl.sv", "RESET_PUMP_CONSTANT")
PROBE_CODE = rtl_value("txpll_band_search.sv", "PROBE_CODE")
ACQ_SHIFT = rtl_value("txpll_regs.sv", "RESET_ACQ_SHIFT")
TRACK_SHIFT = rtl_value("txpll_regs.sv", "RESET_TRACK_SHIFT")
COUNT_SHIFT = rtl_value("txpll_regs.sv", "RESET_COUNT_SHIFT")
LOCK_SHIFT = rtl_value("txpll_regs.sv", "RESET_LOCK_SHIFT")
BIAS_WAIT = rtl_value("txpll_ctrl.sv", "BIAS_WAIT")
SEARCH_SETTLE = rtl_value("txpll_band_search.sv", "SETTLE")


def corner_table(corner):
    """The committed table of a corner, for the logic bench."""
    path = TABLES / f"{corner}.json"
    if not path.is_file():
        raise ModelError(f"{path}: no such table")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    try:
        Plant(table, 16)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: {error!r}") from None
    return table


# Blocks from the table

def smooth_chosen_range(bands, chosen):
    """Bands with the period of the chosen code's range refitted as a parabola through its three measured codes.

    The table is measured at coarse 0, 31 and the chosen code and interpolated linearly in between, which
    puts a kink at the chosen code that identical coarse units cannot have. At tt the kink gave 46 codes per
    unit below coarse 27 of range 2 and 57 above it, and a hop down from there overshot by 18 fine codes.
    """
    if not chosen:
        return bands
    range_code, coarse = chosen["range"], chosen["coarse"]
    if range_code not in range(4) or coarse not in range(COARSE_TOP + 1):
        raise ModelError(f"chosen code {range_code}/{coarse} outside the bands")
    if coarse in (0, COARSE_TOP):
        return bands
    measured = np.array([0, coarse, COARSE_TOP])
    smoothed = bands.copy()
    for end in (0, 1):
        fit = np.polyfit(measured, 1 / bands[range_code, measured, end], 2)
        smoothed[range_code, :, end] = 1 / np.polyval(fit, np.arange(COARSE_TOP + 1))
    return smoothed


class Varactor:
    """The varactor's frequency change against vctrl less vrest, in units of its small-signal Kvp.

    The curve is straight between the measured points of a range and continues along its end segments, as
    ngspice's pwl does in the settling run's oscillator. Without measured points it is the straight line of
    slope 1. integral() follows vctrl as it relaxes exponentially and integrates the curve exactly, piece by
    piece, so that the phase that the proportional path adds is right for steps far beyond the slope.
    """

    def __init__(self, offsets=(-1.0, 1.0), values=(-1.0, 1.0)):
        self.x = [float(x) for x in offsets]
        self.y = [float(y) for y in values]
        if len(self.x) < 2 or len(self.x) != len(self.y) or any(b <= a for a, b in zip(self.x, self.x[1:])):
            raise ModelError(f"varactor curve needs rising offsets with one value each: {offsets!r}, {values!r}")
        if not all(math.isfinite(v) for v in self.x + self.y):
            raise ModelError("varactor curve holds a value that is not a finite number")
        self.slopes = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(self.x, self.x[1:], self.y, self.y[1:])]

    @classmethod
    def measured(cls, curve):
        """From one range's curve of the table: offsets (V) and frequencies (Hz), with 0 and the Kvp pair."""
        offsets, frequencies = list(curve["offsets_v"]), list(curve["f_hz"])
        if len(offsets) != len(frequencies):
            raise ModelError("varactor curve offsets and frequencies differ in length")
        found = dict(zip(offsets, frequencies))
        try:
            rest, below, above = found[0.0], found[-KVP_STEP], found[KVP_STEP]
        except KeyError:
            raise ModelError(f"varactor curve lacks vrest or the Kvp pair at +-{KVP_STEP} V") from None
        kvp = (above - below) / (2 * KVP_STEP)
        if not kvp > 0:
            raise ModelError(f"varactor curve whose Kvp is {kvp:.4g} Hz/V")
        order = sorted(found)
        return cls(order, [(found[x] - rest) / kvp for x in order])

    def segment(self, x):
        return min(max(bisect.bisect_right(self.x, x) - 1, 0), len(self.x) - 2)

    def value(self, x):
        k = self.segment(x)
        return self.y[k] + self.slopes[k] * (x - self.x[k])

    def integral(self, x, target, tau, span):
        """vctrl less vrest after span, from x relaxing toward target with time constant tau, and the curve's
        integral over the span."""
        if span <= 0:
            return x, 0.0
        distance = x - target
        end = target + distance * math.exp(-span / tau)
        if distance == 0:
            return end, self.value(x) * span
        low, high = sorted((x, end))
        knots = [knot for knot in self.x if low < knot < high]
        times = sorted(tau * math.log(distance / (knot - target)) for knot in knots)
        area, start = 0.0, 0.0
        for stop in times + [span]:
            middle = target + distance * math.exp(-0.5 * (start + stop) / tau)
            k = self.segment(middle)
            mean_x = target + distance * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start) \
                if stop > start else middle
            area += (self.y[k] + self.slopes[k] * (mean_x - self.x[k])) * (stop - start)
            start = stop
        return end, area


class Dco:
    """Frequency of every code, with the period linear in the fine code and the dither as a share of a fine step.

    Kvp at a code is the fine slope there times a ratio Kvp / fine slope, since the varactor and the fine
    bank are both capacitors on the ring nodes. The ratio follows the swing, so it is taken from the
    measured points of the same range, linear in the coarse code between them. Away from vrest the varactor
    follows its range's measured curve, scaled by that Kvp.
    """

    def __init__(self, table):
        bands = np.asarray(table["bands"], dtype=float)
        if bands.shape != (4, COARSE_TOP + 1, 2):
            raise ModelError(f"bands have shape {bands.shape}, not (4, 32, 2)")
        bands = smooth_chosen_range(bands, table.get("codes_4g8"))
        self.period_low = 1 / bands[:, :, 0]
        self.period_step = (1 / bands[:, :, 0] - 1 / bands[:, :, 1]) / FINE_TOP
        if np.any(self.period_step <= 0):
            raise ModelError("a band whose fine code does not raise the frequency")
        self.dither_share = table["dither_step_hz"] / table["fine_step_hz"]
        overall = table["kvp_hz_per_v"] / table["fine_step_hz"]
        self.ratios = [[] for _ in range(4)]
        for (range_code, coarse, fine), (_, kvp) in zip(table.get("kvp_codes", []), table["kvp_points"]):
            self.ratios[range_code].append((coarse, kvp / self.fine_slope(range_code, coarse, fine)))
        self.ratios = [sorted(points) if points else [(0, overall)] for points in self.ratios]
        self.varactors = [Varactor() for _ in range(4)]
        for curve in table.get("vctrl_curves", []):
            self.varactors[curve["code"][0]] = Varactor.measured(curve)

    def period(self, range_code, coarse, fine, dither=0):
        return self.period_low[range_code, coarse] - self.period_step[range_code, coarse] * (
            fine + dither * self.dither_share)

    def frequency(self, range_code, coarse, fine, dither=0):
        return 1 / self.period(range_code, coarse, fine, dither)

    def mean_frequency(self, range_code, coarse, accumulator):
        """Frequency of an accumulator (codes) whose fraction sets the dither's density."""
        fine = min(math.floor(accumulator), FINE_TOP)
        return self.frequency(range_code, coarse, fine, accumulator - fine)

    def fine_slope(self, range_code, coarse, fine):
        """Hz per fine code at this code."""
        return self.frequency(range_code, coarse, fine) ** 2 * self.period_step[range_code, coarse]

    def kvp(self, range_code, coarse, fine):
        points = self.ratios[range_code]
        ratio = float(np.interp(coarse, [p[0] for p in points], [p[1] for p in points]))
        return ratio * self.fine_slope(range_code, coarse, fine)

    def control(self, range_code, coarse, fine, volts):
        """Frequency change (Hz) with vctrl at vrest plus volts."""
        return self.kvp(range_code, coarse, fine) * self.varactors[range_code].value(volts)


@dataclass
class Filter:
    """Pump into vctrl, with R to vrest and all of vctrl's capacitance to ground; x is vctrl less vrest."""
    r: float
    c: float
    x_low: float
    x_high: float

    @property
    def tau(self):
        return self.r * self.c

    def settle(self, x, current, span, varactor=None):
        """x after span and the integral over it of x, or of the varactor's curve at x where one is given, at
        constant pump current, clipped at the pump's limits."""
        target = current * self.r
        if (x >= self.x_high - CLIP_TOLERANCE and target >= x) or (x <= self.x_low + CLIP_TOLERANCE and target <= x):
            return x, (x if varactor is None else varactor.value(x)) * span
        if varactor is not None:
            return varactor.integral(x, target, self.tau, span)
        decay = math.exp(-span / self.tau)
        return target + (x - target) * decay, target * span + (x - target) * self.tau * (1 - decay)

    def clip_time(self, x, current):
        """Time until x reaches a clip limit at constant current, or inf."""
        target = current * self.r
        for limit in (self.x_high, self.x_low):
            if (target > limit > x + CLIP_TOLERANCE) or (target < limit < x - CLIP_TOLERANCE):
                return self.tau * math.log((target - x) / (target - limit))
        return math.inf

    def clipped(self, x):
        return min(max(x, self.x_low), self.x_high)


# Plant

@dataclass
class Comparison:
    reference: float
    feedback: float

    @property
    def error(self):
        return self.feedback - self.reference


@dataclass
class Plant:
    """DCO, divider, detector, flop, pump and filter, stepped one reference cycle at a time.

    cycle(codes) takes the logic's outputs for the cycle that starts at the current reference edge and
    returns the feedback edges counted in it and the flop's sign at its middle, where the logic samples it.
    pump_en and pfd_rst hold from the start of the cycle. Where codes also give pump_on and pfd_hold, the
    falling-edge flops take them at the middle, as the RTL does.
    Knobs: offset_hz and drift_hz_per_cycle move the DCO off its table, held_hz pins it whatever the codes,
    and reference_running False stops the reference for the next cycles while the DCO and divider run on.
    Where the table holds bias_handover, the ring steps by the measured share when codes' bias_fast falls and
    the step decays with bias_tau_s, until bias_fast rises again (handover_at is the time of the fall).
    Where codes give probe_up or probe_dn (and probe_up_on or probe_dn_on for the falling edge), the
    detector sees no feedback or no reference, so UP or DN holds the pump's probe current into R. That
    current is half a code, which stays in compliance well beyond the clip limits of the top code, so vctrl
    is not clipped while a probe runs.
    """
    table: dict
    n: int
    offset_hz: float = 0.0
    drift_hz_per_cycle: float = 0.0
    held_hz: float = None
    reference_running: bool = True
    time: float = 0.0
    phase: float = 0.0
    x: float = 0.0
    early: int = 0
    cycles: int = 0
    comparisons: list = field(default_factory=list)
    handover_at: float = None

    def __post_init__(self):
        table = self.table
        if not 8 <= self.n <= 31:
            raise ModelError(f"divide ratio {self.n} outside 8 to 31")
        self.dco = Dco(table)
        rest = table["vrest_v"]
        self.filter = Filter(table["r_ohm"], table["c_vctrl_f"], table["vctrl_low_v"] - rest,
                             table["vctrl_high_v"] - rest)
        self.loop_filter = self.filter
        self.probe_filter = Filter(self.filter.r, self.filter.c, -math.inf, math.inf)
        self.probe = None
        self.reference_period = 1 / table["f_ref_hz"]
        # Pump gain as charge per second of phase error, from the detector run. Every table that the
        # characterisation writes holds the ratio, and only hand-made plants of the logic's tests go without.
        ratio = table.get("pump_charge_ratio", 1.0)
        self.icp_up = [ratio * value for value in table.get("icp_up_a", table["icp_a"])]
        self.icp_dn = [ratio * value for value in table.get("icp_dn_a", table["icp_a"])]
        # A probe holds UP or DN for whole cycles, so it drives the probe leg's DC current, not the charge per
        # unit of phase error that the detector run gives.
        self.probe_up, self.probe_dn = table["probe_up_a"], table["probe_dn_a"]
        self.pfd_offset = table["pfd_offset_s"]
        self.flop_offset = table["flop_offset_s"]
        self.divider_delay = table["divider_delay_s"]
        self.up = self.dn = False
        self.up_time = self.dn_time = 0.0
        self.target = None
        self.detector_queue = []
        self.count_queue = []
        self.pfd_reset = True
        self.pump_enabled = False
        self.handover = sorted((run["f_before_hz"], run["share"]) for run in table.get("bias_handover", []))
        self.bias_tau = table.get("bias_tau_s")
        self.bias_fast = None

    # DCO frequency of the cycle
    def ring_frequency(self, codes):
        """The ring's table frequency at the codes, without the handover step, offset or drift."""
        return self.dco.frequency(codes["range"], codes["coarse"], codes["fine"], codes["dither"])

    def frequency(self, codes):
        if self.held_hz is not None:
            return self.held_hz
        ring = self.ring_frequency(codes)
        return ring * (1 + self.bias_step(ring)) + self.offset_hz + self.drift_hz_per_cycle * self.cycles

    def bias_step(self, frequency):
        """Share by which the bias filter's handover still moves the ring, linear in frequency between the
        measured codes."""
        if self.handover_at is None or not self.handover:
            return 0.0
        share = float(np.interp(frequency, [f for f, _ in self.handover], [s for _, s in self.handover]))
        return share * math.exp(-(self.time - self.handover_at) / self.bias_tau)

    def controls(self, pump_en, pfd_rst, probe_up=False, probe_dn=False):
        if probe_up and probe_dn:
            raise ModelError("the probe holds UP and DN at once")
        self.pump_enabled = bool(pump_en)
        self.pfd_reset = bool(pfd_rst)
        self.probe = "up" if probe_up else "dn" if probe_dn else None
        self.filter = self.probe_filter if self.probe else self.loop_filter
        if self.pfd_reset:
            self.up = self.dn = False

    def cycle(self, codes, length=None):
        length = self.reference_period if length is None else length
        start, end = self.time, self.time + length
        middle = start + length / 2

        # bias filter handover, on the drive levels again while bias_fast is high
        if "bias_fast" in codes:
            if codes["bias_fast"]:
                self.handover_at = None
            elif self.bias_fast:
                self.handover_at = start
            self.bias_fast = codes["bias_fast"]

        frequency = self.frequency(codes)
        kvp = 0.0 if self.held_hz is not None else self.dco.kvp(codes["range"], codes["coarse"], codes["fine"])
        varactor = self.dco.varactors[codes["range"]]
        up_current, dn_current = self.icp_up[codes["icp"]], self.icp_dn[codes["icp"]]
        probes = codes.get("probe_up", 0), codes.get("probe_dn", 0)
        falling = (codes.get("pump_on", codes["pump_en"]), codes.get("pfd_hold", codes["pfd_rst"]),
                   codes.get("probe_up_on", probes[0]), codes.get("probe_dn_on", probes[1]))
        if not self.reference_running:
            falling = codes["pump_en"], codes["pfd_rst"], *probes

        # divider reset, released at this edge
        if codes["div_rst"]:
            self.target = None
            self.detector_queue.clear()
            self.count_queue.clear()
        elif self.target is None:
            self.target = math.floor(self.phase) + self.n

        # The reference edge meets the reset and probe levels of the cycle before, since the logic changes them
        # after the edge.
        if not self.pfd_reset and self.reference_running and self.probe != "dn":
            self.reference_edge(start)
        self.controls(codes["pump_en"], codes["pfd_rst"], *probes)

        sampled = None
        now = start
        while True:
            up_now = self.probe_up if self.probe == "up" else up_current
            dn_now = self.probe_dn if self.probe == "dn" else dn_current
            current = (up_now if self.up else 0.0) - (dn_now if self.dn else 0.0)
            current = current if self.pump_enabled else 0.0
            stop = min(end, self.filter.clip_time(self.x, current) + now)
            if sampled is None:
                stop = min(stop, middle)
            if self.detector_queue:
                stop = min(stop, self.detector_queue[0][0])
            crossing = self.crossing(now, stop, frequency, kvp, varactor, current)
            if crossing is not None:
                stop = crossing
            self.advance(stop - now, frequency, kvp, varactor, current)
            now = stop

            if crossing is not None:
                edge = crossing + self.divider_delay
                self.count_queue.append(edge)
                self.detector_queue.append((max(edge - self.pfd_offset, crossing), edge))
                self.detector_queue.sort()
                self.target += self.n
            while self.detector_queue and self.detector_queue[0][0] <= now:
                _, edge = self.detector_queue.pop(0)
                if not self.pfd_reset and self.probe != "up":
                    self.feedback_edge(edge, end)
            if sampled is None and now >= middle:
                sampled = self.early
                self.controls(*falling)
            if now >= end:
                break

        counted = [edge for edge in self.count_queue if edge < end]
        self.count_queue = [edge for edge in self.count_queue if edge >= end]
        self.time = end
        self.cycles += 1
        return len(counted), sampled

    def crossing(self, now, stop, frequency, kvp, varactor, current):
        """Time in (now, stop] at which the phase reaches the divider's next count, or None."""
        if self.target is None:
            return None

        def phase_at(span):
            x, area = self.filter.settle(self.x, current, span, varactor)
            return self.phase + frequency * span + kvp * area, frequency + kvp * varactor.value(x)

        span = stop - now
        if phase_at(span)[0] < self.target:
            return None
        low, high = 0.0, span
        guess = min(max((self.target - self.phase) / max(frequency + kvp * varactor.value(self.x), 1.0), 0.0), span)
        for _ in range(40):
            value, slope = phase_at(guess)
            if value < self.target:
                low = guess
            else:
                high = guess
            if abs(value - self.target) < 1e-9:
                break
            step = guess - (value - self.target) / slope
            guess = step if low < step < high else 0.5 * (low + high)
        return now + guess

    def advance(self, span, frequency, kvp, varactor, current):
        if span <= 0:
            return
        x, area = self.filter.settle(self.x, current, span, varactor)
        self.phase += frequency * span + kvp * area
        self.x = self.filter.clipped(x) if current else x

    def reference_edge(self, when):
        self.up, self.up_time = True, when
        if self.dn:
            self.comparisons.append(Comparison(when, self.dn_time))
            self.up = self.dn = False

    def feedback_edge(self, edge, next_reference):
        # The flop decides UP against DN at the rising DN, with its own offset.
        lead = edge - (self.up_time if self.up else next_reference)
        self.early = int(lead > self.flop_offset)
        self.dn, self.dn_time = True, edge
        if self.up:
            self.comparisons.append(Comparison(self.up_time, edge))
            self.up = self.dn = False


# Logic, as the RTL does it

@dataclass
class Integral:
    """Accumulator of 7 integer and FRAC fractional bits, clamped to 0.0 to 127.0, and its delta-sigma."""
    value: int = 64 << FRAC
    residue: int = 0
    dither: int = 0

    @property
    def fine(self):
        return self.value >> FRAC

    def clock(self, early, enable, track, acq_shift=ACQ_SHIFT, track_shift=TRACK_SHIFT, preset=None):
        shift = min(track_shift if track else acq_shift, FRAC)
        step = 1 << (FRAC - shift)
        top = FINE_TOP << FRAC
        if preset is not None:
            following = min(preset, top)
        elif not enable:
            following = self.value
        elif early:
            following = min(self.value + step, top)
        else:
            following = max(self.value - step, 0)
        total = self.residue + (following & ((1 << FRAC) - 1))
        self.value, self.residue, self.dither = following, total & ((1 << FRAC) - 1), total >> FRAC


@dataclass
class LockDetect:
    """Lock after two balanced windows off the rails, loss after a window on a rail or two one-sided windows."""
    shift: int = LOCK_SHIFT
    cycle: int = 0
    ups: int = 0
    all_on_rail: bool = True
    none_on_rail: bool = True
    was_balanced: bool = False
    was_one_sided: bool = False
    lock: bool = False
    loss: bool = False

    def clock(self, enable, sign, fine, settle=False):
        window = 1 << min(max(self.shift, 3), 8)
        on_rail = fine in (0, FINE_TOP)
        self.loss = False
        if not enable:
            self.__init__(self.shift)
            return
        if self.cycle == window - 1:
            imbalance = abs(2 * (self.ups + sign) - window)
            balanced = 4 * imbalance <= window
            one_sided = 4 * imbalance >= 3 * window
            fresh = balanced and self.none_on_rail and not on_rail
            if not self.lock:
                if self.was_balanced and fresh:
                    self.lock = True
            elif (self.all_on_rail and on_rail) or (self.was_one_sided and one_sided and not settle):
                self.lock, self.loss = False, True
                fresh, one_sided = False, False
            self.cycle, self.ups, self.all_on_rail, self.none_on_rail = 0, 0, True, True
            self.was_balanced, self.was_one_sided = fresh, one_sided and not settle
        else:
            self.cycle += 1
            self.ups += sign
            self.all_on_rail = self.all_on_rail and on_rail
            self.none_on_rail = self.none_on_rail and not on_rail


def probe_levels(table):
    """vctrl less vrest while the search's probe holds the pump's probe current into R, first with DN held,
    then with UP held."""
    return -table["probe_dn_a"] * table["r_ohm"], table["probe_up_a"] * table["r_ohm"]


def search(dco, n, f_ref, count_shift=COUNT_SHIFT, pump_constant=PUMP_CONSTANT, probe=None):
    """Band search as the RTL runs it, on counts of whole feedback edges: codes, or None for cal_fail.

    probe gives the two levels of vctrl less vrest of the pump probe (probe_levels of the table), whose
    counts set the pump code.
    """
    if probe is None:
        raise ModelError("the search needs the two levels of the pump probe")
    shift = min(max(count_shift, 4), 8)
    window = 1 << shift

    def count(range_code, coarse, fine, cycles, volts=0.0):
        frequency = dco.frequency(range_code, coarse, fine) + dco.control(range_code, coarse, fine, volts)
        return math.floor(frequency * cycles / (n * f_ref))

    # lowest range whose top code reaches the target
    for range_code in range(4):
        if count(range_code, COARSE_TOP, 64, window) >= window:
            break
    else:
        return None

    # largest coarse code at or below the target
    code, coarse, bit = 0, 16, 4
    while True:
        keep = coarse if count(range_code, coarse, 64, window) <= window else code
        if bit == 0:
            coarse = keep
            break
        code, coarse, bit = keep, keep | (1 << (bit - 1)), bit - 1

    # that code and the next, over 32 windows at fine 64: the nearest is kept
    lower = min(coarse, COARSE_TOP - 1)
    long_window = 32 * window
    lower_count = count(range_code, lower, 64, long_window)
    upper_count = count(range_code, lower + 1, 64, long_window)
    difference = abs(upper_count - lower_count)
    coarse = lower if abs(long_window - lower_count) <= abs(upper_count - long_window) else lower + 1

    # band check with a sixteenth of the fine span to spare, one neighbour tried
    target, tried = 8 * window, False
    while True:
        low, high = count(range_code, coarse, 0, target), count(range_code, coarse, FINE_TOP, target)
        below, above = target - low, high - target
        low_ok = below > 0 and 16 * below >= high - low
        high_ok = above > 0 and 16 * above >= high - low
        if high > low and low_ok and high_ok:
            break
        if not tried and not high_ok and coarse != COARSE_TOP:
            coarse, tried = coarse + 1, True
        elif not tried and high_ok and coarse != 0:
            coarse, tried = coarse - 1, True
        else:
            return None

    def quotient(dividend, divisor):
        return 255 if divisor == 0 or dividend >= divisor << 8 else dividend // divisor

    # start code and codes per unit, each a rounded quotient of 8 bits
    span = high - low
    fine_start = min(quotient(127 * below + span // 2, span), 127)
    per_unit = min(quotient(127 * difference + 2 * span, 4 * span), 127)

    # pump probe at the start code, DN held and then UP held
    held_dn = count(range_code, coarse, fine_start, long_window, probe[0])
    held_up = count(range_code, coarse, fine_start, long_window, probe[1])
    counted = max(held_up - held_dn, 0)
    pump = quotient(((pump_constant << shift) >> 8) + counted // 2, counted)
    return {"range": range_code, "coarse": coarse, "fine_start": fine_start, "codes_per_unit": per_unit,
            "probe_count": counted, "icp": 31 if pump > 31 else max(pump, 1)}


class Logic:
    """The logic from the end of the band search: divider reset and release, pump on, integral path, hops.

    The sequencer sets pump_on and pfd_hold on a rising edge, and pump_en and pfd_rst follow them on the
    falling edge after it, so the pump and detector start half a period after the edge that enters run.
    bias_fast stays low, since the search has handed the ring over to the bias filters by then
    (handover_lead).
    """

    def __init__(self, found, acq_shift=ACQ_SHIFT, track_shift=TRACK_SHIFT, lock_shift=LOCK_SHIFT, tracking=False):
        self.range, self.coarse = found["range"], found["coarse"]
        self.codes_per_unit, self.icp = found["codes_per_unit"], found["icp"]
        self.integral = Integral(found["fine_start"] << FRAC)
        self.preset = found["fine_start"] << FRAC
        self.lock = LockDetect(lock_shift)
        self.acq_shift, self.track_shift, self.tracking = acq_shift, track_shift, tracking
        self.mode = "divider_reset"
        self.div_rst, self.pump_on, self.pfd_hold = 1, 0, 1
        self.pump_en, self.pfd_rst = 0, 1
        self.hop_timer = 0
        self.grace_timer = 0
        self.sign = 0

    def codes(self):
        return {"range": self.range, "coarse": self.coarse, "fine": self.integral.fine,
                "dither": self.integral.dither, "icp": self.icp, "pump_en": self.pump_en,
                "div_rst": self.div_rst, "pfd_rst": self.pfd_rst, "pump_on": self.pump_on,
                "pfd_hold": self.pfd_hold, "bias_fast": 0}

    def clock(self, early):
        """One reference edge, with the sign that was retimed on the falling edge before it."""
        self.pump_en, self.pfd_rst = self.pump_on, self.pfd_hold
        self.sign = early
        running = self.mode == "run"
        fine = self.integral.fine
        hop_up = running and self.codes_per_unit and not self.hop_timer and fine >= HOP_HIGH and self.coarse != 31
        hop_down = running and self.codes_per_unit and not self.hop_timer and fine <= HOP_LOW and self.coarse != 0
        track = self.lock.lock or self.tracking
        preset = None
        if self.mode in ("divider_reset", "divider_release"):
            preset = self.preset
        elif hop_up or hop_down:
            unit = self.codes_per_unit << FRAC
            value = self.integral.value
            preset = max(value - unit, 0) if hop_up else min(value + unit, FINE_TOP << FRAC)
        self.integral.clock(self.sign, running, track, self.acq_shift, self.track_shift, preset)
        locked = self.lock.lock
        self.lock.clock(running, self.sign, fine, settle=self.grace_timer > 0)
        window = 1 << min(max(self.lock.shift, 3), 8)
        if not running:
            self.grace_timer = 0
        elif self.lock.lock and not locked:
            self.grace_timer = GRACE_WINDOWS * window
        elif self.grace_timer:
            self.grace_timer -= 1
        if hop_up or hop_down:
            self.coarse += 1 if hop_up else -1
            self.hop_timer = HOP_WAIT
        elif self.hop_timer:
            self.hop_timer -= 1

        # sequencer
        if self.mode == "divider_reset":
            self.mode = "divider_release"
        elif self.mode == "divider_release":
            if not self.div_rst:
                self.mode, self.pump_on, self.pfd_hold = "run", 1, 0
            self.div_rst = 0


# Loop runs

def handover_lead(count_shift=COUNT_SHIFT):
    """Fewest reference cycles from the fall of bias_fast to the end of the band search.

    The search counts nothing for BIAS_WAIT cycles after the fall and then runs the probe's two windows of
    32M cycles, each after its SETTLE cycles. A fall earlier in the search only adds to this.
    """
    window = 1 << min(max(count_shift, 4), 8)
    return BIAS_WAIT + 2 * (SEARCH_SETTLE + 32 * window)


def lock_run(table, n, start_phase, tracking=False, plant=None):
    """From the end of the band search at ratio n, with the DCO at start_phase (cycles) when the divider is released.

    Yields, for every reference cycle, the lock flag, the phase error of its comparison (s, None where
    there was none) and the codes. plant, where given, is a fresh Plant of the same table and ratio. The bias
    filters took over handover_lead cycles before the search ended, the latest that the logic allows.
    """
    plant = Plant(table, n) if plant is None else plant
    plant.handover_at = plant.time - handover_lead() * plant.reference_period
    found = search(plant.dco, n, table["f_ref_hz"], probe=probe_levels(table))
    if found is None:
        raise ModelError(f"band search fails at N = {n}")
    logic = Logic(found, tracking=tracking)
    early = 0
    while True:
        logic.clock(early)
        codes = logic.codes()
        if codes["div_rst"] == 0 and plant.target is None:
            plant.phase = start_phase
        seen = len(plant.comparisons)
        _, early = plant.cycle(codes)
        yield logic.lock.lock, plant.comparisons[-1].error if len(plant.comparisons) > seen else None, codes


def lock_time(table, n, start_phase, cycles=3000, bound=LOCK_ERROR_S, hold=300):
    """Time (s) from the end of the band search until the logic declares lock with every comparison from then
    on within bound, judged over hold cycles after it; inf when that is not reached within cycles.
    """
    return lock_times(table, n, start_phase, cycles, bound, hold)["lock"]


def lock_times(table, n, start_phase, cycles=3000, bound=LOCK_ERROR_S, hold=300, to_end=False):
    """Three lock times (s) from the end of the band search, each judged over hold cycles after it:

    settle   the first cycle from which every comparison is within bound (the loop's settling);
    declare  the first cycle from which the logic's lock flag stays set (the detector's declaration);
    lock     the first cycle from which both hold (the row's lock time).

    A time that is not reached within cycles is inf. The run stops once all three are judged, unless to_end
    is set, when each must also hold to the end of the run, at least hold cycles after it.
    """
    period = 1 / table["f_ref_hz"]
    since = {"settle": None, "declare": None, "lock": None}
    found = {}
    for number, (lock, error, _) in zip(range(cycles), lock_run(table, n, start_phase)):
        within = error is not None and abs(error) <= bound
        for name, steady in (("settle", within), ("declare", bool(lock)), ("lock", lock and within)):
            if name in found:
                continue
            if not steady:
                since[name] = None
            elif since[name] is None:
                since[name] = number
            elif number - since[name] >= hold and not to_end:
                found[name] = (since[name] + 1) * period
        if len(found) == 3:
            break
    if to_end:
        found = {name: (start + 1) * period for name, start in since.items()
                 if start is not None and cycles - 1 - start >= hold}
    return {name: found.get(name, math.inf) for name in since}


def worst(values):
    """Largest value and its key, from a dict; fails on an empty one or one that holds a non-number."""
    if not values:
        raise ModelError("nothing to take the worst of")
    key = max(values, key=lambda k: values[k])
    if not isinstance(values[key], (int, float)) or math.isnan(values[key]):
        raise ModelError(f"value {values[key]!r} at {key}")
    return values[key], key


def step_response(table, start, step, cycles, step_cycle):
    """Phase error (s) at each reference edge 0 to cycles - 1, the reference stepping later by step from edge
    step_cycle on.

    The run enters by the tracking entry from the start state of the transistor run: its ratio, codes, pump
    code, accumulator, vctrl and the feedback's offset from the reference at edge 0 (offset_s). The pump and
    detector start on the falling edge before edge 0, and the integral path steps from edge 0 on, first with
    the flop's sign from before any comparison (early, 0 unless given), and dithers from a zero residue.
    The band line is moved to pass through the table's code run (f_4g8_hz at codes_4g8), so a start
    accumulator off that code keeps the frequency error that it has on transistors. Where the start state
    gives locked_accumulator, the line passes through N times the reference there instead, and
    frequency_error_hz, where given, is added to either.
    """
    period = 1 / table["f_ref_hz"]
    n = start["ratio"]
    band = start["range"], start["coarse"]
    track_shift = start.get("track_shift", TRACK_SHIFT)
    dco = Dco(table)
    if "locked_accumulator" in start:
        offset = n * table["f_ref_hz"] - dco.mean_frequency(*band, start["locked_accumulator"])
    else:
        anchor = table.get("codes_4g8", {})
        if "f_4g8_hz" not in table or (anchor.get("range"), anchor.get("coarse")) != band:
            raise ModelError(f"the table holds no code run at range {band[0]}, coarse {band[1]} "
                             "to anchor the DCO on")
        offset = table["f_4g8_hz"] - dco.mean_frequency(*band, anchor["fine"] + anchor["frac"])
    offset += start.get("frequency_error_hz", 0.0)

    def run(phase):
        plant = Plant(table, n, offset_hz=offset)
        integral = Integral(int(round(start["accumulator"] * (1 << FRAC))), 0, 0)
        codes = {"range": band[0], "coarse": band[1], "icp": start["pump_code"], "div_rst": 0,
                 "pump_en": 0, "pfd_rst": 1, "pump_on": 1, "pfd_hold": 0}

        # cycle before edge 0, released at its falling edge
        codes.update(fine=integral.fine, dither=integral.dither)
        plant.x = start["vctrl_v"] - table["vrest_v"]
        plant.time, plant.phase, plant.target = -period, phase, n
        plant.cycle(codes)
        codes.update(pump_en=1, pfd_rst=0)
        early = start.get("early", 0)

        errors = []
        for edge in range(cycles):
            integral.clock(early, True, True, track_shift=track_shift)
            codes.update(fine=integral.fine, dither=integral.dither)
            length = period + (step if edge + 1 == step_cycle else 0.0)
            reference = plant.time
            _, early = plant.cycle(codes, length)
            found = [c.error for c in plant.comparisons if abs(c.reference - reference) < 1e-15]
            errors.append(found[0] if found else math.nan)
        return errors

    # first feedback edge placed on the transistor run's offset
    wanted = start["offset_s"]
    phase = n - n * table["f_ref_hz"] * (wanted - table["divider_delay_s"] + period)
    for _ in range(3):
        errors = run(phase)
        if math.isnan(errors[0]):
            raise ModelError("no comparison at the first reference edge of the step response")
        phase += (errors[0] - wanted) * n * table["f_ref_hz"]
    return errors
