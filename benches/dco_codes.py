#!/usr/bin/env python3
"""DCO decks, their frequency measurements, and the codes of a target frequency."""
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import header as corners  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TEMPLATE = HERE / "dco_run.sp"
STEPS_TEMPLATE = HERE / "dco_steps.sp"
KICK_TEMPLATE = HERE / "dco_kick.sp"
DCO_NETLIST = ROOT / "spice" / "dco.sp"
LEAVES = ("ring_stage", "tune_cap", "plate_drv", "ring_bias", "cml2cmos")
FINE_MID = 64
FINE_TOP = 127
COARSE_TOP = 31
KVP_STEP = 0.02
# At ss the redesigned bias lets the ring start only after about 3 ns, and the lowest code comes within
# 0.02 % of its frequency at about 7 ns.
STOP = 12e-9
SETTLE = 8e-9
MIN_CYCLES = 8
MIN_SWING = 0.1
# A stepped run calls a ring dead below this differential swing. A mismatch seed at tt runs with 90 mV, so
# the threshold only separates a running ring from the numerical noise of a stopped one.
DEAD_SWING = 0.03
KICK_AT = 5e-9
KICK_SETTLE = 1e-9
KICK_STOP = 12e-9

EDGE = 20e-12
DRIVE = "1k"

# The DCO's own ports, with the nets a bench ties them to. bias_fast is tied high unless a bench drives it,
# which bypasses the bias filter so that the bias follows range and supply steps within a few nanoseconds.
CODE_BITS = (["range0", "range1"] + [f"coarse{k}" for k in range(COARSE_TOP)]
             + [f"fine{bit}" for bit in range(7)] + ["dither"])
PORT_NETS = {name: name for name in CODE_BITS + ["vctrl", "vrest", "outp", "outn", "vdd", "vss"]}
PORT_NETS["bias_fast"] = "vdd"

# The CML-to-CMOS converter is the next stage of the DCO.
LOAD = ("cwire_p outp vss {cwire*max(cscale,1)}\ncwire_n outn vss {cwire*max(cscale,1)}\n"
        "xconvert outp outn convp convn vdd vss cml2cmos\n"
        "cwire_convp convp vss {cwire*max(cscale,1)}\ncwire_convn convn vss {cwire*max(cscale,1)}")
# The tuning and fine benches also give the converter its real next stage, a clock buffer a side. With only
# the wire on its outputs, the stepped runs at ff stopped with a time step too small. The serializer's flop
# pins are left off the buffers, since 40 fF in place of the 20 fF wire moved the period by 1 ppm at ff.
BUFFERED_LOAD = LOAD + ("\nxbuffer_p convp clk_p vdd vss clk_buf\nxbuffer_n convn clk_n vdd vss clk_buf\n"
                        "cclock_p clk_p vss {20f*cscale}\ncclock_n clk_n vss {20f*cscale}")


class RunError(RuntimeError):
    pass


class ShortWindow(RunError):
    """A measuring window too short for the ring's period, so a slower ring than the bench assumed."""


# Netlist reading

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RunError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(netlists, name):
    """Ports and body lines of .subckt NAME, from the first netlist that defines it."""
    for path in netlists:
        lines = logical_lines(Path(path).read_text())
        for index, line in enumerate(lines):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                body = []
                for inner in lines[index + 1:]:
                    if inner.split()[0].lower() == ".ends":
                        return ports, body
                    body.append(inner)
                raise RunError(f"{path}: .subckt {name} has no .ends")
    raise RunError(f"no .subckt {name} in {', '.join(str(path) for path in netlists)}")


def dco_netlists(netlists):
    """The netlists, with spice/dco.sp added when none of them defines the DCO."""
    netlists = [Path(path) for path in netlists]
    try:
        subckt(netlists, "dco")
    except RunError:
        netlists.append(DCO_NETLIST)
    return netlists


def dco_instance(netlists, name="xdco", bias_net="vdd"):
    """Instance line of the DCO, its ports tied to the bench nets of the same name and bias_fast to bias_net."""
    ports, _ = subckt(netlists, "dco")
    unknown = [port for port in ports if port not in PORT_NETS]
    if unknown:
        raise RunError(f"the DCO has ports that no bench net serves: {' '.join(unknown)}")
    nets = [bias_net if port == "bias_fast" else PORT_NETS[port] for port in ports]
    rows = [" ".join(nets[start:start + 12]) for start in range(0, len(nets), 12)]
    return f"{name} " + "\n+ ".join(rows) + " dco"


def ring_nodes(netlists, name="xdco"):
    """(p, n) node names of every ring stage output, in the order of the stage instances."""
    stage_ports, _ = subckt(netlists, "ring_stage")
    dco_ports, body = subckt(netlists, "dco")
    where = [stage_ports.index("outp"), stage_ports.index("outn")]
    nodes = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and words[-1].lower() == "ring_stage":
            nets = [words[1 + position] for position in where]
            nodes.append(tuple(PORT_NETS[net] if net in dco_ports else f"{name}.{net}" for net in nets))
    if len(nodes) < 3:
        raise RunError(f"found {len(nodes)} ring_stage instances in the DCO")
    return nodes


def fill(template, fields):
    text = Path(template).read_text()
    for key, value in fields.items():
        if key not in text:
            raise RunError(f"{template}: no field {key}")
        text = text.replace(key, value)
    return text


def includes(paths):
    return "\n".join(f".include {Path(path).resolve()}" for path in paths)


# Static code runs

def code_sources(range_code, coarse, fine, dither=0):
    if not (0 <= range_code <= 3 and 0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP and dither in (0, 1)):
        raise ValueError(f"code out of range: range {range_code}, coarse {coarse}, fine {fine}, dither {dither}")
    levels = {"range0": range_code & 1, "range1": range_code >> 1, "dither": dither}
    levels.update({f"coarse{k}": int(k < coarse) for k in range(COARSE_TOP)})
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(7)})
    return "\n".join(f"v{name} {name} vss {{{level}*vdd}}" for name, level in levels.items())


def deck(header, netlists, codes, load, offset):
    netlists = dco_netlists(netlists)
    return fill(TEMPLATE, {"@HEADER@": f".include {Path(header).resolve()}", "@NETLISTS@": includes(netlists),
                           "@CODES@": code_sources(*codes), "@DCO@": dco_instance(netlists, bias_net="bias_fast"),
                           "@LOAD@": load or LOAD, "@OFFSET@": f"{offset:.6g}", "@STOP@": f"{STOP:.3g}"})


def frequency(t, diff, settle=SETTLE):
    """Mean frequency over the whole cycles of diff after settle."""
    late = t > settle
    if np.ptp(diff[late]) < MIN_SWING:
        raise RunError(f"differential swing {np.ptp(diff[late]):.3g} V after {settle:.3g} s, the ring stopped")
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges > settle]
    if edges.size < MIN_CYCLES + 1:
        raise RunError(f"{edges.size} rising edges after {settle:.3g} s, too few to measure")
    periods = np.diff(edges)
    if periods.max() > 1.1 * periods.min():
        raise RunError(f"periods from {periods.min():.4g} to {periods.max():.4g} s, the ring has not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def result(folder):
    """Frequency, mean vrest and mean supply current of a finished run."""
    folder = Path(folder)
    log = folder / "dco_run.log"
    if not log.is_file():
        raise RunError(f"{log}: no log")
    if failed := spice.failure(log.read_text()):
        raise RunError(f"{log}: {failed}")
    try:
        t, diff, vrest, supply = measure.read_wrdata(folder / "dco_run.txt", ["diff", "v(vrest)", "supply"])
    except ValueError as error:
        raise RunError(str(error)) from None
    late = t > SETTLE
    return {"f_hz": frequency(t, diff), "vrest": float(np.mean(vrest[late])),
            "supply_a": float(np.mean(supply[late]))}


def run_all(folder, header, netlists, jobs, load=""):
    """Run each (range, coarse, fine, offset) or (range, coarse, fine, offset, dither) job in its own folder."""
    folder = Path(folder)
    runs, decks = [], []
    for index, (range_code, coarse, fine, offset, *dither) in enumerate(jobs):
        dither = dither[0] if dither else 0
        run = folder / f"run{index}_r{range_code}c{coarse}f{fine}d{dither}o{offset * 1000:+.0f}m"
        run.mkdir(parents=True, exist_ok=True)
        (run / "dco_run.txt").unlink(missing_ok=True)
        runs.append(run)
        decks.append((deck(header, netlists, (range_code, coarse, fine, dither), load, offset), run, "dco_run"))
    try:
        spice.run_all(decks)
    except spice.SpiceError as error:
        raise RunError(str(error)) from None
    return [result(run) for run in runs]


# Stepped code runs

@dataclass
class Dwell:
    """One code held for settle + window seconds; the window is where it is measured."""
    range_code: int
    coarse: int
    fine: int
    dither: int = 0
    offset: float = 0.0
    settle: float = 150e-12
    window: float = 300e-12

    def bits(self):
        if not (0 <= self.range_code <= 3 and 0 <= self.coarse <= COARSE_TOP and 0 <= self.fine <= FINE_TOP
                and self.dither in (0, 1)):
            raise ValueError(f"code out of range: {self}")
        levels = {"range0": self.range_code & 1, "range1": self.range_code >> 1, "dither": self.dither}
        levels.update({f"coarse{k}": int(k < self.coarse) for k in range(COARSE_TOP)})
        levels.update({f"fine{bit}": (self.fine >> bit) & 1 for bit in range(7)})
        return levels


def dwell_times(dwells):
    """Start, measurement start and end (s) of every dwell, one after the other from time 0."""
    times, start = [], 0.0
    for dwell in dwells:
        if dwell.settle <= EDGE or dwell.window <= 0:
            raise ValueError(f"dwell too short to settle and measure: {dwell}")
        times.append((start, start + dwell.settle, start + dwell.settle + dwell.window))
        start += dwell.settle + dwell.window
    return times


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def schedule_sources(dwells, high="{vsup}"):
    """Code bits and the vctrl offset as sources that step at the start of every dwell.

    The bits are driven straight from their sources with 20 ps edges. A register's 1 kOhm in series made each
    code input a node with a time constant near 0.1 ps, which trap at a 5 ps step turned into a run that
    stopped with a time step too small.
    """
    times = dwell_times(dwells)
    levels = [dwell.bits() for dwell in dwells]
    lines = []
    for name in CODE_BITS:
        points = [(0.0, high if levels[0][name] else "0")]
        for (start, _, _), before, after in zip(times[1:], levels, levels[1:]):
            if before[name] != after[name]:
                points += [(start, high if before[name] else "0"), (start + EDGE, high if after[name] else "0")]
        lines.append(f"v{name} {name} vss {pwl(points) if len(points) > 1 else points[0][1]}")
    offsets = [(0.0, f"{dwells[0].offset:.6g}")]
    for (start, _, _), before, after in zip(times[1:], dwells, dwells[1:]):
        if before.offset != after.offset:
            offsets += [(start, f"{before.offset:.6g}"), (start + EDGE, f"{after.offset:.6g}")]
    lines.append(f"voffset vctrl vrest {pwl(offsets) if len(offsets) > 1 else offsets[0][1]}")
    return "\n".join(lines)


POWER_UP = """vsupply vdd 0 pwl(0 0 0.3n {vsup})
* Power up from zero instead of solving an operating point, since source stepping can settle on a false
* one at ff. The bias must start by itself, and the small offset starts the ring."""
WARM = """vsupply vdd 0 {vsup}
* Start from the node voltages at the end of a run without mismatch, held while the operating point is
* solved, so the ring is already running and the bias is close to its own."""
SETTLED = """vsupply vdd 0 {vsup}
* Start from the DC operating point, with the bias filter capacitors charged to their drive voltages. The
* ring sits balanced there, so a 1 fC differential pulse sets it going. KLU finds that point at ff, where
* the default solver fails on the inner nodes of the idle bank capacitors.
.options klu"""
# After such a start the ring's frequency rings for a few periods. At 4.8 GHz it is within 30 ppm of its
# final value after 1 ns, but at the lowest code of range 0 at ss the drift only falls under 25 ppm a ns
# after 3.2 ns.
START = 1.2e-9
SLOW_START = 3.5e-9


def first_settle(range_code):
    """Settle time of the first dwell of a run that starts from the DC operating point."""
    return SLOW_START if range_code == 0 else START
KICK = "ikick outn outp pulse(0 50u 10p 5p 5p 15p)"
HELD = """vsupply vdd 0 {vsup}
* Hold the nodes at the DC operating point that a sweep found, while the operating point is
* solved, and set the balanced ring going with a 1 fC differential pulse.
.options klu"""


def bias_fast_source(high):
    """Source of the DCO's bias_fast, high while the logic searches and waits for the bias, low in lock."""
    if high not in (True, False):
        raise ValueError(f"bias_fast must be True or False, not {high!r}")
    state = "high, as in the band search and the bias wait" if high else "low, as in tracking and lock"
    return f"* bias_fast {state}\nvbias_fast bias_fast vss {'{vsup}' if high else '0'}"


def grid_source(start, stop, spacing):
    """Source that sets a breakpoint every spacing from start to stop and drives only its own resistor."""
    if not (stop > start >= 0 and spacing > 0) or (stop - start) / spacing > 20000:
        raise ValueError(f"no usable grid of {spacing:.3g} s from {start:.4g} to {stop:.4g} s")
    count = int(np.ceil((stop - start) / spacing))
    points = " ".join(f"{start + index * spacing:.12g} {index % 2}m" for index in range(count + 1))
    return ("* ngspice cannot change the maximum step within a run, but it lands on every breakpoint and\n"
            "* restarts small after it, so this grid holds the step to about half its spacing.\n"
            f"vgrid grid vss pwl({points})\nrgrid grid vss 1meg")


def stepped_deck(header, netlists, dwells, step, name, supply=1.0, nodes=None, warm=None, save=False,
                 load=LOAD, bias_fast=None, grid=None):
    """Deck that steps the DCO through the dwells and writes every stage's differential output.

    With bias_fast None, the DCO ties bias_fast high and powers up from zero. With bias_fast True or False,
    a source drives it and the run starts from the DC operating point. Either way warm, a dict of node
    voltages, holds those nodes while the operating point is solved. grid, a (start, stop, spacing) in s,
    holds the time step to about half the spacing over that span. With save, the deck also writes every
    node voltage of its last time steps to NAME.raw, to start other runs from.
    """
    netlists = dco_netlists(netlists)
    stop = dwell_times(dwells)[-1][2] + 2 * step
    nodes = nodes or ring_nodes(netlists)
    probes = "\n".join(f"let stage{index} = v({p}) - v({n})" for index, (p, n) in enumerate(nodes, start=1))
    names = " ".join(f"stage{index}" for index in range(1, len(nodes) + 1))
    # A run whose raw file starts other runs keeps every vector, and the rest keep only the stage nodes.
    keep = "" if save else "save " + " ".join(f"v({p}) v({n})" for p, n in nodes)
    if warm:
        power, uic = (WARM if bias_fast is None else HELD), ""
        start = "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(warm.items()))
        if bias_fast is not None:
            start += "\n" + KICK
    elif bias_fast is None:
        power, uic, start = POWER_UP, "uic", ".ic v(outp)=0.1 v(outn)=0"
    else:
        power, uic, start = SETTLED, "", KICK
    if grid:
        power += "\n" + grid_source(*grid)
    bias_net = "vdd"
    if bias_fast is not None:
        power += "\n" + bias_fast_source(bias_fast)
        bias_net = "bias_fast"
    return fill(STEPS_TEMPLATE, {
        "@HEADER@": f".include {Path(header).resolve()}", "@NETLISTS@": includes(netlists),
        "@SUPPLY@": f"{supply:.6g}", "@POWER@": power, "@CODES@": schedule_sources(dwells),
        "@DCO@": dco_instance(netlists, bias_net=bias_net), "@LOAD@": load, "@START@": start,
        "@STEP@": f"{step:.3g}", "@STOP@": f"{stop:.9g}", "@UIC@": uic, "@PROBES@": probes,
        "@KEEP@": keep, "@WRITE@": f"wrdata {name}.txt {names}",
        "@SAVE@": f"set filetype=ascii\nwrite {name}.raw" if save else ""})


# Nets outside the DCO and its load that a warm start sets. Nets that a source drives are left out.
RUNNING_NETS = ("outp", "outn", "convp", "convn", "clk_p", "clk_n", "vrest")


def node_voltages(path, times):
    """Voltages of the DCO's and the load's nodes at the last point of an ascii raw file up to each of the
    times (None for the end), without the device-internal ones."""
    try:
        variables, rows = measure.read_raw(path)
    except ValueError as error:
        raise RunError(str(error)) from None
    points = rows.shape[0]
    if points < 1:
        raise RunError(f"{path}: no points")
    nodes = []
    for column, (name, kind) in enumerate(variables):
        node = name[2:-1] if name.lower().startswith("v(") else name
        if kind == "voltage" and "#" not in node and ("." in node or node in RUNNING_NETS):
            nodes.append((node, column))
    if not nodes:
        raise RunError(f"{path}: no node voltage")
    found = []
    for time in times:
        row = points - 1 if time is None else int(np.searchsorted(rows[:, 0], time, side="right")) - 1
        if row < 0:
            raise RunError(f"{path}: no point up to {time:.4g} s")
        found.append({node: float(rows[row, column]) for node, column in nodes})
    return found


def final_voltages(path):
    return node_voltages(path, [None])[0]


def stage_signals(path):
    """Time and the differential output of every stage, from a stepped run's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    names = Path(path).read_text().split("\n", 1)[0].split()[1:]
    if not names or any(not name.startswith("stage") for name in names):
        raise RunError(f"{path}: header {' '.join(names)!r} holds no stage outputs")
    try:
        t, *signals = measure.read_wrdata(path, names)
    except ValueError as error:
        raise RunError(str(error)) from None
    return t, signals


def crossing_kinds(t, signals, cubic=False):
    """Zero crossings of every stage output, rising and falling apart: ten kinds for five stages."""
    try:
        return [measure.crossings(t, signal, 0.0, edge, cubic) for signal in signals for edge in measure.EDGES]
    except ValueError as error:
        raise RunError(str(error)) from None


def period(kinds, start, stop, half=False, spread=0.01):
    """Mean period (s) of the whole cycles of every crossing kind inside start to stop.

    Each kind gives full periods of its own, so unequal stage delays do not bias the mean. With half set,
    the rising and falling edges of a stage are taken together as half periods, which needs only half the
    window but holds only for a ring without mismatch, whose differential outputs have a 50 % duty cycle.
    The window must hold at least one period, and the periods must agree within spread, or the ring has
    not settled.
    """
    periods = []
    if half:
        if len(kinds) % 2:
            raise RunError(f"{len(kinds)} crossing kinds, not a rising and a falling one for every stage")
        kinds = [np.sort(np.concatenate(kinds[index:index + 2])) for index in range(0, len(kinds), 2)]
    for times in kinds:
        inside = times[(times >= start) & (times <= stop)]
        periods.extend(np.diff(inside) * (2 if half else 1))
    if not periods:
        raise ShortWindow(f"no whole period between {start:.4g} and {stop:.4g} s")
    periods = np.asarray(periods)
    if periods.max() > (1 + spread) * periods.min():
        raise RunError(f"periods from {periods.min():.5g} to {periods.max():.5g} s between {start:.4g} and "
                       f"{stop:.4g} s, the ring has not settled")
    return float(periods.mean())


def swing(t, signals, start, stop):
    """Smallest peak-to-peak differential swing (V) of any stage inside start to stop."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise RunError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(min(np.ptp(signal[inside]) for signal in signals))


def dwell_periods(t, signals, dwells, half=False):
    """Period (s) of every dwell, measured in its window."""
    kinds = crossing_kinds(t, signals)
    found = []
    for dwell, (_, start, stop) in zip(dwells, dwell_times(dwells)):
        if stop > t[-1] + 1e-15:
            raise RunError(f"the run ends at {t[-1]:.4g} s, before the window of {dwell} ends at {stop:.4g} s")
        if (low := swing(t, signals, start, stop)) < DEAD_SWING:
            raise RunError(f"differential swing {low:.3g} V at {dwell}, the ring stopped")
        found.append(period(kinds, start, stop, half))
    return found


def merged(kinds, half):
    """Crossing kinds as period() takes them: with half, each stage's rising and falling edges together."""
    if not half:
        return kinds
    if len(kinds) % 2:
        raise RunError(f"{len(kinds)} crossing kinds, not a rising and a falling one for every stage")
    return [np.sort(np.concatenate(kinds[index:index + 2])) for index in range(0, len(kinds), 2)]


def drift(kinds, start, stop, half=False):
    """Frequency drift (ppm a ns) of the ring over start to stop, and its standard error."""
    try:
        return measure.frequency_drift(merged(kinds, half), start, stop, 0.5 if half else 1.0)
    except ValueError as error:
        raise (ShortWindow if "too few" in str(error) else RunError)(str(error)) from None


def dwell_drifts(t, signals, dwells, half=False):
    """Frequency drift (ppm a ns) over the window of every dwell, with its standard error.

    Whole periods of every crossing kind hold under any duty cycle, so they are used wherever a window has
    enough of them. A window under two periods long falls back to the half periods of a ring without
    mismatch (with half set), and fails otherwise.

    The crossings come from cubic interpolation, since the scatter of linear ones at 40 steps a period read
    as up to 50 ppm/ns of drift over a 1.2 ns window.
    """
    kinds = crossing_kinds(t, signals, cubic=True)
    found = []
    for _, start, stop in dwell_times(dwells):
        try:
            found.append(drift(kinds, start, stop))
        except RunError:
            if not half:
                raise
            found.append(drift(kinds, start, stop, half=True))
    return found


class Drifts(list):
    """(what, window, drift, error) of every measuring window of a bench, and its worst figure."""

    def add(self, name, dwells, drifts):
        for dwell, (_, start, stop), (value, error) in zip(dwells, dwell_times(dwells), drifts):
            what = f"{name} range {dwell.range_code} coarse {dwell.coarse} fine {dwell.fine}"
            if dwell.dither or dwell.offset:
                what += f" dither {dwell.dither} vctrl {dwell.offset * 1e3:+.0f} mV"
            self.append((what, stop - start, value, error))
            print(f"# drift {value:+.1f} ppm/ns (error {error:.1f}) over {(stop - start) * 1e9:.3f} ns, {what}")

    def largest_error(self):
        """Largest standard error (ppm a ns) of any window's drift."""
        if not self:
            raise RunError("no measuring window, so no drift")
        return max(item[3] for item in self)

    def report(self):
        if not self:
            raise RunError("no measuring window, so no drift")
        what, window, value, error = max(self, key=lambda item: abs(item[2]))
        print(f"drift_ppm_per_ns = {abs(value):.2f}")
        print(f"drift_window_ns = {window * 1e9:.4f}")
        print(f"longest_window_ns = {max(item[1] for item in self) * 1e9:.4f}")
        print(f"# largest drift {value:+.2f} ppm/ns (error {error:.2f}) at {what}")
        errors = sorted(item[3] for item in self)
        print(f"# median error of a window's drift {errors[len(errors) // 2]:.2f} ppm/ns")


def phase_kick(kinds, when, before, after):
    """Phase kick (s) of a code step at when, positive when the edges come early.

    before and after are settled (start, stop) windows of the two codes. For each crossing kind, the whole
    cycles from its last edge before the step to its first edge in the after window are compared with the
    cycles that the two measured periods give over the same time.
    """
    old, new = period(kinds, *before), period(kinds, *after)
    kicks = []
    for times in kinds:
        first = np.nonzero((times >= before[0]) & (times <= before[1]))[0]
        last = np.nonzero((times >= after[0]) & (times <= after[1]))[0]
        if first.size and last.size:
            early, late = times[first[-1]], times[last[0]]
            cycles = last[0] - first[-1]
            expected = (when - early) / old + (late - when) / new
            kicks.append((cycles - expected) * new)
    if not kicks:
        raise RunError("no crossing kind has edges in both windows of the phase kick")
    return float(np.mean(kicks))


def largest_step(t, start, stop):
    """Largest time step (s) of a run between start and stop."""
    inside = t[(t >= start) & (t <= stop)]
    if inside.size < 2:
        raise RunError(f"fewer than two time points between {start:.4g} and {stop:.4g} s")
    return float(np.diff(inside).max())


def cpu_minutes():
    """User and system CPU time of the finished child processes, in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


class Stepped(tuple):
    """Time, stage outputs and dwell periods of a stepped run, with the time step that it ran at and the
    drift over every window."""
    step = None
    drifts = None


def sweep_deck(header, netlists, dwell, name, supply=1.0, load=LOAD, bias_fast=False, kind="range0", nodes=None):
    """Deck that follows the DC operating point at the dwell's code and writes every node at each point,
    either from the other level of range0 or from 27 C to the corner's temperature."""
    text = stepped_deck(header, netlists, [dwell], 1e-12, name, supply, nodes, save=True, load=load,
                        bias_fast=bias_fast)
    if kind == "range0":
        high = dwell.range_code & 1
        sweep = f".dc vrange0 {'0 {vsup} {vsup/30}' if high else '{vsup} 0 {-vsup/30}'}"
        swaps = [(r"(?m)^vrange0 range0 vss \S+$", f"vrange0 range0 vss dc {'{vsup}' if high else '0'}")]
    elif kind == "temp":
        found = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", Path(header).read_text())
        if len(found) != 1:
            raise RunError(f"{header}: {len(found)} .temp lines, not one")
        temp = float(found[0])
        steps = max(int(abs(temp - 27) / 2.5), 1)
        sweep = f".dc temp 27 {temp:g} {(temp - 27) / steps:.6g}"
        swaps = []
    else:
        raise ValueError(f"no sweep of kind {kind!r}")
    swaps += [(r"(?m)^\.tran .*$", sweep),
              (r"(?ms)^run$.*?^\.endc$", f"run\nset filetype=ascii\nwrite {name}.raw\n.endc"),
              (r"(?m)^ikick .*$", "")]
    for pattern, line in swaps:
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise RunError(f"the stepped deck has {count} places for {line.split()[0] if line else 'ikick'}, "
                           f"not one")
    return text


OP_FAILED = ("source stepping failed", "transient op failed")
# The sweep from 27 C comes first. At ff and at SS -40 C the sweep of range0 fails for some codes (range 1,
# and the top code of range 0), and source stepping takes about 0.55 CPU minutes to give up, against about
# 0.015 CPU minutes for either sweep that succeeds.
SWEEPS = ("temp", "range0")


def operating_point(folder, header, netlists, dwell, supply=1.0, load=LOAD, bias_fast=False, nodes=None):
    """Node voltages of the DC operating point at the dwell's code, followed by a sweep from a point that
    Newton finds: from 27 C, or else from the other level of range0."""
    folder = Path(folder)
    failures = []
    for kind in SWEEPS:
        (folder / "sweep.raw").unlink(missing_ok=True)
        try:
            spice.run(sweep_deck(header, netlists, dwell, "sweep", supply, load, bias_fast, kind, nodes), folder,
                      "sweep")
        except spice.SpiceError as error:
            failures.append(f"{kind}: {error}")
            continue
        state = final_voltages(folder / "sweep.raw")
        (folder / "sweep.raw").unlink()
        print(f"# operating point from a sweep of {kind}", flush=True)
        return state
    raise RunError("no sweep reaches the operating point; " + "; ".join(failures))


def run_stepped(folder, name, header, netlists, dwells, step, supply=1.0, half=False, nodes=None, warm=None,
                save=False, load=LOAD, bias_fast=None, grid=None):
    """Run one stepped deck in folder and return its time, stage outputs and dwell periods.

    In range 0 at ff and at SS -40 C Newton does not find the operating point from scratch, so a settled
    run that fails there takes it from a sweep and holds it.
    """
    folder = Path(folder)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    try:
        attempt = run_attempts(folder, name, header, netlists, dwells, step, supply, nodes, warm, save, load,
                               bias_fast, grid)
    except RunError as error:
        if bias_fast is None or warm or not any(text in str(error).lower() for text in OP_FAILED):
            raise
        print(f"# {name}: no operating point from scratch, so it comes from a sweep", flush=True)
        before = cpu_minutes()
        warm = operating_point(folder, header, netlists, dwells[0], supply, load, bias_fast, nodes)
        print(f"# {name}: sweep {cpu_minutes() - before:.2f} CPU min", flush=True)
        attempt = run_attempts(folder, name, header, netlists, dwells, step, supply, nodes, warm, save, load,
                               bias_fast, grid)
    t, signals = stage_signals(folder / f"{name}.txt")
    found = Stepped((t, signals, dwell_periods(t, signals, dwells, half)))
    found.step = attempt
    found.drifts = dwell_drifts(t, signals, dwells, half)
    return found


def run_attempts(folder, name, header, netlists, dwells, step, supply, nodes, warm, save, load, bias_fast, grid):
    """Run the stepped deck and return its time step. A run that stops with a time step too small is made
    again at half the step, twice at most."""
    attempts = (step, step / 2, step / 4)
    for attempt in attempts:
        text = stepped_deck(header, netlists, dwells, attempt, name, supply, nodes, warm, save, load, bias_fast,
                            grid)
        before = cpu_minutes()
        try:
            spice.run(text, folder, name)
            print(f"# {name}: {cpu_minutes() - before:.2f} CPU min at {attempt * 1e12:.3g} ps", flush=True)
            return attempt
        except spice.SpiceError as error:
            if attempt == attempts[-1] or "timestep too small" not in str(error).lower() or \
                    any(text in str(error).lower() for text in OP_FAILED):
                raise RunError(str(error)) from None
            print(f"# {name}: time step too small at {attempt * 1e12:.3g} ps after {cpu_minutes() - before:.2f} "
                  f"CPU min, run again at {attempt * 0.5e12:.3g} ps", flush=True)


def bench_setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: this bench runs under signoff")
    return value


# Code search

def pick_range(target, middles):
    """Range whose mid-code frequency is nearest the target on a log scale."""
    return min(range(len(middles)), key=lambda code: abs(math.log(middles[code] / target)))


def bisect_step(low, high, f_mid, target):
    """Next coarse bracket (low, high) after measuring the middle code, with f(low) <= target < f(high)."""
    middle = (low + high) // 2
    return (middle, high) if f_mid <= target else (low, middle)


def nearer(codes_and_f, target):
    return min(codes_and_f, key=lambda pair: abs(math.log(pair[1] / target)))[0]


def fine_position(f_low, f_high, target, f_mid=None, top=FINE_TOP, mid=FINE_MID):
    """Fine code (float) for the target, with the period linear in the fine code between measured points.

    The bank adds capacitance in equal steps, so the period is close to linear. The mid-scale point, when
    given, takes out most of the bow.
    """
    if not (f_high > f_low > 0):
        raise RunError(f"fine bank not rising: {f_low:.6g} Hz at 0, {f_high:.6g} Hz at {top}")
    if not (f_low <= target <= f_high):
        raise RunError(f"target {target:.6g} Hz outside the fine span {f_low:.6g} to {f_high:.6g} Hz")
    points = [(0, f_low), (top, f_high)]
    if f_mid is not None:
        if not (f_low < f_mid < f_high):
            raise RunError(f"fine mid-scale {f_mid:.6g} Hz not between its ends")
        points.insert(1, (mid, f_mid))
    for (code_a, f_a), (code_b, f_b) in zip(points, points[1:]):
        if target <= f_b:
            return code_a + (code_b - code_a) * (1 / f_a - 1 / target) / (1 / f_a - 1 / f_b)
    return float(top)


def dither_position(fine, f_plain, f_dithered, target, final=False):
    """(fine, dither density) for the target, from the frequencies at one fine code without and with dither.

    A target outside the dither step moves the fine code by one, and the caller measures again; a second
    miss (final) takes the nearer end, since the integral path trims what is left.
    """
    if not f_dithered > f_plain > 0:
        raise RunError(f"dither bit not rising: {f_plain:.6g} Hz without, {f_dithered:.6g} Hz with")
    density = (target - f_plain) / (f_dithered - f_plain)
    if 0 <= density <= 1:
        return fine, density
    if final:
        return fine, min(max(density, 0.0), 1.0)
    return min(max(fine + (1 if density > 1 else -1), 0), FINE_TOP - 1), None


def find_codes(folder, header, netlists, target_hz, load=""):
    folder = Path(folder)
    go = lambda jobs: run_all(folder, header, netlists, jobs, load)  # noqa: E731
    mid_coarse = (COARSE_TOP + 1) // 2

    # range
    middles = [run["f_hz"] for run in go([(code, mid_coarse, FINE_MID, 0.0) for code in range(4)])]
    range_code = pick_range(target_hz, middles)

    # coarse by bisection at fine mid-scale
    seen = {mid_coarse: middles[range_code]}
    for end in (0, COARSE_TOP):
        if end not in seen and ((end == 0) == (target_hz < seen[mid_coarse])):
            seen[end] = go([(range_code, end, FINE_MID, 0.0)])[0]["f_hz"]
    if not (seen.get(0, 0) <= target_hz or seen[mid_coarse] <= target_hz):
        raise RunError(f"target {target_hz:.6g} Hz below coarse 0 ({seen[0]:.6g} Hz) in range {range_code}")
    if target_hz > seen.get(COARSE_TOP, math.inf):
        raise RunError(f"target {target_hz:.6g} Hz above coarse {COARSE_TOP} ({seen[COARSE_TOP]:.6g} Hz)")
    low, high = (mid_coarse, COARSE_TOP) if target_hz >= seen[mid_coarse] else (0, mid_coarse)
    while high - low > 1:
        middle = (low + high) // 2
        if middle not in seen:
            seen[middle] = go([(range_code, middle, FINE_MID, 0.0)])[0]["f_hz"]
        low, high = bisect_step(low, high, seen[middle], target_hz)
    for code in (low, high):
        if code not in seen:
            seen[code] = go([(range_code, code, FINE_MID, 0.0)])[0]["f_hz"]
    coarse = nearer([(code, seen[code]) for code in (low, high)], target_hz)

    # fine by interpolation
    f_low, f_high = (run["f_hz"] for run in go([(range_code, coarse, 0, 0.0), (range_code, coarse, FINE_TOP, 0.0)]))
    position = fine_position(f_low, f_high, target_hz, seen[coarse])
    fine = min(int(position), FINE_TOP - 1)
    step = target_hz ** 2 * (1 / f_low - 1 / f_high) / FINE_TOP

    # dither density between the two neighbouring codes, since the bits are not exactly binary
    centre, dithered = go([(range_code, coarse, fine, 0.0, 0), (range_code, coarse, fine, 0.0, 1)])
    fine, fraction = dither_position(fine, centre["f_hz"], dithered["f_hz"], target_hz)
    if fraction is None:
        centre, dithered = go([(range_code, coarse, fine, 0.0, 0), (range_code, coarse, fine, 0.0, 1)])
        fine, fraction = dither_position(fine, centre["f_hz"], dithered["f_hz"], target_hz, final=True)

    # proportional gain
    below, above = go([(range_code, coarse, fine, -KVP_STEP), (range_code, coarse, fine, KVP_STEP)])
    return {"range": range_code, "coarse": coarse, "fine": fine, "frac": fraction,
            "fine_step_hz": step, "kvp_hz_per_v": (above["f_hz"] - below["f_hz"]) / (2 * KVP_STEP),
            "vrest": centre["vrest"], "f_hz": centre["f_hz"], "supply_a": centre["supply_a"]}


# Phase kick of the fine carry, against a run without the step

def stepped_sources(range_code, coarse, fine_from, fine_to, when):
    """Static range and coarse levels, and fine bits that move from one code to another at when."""
    lines = [line for line in code_sources(range_code, coarse, fine_from).splitlines()
             if not line.startswith(("vfine", "vdither"))]
    lines.append("vdither dither vss 0")
    for bit in range(7):
        start, end = (fine_from >> bit) & 1, (fine_to >> bit) & 1
        lines.append(f"vfine{bit} fine{bit}_reg vss pwl(0 {{{start}*vdd}} {when:.4g} {{{start}*vdd}} "
                     f"{when + EDGE:.4g} {{{end}*vdd}})")
        lines.append(f"rfine{bit} fine{bit}_reg fine{bit} {DRIVE}")
    return "\n".join(lines)


def kick_ps(t_step, t_reference, when, settle=KICK_SETTLE):
    """Phase kick (ps) at when: the edge-time difference after settling, fitted by a line back to when."""
    count = min(t_step.size, t_reference.size)
    if count < 20:
        raise RunError(f"{count} edges, too few for the phase kick")
    edges, difference = t_reference[:count], t_step[:count] - t_reference[:count]
    if np.any(np.abs(difference[edges < when]) > 0.05e-12):
        raise RunError("the two runs differ before the step")
    late = edges > when + settle
    if late.sum() < 10:
        raise RunError(f"{late.sum()} edges after settling, too few for the phase kick")
    slope, intercept = np.polyfit(edges[late] - when, difference[late], 1)
    return intercept * 1e12


def carry_kick(folder, header, netlists, range_code, coarse, load=""):
    """Phase kick of the fine carry 63 to 64 at the given range and coarse code, in ps."""
    folder = Path(folder)
    netlists = dco_netlists(netlists)
    jobs = []
    for name, fine_to in (("step", 64), ("hold", 63)):
        run = folder / f"kick_{name}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "dco_kick.txt").unlink(missing_ok=True)
        text = fill(KICK_TEMPLATE, {"@HEADER@": f".include {Path(header).resolve()}",
                                    "@NETLISTS@": includes(netlists),
                                    "@CODES@": stepped_sources(range_code, coarse, 63, fine_to, KICK_AT),
                                    "@DCO@": dco_instance(netlists, bias_net="bias_fast"),
                                    "@LOAD@": load or LOAD,
                                    "@STOP@": f"{KICK_STOP:.3g}"})
        jobs.append((text, run, "dco_kick"))
    try:
        spice.run_all(jobs)
    except spice.SpiceError as error:
        raise RunError(str(error)) from None
    edges = []
    for _, run, _ in jobs:
        try:
            t, diff = measure.read_wrdata(run / "dco_kick.txt", ["diff"])
        except ValueError as error:
            raise RunError(str(error)) from None
        frequency(t, diff)
        found = measure.crossings(t, diff, 0.0, "rise")
        edges.append(found[found > SETTLE])
    return kick_ps(edges[0], edges[1], KICK_AT)


def netlist_leaves(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for leaf in LEAVES:
        path = folder / f"{leaf}.spice"
        subprocess.run([sys.executable, str(ROOT / "xschem" / "netlist.py"), str(ROOT / "xschem" / f"{leaf}.sch"),
                        str(path)], check=True)
        paths.append(path)
    return paths + [DCO_NETLIST]


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    target = float(sys.argv[2]) if len(sys.argv) > 2 else 4.8e9
    work = ROOT / "build" / "dco" / f"codes_{corner}"
    netlists = netlist_leaves(work / "netlist")
    header_path = work / "header.sp"
    header_path.write_text(corners.header(corner))
    found = find_codes(work, header_path, netlists, target)
    if "--kick" in sys.argv:
        found["kick_ps"] = carry_kick(work, header_path, netlists, found["range"], found["coarse"])
    print(json.dumps(found, indent=1))
