#!/usr/bin/env python3
"""Block characterisation of one corner for the loop model, written as a table dict."""
import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import header as corners  # noqa: E402
import kitcells  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = ROOT / "model" / "decks"
LEVELS = [ROOT / "spice" / name for name in ("dco.sp", "divider.sp")]
TOP = ROOT / "spice" / "txpll.sp"
F_REF = 300e6
TARGET_HZ = 4.8e9
RANGES = 4
COARSE_UNITS = 31
FINE_TOP = 127
FINE_MID = 64
# The period is linear in the coarse code within 0.3 % at coarse 16 (tt), so the ends serve.
MEASURED_COARSE = (0, 31)
KVP_STEP = loop_model.KVP_STEP
# The varactor's curve at each range's Kvp code, over the span that vctrl visits between the pump's clip
# limits (about -0.27 to +0.13 V at ff). The points at +-0.08 V lie on the probe's two levels.
CURVE_OFFSETS = (0.0, 0.08, 0.16, -0.08, -0.16, -0.28)
EDGE = 20e-12
# The sweeps start from the DC operating point, but the uic start and every range change upset the bias's
# damping nodes (8 kOhm and 0.25 pF, 2 ns at tt, 2.9 ns at ss), and the ring follows them for several ns.
STARTUP = 5.0e-9
RANGE_SETTLE = 2.5e-9
# The code run's small steps are read against repeated readings of its own code, so it waits longer still.
CODE_STARTUP = 8.0e-9
SETTLE = 0.2e-9
# After the fine step from 127 to 64 the ring's first whole period runs 24 MHz fast at ss range 0, more
# than the 11 MHz that the vctrl step moves it, so the first Kvp dwell waits about two slow periods.
KVP_SETTLE = 0.8e-9
# Measuring window of each range at coarse 0, long enough for three zero crossings at its slowest code.
# The period falls about 2.2 times over the coarse codes, and the window with it.
WINDOWS = (1.3e-9, 1.0e-9, 0.85e-9, 0.75e-9)
WINDOW_SHRINK = 0.4
KVP_COARSE = (31,)
# The dither moves the frequency by under 0.1 %, and a zero crossing is found to about 0.1 ps, so its two
# dwells are long enough to give the step to a few per cent.
DITHER_WINDOW = 2.5e-9
MIN_CROSSINGS = 3
# The operating point leaves the ring balanced, so its last stage starts this far off balance.
KICK = 0.1
IC_NODE = re.compile(r"[a-z_][a-z0-9_.]*")
OP_FAILED = ("source stepping failed", "transient op failed", "timestep too small")
RANGE_SWEEP_STEPS = 30
# At -40 C (ff) Newton finds no operating point of range 0, and at some codes of range 1 neither. A failed
# try cost 1 to 4.6 CPU minutes before the sweep of range0 that every such run ends with, so cold runs start
# with the sweep.
COLD_C = -40.0
MIN_SWING = 0.1
DIVIDE_BY = 8
DIVIDER_RELEASE = 1.0e-9
PUMP_CODE = 6
RATIO = 16
HANDOVER_RATIOS = (16, 8)
# bias_fast reaches the 128-fin switches about 0.8 ns after its edge at tt
HANDOVER_SETTLE = 1.5e-9
DETECTOR_PERIOD = 1.2e-9
# fb less ref of each comparison, in ps; the first one only sets the detector's state
# The loop bench's 30 ps step drives the feedback up to 30 ps early, so the charge slope reaches that far.
DETECTOR_OFFSETS_PS = (0, -30, -20, -14, -8, -3, -1, 1, 3, 8)
CLIP_SHARE = 0.9
KEYS = ("corner", "vdd", "temp", "f_ref_hz", "bands", "fine_step_hz", "dither_step_hz", "kvp_hz_per_v",
        "kvp_points", "icp_a", "r_ohm", "cr_f", "c_vctrl_f", "vrest_v", "vctrl_low_v", "vctrl_high_v",
        "pfd_offset_s", "flop_offset_s", "divider_delay_s", "codes_4g8", "generator", "pump_charge_ratio",
        "icp_charge_a", "code_runs", "drift_ppm_per_ns", "probe_up_a", "probe_dn_a", "vctrl_curves")


class CharacterisationError(RuntimeError):
    pass


@dataclass
class Dwell:
    range: int
    coarse: int
    fine: int
    dither: int = 0
    offset: float = 0.0
    settle: float = SETTLE
    window: float = 0.0
    switch: float = 0.0
    start: float = 0.0
    stop: float = 0.0
    bias_fast: int = 1


# Netlist text

def subckt_ports(text, name):
    """Port names of one subcircuit, parameters left out."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if not found:
        raise CharacterisationError(f"no subcircuit {name}")
    return [word for word in found[1].split() if "=" not in word]


def level_parameters(text):
    """rloop and cripple as the txpll subcircuit sets them by default."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?im)^\.subckt\s+txpll\s+(.*)$", joined)
    if not found:
        raise CharacterisationError("no subcircuit txpll")
    values = dict(re.findall(r"(\w+)=(\S+)", found[1]))
    try:
        return spice_number(values["rloop"]), spice_number(values["cripple"])
    except KeyError as missing:
        raise CharacterisationError(f"txpll sets no default {missing}") from None


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise CharacterisationError(f"unreadable value {text!r}")
    return float(found[1]) * scale.get(found[2] or "", 1.0)


def kit_cells(netlist_text, texts):
    """Kit cells used by the levels and decks that the leaf netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    used = sorted({name for text in texts for name in re.findall(r"\b\w+_ASAP7_75t_R\b", text)})
    wanted = [name for name in used if name.lower() not in defined]
    if not wanted:
        return ""
    blocks = re.findall(r"(?ims)^\.subckt\s+\S+.*?^\.ends", kitcells.cells(wanted))
    keep = [block for block in blocks if re.match(r"(?i)\.subckt\s+(\S+)", block)[1].lower() not in defined]
    return "\n\n".join(keep) + "\n"


def fill(template, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if left := re.search(r"@[A-Z_]+@", text):
        raise CharacterisationError(f"{template}: field {left[0]} not filled")
    return text


# Operating point

def operating_point(deck, folder, name, sweep_first=False):
    """Node voltages (V) of a deck's DC operating point, from the ascii raw file that its control block writes.

    Where Newton finds no point (range 0 at ff), the same deck follows the point from the other level of
    range0 instead, as a DC sweep, and the last point of the sweep is taken. sweep_first goes straight to
    the sweep.
    """
    raw = Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    level = None
    if sweep_first:
        print(f"# {name}: {COLD_C:g} C, so the operating point comes from a sweep of range0", flush=True)
    else:
        try:
            spice.run(deck, folder, name)
        except spice.SpiceError as error:
            if not any(text in str(error).lower() for text in OP_FAILED):
                raise
            sweep_first = True
            print(f"# {name}: no operating point from Newton, so it comes from a sweep of range0", flush=True)
    if sweep_first:
        deck, level = range_sweep(deck)
        raw.unlink(missing_ok=True)
        spice.run(deck, folder, name)
    try:
        variables, values = measure.read_raw(raw)
    except ValueError as error:
        raise CharacterisationError(str(error)) from None
    found = {}
    for (vector, kind), value in zip(variables, values[-1]):
        node = re.sub(r"^v\((.*)\)$", r"\1", vector.lower())
        if kind == "voltage" and IC_NODE.fullmatch(node):
            found[node] = float(value)
    if not found:
        raise CharacterisationError(f"{raw}: no node voltages")
    if level is not None:
        if not {"range0", "vdd"} <= set(found) or abs(found["range0"] - level * found["vdd"]) > 1e-3:
            raise CharacterisationError(f"{raw}: the sweep of range0 does not end at its level {level}")
    return found


def range_sweep(deck, steps=RANGE_SWEEP_STEPS):
    """The operating point deck as a DC sweep of range0 from its other level to its own, and that level.

    A unit source scaled by vdd drives range0, so the sweep needs no number of the corner.
    """
    found = re.findall(r"(?m)^(v\w+)\s+range0\s+(\S+)\s+.*?\{([01])\*vdd\}.*$", deck)
    lines = re.findall(r"(?m)^v\w+\s+range0\s.*$", deck)
    if len(found) != 1 or len(lines) != 1:
        raise CharacterisationError("the operating point deck has no single range0 source held at 0 or vdd")
    source, negative, level = found[0]
    level = int(level)
    deck = deck.replace(lines[0], f"b{source[1:]} range0 {negative} v={{vdd}}*v(range_sweep)\n"
                                  f"vrange_sweep range_sweep 0 dc {level}")
    deck, count = re.subn(r"(?m)^op$", f"dc vrange_sweep {1 - level} {level} {(2 * level - 1) / steps:.6g}", deck)
    if count != 1:
        raise CharacterisationError("the operating point deck has no single op line")
    return deck, level


def operating_point_analysis(name):
    return f"op\nset filetype=ascii\nwrite {name}.raw"


def initial_conditions(state, kick, rename=lambda node: node):
    """.ic lines that put every node of state back, the pair kick = (high, low) pulled KICK apart.

    rename gives a node's name in the deck that starts from the state, or None to leave it out.
    """
    values = dict(state)
    for node, sign in zip(kick, (1, -1)):
        if node not in values:
            raise CharacterisationError(f"operating point has no node {node}")
        values[node] += sign * KICK / 2
    entries = [f"v({rename(node)})={value:.6g}" for node, value in sorted(values.items()) if rename(node)]
    if not entries:
        raise CharacterisationError("no initial conditions")
    return "\n".join(".ic " + " ".join(entries[k:k + 6]) for k in range(0, len(entries), 6))


# Stimulus

def schedule(dwells, first_settle=None):
    """Start and stop of each dwell's measuring window, in order, with extra settling after a range change."""
    now, previous = 0.0, None
    for index, dwell in enumerate(dwells):
        settle = (first_settle or STARTUP) if index == 0 else dwell.settle
        if previous is not None and dwell.range != previous.range:
            settle += RANGE_SETTLE
        dwell.switch = now
        dwell.start = now + settle
        dwell.stop = dwell.start + (dwell.window or
                                    WINDOWS[dwell.range] * (1 - WINDOW_SHRINK * dwell.coarse / COARSE_UNITS))
        now, previous = dwell.stop, dwell
    return now


def pwl(levels, dwells):
    """PWL text that holds each dwell's level from the end of the previous dwell, with real edges."""
    points = [f"0 {levels[0]}"]
    for before, after, dwell in zip(levels, levels[1:], dwells[1:]):
        if after != before:
            points += [f"{dwell.switch:.6e} {before}", f"{dwell.switch + EDGE:.6e} {after}"]
    return "pwl(" + " ".join(points) + ")"


def code_sources(dwells, ports):
    """Sources for every code port of the DCO, and the vctrl offset against vrest."""
    bits = {"range0": [d.range & 1 for d in dwells], "range1": [d.range >> 1 & 1 for d in dwells],
            "dither": [d.dither for d in dwells]}
    bits.update({f"coarse{k}": [int(k < d.coarse) for d in dwells] for k in range(COARSE_UNITS)})
    bits.update({f"fine{b}": [d.fine >> b & 1 for d in dwells] for b in range(7)})
    lines = []
    for port in ports:
        if port in bits:
            levels = [f"{{{level}*vdd}}" for level in bits[port]]
            lines.append(f"v{port} {port} vss {pwl(levels, dwells)}")
        elif port == "bias_fast":
            # A DC source where bias_fast holds, since a PWL one stopped source stepping at ff and -40 C.
            levels = [f"{{{d.bias_fast}*vdd}}" for d in dwells]
            held = len(set(levels)) == 1
            lines.append(f"vbias_fast bias_fast vss {levels[0] if held else pwl(levels, dwells)}")
        elif port not in ("vctrl", "vrest", "outp", "outn", "vdd", "vss"):
            raise CharacterisationError(f"dco port {port} has no stimulus")
    offsets = [f"{d.offset:.6g}" for d in dwells]
    # The source drives vctrl through 1 kOhm (about 30 ps with the varactors), since an ideal source alone
    # between vctrl and vrest stalled the time step at ff with the converter as the load.
    lines.append(f"voffset vctrl_source vrest {pwl(offsets, dwells)}\nrdrive vctrl_source vctrl 1k")
    return "\n".join(lines)


def divider_lines(ports, ratio):
    """Divider by ratio on the converter output, with its reset released once the ring runs."""
    lines = []
    for port in ports:
        if re.fullmatch(r"n[0-4]", port):
            lines.append(f"v{port} {port} vss {{{ratio >> int(port[1]) & 1}*vdd}}")
        elif port == "rst":
            lines.append(f"vdiv_rst rst vss pwl(0 {{vdd}} {DIVIDER_RELEASE:.4e} {{vdd}} "
                         f"{DIVIDER_RELEASE + EDGE:.4e} 0)")
        elif port == "clk":
            continue
        elif port not in ("fb", "vdd", "vss"):
            raise CharacterisationError(f"divider port {port} has no stimulus")
    nets = ["osc" if port == "clk" else port for port in ports]
    lines.append(f"xdivider {' '.join(nets)} divider")
    lines.append("cw_fb fb vss {cwire*max(cscale,1)}")
    return "\n".join(lines)


# Measurements

def dwell_frequency(t, diff, start, stop):
    """Frequency over one window from the zero crossings of the differential output, both directions."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise CharacterisationError(f"window {start:.4g} to {stop:.4g} s holds too few samples")
    if np.ptp(diff[inside]) < MIN_SWING:
        raise CharacterisationError(f"differential swing {np.ptp(diff[inside]):.3g} V from {start:.4g} to "
                                    f"{stop:.4g} s, the ring is stopping")
    found = np.sort(np.concatenate([measure.crossings(t[inside], diff[inside], 0.0, edge)
                                    for edge in ("rise", "fall")]))
    if found.size < MIN_CROSSINGS:
        raise CharacterisationError(f"{found.size} crossings from {start:.4g} to {stop:.4g} s, the ring stopped "
                                    "or runs too slowly to measure")
    halves = np.diff(found)
    if halves.max() > 1.3 * halves.min():
        raise CharacterisationError(f"half periods from {halves.min():.4g} to {halves.max():.4g} s in one window")
    return (found.size - 1) / (2 * (found[-1] - found[0]))


def charge_between(t, current, start, stop):
    """Charge of current from start to stop, by the trapezoid rule on the samples and their ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def drift_ppm_per_ns(first, last):
    """Frequency drift of the ring between two dwells of the same codes, in ppm a ns.

    Each argument is (frequency, dwell), and the dwells' window middles give the time between them.
    """
    (f_first, d_first), (f_last, d_last) = first, last
    codes = [(d.range, d.coarse, d.fine, d.dither, d.offset) for d in (d_first, d_last)]
    if codes[0] != codes[1]:
        raise CharacterisationError(f"drift taken between different codes {codes[0]} and {codes[1]}")
    span = 0.5 * (d_last.start + d_last.stop - d_first.start - d_first.stop)
    if not span > 0 or not f_first > 0:
        raise CharacterisationError("drift dwells out of order or without a frequency")
    return (f_last / f_first - 1) * 1e6 / (span * 1e9)


def reference_drift(frequencies, dwells, references):
    """Each dwell's frequency with the ring's drift taken out, referred to the first reference's time.

    references are the indices of repeated readings of one code. The drift between them is taken as
    linear in time, and a dwell outside them takes the drift of the nearest one.
    """
    if len(references) < 2:
        raise CharacterisationError("drift needs at least two reference readings")
    codes = {(dwells[k].range, dwells[k].coarse, dwells[k].fine, dwells[k].dither, dwells[k].offset)
             for k in references}
    if len(codes) != 1:
        raise CharacterisationError(f"reference readings of different codes {sorted(codes)}")
    times = np.array([0.5 * (dwells[k].start + dwells[k].stop) for k in references])
    if np.any(np.diff(times) <= 0):
        raise CharacterisationError("reference readings out of order")
    levels = np.array([frequencies[k] for k in references], dtype=float)
    if not np.all(levels > 0):
        raise CharacterisationError("a reference reading without a frequency")
    scale = levels[0] / np.interp([0.5 * (d.start + d.stop) for d in dwells], times, levels)
    return [float(f * k) for f, k in zip(frequencies, scale)]


def window_drifts(frequencies, dwells, references):
    """Drift (ppm a ns) between each pair of neighbouring reference readings."""
    return [drift_ppm_per_ns((frequencies[a], dwells[a]), (frequencies[b], dwells[b]))
            for a, b in zip(references, references[1:])]


def repeated(dwells, settle=SETTLE):
    """The dwells with the first one again at the end, for the drift over the whole run."""
    first = dwells[0]
    return dwells + [Dwell(first.range, first.coarse, first.fine, first.dither, first.offset, settle=settle,
                           window=first.window)]


def charge_slope(offsets, charges):
    """Net pump charge per second of phase error (A), least squares over the comparisons."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.size < 3 or offsets.size != charges.size or not np.all(np.isfinite(offsets + charges)):
        raise CharacterisationError("charge slope needs at least 3 finite comparisons")
    if np.ptp(offsets) <= 0:
        raise CharacterisationError("charge slope over a single offset")
    slope = float(np.polyfit(offsets, charges, 1)[0])
    if not slope > 0:
        raise CharacterisationError(f"net charge falls as the feedback is later ({slope:.3g} A)")
    return slope


def step_capacitance(t, diff, current, before, after, step):
    """Charge drawn through a step of vctrl over whole ring cycles, over the step.

    The ring couples a large current at its own frequency onto vctrl, so the charge is taken between two
    rising zero crossings, where that current's charge returns to the same value.
    """
    rising = measure.crossings(t, diff, 0.0, "rise")
    first = rising[(rising > before.start) & (rising < before.stop)]
    last = rising[(rising > after.start) & (rising < after.stop)]
    if first.size == 0 or last.size == 0:
        raise CharacterisationError("no rising crossing around a vctrl step")
    if step == 0:
        raise CharacterisationError("a vctrl step of zero")
    return charge_between(t, current, first[-1], last[0]) / step


def period_interpolate(points, code):
    """Frequency at code from (code, frequency) points, with the period piecewise linear in the code."""
    points = sorted(points)
    codes = [p[0] for p in points]
    periods = [1 / p[1] for p in points]
    if not codes[0] <= code <= codes[-1]:
        raise CharacterisationError(f"code {code} outside the measured {codes[0]} to {codes[-1]}")
    return 1 / float(np.interp(code, codes, periods))


def band_table(measured):
    """bands[range][coarse] = [f at fine 0, f at fine 127] for every coarse code, from the measured codes."""
    bands = []
    for range_code in range(RANGES):
        rows = []
        for coarse in range(COARSE_UNITS + 1):
            rows.append([period_interpolate([(c, measured[range_code][c][end]) for c in measured[range_code]],
                                            coarse) for end in (0, 1)])
        bands.append(rows)
    return bands


def fine_position(f_low, f_high, target):
    """Fine code (float) at the target, with the period linear in the fine code."""
    if not f_high > f_low > 0:
        raise CharacterisationError(f"fine bank not rising: {f_low:.6g} Hz at 0, {f_high:.6g} Hz at 127")
    return FINE_TOP * (1 / f_low - 1 / target) / (1 / f_low - 1 / f_high)


def pick_band(bands, target):
    """Range and coarse for the target as the band search picks them.

    The lowest range wins whose band brackets the target with an eighth of the fine span to spare on each
    side. Within it we take the coarse code that puts the fine code nearest mid-scale.
    """
    for range_code, rows in enumerate(bands):
        fits = []
        for coarse, (f_low, f_high) in enumerate(rows):
            position = fine_position(f_low, f_high, target)
            if FINE_TOP / 8 <= position <= FINE_TOP * 7 / 8:
                fits.append((abs(position - FINE_MID), coarse, position))
        if fits:
            _, coarse, position = min(fits)
            return range_code, coarse, position
    raise CharacterisationError(f"no band brackets {target:.6g} Hz with an eighth of the fine span to spare")


def clip_limits(volts, current, at_rest, share=CLIP_SHARE):
    """Lowest and highest output voltage between which the current stays above share of its value at rest."""
    volts, current = np.asarray(volts), np.asarray(current)
    if volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise CharacterisationError("compliance sweep not increasing in voltage")
    rest = int(np.argmin(np.abs(volts - at_rest)))
    good = current >= share * current[rest]
    if not good[rest]:
        raise CharacterisationError("pump current at vrest below its own clip level")
    low = rest
    while low > 0 and good[low - 1]:
        low -= 1
    high = rest
    while high < volts.size - 1 and good[high + 1]:
        high += 1
    return float(volts[low]), float(volts[high])


def zero_crossing(xs, ys):
    """x where y first changes sign, linear between the two points."""
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if y0 == 0:
            return x0
        if y0 * y1 < 0:
            return x0 - y0 * (x1 - x0) / (y1 - y0)
    raise CharacterisationError("no sign change")


def sign_boundary(offsets, signs):
    """Offset at which a sign turns from 0 to 1 as the offset rises, midway between the two points.

    A sign that turns more than once is not a decision point, so it fails.
    """
    order = np.argsort(offsets)
    offsets, signs = np.asarray(offsets)[order], np.asarray(signs)[order]
    turns = np.nonzero(signs[1:] != signs[:-1])[0]
    if turns.size != 1 or signs[0] != 0:
        raise CharacterisationError(f"sign does not turn once from 0 to 1: {signs.tolist()}")
    return 0.5 * (offsets[turns[0]] + offsets[turns[0] + 1])


# Runs

class Corner:
    """Paths and values of one corner, from signoff's environment or built for a run outside it."""

    def __init__(self, folder, corner=None, leaves=None, levels=None):
        self.folder = Path(folder)
        self.levels = [Path(levels) / path.name for path in LEVELS] if levels else LEVELS
        self.folder.mkdir(parents=True, exist_ok=True)
        if corner is None:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
                if not os.environ.get(name):
                    raise CharacterisationError(f"{name} is not set")
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "nan"))
            self.cscale = float(os.environ.get("SIGNOFF_CSCALE", "nan"))
            self.cwire = float(os.environ.get("SIGNOFF_CWIRE", "nan"))
        else:
            entry = corners.corner(corner)
            self.header = self.folder / "header.sp"
            self.header.write_text(corners.header(corner))
            self.netlist = self.folder / "cells.sp"
            found = sorted(Path(leaves or ROOT / "build" / "xschem").glob("*.spice"))
            if not found:
                raise CharacterisationError("no leaf netlists (make netlists)")
            self.netlist.write_text("\n".join(path.read_text() for path in found))
            self.name, self.vdd, self.temp = corner, float(entry["vdd"]), float(entry["temp"])
            params = entry.get("params", {})
            self.rscale, self.cscale = params.get("rscale", math.nan), params.get("cscale", math.nan)
            self.cwire = params.get("cwire", math.nan)
        for value, name in ((self.rscale, "rscale"), (self.cscale, "cscale"), (self.cwire, "cwire")):
            if not value > 0:
                raise CharacterisationError(f"corner {self.name} gives no {name}")
        netlist_text = self.netlist.read_text()
        decks = [(DECKS / name).read_text() for name in ("detector.sp",)]
        self.kit = self.folder / "kit_cells.sp"
        self.kit.write_text(kit_cells(netlist_text, [path.read_text() for path in self.levels] + decks))
        self.includes = "\n".join(f".include {path.resolve()}" for path in
                                  (self.netlist, self.kit, *self.levels))
        self.ports = {name: subckt_ports(text, name) for name, text in (
            ("dco", self.levels[0].read_text()), ("divider", self.levels[1].read_text()),
            ("pfd", netlist_text), ("charge_pump", netlist_text))}


def sweep(corner, dwells, name, divider_ratio=0, max_step=2e-12, first_settle=None, state=None):
    """One DCO transient through the dwells; each dwell's frequency, vrest and the waveform.

    state, where given, is filled with the node voltages of the operating point that the run starts from.
    """
    stop = schedule(dwells, first_settle)
    if divider_ratio:
        divider = divider_lines(corner.ports["divider"], divider_ratio)
        divider += "\nvpfd_ref pfd_ref vss 0\nvpfd_rst pfd_rst vss 0\n"
        nets = {"ref": "pfd_ref", "fb": "fb", "rst": "pfd_rst", "up": "pfd_up", "dn": "pfd_dn"}
        divider += f"xpfd {' '.join(nets.get(port, port) for port in corner.ports['pfd'])} pfd"
    else:
        divider = "rfb fb vss 1meg"
    data = f"{name}.txt"
    folder = corner.folder / name
    common = {"HEADER": f".include {corner.header.resolve()}", "NETLISTS": corner.includes,
              "DCO_PORTS": " ".join(corner.ports["dco"])}

    # operating point with the first dwell's codes, without the divider
    deck = fill("dco_sweep.sp", dict(common, SOURCES=code_sources(dwells[:1], corner.ports["dco"]),
                                     DIVIDER="rfb fb vss 1meg", IC="",
                                     ANALYSIS=operating_point_analysis(f"{name}_op")))
    found = operating_point(deck, folder, f"{name}_op", sweep_first=corner.temp <= COLD_C)
    if state is not None:
        state.update(found)
    drop = {"fb", "pfd_ref", "pfd_rst", "pfd_up", "pfd_dn"}
    analysis = (f"set wr_singlescale\nset wr_vecnames\nsave v(outp) v(outn) v(vrest) i(voffset) v(fb)\n"
                f"tran 1p {stop + 20e-12:.6e} 0 {max_step:.3g} uic\n"
                f"let diff = v(outp) - v(outn)\nlet vctrl_in = -i(voffset)\n"
                f"wrdata {data} diff v(vrest) vctrl_in v(fb)")
    deck = fill("dco_sweep.sp", dict(common, SOURCES=code_sources(dwells, corner.ports["dco"]), DIVIDER=divider,
                                     IC=initial_conditions(found, ("outp", "outn"),
                                                           lambda node: None if node in drop else node),
                                     ANALYSIS=analysis))
    (folder / data).unlink(missing_ok=True)
    spice.run(deck, folder, name)
    try:
        t, diff, vrest, current, fb = measure.read_wrdata(folder / data, ["diff", "v(vrest)", "vctrl_in", "v(fb)"])
    except ValueError as error:
        raise CharacterisationError(str(error)) from None
    frequencies = []
    for d in dwells:
        try:
            frequencies.append(dwell_frequency(t, diff, d.start, d.stop))
        except CharacterisationError as error:
            raise CharacterisationError(f"{name} run, range {d.range}, coarse {d.coarse}, fine {d.fine}, "
                                        f"dither {d.dither}, vctrl {d.offset:+.3f} V: {error}") from None
    rest = [float(np.mean(vrest[(t >= d.start) & (t <= d.stop)])) for d in dwells]
    return frequencies, rest, (t, diff, current, fb)


def band_sweep(corner):
    """Every range at the measured coarse codes, fine 0 and 127, and Kvp and the varactor's curve at mid-scale
    of the top one.

    The varactor's slope differs on the two sides of vrest, so Kvp is taken over a step either side.
    """
    dwells = []
    for range_code in range(RANGES):
        for coarse in MEASURED_COARSE:
            dwells += [Dwell(range_code, coarse, 0), Dwell(range_code, coarse, FINE_TOP)]
            if coarse in KVP_COARSE:
                dwells += [Dwell(range_code, coarse, FINE_MID, offset=-KVP_STEP, settle=KVP_SETTLE),
                           Dwell(range_code, coarse, FINE_MID, offset=KVP_STEP)]
                # the one jump back across vrest waits twice as long
                dwells += [Dwell(range_code, coarse, FINE_MID, offset=offset,
                                 settle=2 * SETTLE if offset < 0 < previous else SETTLE)
                           for previous, offset in zip((KVP_STEP,) + CURVE_OFFSETS, CURVE_OFFSETS)]
    dwells = repeated(dwells)
    frequencies, rest, _ = sweep(corner, dwells, "bands")
    drift = drift_ppm_per_ns((frequencies[0], dwells[0]), (frequencies[-1], dwells[-1]))
    frequencies, dwells = frequencies[:-1], dwells[:-1]
    rest_by_range = {r: float(np.mean([v for v, d in zip(rest, dwells) if d.range == r])) for r in range(RANGES)}
    measured = {r: {} for r in range(RANGES)}
    kvp_points, kvp_codes, curves = [], [], []
    found = dict(zip(((d.range, d.coarse, d.fine, d.offset) for d in dwells), frequencies))
    for range_code in range(RANGES):
        for coarse in MEASURED_COARSE:
            measured[range_code][coarse] = (found[(range_code, coarse, 0, 0.0)],
                                            found[(range_code, coarse, FINE_TOP, 0.0)])
            if coarse in KVP_COARSE:
                below = found[(range_code, coarse, FINE_MID, -KVP_STEP)]
                above = found[(range_code, coarse, FINE_MID, KVP_STEP)]
                kvp_points.append([0.5 * (below + above), (above - below) / (2 * KVP_STEP)])
                kvp_codes.append([range_code, coarse, FINE_MID])
                offsets = sorted((-KVP_STEP, KVP_STEP) + CURVE_OFFSETS)
                curves.append({"code": [range_code, coarse, FINE_MID], "offsets_v": offsets,
                               "f_hz": [found[(range_code, coarse, FINE_MID, x)] for x in offsets]})
    return measured, kvp_points, kvp_codes, curves, drift, rest_by_range


def code_sweep(corner, range_code, coarse, fine, name="code", probe=(0.0, 0.0)):
    """The chosen fine code without and with dither, with vctrl either side of vrest and at the two levels of
    the band search's pump probe, then fine 0 and 127.

    The ring needs a few cycles to settle after a large code change, which would read as a false dither
    step, so the small steps come first, from the code that the start-up has settled. The chosen code is
    read again between the steps and at the end, and the drift between those readings is taken out of
    every step. probe gives the probe's two levels of vctrl less vrest.
    """
    def plain(settle=SETTLE):
        return Dwell(range_code, coarse, fine, window=DITHER_WINDOW, settle=settle)

    dwells = [plain(), Dwell(range_code, coarse, fine, dither=1, window=DITHER_WINDOW), plain(),
              Dwell(range_code, coarse, fine, offset=-KVP_STEP), Dwell(range_code, coarse, fine, offset=KVP_STEP),
              Dwell(range_code, coarse, fine, offset=probe[0], settle=KVP_SETTLE),
              Dwell(range_code, coarse, fine, offset=probe[1], settle=KVP_SETTLE),
              plain(KVP_SETTLE), Dwell(range_code, coarse, 0, settle=KVP_SETTLE),
              Dwell(range_code, coarse, FINE_TOP, settle=KVP_SETTLE), plain(KVP_SETTLE)]
    references = [0, 2, 7, 10]
    measured, rest, (t, diff, current, fb) = sweep(corner, dwells, name, divider_ratio=DIVIDE_BY,
                                                   first_settle=CODE_STARTUP)
    drift = drift_ppm_per_ns((measured[0], dwells[0]), (measured[-1], dwells[-1]))
    windows = window_drifts(measured, dwells, references)
    corrected = reference_drift(measured, dwells, references)
    frequencies = [corrected[k] for k in (0, 1, 3, 4, 8, 9, 5, 6)]
    capacitance = step_capacitance(t, diff, current, dwells[3], dwells[4], 2 * KVP_STEP)
    delay = divider_delay(t, diff, fb, corner.vdd, DIVIDER_RELEASE + 0.5 * DIVIDE_BY / measured[0],
                          1 / measured[0])
    rest = [rest[k] for k in references]
    return frequencies, rest, capacitance, delay, drift, windows


def divider_delay(t, diff, fb, vdd, after, period):
    """Median time from the last rising zero crossing of the ring before each feedback edge to that edge."""
    ring = measure.crossings(t, diff, 0.0, "rise")
    edges = measure.crossings(t, fb, vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size < 2:
        raise CharacterisationError(f"{edges.size} feedback edges after {after:.4g} s, the divider does not run")
    delays = []
    for edge in edges:
        before = ring[ring < edge]
        if before.size == 0:
            raise CharacterisationError("feedback edge before any ring edge")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    if np.ptp(delays) > 0.25 * period:
        raise CharacterisationError(f"divider delay spreads from {delays.min():.4g} to {delays.max():.4g} s")
    return float(np.median(delays))


def read_columns(path, count):
    """Columns of a plain wrdata file of a sweep (scale and value, no header)."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: expected at least 3 finite rows of {count} columns")
    return tuple(data.T)


def pump_run(corner, vrest):
    folder = corner.folder / "pump"
    up, dn = folder / "pump_up.txt", folder / "pump_dn.txt"
    for path in (up, dn):
        path.unlink(missing_ok=True)
    deck = fill("pump.sp", {"HEADER": f".include {corner.header.resolve()}", "NETLISTS": corner.includes,
                            "PUMP_PORTS": " ".join(corner.ports["charge_pump"]), "VREST": f"{vrest:.4f}",
                            "VDD": f"{corner.vdd:.4f}", "UP_DATA": up.name, "DN_DATA": dn.name})
    found = spice.figures(spice.run(deck, folder, "pump"))
    try:
        up_a = [found[f"icp_up_{code}"] * 1e-6 for code in range(32)]
        dn_a = [found[f"icp_dn_{code}"] * 1e-6 for code in range(32)]
        probe_up, probe_dn = found["probe_up_ua"] * 1e-6, found["probe_dn_ua"] * 1e-6
        out_cap = found["out_cap_ff"] * 1e-15
        volts, up_sweep = read_columns(up, 2)
        volts_dn, dn_sweep = read_columns(dn, 2)
    except KeyError as error:
        raise CharacterisationError(f"pump run: {error}") from None
    low = clip_limits(volts_dn, dn_sweep, vrest)[0]
    high = clip_limits(volts, up_sweep, vrest)[1]
    if not (probe_up > 0 and probe_dn > 0):
        raise CharacterisationError(f"probe currents {probe_up:.3g} A up and {probe_dn:.3g} A down")
    return up_a, dn_a, probe_up, probe_dn, out_cap, low, high


def detector_edges(offsets_ps, period=DETECTOR_PERIOD, first=1e-9):
    """Reference and feedback rising edges, the feedback offset by each entry in turn."""
    references = [first + k * period for k in range(len(offsets_ps))]
    feedbacks = [edge + offset * 1e-12 for edge, offset in zip(references, offsets_ps)]
    return references, feedbacks


def inverted_clock(edges, period):
    """PWL of a clock whose inverse rises at each edge, 50 % duty, for a kit inverter to invert."""
    half = period / 2
    points = ["0 {vdd}"]
    for edge in edges:
        points += [f"{edge - EDGE / 2:.6e} {{vdd}}", f"{edge + EDGE / 2:.6e} 0",
                   f"{edge + half - EDGE / 2:.6e} 0", f"{edge + half + EDGE / 2:.6e} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def detector_run(corner, vrest, code=PUMP_CODE):
    """Net pump charge and flop sign of each comparison, against the feedback delay at the detector inputs."""
    folder = corner.folder / "detector"
    data = folder / "detector.txt"
    data.unlink(missing_ok=True)
    references, feedbacks = detector_edges(DETECTOR_OFFSETS_PS)
    icp = "\n".join(f"vicp{bit} icp{bit} 0 {{{code >> bit & 1}*vdd}}" for bit in range(5))
    stop = references[-1] + DETECTOR_PERIOD * 0.75
    deck = fill("detector.sp", {"HEADER": f".include {corner.header.resolve()}", "NETLISTS": corner.includes,
                                "REF_PWL": inverted_clock(references, DETECTOR_PERIOD),
                                "FB_PWL": inverted_clock(feedbacks, DETECTOR_PERIOD),
                                "PFD_PORTS": " ".join(corner.ports["pfd"]), "ICP_SOURCES": icp,
                                "PUMP_PORTS": " ".join(corner.ports["charge_pump"]),
                                "VREST": f"{vrest:.4f}", "STOP": f"{stop:.6e}", "DATA": data.name})
    spice.run(deck, folder, "detector")
    try:
        t, ref, fb, early, pump = measure.read_wrdata(data, ["v(ref)", "v(fb)", "v(early)", "pump"])
    except ValueError as error:
        raise CharacterisationError(str(error)) from None
    return detector_figures(t, ref, fb, early, pump, corner.vdd, DETECTOR_PERIOD, references)


def detector_figures(t, ref, fb, early, pump, vdd, period, expected):
    """Zero-charge offset of the pump and decision offset of the flop (fb less ref, s).

    Each comparison's offset is measured at the detector inputs, its charge over the period around it and
    its sign a half period after it. The first comparison only sets the state and is left out.
    """
    offsets, charges, signs = [], [], []
    for number, nominal in enumerate(expected):
        reference = nearest_edge(t, ref, vdd, nominal, period / 4)
        feedback = nearest_edge(t, fb, vdd, nominal, period / 4)
        if number == 0:
            continue
        if reference + period / 2 > t[-1]:
            raise CharacterisationError("run ends before the last sign")
        offsets.append(feedback - reference)
        charges.append(charge_between(t, pump, reference - period / 2, reference + period / 2))
        signs.append(int(np.interp(reference + period / 2, t, early) > vdd / 2))
    if len(offsets) < 3:
        raise CharacterisationError(f"{len(offsets)} comparisons, too few")
    order = np.argsort(offsets)
    offsets_sorted = [offsets[i] for i in order]
    charge_sorted = [charges[i] for i in order]
    if not charge_sorted[0] < 0 < charge_sorted[-1]:
        raise CharacterisationError("net charge does not rise from negative to positive as the feedback is later")
    return zero_crossing(offsets_sorted, charge_sorted), sign_boundary(offsets, signs), offsets, charges, signs


def nearest_edge(t, v, vdd, nominal, reach):
    """The one rising crossing of vdd/2 within reach of nominal."""
    found = measure.crossings(t, v, vdd / 2, "rise")
    found = found[np.abs(found - nominal) < reach]
    if found.size != 1:
        raise CharacterisationError(f"{found.size} rising edges within {reach:.3g} s of {nominal:.4g} s")
    return float(found[0])


# Table

def code_run(corner, bands, ratio, probe):
    """Codes and tuning gains at ratio times the reference, from one code sweep on the band that the search picks.

    probe gives the two levels of vctrl less vrest between which the band search's pump probe counts, and the
    run reads the probe's frequency step there against Kvp at vrest over the same span.
    """
    if not probe[1] > probe[0]:
        raise CharacterisationError(f"probe levels {probe[0]:.4g} and {probe[1]:.4g} V give no span")
    target = ratio * F_REF
    range_code, coarse, position = pick_band(bands, target)
    estimate = min(max(int(round(position)), 0), FINE_TOP - 1)
    frequencies, rest, c_varactor, delay, drift, windows = code_sweep(corner, range_code, coarse, estimate,
                                                                      f"code_n{ratio}", probe)
    f_plain, f_dither, f_below, f_above, f_low, f_high, f_probe_low, f_probe_high = frequencies
    period_step = (1 / f_low - 1 / f_high) / FINE_TOP
    fine_step = target ** 2 * period_step
    dither_step = f_dither - f_plain
    kvp = (f_above - f_below) / (2 * KVP_STEP)
    if not (fine_step > 0 and dither_step > 0 and kvp > 0):
        raise CharacterisationError(f"a tuning control does not raise the frequency at N = {ratio}: fine step "
                                    f"{fine_step:.4g}, dither step {dither_step:.4g}, Kvp {kvp:.4g}")
    position = estimate + (1 / f_plain - 1 / target) / period_step
    fine = min(max(int(math.floor(position)), 0), FINE_TOP - 1)
    f_fine = 1 / (1 / f_plain - (fine - estimate) * period_step)
    fraction = min(max((target - f_fine) / dither_step, 0.0), 1.0)
    probe_step = f_probe_high - f_probe_low
    return {"ratio": ratio, "range": range_code, "coarse": coarse, "fine": fine, "frac": fraction,
            "f_hz": f_fine + fraction * dither_step, "fine_step_hz": fine_step, "dither_step_hz": dither_step,
            "kvp_hz_per_v": kvp, "kvp_point": [f_plain, kvp], "kvp_code": [range_code, coarse, estimate],
            "probe_levels_v": list(probe), "probe_step_hz": probe_step,
            "probe_gain_ratio": probe_step / (kvp * (probe[1] - probe[0])),
            "band": [f_low, f_high], "c_varactor_f": c_varactor, "divider_delay_s": delay,
            "vrest_v": float(np.mean(rest)), "drift_ppm_per_ns": drift, "window_drifts_ppm_per_ns": windows}


def bias_time_constant(netlist_text, corner):
    """R6 times C4 of ring_bias at the corner, the time constant of the vbp filter after the handover."""
    body = re.search(r"(?ims)^\.subckt\s+ring_bias\b(.*?)^\.ends", netlist_text)
    if not body:
        raise CharacterisationError("no subcircuit ring_bias")
    values = {}
    for name, unit, scale in (("R6", "rscale", corner.rscale), ("C4", "cscale", corner.cscale)):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+'([0-9.]+[a-z]*)\*{unit}'", body[1])
        if not found:
            raise CharacterisationError(f"ring_bias has no {name} scaled by {unit}")
        values[name] = spice_number(found[1]) * scale
    return values["R6"] * values["C4"]


def handover_run(corner, bands, ratio):
    """The ring's step when bias_fast falls, at the code that the search picks for ratio.

    The run starts from the DC operating point with bias_fast high, so C4 sits where the follower amplifier
    holds it, and reads two windows on the drive levels and two on the filter. The step is the first window
    after the fall against the last one before it, and it decays through R6 over microseconds, far longer
    than the run.
    """
    range_code, coarse, position = pick_band(bands, ratio * F_REF)
    fine = min(max(int(round(position)), 0), FINE_TOP)
    dwells = [Dwell(range_code, coarse, fine), Dwell(range_code, coarse, fine),
              Dwell(range_code, coarse, fine, bias_fast=0, settle=HANDOVER_SETTLE),
              Dwell(range_code, coarse, fine, bias_fast=0)]
    state = {}
    frequencies, _, _ = sweep(corner, dwells, f"handover_n{ratio}", first_settle=CODE_STARTUP, state=state)
    levels = {}
    for node in ("vbp_filter", "vbp_drive"):
        found = [value for name, value in state.items() if name.endswith(f"xbias.{node}")]
        if len(found) != 1:
            raise CharacterisationError(f"the operating point holds {len(found)} nodes {node} of the bias")
        levels[node] = found[0]
    before, after = frequencies[1], frequencies[2]
    return {"ratio": ratio, "code": [range_code, coarse, fine], "f_before_hz": before, "f_after_hz": after,
            "share": after / before - 1, "vbp_offset_v": levels["vbp_filter"] - levels["vbp_drive"],
            "window_drifts_ppm_per_ns": [drift_ppm_per_ns((frequencies[0], dwells[0]), (frequencies[1], dwells[1])),
                                         drift_ppm_per_ns((frequencies[2], dwells[2]), (frequencies[3], dwells[3]))]}


def characterise(corner, generator, ratios=(RATIO,), handover=()):
    """The corner's table; ratios lists the divide ratios that get a code run, the first one anchoring the model,
    and handover those whose code gets a run of the bias filter's handover."""
    begun = child_seconds()
    rloop, cripple = level_parameters(TOP.read_text())
    clock, names = [child_seconds()], []

    # band table
    measured, kvp_points, kvp_codes, curves, band_drift, rest_by_range = band_sweep(corner)
    clock.append(child_seconds())
    names.append("bands")
    bands = band_table(measured)

    # pump, at vrest of the range that the first code run takes, for the probe's levels
    r_ohm = rloop * corner.rscale
    main_range = pick_band(bands, ratios[0] * F_REF)[0]
    up_a, dn_a, probe_up, probe_dn, c_pump, vctrl_low, vctrl_high = pump_run(corner, rest_by_range[main_range])
    probe = loop_model.probe_levels({"probe_up_a": probe_up, "probe_dn_a": probe_dn, "r_ohm": r_ohm})
    clock.append(child_seconds())
    names.append("pump")

    # code runs, the first one anchoring the model
    runs = {}
    for ratio in ratios:
        runs[str(ratio)] = code_run(corner, bands, ratio, probe)
        clock.append(child_seconds())
        names.append(f"code_n{ratio}")
    main = runs[str(ratios[0])]
    bands[main["range"]][main["coarse"]] = main["band"]
    kvp_points.append(main["kvp_point"])
    kvp_codes.append(main["kvp_code"])
    vrest = main["vrest_v"]

    # bias filter handover
    handovers = []
    for ratio in handover:
        handovers.append(handover_run(corner, bands, ratio))
        clock.append(child_seconds())
        names.append(f"handover_n{ratio}")

    # detector
    pfd_offset, flop_offset, offsets, charges, _ = detector_run(corner, vrest)
    clock.append(child_seconds())
    names.append("detector")
    icp = [0.5 * (a + b) for a, b in zip(up_a, dn_a)]
    charge_ratio = charge_slope(offsets, charges) / icp[PUMP_CODE]

    cr_f = cripple * corner.cscale
    c_vctrl = cr_f + main["c_varactor_f"] + c_pump + corner.cwire * max(corner.cscale, 1)
    drift = {"bands": band_drift}
    for ratio, run in runs.items():
        drift[f"code_n{ratio}"] = run["drift_ppm_per_ns"]
        drift[f"code_n{ratio}_worst_window"] = largest_magnitude(run["window_drifts_ppm_per_ns"])
    table = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "f_ref_hz": F_REF,
        "bands": bands,
        "bands_note": (f"measured at coarse {', '.join(map(str, MEASURED_COARSE))} of every range and at the "
                       f"chosen coarse {main['coarse']} of range {main['range']}; the other coarse codes are "
                       "interpolated with the period linear in the coarse code; every run starts from the DC "
                       "operating point"),
        "fine_step_hz": main["fine_step_hz"], "dither_step_hz": main["dither_step_hz"],
        "kvp_hz_per_v": main["kvp_hz_per_v"], "kvp_points": kvp_points, "kvp_codes": kvp_codes,
        "icp_a": icp, "icp_up_a": up_a, "icp_dn_a": dn_a,
        "pump_charge_ratio": charge_ratio, "icp_charge_a": [charge_ratio * value for value in icp],
        "r_ohm": r_ohm, "cr_f": cr_f, "c_varactor_f": main["c_varactor_f"], "c_pump_f": c_pump,
        "c_vctrl_f": c_vctrl, "vrest_v": vrest, "vctrl_low_v": vctrl_low, "vctrl_high_v": vctrl_high,
        "pfd_offset_s": pfd_offset, "flop_offset_s": flop_offset, "divider_delay_s": main["divider_delay_s"],
        "probe_up_a": probe_up, "probe_dn_a": probe_dn, "probe_levels_v": list(probe), "vctrl_curves": curves,
        "codes_4g8": {key: main[key] for key in ("range", "coarse", "fine", "frac")},
        "f_4g8_hz": main["f_hz"], "code_runs": runs, "drift_ppm_per_ns": drift,
        "generator": generator,
        "cpu_minutes": (child_seconds() - begun) / 60,
        "cpu_minutes_by_run": dict(zip(names, (float(b - a) / 60 for a, b in zip(clock, clock[1:])))),
    }
    if handovers:
        table["bias_handover"] = handovers
        table["bias_tau_s"] = bias_time_constant(corner.netlist.read_text(), corner)
    check(table)
    return table


def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise CharacterisationError("no drift windows")
    return max(values, key=abs)


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def check(table):
    """Fail on a table that lacks a key, holds a non-finite number or has bands of the wrong shape."""
    if not isinstance(table, dict):
        raise CharacterisationError("table is not a dict")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise CharacterisationError(f"table lacks {', '.join(missing)}")
    bands = table["bands"]
    if len(bands) != RANGES or any(len(rows) != COARSE_UNITS + 1 for rows in bands):
        raise CharacterisationError("bands must hold 4 ranges of 32 coarse codes")
    numbers = [value for rows in bands for row in rows for value in row]
    numbers += [table[key] for key in ("vdd", "temp", "f_ref_hz", "fine_step_hz", "dither_step_hz", "kvp_hz_per_v",
                                       "r_ohm", "cr_f", "c_vctrl_f", "vrest_v", "vctrl_low_v", "vctrl_high_v",
                                       "pfd_offset_s", "flop_offset_s", "divider_delay_s")]
    if len(table["icp_a"]) != 32:
        raise CharacterisationError("icp_a must hold 32 codes")
    numbers += list(table["icp_a"]) + [value for point in table["kvp_points"] for value in point]
    try:
        finite = all(math.isfinite(float(value)) for value in numbers)
    except (TypeError, ValueError):
        finite = False
    if not finite:
        raise CharacterisationError("table holds a value that is not a finite number")
    if any(not row[1] > row[0] > 0 for rows in bands for row in rows):
        raise CharacterisationError("a band whose fine 127 is not above fine 0")
    if not table["vctrl_low_v"] < table["vrest_v"] < table["vctrl_high_v"]:
        raise CharacterisationError("vrest outside the pump's clip limits")
    for key in ("fine_step_hz", "dither_step_hz", "kvp_hz_per_v", "r_ohm", "cr_f", "c_vctrl_f", "f_ref_hz"):
        if not table[key] > 0:
            raise CharacterisationError(f"{key} must be positive")
    if not (table["probe_up_a"] > 0 and table["probe_dn_a"] > 0):
        raise CharacterisationError("probe currents must be positive")
    try:
        for curve in table["vctrl_curves"]:
            loop_model.Varactor.measured(curve)
        if sorted(curve["code"][0] for curve in table["vctrl_curves"]) != list(range(RANGES)):
            raise CharacterisationError("the varactor curves do not hold one curve a range")
    except (KeyError, TypeError, IndexError, loop_model.ModelError) as error:
        raise CharacterisationError(f"unusable varactor curve: {error!r}") from None
    if len(table["icp_charge_a"]) != 32 or not 0 < table["pump_charge_ratio"] <= 1.5:
        raise CharacterisationError(f"pump charge ratio {table['pump_charge_ratio']!r} or its currents are unusable")
    for ratio, run in table["code_runs"].items():
        if not (run.get("ratio") == int(ratio) and run.get("f_hz", 0) > 0 and run.get("kvp_hz_per_v", 0) > 0
                and run.get("fine_step_hz", 0) > 0 and run.get("dither_step_hz", 0) > 0):
            raise CharacterisationError(f"code run of N = {ratio} is incomplete")
    if "bias_handover" in table:
        try:
            runs = table["bias_handover"]
            if not runs or not table["bias_tau_s"] > 0 or not all(
                    run["f_before_hz"] > 0 and math.isfinite(run["share"]) for run in runs):
                raise CharacterisationError("the bias handover runs or their time constant are unusable")
        except (KeyError, TypeError) as error:
            raise CharacterisationError(f"unusable bias handover: {error!r}") from None
    codes = table["codes_4g8"]
    if not (0 <= codes["range"] < RANGES and 0 <= codes["coarse"] <= COARSE_UNITS
            and 0 <= codes["fine"] <= FINE_TOP and 0 <= codes["frac"] <= 1):
        raise CharacterisationError(f"codes_4g8 out of range: {codes}")
    return table


def rounded(value, digits=7):
    """Floats cut to a few significant digits, so that a committed table stays small and readable."""
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    return value


def load(path):
    """A table from a JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such table")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    return check(table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="build the corner here instead of taking signoff's environment")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--leaves", help="folder of leaf netlists, outside signoff (default build/xschem)")
    parser.add_argument("--levels", help="folder holding dco.sp and divider.sp, outside signoff (default spice)")
    parser.add_argument("--table", help="where to write the table")
    arguments = parser.parse_args()
    corner = Corner(arguments.out, arguments.corner, arguments.leaves, arguments.levels)
    generator = "python3 model/characterise.py " + " ".join(sys.argv[1:])
    table = rounded(characterise(corner, generator))
    text = json.dumps(table, indent=1)
    Path(arguments.table or Path(arguments.out) / "table.json").write_text(text + "\n")
    print(f"cpu_minutes = {table['cpu_minutes']:.2f}")


if __name__ == "__main__":
    main()
