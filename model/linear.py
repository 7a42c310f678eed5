"""Linearised loop at the reference rate: band and pump code as the logic picks them, bandwidth and peaking."""
import math
from dataclasses import dataclass

import numpy as np

import loop_model

FINE_TOP = 127
COARSE_TOP = 31
RATIOS = range(8, 17)

# Logic settings at reset, read from the RTL
PUMP_CONSTANT = loop_model.PUMP_CONSTANT
COUNT_SHIFT = loop_model.COUNT_SHIFT
TRACK_SHIFT = loop_model.TRACK_SHIFT
PUMP_CODE_TOP = 31

# The sign's gain grows as the detector's jitter falls. Without the corner's estimate we take it at a
# detector jitter well below any corner's, which gives the most integral gain and the most peaking.
LOWEST_JITTER_S = 0.5e-12

GRID_POINTS = 4000
GRID_LOW_HZ = 1e3


class LoopError(ValueError):
    pass


def table_number(table, key, positive=True):
    if key not in table:
        raise LoopError(f"table has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"table {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise LoopError(f"table {key} must be positive, got {value}")
    return float(value)


def table_bands(table):
    bands = table.get("bands")
    if not isinstance(bands, list) or not bands:
        raise LoopError("table has no bands")
    for range_code, rows in enumerate(bands):
        if not isinstance(rows, list) or len(rows) != COARSE_TOP + 1:
            raise LoopError(f"bands[{range_code}] must hold {COARSE_TOP + 1} coarse codes")
        for coarse, pair in enumerate(rows):
            if (not isinstance(pair, (list, tuple)) or len(pair) != 2
                    or not all(isinstance(f, (int, float)) and math.isfinite(f) for f in pair)
                    or not 0 < pair[0] < pair[1]):
                raise LoopError(f"bands[{range_code}][{coarse}] is not a rising pair of frequencies: {pair!r}")
    return bands


def fine_frequency(pair, fine):
    """Frequency at a fine code, with the period linear in the code between fine 0 and 127."""
    f_low, f_high = pair
    return 1.0 / (1.0 / f_low + (1.0 / f_high - 1.0 / f_low) * fine / FINE_TOP)


def logic_codes(table, n):
    """Range, coarse and pump code that the band search picks at ratio n, run as the logic runs it on the
    model's DCO, so that the bandwidth rows follow the codes of the logic bench and the loop."""
    f_ref = table_number(table, "f_ref_hz")
    table_bands(table)
    try:
        # Kvp and the varactor's curves from the table, which the search's pump probe reads
        dco = loop_model.Dco({"kvp_points": [], **table})
        probe = loop_model.probe_levels(table)
    except (KeyError, TypeError, ValueError, IndexError, ZeroDivisionError, loop_model.ModelError) as error:
        raise LoopError(f"table does not give the model's DCO: {error!r}") from None
    found = loop_model.search(dco, n, f_ref, COUNT_SHIFT, PUMP_CONSTANT, probe)
    if found is None:
        raise LoopError(f"the band search ends with cal_fail at N = {n}")
    return found


def model_bands(table):
    """Bands as the model's DCO holds them, with the chosen range refitted through its measured codes."""
    bands = np.asarray(table_bands(table), dtype=float)
    try:
        return loop_model.smooth_chosen_range(bands, table.get("codes_4g8")).tolist()
    except (KeyError, TypeError, loop_model.ModelError) as error:
        raise LoopError(f"garbled codes_4g8: {error!r}") from None


def kvp_at(table, range_code, f_hz, fine_gain_hz):
    """Kvp in a band, as the fine gain there times Kvp per fine gain measured in the same range.

    Kvp and the fine step are both a capacitance step over the same ring, so their ratio holds far
    better over the bands (within about 6 % at tt) than Kvp does against frequency.
    """
    bands = model_bands(table)
    points, codes = table.get("kvp_points"), table.get("kvp_codes")
    if points and codes:
        if len(points) != len(codes):
            raise LoopError("kvp_points and kvp_codes differ in length")
        ratios = []
        for (f, kvp), code in zip(points, codes):
            if not (isinstance(code, (list, tuple)) and len(code) == 3 and f > 0 and kvp > 0):
                raise LoopError(f"garbled Kvp point {f!r}, {kvp!r} at {code!r}")
            r, coarse, _ = code
            f_low, f_high = bands[r][coarse]
            if r == range_code:
                ratios.append((f, kvp / ((f_high - f_low) / FINE_TOP)))
        if ratios:
            fs, values = zip(*sorted(ratios))
            return fine_gain_hz * float(np.interp(f_hz, fs, values))
    return table_number(table, "kvp_hz_per_v") * fine_gain_hz / table_number(table, "fine_step_hz")


@dataclass
class Loop:
    """The sampled loop: e = t_fb - t_ref at each comparison, positive when the reference leads."""
    f_ref: float
    n: int
    kvp: float
    icp: float
    r: float
    c: float
    step_hz: float
    shift: int = TRACK_SHIFT
    jitter_s: float = LOWEST_JITTER_S

    def __post_init__(self):
        for name in ("f_ref", "kvp", "icp", "r", "c", "step_hz", "jitter_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be positive, got {value}")

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def f_dco(self):
        return self.n * self.f_ref

    @property
    def ripple(self):
        """Share of the vctrl step left one reference period after a comparison."""
        return math.exp(-self.period / (self.r * self.c))

    @property
    def sign_gain(self):
        """Sign per second of error, for a Gaussian error of rms jitter_s."""
        return math.sqrt(2 / math.pi) / self.jitter_s

    @property
    def proportional_gain(self):
        """Feedback advance (s) per second of error, all of it, once vctrl has decayed."""
        return self.kvp * self.r * self.icp / self.f_dco

    @property
    def integral_step(self):
        """Feedback advance (s) a cycle for one sign held one cycle in the accumulator."""
        return 2.0 ** -self.shift * self.step_hz * self.period / self.f_dco

    def z(self, f_hz):
        return np.exp(2j * np.pi * np.asarray(f_hz, dtype=float) * self.period)

    # Paths from the error to the feedback advance
    # The charge of comparison k moves vctrl at once and decays through R, so the DCO gains
    # (1 - a^m) of the proportional phase by comparison k + m. The sign of comparison k is retimed on
    # the falling edge and reaches the fine code on edge k + 1, so its phase starts at comparison k + 2.
    def proportional(self, f_hz):
        w = 1 / self.z(f_hz)
        a = self.ripple
        return self.proportional_gain * (1 - a) * w / ((1 - w) * (1 - a * w))

    def integral_per_sign(self, f_hz):
        w = 1 / self.z(f_hz)
        return self.integral_step * w ** 2 / (1 - w) ** 2

    def open_loop(self, f_hz):
        return self.proportional(f_hz) + self.sign_gain * self.integral_per_sign(f_hz)

    # Closed-loop transfers to the output time jitter
    def reference(self, f_hz):
        """From a time error at the detector's input (reference, divider, PFD)."""
        gain = self.open_loop(f_hz)
        return gain / (1 + gain)

    def oscillator(self, f_hz):
        """From the DCO's own phase."""
        return 1 / (1 + self.open_loop(f_hz))

    def sign_noise(self, f_hz):
        """From the sign's quantisation error, in sign units."""
        return self.integral_per_sign(f_hz) / (1 + self.open_loop(f_hz))

    def dither_noise(self, f_hz):
        """From the phase error (s) that the delta-sigma dither leaves each cycle."""
        return (1 / self.z(f_hz)) / (1 + self.open_loop(f_hz))

    def poles(self):
        """Closed-loop poles in z."""
        a = self.ripple
        p, i = self.proportional_gain * (1 - a), self.sign_gain * self.integral_step
        # (1 - w)^2 (1 - a w) + p w (1 - w) + i w^2 (1 - a w) = 0, w = 1/z, highest power of w first
        denominator = np.polymul([1, -2, 1][::-1], [-a, 1])
        numerator = np.polyadd(np.polymul([p, 0], [-1, 1]), np.polymul([i, 0, 0], [-a, 1]))
        roots = np.roots(np.polyadd(denominator, numerator))
        if np.any(np.abs(roots) < 1e-12):
            raise LoopError("closed loop has a pole at infinity")
        return 1 / roots

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))


def loop_at(table, n, jitter_s=None, shift=TRACK_SHIFT):
    """The tracking loop at ratio n, with the band and pump code that the logic picks."""
    if not isinstance(n, int) or n <= 0:
        raise LoopError(f"divide ratio must be a positive integer, got {n!r}")
    f_ref = table_number(table, "f_ref_hz")
    found = logic_codes(table, n)
    range_code, coarse, code = found["range"], found["coarse"], found["icp"]
    f_low, f_high = model_bands(table)[range_code][coarse]
    fine_gain = (f_high - f_low) / FINE_TOP
    step = fine_gain * table_number(table, "dither_step_hz") / table_number(table, "fine_step_hz")

    # The pump's gain is its charge per second of phase error where the table has it (icp_charge_a, from
    # the detector run), since that is 0.74 to 0.79 of its DC current. Tables made before it carry icp_a only.
    key = "icp_charge_a" if "icp_charge_a" in table else "icp_a"
    currents = table.get(key)
    if not isinstance(currents, list) or len(currents) != PUMP_CODE_TOP + 1:
        raise LoopError(f"table {key} must list {PUMP_CODE_TOP + 1} pump currents")
    icp = currents[code]
    if not isinstance(icp, (int, float)) or not math.isfinite(icp) or icp <= 0:
        raise LoopError(f"pump code {code} has no positive current: {icp!r}")

    if jitter_s is None:
        jitter_s = table.get("detector_jitter_s", LOWEST_JITTER_S)
    return Loop(f_ref=f_ref, n=n, kvp=kvp_at(table, range_code, n * f_ref, fine_gain), icp=float(icp),
                r=table_number(table, "r_ohm"), c=table_number(table, "c_vctrl_f"), step_hz=step, shift=shift,
                jitter_s=float(jitter_s))


def response(loop, points=GRID_POINTS):
    """(frequencies, |H| in dB) of the reference transfer up to half the reference rate."""
    frequencies = np.geomspace(GRID_LOW_HZ, 0.5 * loop.f_ref, points)
    return frequencies, 20 * np.log10(np.abs(loop.reference(frequencies)))


def bandwidth_peaking_of(loop):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of one loop."""
    if not loop.stable():
        raise LoopError(f"closed loop at N = {loop.n} is unstable")
    frequencies, gain = response(loop)
    below = np.nonzero(gain < -3.0)[0]
    if below.size == 0:
        raise LoopError(f"closed loop at N = {loop.n} stays above -3 dB up to half the reference rate")
    k = below[0]
    if k == 0:
        raise LoopError(f"closed loop at N = {loop.n} is below -3 dB at {frequencies[0]:.3g} Hz")
    x = np.log(frequencies[k - 1:k + 1])
    bw = math.exp(np.interp(-3.0, gain[k - 1:k + 1][::-1], x[::-1]))
    return bw, max(float(gain.max()), 0.0)


def bandwidth_peaking(table, n, jitter_s=None):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) at ratio n, for the pump code the logic picks."""
    return bandwidth_peaking_of(loop_at(table, n, jitter_s))


def over_ratios(table, ratios=RATIOS, jitter_s=None):
    """Least and greatest bandwidth (Hz) and greatest peaking (dB) over the ratios, with each ratio's figures."""
    each = {n: bandwidth_peaking(table, n, jitter_s) for n in ratios}
    if not each:
        raise LoopError("no divide ratio given")
    bandwidths = [bw for bw, _ in each.values()]
    return min(bandwidths), max(bandwidths), max(peak for _, peak in each.values()), each


def proportional_spread(table, ratios=RATIOS):
    """Kvp Icp R / N (Hz, the proportional step per second of error times f_ref) at each ratio, and its
    spread in % (largest over smallest, less one)."""
    each = {}
    for n in ratios:
        loop = loop_at(table, n)
        each[n] = loop.kvp * loop.icp * loop.r / n
    if not each:
        raise LoopError("no divide ratio given")
    return 100 * (max(each.values()) / min(each.values()) - 1), each


def bandwidth_at_gain(table, n, gain_hz, jitter_s):
    """Bandwidth (Hz) and peaking (dB) at ratio n with the pump current set so that Kvp Icp R / N is gain_hz,
    as a search that held the proportional gain exactly would set it."""
    if not (math.isfinite(gain_hz) and gain_hz > 0):
        raise LoopError(f"proportional gain must be positive, got {gain_hz}")
    loop = loop_at(table, n, jitter_s)
    loop.icp = gain_hz * n / (loop.kvp * loop.r)
    return bandwidth_peaking_of(loop)
