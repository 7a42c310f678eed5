#!/usr/bin/env python3
"""Jitter estimate at 4.8 GHz from simulated sensitivities and device noise, source by source."""
import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))
import header as corners  # noqa: E402
import linear  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = HERE / "decks"
DCO_LEVEL = ROOT / "spice" / "dco.sp"
BOLTZMANN = 1.380649e-23
RATIO = 16
BAND = (10e3, 100e6)
OFFSET_HZ = 1e6

# Kick run
KICK_CHARGE = 1.25e-15
KICK_WIDTH = 1e-12
KICK_EDGE = 0.2e-12
KICKS = 20
KICK_SPACING = 3
# The kicks step through 1.75 cycles of the period rather than one. A period error of 0.4 % over the
# kicks' 61 periods left up to a third of the cycle without a kick, and with 1.75 cycles no gap exceeds
# a tenth of a cycle for period errors up to 1 %.
KICK_SWEEP = 1.75
KICK_SETTLE = 1.6
STARTUP = 1.2e-9
# Start pulse into outp, at the DC operating point
START_CHARGE = 5e-15
START_AT = 20e-12
START_WIDTH = 20e-12
# The ring from its DC point runs a few per cent off a table taken after a cold power-up, so a short run
# without kicks gives the period that the kick times are set from.
PERIOD_RUN_PERIODS = 10
CLEAN_PERIODS = 12
AFTER_PERIODS = 8
STEP_LIMITS = (2e-12, 1.5e-12, 1e-12)

# Steps of the stages' vbn and then vbp, through series sources
STEP_VOLTS = 3e-3
STEP_SETTLE = 0.6e-9
STEP_WINDOW = 1.0e-9

# Held states and the noise bands that split white from flicker
PHASES = 20
WHITE_BAND = (1e5, 1e7)
# Each held state takes one .noise, whose output adds outp, outn and both through three resonators, each
# read at its own frequency. The operating point is most of the cost of a .noise, so this runs about 2.5
# times faster than one .noise for each output. A Q of 1e5 puts each read-out 70 dB below the others at 2 %.
READOUT_HZ = {"p": 0.98e6, "n": 1.0e6, "sum": 1.02e6}
READOUT_Q = 1e5
FM_SWEEP = (1e3, 1e9)
# At ff (-40 C) some held states find no operating point, and a sweep run before the .noise in the same
# deck does not help it. These states solve at 27 C, so a DC sweep of temperature from there to the corner
# gives the held decks a .nodeset to start from.
SWEEP_FROM_C = 27.0
SWEEP_STEP_C = 2.5

# Checks that refuse a broken run
KICK_GAP = 0.15
KICK_FIT = 0.25
SLOPE_WINDOW = 2e-12
SLOPE_AGREEMENT = 0.3
HALVES_DB = 1.0

# Sources that the runs do not give
REFERENCE_FLOOR_DBC = -150.0
# No ring or RC oscillator gets below L = 7.33 kT/P (f0/f)^2, so a figure of merit beyond
# 10 log(7.33 kT / 1 mW) means a broken run. A poorer figure is a poorer ring and only raises the estimate.
RING_BOUND = 7.33
# The model cards carry no flicker parameters, so BSIM-CMG's defaults give the flicker.
DEFAULT_FLICKER = "NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7"
ASSUMED_CORNER_HZ = 3e6
# Divider, PFD and flop are not simulated for noise. Each gate on the path from the DCO edge to the
# decision adds kT/C of its switching node over its edge rate, and these are the counts we take.
PATH_GATES = 12
GATE_NODE_F = 0.5e-15
GATE_EDGE_S = 20e-12
# Both pump switches are closed for the detector's reset delay every comparison (66 ps in the PFD bench
# at tt).
PUMP_ON_S = 66e-12


class NoiseError(RuntimeError):
    pass


class EstimateRefused(NoiseError):
    """The runs finished, but their own checks or the figure of merit say the estimate is not to be trusted."""


# Corner and netlists

@dataclass
class Setup:
    header: Path
    netlists: list
    corner: str
    temp: float
    vdd: float
    dco: Path = DCO_LEVEL

    def includes(self):
        return "\n".join(f".include {Path(path).resolve()}" for path in (*self.netlists, self.dco))


def setup(folder, corner=None, leaves=None, levels=None):
    """Header and leaf netlists from signoff's environment, or from the work tree for a run outside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if corner is None:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise NoiseError(f"{name} is not set")
        return Setup(Path(os.environ["SIGNOFF_HEADER"]), [Path(os.environ["SIGNOFF_NETLIST"])],
                     os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                     float(os.environ["SIGNOFF_VDD"]))
    entry = corners.corner(corner)
    path = folder / "header.sp"
    path.write_text(corners.header(corner))
    netlists = sorted(Path(leaves or ROOT / "build" / "xschem").glob("*.spice"))
    if not netlists:
        raise NoiseError(f"no leaf netlists in {leaves or 'build/xschem'} (make netlists)")
    dco = Path(levels) / "dco.sp" if levels else DCO_LEVEL
    return Setup(path, netlists, corner, float(entry["temp"]), float(entry["vdd"]), dco)


def subckt(text, name):
    """(ports, body lines) of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\.ends", joined)
    if not found:
        raise NoiseError(f"no subcircuit {name}")
    ports = [word for word in found[1].split() if "=" not in word]
    return ports, found[2].splitlines()


@dataclass
class Probe:
    """The DCO with its ring nodes and bias nets brought out as ports."""
    text: str
    own: list
    ports: list
    ring: list
    bias: tuple
    last: tuple
    stage_bias: tuple = ("ring_vbn", "ring_vbp")


def probe(dco_text, stage_text):
    """The DCO with its ring nodes brought out, and the stages' vbn and vbp taken apart from the bias's
    so that a series source can step them."""
    ports, body = subckt(dco_text, "dco")
    stage_ports, _ = subckt(stage_text, "ring_stage")
    stages, lines = [], []
    for line in body:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "ring_stage":
            nets = dict(zip(stage_ports, words[1:-1]))
            stages.append(dict(nets))
            nets["vbn"], nets["vbp"] = "ring_vbn", "ring_vbp"
            line = " ".join([words[0]] + [nets[port] for port in stage_ports] + [words[-1]])
        lines.append(line)
    if len(stages) != 5:
        raise NoiseError(f"dco holds {len(stages)} ring stages, 5 expected")
    ring = [stage[name] for stage in stages for name in ("outp", "outn")]
    bias = (stages[0]["vbn"], stages[0]["vbp"])
    if any((stage["vbn"], stage["vbp"]) != bias for stage in stages):
        raise NoiseError("ring stages do not share vbn and vbp")
    if any(net in ("ring_vbn", "ring_vbp") for net in ports + ring + list(bias)):
        raise NoiseError("dco already has a net named ring_vbn or ring_vbp")
    last = next(((stage["outp"], stage["outn"]) for stage in stages if stage["outp"] == "outp"), None)
    if last is None or last[1] != "outn" or "outp" not in ports:
        raise NoiseError("no ring stage drives outp and outn")
    extra = [net for net in ring + list(bias) if net not in ports] + ["ring_vbn", "ring_vbp"]
    head = ".subckt dco_probe " + " ".join(ports + extra)
    text = head + "\n" + "\n".join(lines) + "\n.ends dco_probe\n"
    return Probe(text, ports, ports + extra, ring, bias, last)


def code_sources(ports, codes, bias_fast, dither=0):
    """Static code levels for every DCO input, and the instance."""
    levels = {"range0": codes["range"] & 1, "range1": codes["range"] >> 1 & 1, "dither": int(dither),
              "bias_fast": int(bias_fast)}
    levels.update({f"coarse{k}": int(k < codes["coarse"]) for k in range(31)})
    levels.update({f"fine{bit}": codes["fine"] >> bit & 1 for bit in range(7)})
    lines = []
    for port in ports:
        if port in levels:
            lines.append(f"v{port} {port} vss {{{levels[port]}*vdd}}")
        elif port not in ("vctrl", "vrest", "outp", "outn", "vdd", "vss"):
            raise NoiseError(f"dco port {port} has no stimulus")
    return "\n".join(lines)


def instance(probe_, steps=None):
    """The probe's instance, with the stages' vbn and vbp fed from the bias through series sources that
    sit at 0 V unless steps (a PWL text for each) move them."""
    words, line, lines = ["xdco"] + probe_.ports + ["dco_probe"], "", []
    for word in words:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    lines.append(line)
    for stage_net, net, step in zip(probe_.stage_bias, probe_.bias, steps or ("dc 0", "dc 0")):
        lines.append(f"vstep_{net} {stage_net} {net} {step}")
    return "\n".join(lines)


def fill(template, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if left := re.search(r"@[A-Z_]+@", text):
        raise NoiseError(f"{template}: field {left[0]} not filled")
    return text


# Transient: kicks and bias steps

def kick_source(times, charge):
    """One current source of 1 ps trapezoids into outp."""
    amplitude = charge / KICK_WIDTH
    points = ["0 0"]
    for when in times:
        points += [f"{when:.6e} 0", f"{when + KICK_EDGE:.6e} {amplitude:.6g}",
                   f"{when + KICK_WIDTH:.6e} {amplitude:.6g}", f"{when + KICK_WIDTH + KICK_EDGE:.6e} 0"]
    return "ikick 0 outp pwl(" + " ".join(points) + ")"


def start_source():
    amplitude = START_CHARGE / START_WIDTH
    points = [0, 0, START_AT, 0, START_AT + KICK_EDGE, amplitude, START_AT + START_WIDTH, amplitude,
              START_AT + START_WIDTH + KICK_EDGE, 0]
    return "istart 0 outp pwl(" + " ".join(f"{value:.6g}" for value in points) + ")"


def step_sources(first, second):
    """PWL of the series sources: vbn of the stages steps at first, vbp at second."""
    return tuple(f"pwl(0 0 {when:.6e} 0 {when + 20e-12:.6e} {STEP_VOLTS:.4g})" for when in (first, second))


def transient(run, table, name, stop, kicks, steps, dither=0):
    columns = ["v(outp)", "v(outn)"] + [f"v({net})" for net in run.probe.ring if net not in ("outp", "outn")]
    columns += [f"v({net})" for net in run.probe.stage_bias]
    folder = run.folder / name

    # At ff the start-up can stop with "timestep too small" at vctrl under a 2 ps limit, so such a run is
    # repeated at 1.5 ps and then at 1 ps. The failed start costs a few seconds.
    for limit in STEP_LIMITS:
        deck = fill("noise_ring.sp", {
            "HEADER": f".include {run.setup.header.resolve()}", "NETLISTS": run.setup.includes(),
            "PROBE": run.probe.text, "SOURCES": code_sources(run.probe.own, run.codes, bias_fast=False, dither=dither),
            "DCO": instance(run.probe, steps), "START": start_source(), "KICKS": kicks,
            "STOP": f"{stop:.6e}", "MAXSTEP": f"{limit:.3g}",
            "DATA": f"{name}.txt", "COLUMNS": " ".join(columns), "RLOOP": f"{linear.table_number(table, 'r_ohm'):.6g}",
            "CRIPPLE": f"{linear.table_number(table, 'cr_f'):.6g}"})
        (folder / f"{name}.txt").unlink(missing_ok=True)
        try:
            spice.run(deck, folder, name)
            break
        except spice.SpiceError as error:
            if limit == STEP_LIMITS[-1] or "timestep too small" not in str(error).lower():
                raise
    run.step_limit = limit
    try:
        t, *values = measure.read_wrdata(folder / f"{name}.txt", columns + ["supply"])
    except ValueError as error:
        raise NoiseError(str(error)) from None
    return t, dict(zip(columns + ["supply"], values))


def rising_edges(t, waves):
    diff = waves["v(outp)"] - waves["v(outn)"]
    late = t > STARTUP
    if np.ptp(diff[late]) < 0.1:
        raise NoiseError(f"differential swing {np.ptp(diff[late]):.3g} V after start-up, the ring stopped")
    edges = measure.crossings(t, diff, 0.0, "rise")
    return edges[edges > STARTUP]


def steady_period(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise NoiseError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s, too few for a period")
    periods = np.diff(inside)
    if periods.max() > 1.01 * periods.min():
        raise NoiseError(f"periods from {periods.min():.5g} to {periods.max():.5g} s, the ring has not settled")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def kick_sensitivity(edges, kicks, charge, clean, after):
    """(phase, advance per charge in s/C, period) of every kick, from the edges of the kicked run, and the rms
    residual of the fit in s.

    The ring is noiseless, so without kicks its edges would follow a smooth grid, whose period may still
    drift a little as the bias settles. The edges' offsets from a fixed grid are fitted by a quadratic in
    time plus a step at every kick, using the clean windows before the first kick and after the last, and
    the edges between kicks once KICK_SETTLE periods have passed. The phase is that of the kick after the
    last rising crossing of outp - outn.
    """
    before = edges[(edges >= clean[0]) & (edges < clean[1])]
    behind = edges[(edges >= after[0]) & (edges < after[1])]
    if before.size < 8 or behind.size < 6:
        raise NoiseError(f"{before.size} and {behind.size} edges in the clean windows, 8 and 6 needed")
    periods = np.diff(before)
    if periods.max() - periods.min() > 5e-3 * periods.mean():
        raise NoiseError(f"periods from {periods.min():.6g} to {periods.max():.6g} s before the kicks")
    period, first = np.polyfit(np.arange(before.size), before, 1)
    offset = edges - (first + np.round((edges - first) / period) * period)

    bounds = list(kicks) + [after[0]]
    used = (edges >= clean[0]) & (edges < clean[1]) | (edges >= after[0]) & (edges < after[1])
    for start, stop in zip(bounds, bounds[1:]):
        inside = (edges > start + KICK_SETTLE * period) & (edges < stop)
        if not inside.any():
            raise NoiseError(f"no settled edge after the kick at {start:.5g} s")
        used |= inside
    times = (edges[used] - clean[0]) / (after[1] - clean[0])
    columns = [np.ones_like(times), times, times ** 2] + [(edges[used] > when).astype(float) for when in kicks]
    matrix = np.array(columns).T
    solution, *_ = np.linalg.lstsq(matrix, offset[used], rcond=None)
    advance = -solution[3:]
    residual = float(np.sqrt(np.mean((offset[used] - matrix @ solution) ** 2)))

    phases = []
    for when in kicks:
        earlier = edges[edges < when]
        if earlier.size == 0:
            raise NoiseError(f"no edge before the kick at {when:.5g} s")
        phases.append(((when - earlier[-1]) / period) % 1.0)
    return np.array(phases), advance / charge, period, residual


def slope_agreement(t, kicked, kicks, sensitivity):
    """Correlation of the sensitivities with the slope of the kicked node just before each kick.

    Charge into a node moves its crossing ahead while the node rises and back while it falls, so a sound
    run gives a clearly positive figure and a swapped kick or advance gives a negative one.
    """
    before = np.asarray(kicks, dtype=float) - KICK_EDGE
    slope = (np.interp(before, t, kicked) - np.interp(before - SLOPE_WINDOW, t, kicked)) / SLOPE_WINDOW
    sensitivity = np.asarray(sensitivity, dtype=float)
    if np.ptp(slope) == 0 or np.ptp(sensitivity) == 0:
        return 0.0
    return float(np.corrcoef(slope, sensitivity)[0, 1])


def dither_step(plain, dithered, start):
    """Frequency step (Hz) of the dither bit, from a run without it and one with it over the same window.

    Both runs start from the same operating point, so any drift of the ring is common to both and drops
    out of the difference.
    """
    steady_period(plain, start, math.inf)
    steady_period(dithered, start, math.inf)
    plain, dithered = plain[plain >= start], dithered[dithered >= start]
    first, last = max(plain[0], dithered[0]), min(plain[-1], dithered[-1])

    def cycles(edges):
        return np.interp(last, edges, np.arange(edges.size)) - np.interp(first, edges, np.arange(edges.size))

    step = (cycles(dithered) - cycles(plain)) / (last - first)
    if not step > 0:
        raise NoiseError(f"the dither bit moves the ring by {step:.4g} Hz, it must raise the frequency")
    return step


def ring_drift(edges, before, after):
    """Frequency drift of the ring (ppm a ns) from the clean windows on either side of the kicks, which
    move its phase but not its frequency, and the span (s) between the windows' middles."""
    frequencies, middles = [], []
    for start, stop in (before, after):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size < 3:
            raise NoiseError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s, too few for the drift")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
        middles.append(0.5 * (inside[0] + inside[-1]))
    span = middles[1] - middles[0]
    if not span > 0:
        raise NoiseError("the window after the kicks does not follow the one before")
    return 1e6 * (frequencies[1] / frequencies[0] - 1) / (span * 1e9), span


def largest_gap(phases):
    """Largest distance between neighbouring kick phases, across the wrap as well (cycles)."""
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def periodic(phases, values, at):
    """Periodic linear interpolation over one cycle."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.asarray(at) % 1.0, x, y)


def window_mean(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise NoiseError(f"window {start:.4g} to {stop:.4g} s holds too few samples")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def bias_gains(t, waves, edges, windows, drift_per_s=0.0):
    """Frequency gains (Hz/V) of vbn and vbp from the three windows: before, vbn stepped, both stepped.

    The ring's own drift (a share of its frequency a second, from the clean windows) is taken out of each
    window's frequency before the steps are read.
    """
    vbn, vbp = (waves[f"v({net})"] for net in windows["nets"])
    f, n, p = [], [], []
    first = 0.5 * sum(windows["spans"][0])
    for start, stop in windows["spans"]:
        drift = 1 + drift_per_s * (0.5 * (start + stop) - first)
        f.append(1.0 / steady_period(edges, start, stop) / drift)
        n.append(window_mean(t, vbn, start, stop))
        p.append(window_mean(t, vbp, start, stop))
    moves = np.array([[n[1] - n[0], p[1] - p[0]], [n[2] - n[1], p[2] - p[1]]])
    if abs(np.linalg.det(moves)) < 1e-12:
        raise NoiseError(f"bias steps moved vbn and vbp by {moves.tolist()} V, too little to solve for the gains")
    gains = np.linalg.solve(moves, np.array([f[1] - f[0], f[2] - f[1]]))
    return float(gains[0]), float(gains[1]), moves


@dataclass
class Run:
    setup: Setup
    probe: Probe
    codes: dict
    folder: Path
    seconds: dict = field(default_factory=dict)
    step_limit: float = STEP_LIMITS[0]
    nodeset: str = ""


def prepare(table, folder, setup_=None):
    setup_ = setup_ or setup(folder)
    stage = next((path for path in setup_.netlists if re.search(r"(?im)^\.subckt\s+ring_stage\b",
                                                                 Path(path).read_text())), None)
    if stage is None:
        raise NoiseError("no ring_stage in the netlists")
    codes = table.get("codes_4g8")
    if not isinstance(codes, dict) or not all(isinstance(codes.get(key), int) for key in ("range", "coarse", "fine")):
        raise NoiseError(f"table codes_4g8 must give integer range, coarse and fine: {codes!r}")
    return Run(setup_, probe(setup_.dco.read_text(), Path(stage).read_text()), codes, Path(folder))


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def impulse(run, table):
    """Impulse sensitivity of outp, held states, bias gains, period and DCO supply current, from one run."""
    begun = child_seconds()
    codes = run.codes
    expected = linear.fine_frequency(linear.table_bands(table)[codes["range"]][codes["coarse"]], codes["fine"])

    # period of the settled ring, and its dither step over the same window
    stop = STARTUP + (PERIOD_RUN_PERIODS + 1) / expected
    t, waves = transient(run, table, "period", stop, "", None)
    plain = rising_edges(t, waves)
    nominal = steady_period(plain, STARTUP, math.inf)
    t, waves = transient(run, table, "dither", stop, "", None, dither=1)
    dither = dither_step(plain, rising_edges(t, waves), STARTUP)

    clean = (STARTUP, STARTUP + CLEAN_PERIODS * nominal)
    kicks = clean[1] + nominal * (np.arange(KICKS) * KICK_SPACING + (np.arange(KICKS) + 0.5) * KICK_SWEEP / KICKS)
    after = (kicks[-1] + (KICK_SPACING + 0.5) * nominal, kicks[-1] + (KICK_SPACING + 0.5 + AFTER_PERIODS) * nominal)
    steps = after[1]
    second = steps + STEP_SETTLE + STEP_WINDOW
    stop = second + STEP_SETTLE + STEP_WINDOW
    t, waves = transient(run, table, "kicked", stop, kick_source(kicks, KICK_CHARGE), step_sources(steps, second))
    edges = rising_edges(t, waves)
    phases, sensitivity, period, residual = kick_sensitivity(edges, kicks, KICK_CHARGE, clean, after)
    agreement = slope_agreement(t, waves["v(outp)"], kicks, sensitivity)
    drift, drift_window = ring_drift(edges, clean, after)

    # held states over the last cycle of the clean window
    start = edges[edges < kicks[0]][-2]
    states = []
    for k in range(PHASES):
        when = start + (k + 0.5) / PHASES * period
        states.append({name[2:-1]: float(np.interp(when, t, values)) for name, values in waves.items()
                       if name.startswith("v(")})

    windows = {"nets": run.probe.stage_bias,
               "spans": [(clean[0], kicks[0]), (steps + STEP_SETTLE, second), (second + STEP_SETTLE, stop)]}
    gain_n, gain_p, moves = bias_gains(t, waves, edges, windows, drift * 1e-6 / 1e-9)
    supply = window_mean(t, waves["supply"], *clean)
    run.seconds["impulse"] = child_seconds() - begun
    return {"period_s": period, "phases": phases, "sensitivity_s_per_c": sensitivity, "kick_residual_s": residual,
            "kick_slope_agreement": agreement, "drift_ppm_per_ns": drift, "drift_window_s": drift_window,
            "table_frequency_hz": expected, "dither_step_hz": dither, "states": states, "state_phases": (np.arange(PHASES) + 0.5) / PHASES,
            "gain_vbn_hz_per_v": gain_n, "gain_vbp_hz_per_v": gain_p, "bias_moves_v": moves, "supply_a": supply}


# Held states: .noise of the ring and of the bias

NOISE_LINE = re.compile(r"(?m)^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$")
SOURCES = {"id", "1overf", "corl", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal"}
FLICKER = "1overf"


def hold_lines(values, nets):
    lines = [f"vhold_{net} {net} 0 dc {values[net]:.6f}" for net in nets]
    if "outp" in nets and "outn" in nets:
        lines += ["hsense_p sense_p 0 vhold_outp 1", "hsense_n sense_n 0 vhold_outn 1",
                  "bsense_sum sense_sum 0 v=i(vhold_outp)+i(vhold_outn)"]
    return "\n".join(lines)


def readout_lines():
    """Noiseless resonators that turn the three sensed currents into one output, each at its own frequency."""
    lines = []
    for output, frequency in READOUT_HZ.items():
        omega = 2 * math.pi * frequency
        lines += [f"gtank_{output} 0 tank_{output} sense_{output} 0 1", f"rtank_{output} tank_{output} 0 1 noisy=0",
                  f"ltank_{output} tank_{output} 0 {1 / (READOUT_Q * omega):.10g}",
                  f"ctank_{output} tank_{output} 0 {READOUT_Q / omega:.10g}"]
    lines.append("bread readout 0 v=" + "+".join(f"v(tank_{output})" for output in READOUT_HZ))
    return "\n".join(lines)


def held_deck(run, table, holds, state, runs, fm):
    return fill("noise_held.sp", {
        "HEADER": f".include {run.setup.header.resolve()}", "NETLISTS": run.setup.includes(),
        "PROBE": run.probe.text, "SOURCES": code_sources(run.probe.own, run.codes, bias_fast=False),
        "RLOOP": f"{linear.table_number(table, 'r_ohm'):.6g}", "CRIPPLE": f"{linear.table_number(table, 'cr_f'):.6g}",
        "DCO": instance(run.probe), "HOLDS": hold_lines(state, holds), "READOUT": readout_lines(), "FM": fm,
        "NODESET": run.nodeset, "RUNS": runs})


def temperature_sweep(corner_c):
    """ngspice dc line from 27 C to the corner in steps of at most 2.5 C, the step rounded toward zero so that
    the sweep keeps its last point."""
    span = corner_c - SWEEP_FROM_C
    steps = max(math.ceil(abs(span) / SWEEP_STEP_C), 1)
    step = math.trunc(span / steps * 1e6) / 1e6 if span else 1.0
    return f"dc temp {SWEEP_FROM_C:g} {corner_c:g} {step:.6g}"


def nodeset_lines(path, corner_c, held):
    """.nodeset lines of every node but the held ones and the device-internal ones, from the last point of a
    sweep of temperature, which must end on the corner."""
    try:
        variables, rows = measure.read_raw(path)
    except ValueError as error:
        raise NoiseError(f"{error} (temperature sweep)") from None
    if variables[0][0] != "temp-sweep" or not rows.shape[0]:
        raise NoiseError(f"{path}: not a sweep of temperature")
    if abs(rows[-1, 0] - corner_c) > 0.01:
        raise NoiseError(f"{path}: the sweep ends at {rows[-1, 0]:.4g} C, not at the corner's {corner_c:g} C")
    lines = []
    for column, (name, kind) in enumerate(variables):
        node = name[2:-1] if name.lower().startswith("v(") else name
        if kind != "voltage" or "#" in node or node in held:
            continue
        if not math.isfinite(rows[-1, column]):
            raise NoiseError(f"{path}: {node} = {rows[-1, column]} at the end of the sweep")
        lines.append(f".nodeset v({node})={rows[-1, column]:.9g}")
    if not lines:
        raise NoiseError(f"{path}: no free node voltage")
    return "\n".join(lines)


def held_start(run, table, state):
    """.nodeset lines for the held decks, from a sweep of temperature from 27 C at one held state."""
    begun = child_seconds()
    holds = run.probe.ring + list(run.probe.stage_bias)
    folder = run.folder / "start"
    (folder / "sweep.raw").unlink(missing_ok=True)
    runs = "\n".join(["set filetype=ascii", temperature_sweep(run.setup.temp), "write sweep.raw all"])
    spice.run(held_deck(run, table, holds, state, runs, "0"), folder, "sweep")
    lines = nodeset_lines(folder / "sweep.raw", run.setup.temp, holds)
    run.seconds["start"] = child_seconds() - begun
    return lines


def contributions(text):
    """{(device, source): rms} of one .noise run's totals; a name printed twice adds in power.

    ngspice also prints a total for each device, which is not the sum of its sources for the OSDI
    devices, so those lines are dropped. Any other name that ends in no known source fails.
    """
    lines = []
    for name, value in NOISE_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise NoiseError(f"unreadable noise total {name} = {value}") from None
        if not math.isfinite(number) or number < 0:
            raise NoiseError(f"noise total {name} = {value}")
        lines.append((name, number))
    devices = {name.rsplit("_", 1)[0] for name, _ in lines if name.rsplit("_", 1)[-1] in SOURCES}
    found = {}
    for name, number in lines:
        device, _, source = name.rpartition("_")
        if source in SOURCES and device in devices:
            found[(device, source)] = math.hypot(found.get((device, source), 0.0), number)
        elif name not in devices:
            raise NoiseError(f"noise total {name} names no known source")
    return found


def read_totals(folder, labels):
    """The device totals that each labelled run printed to its own file."""
    out = {}
    for label in labels:
        path = Path(folder) / f"{label}.txt"
        if not path.is_file():
            raise NoiseError(f"{path}: no noise totals")
        out[label] = contributions(path.read_text())
        if not out[label]:
            raise NoiseError(f"{path}: no device totals")
    return out


def read_spectrum(path):
    """(frequency, density) columns of a wrdata file of one noise spectrum."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no spectrum")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if rows and not re.match(r"^[-+0-9.]", rows[0][0]):
        rows = rows[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise NoiseError(f"{path}: unreadable spectrum") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: spectrum must hold at least 10 rows of frequency and density")
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
        raise NoiseError(f"{path}: spectrum frequencies must rise and densities be positive")
    return data[:, 0], data[:, 1]


def read_held(path):
    """{output: {device: (white A^2/Hz, flicker coefficient A^2)}} of one held state, from the spectrum of every
    noise source at the read-out frequencies; a name written twice adds in power, as in contributions."""
    try:
        variables, rows = measure.read_raw(path)
    except ValueError as error:
        raise NoiseError(f"{error} (noise spectra)") from None
    names = [name for name, _ in variables]
    frequencies = np.array(list(READOUT_HZ.values()))
    if rows.shape[0] != frequencies.size or not np.allclose(rows[:, 0], frequencies, rtol=1e-9):
        raise NoiseError(f"{path}: spectra at {rows[:, 0].tolist()} Hz, read-outs at {frequencies.tolist()} Hz")
    if not np.all(np.isfinite(rows)) or np.any(rows < 0):
        raise NoiseError(f"{path}: a noise density is not finite or negative")
    labels = [(name[len("onoise_"):], column) for column, name in enumerate(names)
              if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {label.rsplit("_", 1)[0] for label, _ in labels if label.rsplit("_", 1)[-1] in SOURCES}
    out = {output: {} for output in READOUT_HZ}
    for label, column in labels:
        device, _, source = label.rpartition("_")
        if not (source in SOURCES and device in devices):
            if label in devices:
                continue
            raise NoiseError(f"{path}: noise spectrum {label} names no known source")
        for row, (output, frequency) in enumerate(READOUT_HZ.items()):
            density = rows[row, column] ** 2
            white, flicker = out[output].get(device, (0.0, 0.0))
            if source == FLICKER:
                flicker += density * frequency
            else:
                white += density
            out[output][device] = (white, flicker)
    return out


def white_flicker(totals, band=WHITE_BAND):
    """{device: (white A^2/Hz, flicker coefficient A^2)} from the rms totals over the band."""
    low, high = band
    out = {}
    for (device, source), rms in totals.items():
        white, flicker = out.get(device, (0.0, 0.0))
        if source == FLICKER:
            flicker += rms ** 2 / math.log(high / low)
        else:
            white += rms ** 2 / (high - low)
        out[device] = (white, flicker)
    return out


def ring_noise(run, table, states):
    """Per phase and device, the white and flicker noise into outp, outn and both together."""
    begun = child_seconds()
    holds = run.probe.ring + list(run.probe.stage_bias)
    frequencies = list(READOUT_HZ.values())
    lines = ["set filetype=ascii"]
    for k, state in enumerate(states):
        lines += [f"alter vhold_{net} dc = {state[net]:.6f}" for net in holds]
        # every .noise makes a plot of spectra and then one of totals, so state k's spectra are noise(2k+1)
        lines += [f"noise v(readout) vinput lin {len(frequencies)} {frequencies[0]:.6g} {frequencies[-1]:.6g} 1",
                  f"write {k}.raw noise{2 * k + 1}.all"]
    folder = run.folder / "held"
    for old in folder.glob("*.raw"):
        old.unlink()
    spice.run(held_deck(run, table, holds, states[0], "\n".join(lines), "0"), folder, "held")
    runs = [read_held(folder / f"{k}.raw") if (folder / f"{k}.raw").is_file() else None for k in range(len(states))]
    run.seconds["held"] = child_seconds() - begun
    return held_results(runs)


def held_results(runs):
    """Check the held states' noise, per state {output: {device: (white, flicker)}}, and return it.

    Every state must name the same devices for every output and put white noise into each, and no two
    neighbouring states may be equal, which would mean a read-out was repeated.
    """
    first = None
    for k, state in enumerate(runs):
        if state is None or set(state) != set(READOUT_HZ):
            raise NoiseError(f"held state {k}: no .noise result")
        for output, devices in state.items():
            if first is None:
                first = set(devices)
            elif set(devices) != first:
                raise NoiseError(f"held state {k} names other devices into {output} than state 0")
            if not sum(white for white, _ in devices.values()) > 0:
                raise NoiseError(f"held state {k} gave no white noise into {output}")
        if k and state == runs[k - 1]:
            raise NoiseError(f"held states {k - 1} and {k} gave the same noise")
    return runs


def bias_noise(run, table, state, gain_n, gain_p):
    """FM spectrum (Hz^2/Hz) of vbn, vbp and vrest through the loop filter, with the per-device share at 1 MHz."""
    begun = child_seconds()
    vbn, vbp = run.probe.stage_bias
    kvp = linear.table_number(table, "kvp_hz_per_v")
    fm = (f"{gain_n:.6g}*(v({vbn})-{state[vbn]:.6f})+{gain_p:.6g}*(v({vbp})-{state[vbp]:.6f})"
          f"+{kvp:.6g}*(v(vctrl)-{linear.table_number(table, 'vrest_v'):.6f})")
    low, high = FM_SWEEP
    runs = "\n".join([f"noise v(sense_fm) vinput dec 5 {low:.4g} {high:.4g}", "setplot noise1",
                      "wrdata spectrum.txt onoise_spectrum",
                      f"noise v(sense_fm) vinput lin 2 {0.9 * OFFSET_HZ:.4g} {1.1 * OFFSET_HZ:.4g} 1",
                      "print all > share.txt"])
    folder = run.folder / "bias"
    for old in ("spectrum.txt", "share.txt"):
        (folder / old).unlink(missing_ok=True)
    spice.run(held_deck(run, table, run.probe.ring, state, runs, fm.replace("+-", "-")), folder, "bias")
    frequency, density = read_spectrum(folder / "spectrum.txt")
    share = read_totals(folder, ["share"])["share"]
    run.seconds["bias"] = child_seconds() - begun
    return {"frequency_hz": frequency, "fm_hz2_per_hz": density ** 2, "share": share}


def pump_noise(run, table, code):
    """{device: (white A^2/Hz, flicker coefficient A^2)} of the pump's output current, both switches on."""
    begun = child_seconds()
    text = "\n".join(Path(path).read_text() for path in run.setup.netlists)
    ports, _ = subckt(text, "charge_pump")
    levels = {"up": 1, "dn": 1, "en": 1, "probe": 0}
    levels.update({f"icp{bit}": code >> bit & 1 for bit in range(5)})
    lines = []
    for port in ports:
        if port in levels:
            lines.append(f"v{port} {port} 0 {{{levels[port]}*vdd}}")
        elif port not in ("out", "vdd", "vss"):
            raise NoiseError(f"charge_pump port {port} has no stimulus")
    low, high = WHITE_BAND
    deck = fill("noise_pump.sp", {
        "HEADER": f".include {run.setup.header.resolve()}",
        "NETLISTS": "\n".join(f".include {Path(path).resolve()}" for path in run.setup.netlists),
        "SOURCES": "\n".join(lines), "VREST": f"{linear.table_number(table, 'vrest_v'):.6f}",
        "PORTS": " ".join(ports), "LOW": f"{low:.4g}", "HIGH": f"{high:.4g}"})
    folder = run.folder / "pump"
    (folder / "pump.txt").unlink(missing_ok=True)
    spice.run(deck, folder, "pump")
    run.seconds["pump"] = child_seconds() - begun
    return white_flicker(read_totals(folder, ["pump"])["pump"])


# Phase noise of the free-running DCO

def ring_sums(isf_phases, isf, state_phases, held):
    """Per device of one stage, the cycle mean of the white ISF sum (1/Hz) and the squared flicker DC term.

    Each device's noise reaches the two held outputs of its stage with some split. The three runs (outp,
    outn, both) give the split's magnitudes and their correlation, so the outputs' impulse sensitivities
    weight one device source, and the sign of a device's share into each output holds over the cycle.
    """
    h_p = periodic(isf_phases, isf, state_phases)
    h_n = periodic(isf_phases, isf, np.asarray(state_phases) - 0.5)
    devices = sorted({device for runs in held for output in runs.values() for device in output})
    white, flicker = {}, {}
    for device in devices:
        white_terms, flicker_terms = [], []
        for k, runs in enumerate(held):
            p, n, both = (runs[output].get(device, (0.0, 0.0)) for output in ("p", "n", "sum"))
            terms = []
            for part in (0, 1):
                cross = math.sqrt(p[part] * n[part])
                correlation = (both[part] - p[part] - n[part]) / (2 * cross) if cross > 0 else 0.0
                terms.append((math.sqrt(p[part]), math.sqrt(n[part]), min(max(correlation, -1.0), 1.0)))
            (wp, wn, cw), (fp, fn, cf) = terms
            white_terms.append((h_p[k] * wp) ** 2 + (h_n[k] * wn) ** 2 + 2 * h_p[k] * h_n[k] * cw * wp * wn)
            flicker_terms.append(h_p[k] * fp + h_n[k] * cf * fn)
        white[device] = float(np.mean(white_terms))
        flicker[device] = float(np.mean(flicker_terms)) ** 2
    return white, flicker


def ring_phase_noise(f0, white, flicker, offsets, stages=5):
    """L(offset) in 1/Hz of the ring's own devices, every stage alike."""
    offsets = np.asarray(offsets, dtype=float)
    return 0.5 * (f0 / offsets) ** 2 * stages * (sum(white.values()) + sum(flicker.values()) / offsets)


def fm_phase_noise(frequency, fm, offsets):
    """L(offset) in 1/Hz of a frequency noise spectrum (Hz^2/Hz), interpolated on a log scale."""
    frequency, fm = np.asarray(frequency, dtype=float), np.asarray(fm, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.min() < frequency.min() or offsets.max() > frequency.max():
        raise NoiseError("offsets outside the FM spectrum")
    density = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(fm, 1e-300))))
    return density / (2 * offsets ** 2)


def figure_of_merit(l_dbc, f0, offset, power_w):
    return l_dbc - 20 * math.log10(f0 / offset) + 10 * math.log10(power_w / 1e-3)


def fom_bound(kelvin):
    """Best figure of merit (dBc/Hz) that any ring can reach at this temperature."""
    if not kelvin > 0:
        raise NoiseError(f"temperature of {kelvin} K")
    return dbc(RING_BOUND * BOLTZMANN * kelvin / 1e-3)


def flicker_corner(ring):
    """1/f^3 corner (Hz) of the ring's own devices, where their flicker meets their white noise."""
    white, flicker = ring
    total = sum(white.values())
    if not total > 0:
        raise NoiseError("the ring has no white noise")
    return sum(flicker.values()) / total


def with_corner(ring, corner_hz):
    """The ring's sums with the flicker scaled to a 1/f^3 corner of corner_hz, each device's share kept."""
    white, flicker = ring
    total = sum(flicker.values())
    if total > 0:
        scale = corner_hz * sum(white.values()) / total
        return white, {device: value * scale for device, value in flicker.items()}
    return white, {device: value * corner_hz for device, value in white.items()}


def dbc(value):
    return 10 * math.log10(value)


# Through the loop

def integrate(frequencies, density):
    """rms of a one-sided density over the given frequencies, by the trapezoid rule."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("integration needs rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("density must be finite and not negative")
    return math.sqrt(float(np.trapezoid(density, frequencies)))


def grid(band=BAND, points=2000):
    return np.geomspace(band[0], band[1], points)


@dataclass
class Sources:
    """One-sided densities of every source before the loop, as functions of frequency."""
    dco: object
    bias: object
    resistor: object
    pump: object
    reference: object
    divider: object
    sign_variance: float
    dither_variance: float


def output_densities(loop, sources, frequencies):
    """Output time-jitter density (s^2/Hz) of each source at the given frequencies."""
    f_dco = loop.f_dco
    to_time = 1 / (2 * math.pi * f_dco) ** 2
    oscillator = np.abs(loop.oscillator(frequencies)) ** 2
    reference = np.abs(loop.reference(frequencies)) ** 2
    sampled = 2 / loop.f_ref
    return {
        "dco": 2 * sources.dco(frequencies) * to_time * oscillator,
        "bias": 2 * sources.bias(frequencies) * to_time * oscillator,
        "resistor": 2 * sources.resistor(frequencies) * to_time * oscillator,
        "pump": 2 * sources.pump(frequencies) * to_time * oscillator,
        "reference": sources.reference(frequencies) * reference,
        "divider": sources.divider(frequencies) * reference,
        "sign": sampled * sources.sign_variance * np.abs(loop.sign_noise(frequencies)) ** 2,
        "dither": sampled * sources.dither_variance * np.abs(loop.dither_noise(frequencies)) ** 2,
    }


def detector_jitter(loop, sources):
    """rms of the detector's error, for the sign's gain: the loop's own sources and the input's that it misses."""
    frequencies = grid((1e3, 0.5 * loop.f_ref))
    densities = output_densities(loop, sources, frequencies)
    missed = np.abs(1 - loop.reference(frequencies)) ** 2
    for name in ("reference", "divider"):
        densities[name] = densities[name] / np.maximum(np.abs(loop.reference(frequencies)) ** 2, 1e-300) * missed
    return integrate(frequencies, sum(densities.values()))


def settle_loop(table, sources, ratio=RATIO, rounds=30):
    """The loop at ratio with the sign's gain taken at the detector jitter that it gives itself."""
    jitter_s = 1e-12
    for _ in range(rounds):
        loop = linear.loop_at(table, ratio, jitter_s)
        if not loop.stable():
            raise NoiseError(f"loop at N = {ratio} unstable at a detector jitter of {jitter_s * 1e12:.3g} ps")
        found = detector_jitter(loop, sources)
        if abs(found - jitter_s) < 1e-3 * jitter_s:
            return loop
        jitter_s = math.sqrt(found * jitter_s)
    raise NoiseError("the detector jitter did not settle")


def budget(loop, sources, band=BAND):
    """rms output jitter (s) of each source over the band, and of all together."""
    frequencies = grid(band)
    densities = output_densities(loop, sources, frequencies)
    each = {name: integrate(frequencies, density) for name, density in densities.items()}
    each["total"] = integrate(frequencies, sum(densities.values()))
    return each, frequencies, densities


# Sources

def kelvin(table):
    return linear.table_number(table, "temp", positive=False) + 273.15


def sources(table, loop, ring, bias, pump, f0, dither_step_hz=None):
    """Densities of every source before the loop, for this loop's Kvp, R and C, and the dither's variance
    from the measured dither step where one is given."""
    white, flicker = ring
    r, c, kvp = loop.r, loop.c, loop.kvp
    thermal = 4 * BOLTZMANN * kelvin(table)

    def vctrl(f):
        return r ** 2 / (1 + (2 * math.pi * f * r * c) ** 2)

    pump_white = sum(value[0] for value in pump.values())
    pump_flicker = sum(value[1] for value in pump.values())
    duty = table.get("pump_on_s", PUMP_ON_S) * loop.f_ref
    gate = thermal / 4 / GATE_NODE_F / (linear.table_number(table, "vdd") / GATE_EDGE_S) ** 2
    return Sources(
        dco=lambda f: ring_phase_noise(f0, white, flicker, f),
        bias=lambda f: fm_phase_noise(bias["frequency_hz"], bias["fm_hz2_per_hz"], f),
        resistor=lambda f: kvp ** 2 * thermal / r * vctrl(f) / (2 * f ** 2),
        pump=lambda f: kvp ** 2 * (pump_white + pump_flicker / f) * duty * vctrl(f) / (2 * f ** 2),
        reference=lambda f: np.full_like(f, 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) / (2 * math.pi * loop.f_ref) ** 2),
        divider=lambda f: np.full_like(f, 2 * PATH_GATES * gate / loop.f_ref),
        sign_variance=1 - 2 / math.pi,
        dither_variance=((dither_step_hz or loop.step_hz) / (loop.f_ref * loop.f_dco)) ** 2 / 12)


# Estimate

NAMES = {"dco": "DCO devices", "bias": "bias and vrest", "resistor": "loop resistor", "pump": "charge pump",
         "sign": "sign quantisation", "dither": "delta-sigma dither", "divider": "divider, PFD and flop",
         "reference": "reference"}


def measure_corner(table, folder, setup_=None):
    """Every run of the estimate: kicks and bias steps, held states, bias FM and pump."""
    run = prepare(table, folder, setup_)
    found = impulse(run, table)
    run.nodeset = held_start(run, table, found["states"][0])
    found["held"] = ring_noise(run, table, found["states"])
    found["bias"] = bias_noise(run, table, found["states"][0], found["gain_vbn_hz_per_v"],
                               found["gain_vbp_hz_per_v"])
    found["pump_code"] = linear.logic_codes(table, RATIO)["icp"]
    found["pump"] = pump_noise(run, table, found["pump_code"])
    found["vdd"], found["corner"], found["seconds"] = run.setup.vdd, run.setup.corner, run.seconds
    found["step_limit_s"] = run.step_limit
    return found


# Checks of the runs

def halves_db(found, f0):
    """Ring phase noise at the offset from the odd held states over that from the even ones (dB)."""
    levels = []
    for first in (0, 1):
        ring = ring_sums(found["phases"], found["sensitivity_s_per_c"], np.asarray(found["state_phases"])[first::2],
                         found["held"][first::2])
        levels.append(float(ring_phase_noise(f0, *ring, OFFSET_HZ)))
    if not min(levels) > 0:
        return math.inf
    return dbc(levels[1]) - dbc(levels[0])


def finite(found):
    """True when every number that the runs gave is finite."""
    numbers = [found[name] for name in ("period_s", "supply_a", "vdd", "kick_residual_s", "kick_slope_agreement",
                                        "gain_vbn_hz_per_v", "gain_vbp_hz_per_v", "dither_step_hz")]
    numbers += list(found["phases"]) + list(found["sensitivity_s_per_c"]) + list(found["state_phases"])
    numbers += [value for runs in found["held"] for output in runs.values() for pair in output.values()
                for value in pair]
    numbers += [value for pair in found["pump"].values() for value in pair]
    numbers += list(found["bias"]["fm_hz2_per_hz"])
    return bool(np.all(np.isfinite(np.asarray(numbers, dtype=float))))


def run_checks(found):
    """Reasons to refuse the runs, and the figures of the checks that could be made."""
    if not finite(found):
        return ["a run gave a number that is not finite"], {}
    reasons = []
    if len(found["held"]) < 4 or len(found["held"]) != len(found["state_phases"]):
        reasons.append(f"{len(found['held'])} held states for {len(found['state_phases'])} phases, at least 4 "
                       "needed")
    sensitivity = np.asarray(found["sensitivity_s_per_c"], dtype=float)
    advance = math.sqrt(float(np.mean(sensitivity ** 2))) * KICK_CHARGE
    if not (found["period_s"] > 0 and found["supply_a"] > 0 and advance > 0):
        reasons.append("the kick run gave no period, supply current or sensitivity")
    if not sum(white for white, _ in found["pump"].values()) > 0:
        reasons.append("the pump run gave no white noise")
    if not np.max(found["bias"]["fm_hz2_per_hz"]) > 0:
        reasons.append("the bias run gave no frequency noise")
    if reasons:
        return reasons, {}
    ring = ring_sums(found["phases"], sensitivity, found["state_phases"], found["held"])
    if not ring_phase_noise(1 / found["period_s"], *ring, OFFSET_HZ) > 0:
        return ["the ring's devices gave no phase noise"], {}

    checks = {"noise_kick_fit_pct": 100 * found["kick_residual_s"] / advance,
              "noise_kick_gap": largest_gap(found["phases"]),
              "noise_kick_slope": found["kick_slope_agreement"],
              "noise_halves_db": halves_db(found, 1 / found["period_s"])}
    if checks["noise_kick_fit_pct"] > 100 * KICK_FIT:
        reasons.append(f"the kicked edges leave {checks['noise_kick_fit_pct']:.0f} % of the rms advance unfitted, "
                       "so the ring was not periodic between kicks")
    if checks["noise_kick_gap"] > KICK_GAP:
        reasons.append(f"the kicks leave {checks['noise_kick_gap']:.3f} of the cycle without a sensitivity")
    if checks["noise_kick_slope"] < -SLOPE_AGREEMENT:
        reasons.append(f"the sensitivity has the wrong sign (correlation {checks['noise_kick_slope']:.2f} with "
                       "the slope of outp)")
    elif checks["noise_kick_slope"] < SLOPE_AGREEMENT:
        reasons.append(f"the sensitivity does not follow the slope of outp (correlation "
                       f"{checks['noise_kick_slope']:.2f})")
    if not abs(checks["noise_halves_db"]) <= HALVES_DB:
        reasons.append(f"odd and even held states differ by {checks['noise_halves_db']:.2f} dB, so the sum over the "
                       "cycle has not converged")
    return reasons, checks


def estimate(table, found, folder):
    """Figures of the estimate from the runs, with the details for the plot in folder/noise.json."""
    reasons, checks = run_checks(found)
    if reasons:
        raise EstimateRefused("; ".join(reasons))
    f0 = 1 / found["period_s"]
    ring = ring_sums(found["phases"], found["sensitivity_s_per_c"], found["state_phases"], found["held"])
    bias = found["bias"]

    # free-running DCO at the offset
    alone = float(ring_phase_noise(f0, *ring, OFFSET_HZ))
    with_bias = alone + float(fm_phase_noise(bias["frequency_hz"], bias["fm_hz2_per_hz"], OFFSET_HZ))
    power = found["supply_a"] * found["vdd"]
    fom = figure_of_merit(dbc(alone), f0, OFFSET_HZ, power)
    bound = fom_bound(kelvin(table))

    # through the loop, with the sign's gain at the detector jitter that the loop gives itself
    densities = sources(table, linear.loop_at(table, RATIO), ring, bias, found["pump"], f0,
                        found["dither_step_hz"])
    loop = settle_loop(table, densities)
    each, frequencies, output = budget(loop, densities)

    # the same with the ring's flicker at the assumed corner
    assumed = sources(table, loop, with_corner(ring, ASSUMED_CORNER_HZ), bias, found["pump"], f0,
                      found["dither_step_hz"])
    loop_assumed = settle_loop(table, assumed)
    each_assumed, _, _ = budget(loop_assumed, assumed)

    white, flicker = ring
    devices = {device: white[device] + flicker[device] / OFFSET_HZ for device in white}
    total = sum(devices.values())
    strongest = sorted(devices.items(), key=lambda item: -item[1])[:8]
    shares = {f"{device} {source}": rms ** 2 for (device, source), rms in bias["share"].items() if rms > 0}
    bias_total = sum(shares.values())
    detail = {"corner": found["corner"], "f0_hz": f0, "frequency_hz": frequencies.tolist(),
              "output_s2_per_hz": {name: density.tolist() for name, density in output.items()},
              "dco_l_per_hz": ring_phase_noise(f0, *ring, frequencies).tolist(),
              "bias_l_per_hz": densities.bias(frequencies).tolist(),
              "isf": {"phases": list(map(float, found["phases"])),
                      "s_per_c": list(map(float, found["sensitivity_s_per_c"]))},
              "ring_share_at_offset": {device: value / total for device, value in strongest},
              "bias_share_at_offset": {name: value / bias_total for name, value in
                                       sorted(shares.items(), key=lambda item: -item[1])[:8]},
              "jitter_ps": {name: value * 1e12 for name, value in each.items()},
              "jitter_flicker3mhz_ps": {name: value * 1e12 for name, value in each_assumed.items()},
              "seconds": found["seconds"]}
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "noise.json").write_text(json.dumps(detail, indent=1))

    figures = {"jitter_ps": each["total"] * 1e12}
    figures.update({f"jitter_{name}_ps": each[name] * 1e12 for name in NAMES})
    figures.update({"jitter_flicker3mhz_ps": each_assumed["total"] * 1e12,
                    "jitter_flicker3mhz_dco_ps": each_assumed["dco"] * 1e12,
                    "ring_flicker_corner_khz": flicker_corner(ring) / 1e3,
                    "dco_pn_1mhz_dbc": dbc(alone), "dco_pn_bias_1mhz_dbc": dbc(with_bias),
                    "ring_fom_dbc_hz": fom, "ring_fom_bound_dbc_hz": bound,
                    "dco_freq_ghz": f0 / 1e9, "dco_table_freq_ghz": found["table_frequency_hz"] / 1e9,
                    "dco_power_mw": power * 1e3, "dither_step_mhz": found["dither_step_hz"] / 1e6,
                    "dither_step_table_mhz": linear.table_number(table, "dither_step_hz") / 1e6,
                    "gain_vbn_ghz_per_v": found["gain_vbn_hz_per_v"] / 1e9,
                    "gain_vbp_ghz_per_v": found["gain_vbp_hz_per_v"] / 1e9,
                    "detector_jitter_low_ps": loop.jitter_s * 1e12,
                    "detector_jitter_high_ps": loop_assumed.jitter_s * 1e12,
                    "noise_pump_code": found["pump_code"], "noise_step_limit_ps": found["step_limit_s"] * 1e12,
                    "noise_drift_ppm_per_ns": found["drift_ppm_per_ns"],
                    "noise_drift_window_ns": found["drift_window_s"] * 1e9})
    figures.update(checks)

    if fom < bound:
        found_text = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
        raise EstimateRefused(f"ring figure of merit {fom:.1f} dBc/Hz beyond the bound of any ring, {bound:.1f} "
                              f"dBc/Hz at {kelvin(table) - 273.15:g} C, so a run is broken ({found_text})")
    return figures


def statements(figures):
    """Lines that say what the figures assume, printed beside them."""
    return [f"# flicker: the model cards carry none, so BSIM-CMG's defaults ({DEFAULT_FLICKER}) give the ring a "
            f"1/f^3 corner at {figures['ring_flicker_corner_khz']:.3g} kHz; jitter_ps is the estimate from these "
            "simulated sources",
            f"# jitter_flicker3mhz_ps is not simulated: it assumes a ring 1/f^3 corner of "
            f"{ASSUMED_CORNER_HZ / 1e6:g} MHz (the devices' flicker scaled, every other source as simulated)",
            f"# bandwidth_low takes the detector jitter at the assumed corner ({figures['detector_jitter_high_ps']:.3g} "
            f"ps), peaking and bandwidth_high the one from the simulated sources "
            f"({figures['detector_jitter_low_ps']:.3g} ps)",
            f"# ring drift over the kick run: {figures['noise_drift_ppm_per_ns']:.3g} ppm/ns between windows "
            f"{figures['noise_drift_window_ns']:.3g} ns apart, from the DC operating point"]


# What estimate() reads from the runs, so that a corner table can carry it
STORED = ("period_s", "phases", "sensitivity_s_per_c", "kick_residual_s", "kick_slope_agreement", "drift_ppm_per_ns",
          "drift_window_s", "table_frequency_hz", "dither_step_hz", "state_phases", "gain_vbn_hz_per_v",
          "gain_vbp_hz_per_v", "supply_a", "held", "bias", "pump_code", "pump", "vdd", "corner", "seconds",
          "step_limit_s")
ARRAYS = ("phases", "sensitivity_s_per_c", "state_phases")


def plain(value):
    """A value of the runs as JSON types, exactly: floats keep every digit."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(value)
    if isinstance(value, str):
        return value
    raise NoiseError(f"cannot store a {type(value).__name__} of the noise runs")


def stored(found):
    """The part of measure_corner's result that estimate() needs, as JSON types.

    The bias shares are keyed by (device, source) pairs, which JSON cannot key, so they go as a list.
    """
    missing = [key for key in STORED if key not in found]
    if missing:
        raise NoiseError(f"the noise runs lack {', '.join(missing)}")
    runs = {key: found[key] for key in STORED}

    # Devices with no noise at all, mostly idle bank capacitors, add exactly zero to every sum, so they are left
    # out to keep the table small.
    quiet = {device for state in found["held"] for devices in state.values() for device, pair in devices.items()
             if not any(pair)}
    quiet -= {device for state in found["held"] for devices in state.values() for device, pair in devices.items()
              if any(pair)}
    runs["held"] = [{output: {device: pair for device, pair in devices.items() if device not in quiet}
                     for output, devices in state.items()} for state in found["held"]]
    runs["bias"] = {"frequency_hz": found["bias"]["frequency_hz"], "fm_hz2_per_hz": found["bias"]["fm_hz2_per_hz"],
                    "share": [[device, source, rms] for (device, source), rms in found["bias"]["share"].items()
                              if rms > 0]}
    return plain(runs)


def restored(runs):
    """measure_corner's result back from stored(), checked for every key and shape that estimate() reads."""
    try:
        missing = [key for key in STORED if key not in runs]
        if missing:
            raise NoiseError(f"the stored noise runs lack {', '.join(missing)}")
        found = dict(runs)
        for key in ARRAYS:
            found[key] = np.asarray(runs[key], dtype=float)
        found["held"] = [{output: {device: tuple(map(float, pair)) for device, pair in devices.items()}
                          for output, devices in state.items()} for state in runs["held"]]
        found["pump"] = {device: tuple(map(float, pair)) for device, pair in runs["pump"].items()}
        bias = runs["bias"]
        found["bias"] = {"frequency_hz": np.asarray(bias["frequency_hz"], dtype=float),
                         "fm_hz2_per_hz": np.asarray(bias["fm_hz2_per_hz"], dtype=float),
                         "share": {(device, source): float(rms) for device, source, rms in bias["share"]}}
    except (TypeError, ValueError, KeyError, AttributeError) as error:
        raise NoiseError(f"the stored noise runs are garbled: {error!r}") from None
    pairs = [pair for state in found["held"] for devices in state.values() for pair in devices.values()]
    if any(len(pair) != 2 for pair in pairs + list(found["pump"].values())):
        raise NoiseError("a stored held state or the pump does not give white and flicker for every device")
    if found["bias"]["frequency_hz"].shape != found["bias"]["fm_hz2_per_hz"].shape:
        raise NoiseError("the stored bias spectrum has unequal columns")
    return found


def jitter(table, folder, setup_=None, runs=None):
    """Integrated jitter at 4.8 GHz and each source's part, from this corner's DCO and pump runs.

    A dict given as runs receives stored() of the runs, before the estimate, so a refused estimate keeps them.
    """
    begun = child_seconds()
    found = measure_corner(table, folder, setup_)
    minutes = (child_seconds() - begun) / 60
    if runs is not None:
        runs.update(stored(found))
    try:
        figures = estimate(table, found, folder)
    except EstimateRefused as error:
        raise EstimateRefused(f"{error} (noise runs took {minutes:.2f} CPU minutes)") from None
    figures["noise_cpu_minutes"] = minutes
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="characterisation table (JSON) of the corner")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--corner", help="corner of signoff/txpll.limits.toml, for a run outside signoff")
    parser.add_argument("--leaves", help="folder of leaf netlists, outside signoff (default build/xschem)")
    parser.add_argument("--levels", help="folder holding dco.sp, outside signoff (default spice)")
    args = parser.parse_args()
    try:
        table = json.loads(Path(args.table).read_text())
        where = setup(args.folder, args.corner, args.leaves, args.levels) if args.corner else None
        found = jitter(table, args.folder, where)
    except (OSError, ValueError, NoiseError, linear.LoopError, spice.SpiceError) as error:
        raise SystemExit(f"noise: {error}")
    for line in statements(found):
        print(line)
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
