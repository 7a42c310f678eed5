"""Lock, count, spur and power figures of the closed loop, from ngspice wrdata files."""
import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def read_raw(path):
    """(variables, values) of an ascii raw file from ngspice's write: (name, kind) of every vector, and one row a
    point without the point index."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        at = lines.index("Variables:")
        variables = [tuple(lines[at + 1 + index].split()[1:3]) for index in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.asarray(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not a whole ascii raw file") from None
    if count < 1 or any(len(variable) != 2 for variable in variables):
        raise ValueError(f"{path}: not a whole ascii raw file")
    return variables, values


def read_wrdata(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path) as stream:
        first = next((line for line in stream if line.strip()), None)
    if first is None:
        raise ValueError(f"{path}: empty file")

    # header
    header = [name.lower() for name in first.split()]
    if header[0] != "time":
        raise ValueError(f"{path}: first header field is {first.split()[0]!r}, not time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names, so wr_singlescale was not set")
    columns = []
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name!r} in {first.strip()}")
        columns.append(header.index(name.lower()))

    # rows
    # numpy's reader parses a loop run's few hundred MB several times faster than a loop over the fields.
    try:
        data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[0]} data rows, at least 2 needed")
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} fields a row, header has {len(header)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    # wrdata prints time to 7 digits, and after a breakpoint ngspice can step below that, so a row that
    # repeats the time of the row before it is dropped
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time is not increasing")
    data = data[np.concatenate(([True], steps > 0))]
    return (data[:, 0], *(data[:, column] for column in columns))


def crossings(t, v, level, edge, cubic=False):
    """Times (s) where v crosses level in the given direction, by linear interpolation, or with cubic set
    on the cubic through the two samples either side of each crossing."""
    t, v = _waveform(t, v)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    if edge == "fall":
        v, level = -v, -level
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    linear = t[index] + fraction * (t[index + 1] - t[index])
    if not cubic:
        return linear

    # The straight line between two samples misplaces a crossing by an amount that follows where the samples
    # fall on the cycle, so a run at 40 steps a period reads periods with a scatter of a few hundred ppm.
    inner = (index >= 1) & (index + 2 < t.size)
    found = linear.copy()
    base = index[inner]
    points = [t[base + shift] for shift in (-1, 0, 1, 2)]
    values = [v[base + shift] - level for shift in (-1, 0, 1, 2)]

    def cubic_at(time):
        total = 0.0
        for own, (time_own, value) in enumerate(zip(points, values)):
            term = value
            for other, time_other in enumerate(points):
                if other != own:
                    term = term * (time - time_other) / (time_own - time_other)
            total = total + term
        return total

    # bisection, since the cubic is below the level at one sample and at or above it at the next
    low, high = points[1].copy(), points[2].copy()
    for _ in range(60):
        middle = (low + high) / 2
        below = cubic_at(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    found[inner] = (low + high) / 2
    return found


def _final_reference_edges(t, ref, vdd, cycles):
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    edges = crossings(t, ref, vdd / 2, "rise")
    if edges.size < 2:
        raise ValueError(f"{edges.size} reference edges, at least {cycles + 1} needed")

    # Drop reference edges within half a period of either end of the record, because the
    # feedback edge that belongs to them may lie outside it and the nearest one would be a cycle off.
    period = np.median(np.diff(edges))
    edges = edges[(edges >= t[0] + period / 2) & (edges <= t[-1] - period / 2)]
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} usable reference edges, at least {cycles + 1} needed")
    return edges[-(cycles + 1):]


def lock_error_ps(t, ref, feedback, vdd, cycles=20):
    """Largest rising-edge offset (ps) over the final cycles, and the offsets (ps, positive when late)."""
    t, ref = _waveform(t, ref)
    t, feedback = _waveform(t, feedback)
    edges = _final_reference_edges(t, ref, vdd, cycles)
    late = crossings(t, feedback, vdd / 2, "rise")
    if late.size == 0:
        raise ValueError("no feedback edge")

    nearest = late[np.argmin(np.abs(late[None, :] - edges[:, None]), axis=1)]
    offsets = (nearest - edges) * 1e12
    return float(np.max(np.abs(offsets))), offsets


def count_error(t, ref, oscillator, vdd, ratio, cycles=20):
    """Oscillator rising edges over the final cycles reference periods, less cycles * ratio, in magnitude."""
    t, ref = _waveform(t, ref)
    t, oscillator = _waveform(t, oscillator)
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, got {ratio}")
    edges = _final_reference_edges(t, ref, vdd, cycles)
    ticks = crossings(t, oscillator, vdd / 2, "rise")
    count = np.count_nonzero((ticks >= edges[0]) & (ticks < edges[-1]))
    return abs(int(count) - cycles * int(ratio))


def spur_dbc(t, oscillator, vdd, f_ref, cycles=20):
    """Reference spur (dBc) and peak phase deviation (rad of the carrier) over the final cycles."""
    t, oscillator = _waveform(t, oscillator)
    return spur_from_ticks(crossings(t, oscillator, vdd / 2, "rise"), f_ref, cycles)


def spur_from_ticks(ticks, f_ref, cycles=20):
    """Reference spur (dBc) and peak phase deviation (rad) of the oscillator edges at ticks (s), final cycles."""
    ticks = np.asarray(ticks, dtype=float)
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    if ticks.ndim != 1 or ticks.size < 4:
        raise ValueError(f"{ticks.size} oscillator edges, too few for a period")
    if not np.all(np.isfinite(ticks)) or np.any(np.diff(ticks) <= 0):
        raise ValueError("oscillator edges must be finite and strictly increasing")

    # window of whole reference periods
    ratio = 1 / (f_ref * np.median(np.diff(ticks)))
    if ratio < 3:
        raise ValueError(f"oscillator at {ratio:.2f} times f_ref, too slow to sample the spur")
    count = int(round(cycles * ratio))
    if ticks.size < count:
        raise ValueError(f"{ticks.size} oscillator edges, {count} needed for {cycles} reference periods")
    ticks = ticks[-count:]

    # phase left after the straight-line fit
    k = np.arange(count)
    slope, start = np.polyfit(k, ticks, 1)
    ideal = start + slope * k
    phase = -2 * math.pi * (ticks - ideal) / slope

    # single-frequency DFT at f_ref
    amplitude = 2 / count * abs(np.sum(phase * np.exp(-2j * math.pi * f_ref * ideal)))
    if amplitude == 0:
        raise ValueError("phase deviation is exactly zero, which no simulated edge train gives")
    return 20 * math.log10(amplitude / 2), float(amplitude)


def phase_ticks(t, phase):
    """Times (s) at which an oscillator phase in cycles passes each whole number, for a rising phase."""
    t, phase = _waveform(t, phase)
    steps = np.diff(phase)
    if np.any(steps < 0):
        raise ValueError("phase falls between samples, so the oscillator frequency is not positive")
    # Printed to 7 digits, a phase of thousands of cycles can repeat over a step far shorter than a period
    keep = np.concatenate(([True], steps > 0))
    t, phase = t[keep], phase[keep]
    wholes = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    if wholes.size < 2:
        raise ValueError(f"phase moves {phase[-1] - phase[0]:.3g} cycles, too few for edges")
    return np.interp(wholes, phase, t)


def count_between(ticks, start, stop, expected):
    """Oscillator edges from start up to stop (s), less the expected count, in magnitude."""
    ticks = np.asarray(ticks, dtype=float)
    if not start < stop:
        raise ValueError(f"window {start} to {stop} s is empty")
    if ticks.size == 0 or ticks[0] > start or ticks[-1] < stop:
        raise ValueError("the oscillator edges do not cover the window")
    return abs(int(np.count_nonzero((ticks >= start) & (ticks < stop))) - int(expected))


def phase_errors(references, feedbacks):
    """Feedback less reference (s) at each reference edge, from the nearest feedback edge."""
    references = np.asarray(references, dtype=float)
    feedbacks = np.asarray(feedbacks, dtype=float)
    if references.size == 0 or feedbacks.size == 0:
        raise ValueError(f"{references.size} reference and {feedbacks.size} feedback edges")
    nearest = feedbacks[np.argmin(np.abs(feedbacks[None, :] - references[:, None]), axis=1)]
    errors = nearest - references
    if references.size > 1 and np.any(np.abs(errors) > np.median(np.diff(references)) / 2):
        raise ValueError("a reference edge has no feedback edge within half a period")
    return errors


def sign_changes(signs):
    """Changes of a sequence of early/late signs."""
    signs = np.asarray(signs, dtype=bool)
    if signs.ndim != 1 or signs.size < 2:
        raise ValueError(f"{signs.size} signs, at least 2 needed")
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def excursion(t, v, start, stop):
    """Largest magnitude of v from start to stop (s)."""
    t, v = _waveform(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"window {start} to {stop} s holds fewer than two samples")
    return float(np.max(np.abs(v[inside])))


def step_recovery(errors, step):
    """Share of a phase step won back by the last cycle: 1 all of it, 0 none, negative the wrong way.

    errors holds the phase error of each cycle and the step first shows at index step.
    """
    errors = np.asarray(errors, dtype=float)
    if not 1 <= step < errors.size - 1:
        raise ValueError(f"step at cycle {step} leaves no cycle before or after it in {errors.size}")
    jump = errors[step - 1] - errors[step]
    if jump == 0:
        raise ValueError("the phase error does not move at the step")
    return float((errors[-1] - errors[step]) / jump)


def power_mw(t, current, vdd, start, stop):
    """Average power (mW) drawn from a supply source of voltage vdd between start and stop (s).

    The current is the source's own branch current as ngspice gives it, which is negative
    while the source delivers power, so a result that is not positive raises instead of passing a limit.
    """
    t, current = _waveform(t, current)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start} to {stop} s is empty or outside the record {t[0]} to {t[-1]} s")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    power = -vdd * charge / (stop - start) * 1e3
    if not power > 0:
        raise ValueError(f"supply delivers {power:.3g} mW, so the current sign or the source is wrong")
    return float(power)


def frequency_drift(kinds, start, stop, spacing=1.0):
    """Frequency drift (ppm a ns) over start to stop and its standard error, from a straight line fitted to
    the periods against time.

    kinds holds the edge times (s) of each kind of edge, and consecutive edges of one kind are spacing
    periods apart (0.5 for the rising and falling crossings of a signal with a 50 % duty cycle taken
    together). Every pair of consecutive edges inside the window is one period reading, placed at its middle.
    All kinds share one line, which holds because every kind of a steady ring repeats with the same period.
    The drift is positive when the frequency rises. With only two readings the error is infinite.
    """
    if not (stop > start and spacing > 0):
        raise ValueError(f"window {start} to {stop} s or edge spacing {spacing} is not usable")
    middles, periods = [], []
    for times in kinds:
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError("edge times must be finite and strictly increasing for every kind")
        inside = times[(times >= start) & (times <= stop)]
        middles.extend((inside[1:] + inside[:-1]) / 2)
        periods.extend(np.diff(inside) / spacing)
    if len(periods) < 2 or np.ptp(middles) <= 0:
        raise ValueError(f"{len(periods)} period readings between {start:.4g} and {stop:.4g} s, too few for a drift")
    middles, periods = np.asarray(middles) - np.mean(middles), np.asarray(periods)
    slope, intercept = np.polyfit(middles, periods, 1)
    scale = -1e-3 / periods.mean()
    if len(periods) == 2:
        return float(slope * scale), math.inf
    residual = periods - (slope * middles + intercept)
    error = math.sqrt(np.sum(residual ** 2) / (len(periods) - 2) / np.sum(middles ** 2))
    return float(slope * scale), float(error * abs(scale))
