#!/usr/bin/env python3
"""Closed loop at one corner: a settling run with behavioural DCO and divider, then ten cycles on transistors."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import kitcells  # noqa: E402
import linear  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

RATIO = 16
# The slow corner also closes the loop at N = 8, in range 0, where Kvp is lowest.
EXTRA_RATIOS = {"ss": (8,)}
EDGE = 20e-12
EARLY = 200e-12
STEP = 30e-12
PULL_IN_CYCLES = 30
# The settling loop at tt held 59.40 codes from its 20th cycle on against a predicted 59.37, so 60 cycles of
# the tracking step (0.06 code) cover the prediction's error with room to spare.
SETTLE_MARGIN = 60
AFTER_CYCLES = 40
FINAL_CYCLES = 20
CHECK_CYCLES = 10
# The check steps at its fourth edge, so that the model can fit the start frequency to the three before it.
CHECK_STEP_EDGE = 3
GUARD = 60e-12
FAST_START = 0.4e-9
FAST_PERIOD = 0.4e-9
FAST_EDGES = 14
MAX_STEP = 2e-12
TRACK_SHIFT = loop_model.TRACK_SHIFT
FRACTION_BITS = 12
BENCH_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
LEVELS = [ROOT / "spice" / name for name in ("dco.sp", "divider.sp", "txpll.sp")]
BEHAVIOURAL = [HERE / "loop_oscillator.sp", HERE / "loop_divider.sp"]
DROPPED = ("xconvert", "xbuffer_p", "xbuffer_n")
# The DCO's operating point is solved with these lines of the txpll level and its wire loads alone, since
# ngspice finds none with the divider, detector, pump and their gates.
IN_OPERATING_POINT = ("xdco", "xconvert", "xbuffer_p", "xbuffer_n", "rzero", "cripple")


class LoopError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: this bench runs under signoff")
    return value


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


# Netlist text

def joined(text):
    return re.sub(r"\n\+", " ", text)


def subckt_ports(text, name):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined(text))
    if not found:
        raise LoopError(f"no subcircuit {name}")
    return [word for word in found[1].split() if "=" not in word]


def wrap(words, indent="+"):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) > 110:
            lines.append(line)
            line = indent
        line += (" " if line else "") + word
    return "\n".join(lines + [line])


def instance_nets(line, ports):
    """Port name to net of one subcircuit instance line."""
    words = [word for word in line.split() if "=" not in word]
    nets = words[1:-1]
    if len(nets) != len(ports):
        raise LoopError(f"{words[0]}: {len(nets)} nets for {len(ports)} ports of {words[-1]}")
    return dict(zip(ports, nets))


def code_run(table, ratio):
    """The table's code run at ratio, which sets the loaded codes and the behavioural oscillator's anchor."""
    try:
        return table["code_runs"][str(ratio)]
    except KeyError:
        raise LoopError(f"the table holds no code run at N = {ratio}") from None


def band_function(table, codes):
    """loop_band_shift(range, units): frequency at the anchor fine position less the anchor's, from the band table."""
    position = codes["fine"] + codes["frac"]

    def at(low, high):
        return 1 / (1 / low + (1 / high - 1 / low) * position / 127)

    anchor = at(*table["bands"][codes["range"]][codes["coarse"]])
    terms = []
    for code, rows in enumerate(table["bands"]):
        points = ", ".join(f"{unit}, {at(*row) - anchor:.6e}" for unit, row in enumerate(rows))
        terms.append(f"(1 - min(abs(r - {code}), 1)) * pwl(c, {points})")
    return ".func loop_band_shift(r, c) = {" + "\n+ + ".join(terms) + "}\n"


def varactor_function(table, codes):
    """loop_varactor(x): the varactor's curve of the loop's range in units of Kvp, as the model holds it."""
    try:
        varactor = loop_model.Dco(table).varactors[codes["range"]]
    except (KeyError, TypeError, IndexError, ValueError, loop_model.ModelError) as error:
        raise LoopError(f"the table gives no varactor curve: {error!r}") from None
    points = ", ".join(f"{x:.6g}, {y:.6e}" for x, y in zip(varactor.x, varactor.y))
    return ".func loop_varactor(x) = {pwl(x, " + points + ")}\n"


def oscillator_parameters(table, codes):
    values = {"fanchor": codes["f_hz"], "fineanchor": codes["fine"], "fracanchor": codes["frac"],
              "finestep": codes["fine_step_hz"], "ditherstep": codes["dither_step_hz"],
              "kvp": codes["kvp_hz_per_v"], "vrestout": table["vrest_v"], "cvaractor": codes["c_varactor_f"]}
    return " ".join(f"{key}={value:.6g}" for key, value in values.items())


def settling_level(table, codes):
    """The txpll level with its DCO and divider replaced by the behavioural blocks, as txpll_settling."""
    text = joined((ROOT / "spice" / "txpll.sp").read_text())
    dco_ports = subckt_ports((ROOT / "spice" / "dco.sp").read_text(), "dco")
    divider_ports = subckt_ports((ROOT / "spice" / "divider.sp").read_text(), "divider")
    oscillator_ports = subckt_ports((HERE / "loop_oscillator.sp").read_text(), "loop_oscillator")
    counter_ports = subckt_ports((HERE / "loop_divider.sp").read_text(), "loop_divider")
    body = re.search(r"(?ims)^\.subckt\s+txpll\s.*?^\.ends", text)
    if not body:
        raise LoopError("spice/txpll.sp holds no subcircuit txpll")
    lines, replaced = [], set()
    for line in body[0].split("\n"):
        name = line.split()[0].lower() if line.split() else ""
        if name == ".subckt":
            lines.append(re.sub(r"(?i)^\.subckt\s+txpll\b", ".subckt txpll_settling", line))
        elif name == "xdco":
            nets = instance_nets(line, dco_ports)
            nets["phase"] = "dco_phase"
            ports = [nets[port] for port in oscillator_ports]
            lines.append(wrap(["xoscillator", *ports, "loop_oscillator", oscillator_parameters(table, codes)]))
            replaced.add(name)
        elif name == "xdivider":
            nets = instance_nets(line, divider_ports)
            nets.update({"phase": "dco_phase", "rst": nets.get("rst", "vss")})
            ports = [nets[port] for port in counter_ports]
            delay = f"delay={codes['divider_delay_s']:.6g} fref={table['f_ref_hz']:.6g}"
            lines.append(wrap(["xcounter", *ports, "loop_divider", delay]))
            replaced.add(name)
        elif name in DROPPED:
            replaced.add(name)
        else:
            lines.append(line)
    missing = {"xdco", "xdivider", *DROPPED} - replaced
    if missing:
        raise LoopError(f"spice/txpll.sp has no instance {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def operating_point_deck(paths, ports, codes, fine, parameters):
    """The txpll level without its divider, detector, flop and pump, at top level with the codes held, solving
    its DC operating point."""
    import characterise
    text = joined((ROOT / "spice" / "txpll.sp").read_text())
    body = re.search(r"(?ims)^\.subckt\s+txpll\s.*?\n(.*?)^\.ends", text)
    if not body:
        raise LoopError("spice/txpll.sp holds no subcircuit txpll")
    kept = [line for line in body[1].split("\n") if line.split() and (
        line.split()[0].lower() in IN_OPERATING_POINT or line.split()[0].lower().startswith("cw_"))]
    levels = {"range0": codes["range"] & 1, "range1": codes["range"] >> 1 & 1, "dither": 0, "bias_fast": 1}
    levels.update({f"coarse{k}": int(k < codes["coarse"]) for k in range(31)})
    levels.update({f"fine{k}": fine >> k & 1 for k in range(7)})
    sources = [f"vhold_{port} {port} 0 {{{level}*vdd}}" for port, level in levels.items()]
    includes = "\n".join(f".include {path}" for path in paths)
    rloop, cripple = parameters
    return (f"DCO of the loop deck at its operating point\n{includes}\n"
            f".param rloop={rloop:.6g} cripple={cripple:.6g}\n"
            "vdd vdd 0 {vdd}\nvss vss 0 0\n" + "\n".join(sources) + "\n" + "\n".join(kept) +
            "\n.options rshunt=1e9\n.control\n" + characterise.operating_point_analysis("dco_op") +
            "\n.endc\n.end\n")


def loop_node(node, ports):
    """Name in the loop deck of a node of the operating point deck, or None for one that the logic drives."""
    if node in ports:
        return None if node in logic_outputs(ports) or node in ("vss", "vctrl") else node
    return f"xpll.{node}"


def kit_text(netlist_text, levels):
    """Kit cells of the bench and of the levels above the leaves that the leaves' own netlist lacks."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    used = set(BENCH_CELLS) | {name for level in levels for name in re.findall(r"\b\w+_ASAP7_75t_R\b", level.read_text())}
    wanted = sorted(name for name in used if name.lower() not in defined)
    if not wanted:
        return ""
    keep = []
    for block in re.findall(r"(?ims)^\.subckt\s+\S+.*?^\.ends", kitcells.cells(wanted)):
        if re.match(r"(?i)\.subckt\s+(\S+)", block)[1].lower() not in defined:
            keep.append(block)
    return "\n\n".join(keep) + "\n"


def devices(texts, top):
    """BSIM-CMG devices under one subcircuit, counted through the hierarchy."""
    bodies = {}
    for text in texts:
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", joined(text)):
            bodies.setdefault(match[1].lower(), match[2])

    def count(name, depth=0):
        if depth > 20 or name not in bodies:
            raise LoopError(f"subcircuit {name} is missing or nests too deep")
        total = 0
        for line in bodies[name].split("\n"):
            words = re.split(r"\s+(?:params:|\S+=)", line.strip())[0].split()
            if not words:
                continue
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                total += count(words[-1].lower(), depth + 1)
        return total

    return count(top.lower())


# Stimulus

def reference_pwl(edges, period):
    """Inverted reference of 50 % duty with real edges, for the kit inverter that buffers it."""
    points = ["0 {vdd}"]
    for edge, after in zip(edges, list(edges[1:]) + [edges[-1] + period]):
        high = min(period, after - edge) / 2
        points += [f"{edge - EDGE / 2:.6e} {{vdd}}", f"{edge + EDGE / 2:.6e} 0",
                   f"{edge + high - EDGE / 2:.6e} 0", f"{edge + high + EDGE / 2:.6e} {{vdd}}"]
    return "PWL(" + " ".join(points) + ")"


def preamble():
    """Reference edges up to the detector's release, for reset, register writes and the divider's release.

    The logic only counts these edges while the divider and detector are held, so they come every
    FAST_PERIOD to spare transistor time. The ring starts up meanwhile. The train ends on the edge that
    releases the detector, so that the open-loop run sees no comparison before the feedback edges it
    measures.
    """
    return [FAST_START + k * FAST_PERIOD for k in range(FAST_EDGES)]


def pll_instance(level, ports):
    """The PLL on the logic's nets, bias_fast included, which the logic's bias timer holds high in these runs."""
    tied = {"vss": "0"}
    return wrap(["xpll", *[tied.get(port, port) for port in ports], level])


# Decks

LOGIC_OUTPUTS = (["range1", "range0"] + [f"coarse{k}" for k in range(30, -1, -1)] +
                 [f"fine{k}" for k in range(6, -1, -1)] + ["dither"] + [f"icp{k}" for k in range(4, -1, -1)] +
                 ["pump_en", "div_rst", "pfd_rst", "bias_fast"] + [f"n{k}" for k in range(4, -1, -1)])
SAVED = (["v(ref)", "v(fb)", "v(vctrl)", "v(early)", "v(pump_en)", "v(div_rst)", "v(pfd_rst)", "i(vdd)"] +
         [f"v(fine{k})" for k in range(7)] + ["v(dither)", "v(range0)", "v(range1)"] +
         [f"v(coarse{k})" for k in range(31)])


PROBE_OUTPUTS = ["probe_up", "probe_dn"]


def logic_outputs(ports):
    """The logic's outputs in the order of its output vector, the two probes last where the PLL has them."""
    present = [name for name in PROBE_OUTPUTS if name in ports]
    if present and present != PROBE_OUTPUTS:
        raise LoopError(f"txpll has {present[0]} without the other probe port")
    return LOGIC_OUTPUTS + present


def deck(paths, level, ports, load_ff, edges, stop, vctrl, ratio, state="", extra_saves=()):
    """The loop deck; state holds .ic lines of the DCO's operating point for the transistor level."""
    includes = "\n".join(f".include {path}" for path in paths)
    outputs = logic_outputs(ports)
    digital = " ".join(f"d_{name}" for name in outputs)
    if level == "txpll" and not state:
        raise LoopError("the transistor loop needs the DCO's operating point")
    ics = ".ic " + f"v(vctrl)={vctrl:.4f}" + ("\n" + state if state else "")
    return f"""Closed loop, N = {ratio}, {level}
{includes}

* supplies: the IP alone on vdd
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* reference through a source resistance and a kit inverter
vref ref_source 0 {reference_pwl(edges, edges[-1] - edges[-2])}
rref ref_source ref_in 200
xref_buffer 0 vbench ref_in ref INVx4_ASAP7_75t_R

* PLL and serializer clock load
{pll_instance(level, ports)}
cload_p clk_p 0 {load_ff:.2f}f
cload_n clk_n 0 {load_ff:.2f}f

* control logic
vrst rst_n 0 PWL(0 0 {FAST_START / 2:.4e} 0 {FAST_START / 2 + EDGE:.4e} {{vdd}})
vstart start 0 0
aadc [ref fb early rst_n start] [d_ref d_fb d_early d_rst_n d_start] to_logic
alogic [d_ref d_fb d_early d_rst_n d_start]
+ [{digital}] logic
adac [{digital}]
+ [{" ".join(outputs)}] to_analog
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=15p t_fall=15p
.model logic d_cosim simulation="ivlng" sim_args=["txpll_ctrl.vvp"] delay=10p

* start with vctrl given and the DCO at its operating point, the ring kicked off balance
* ngspice finds no operating point of the whole deck, so the DCO's comes from a deck of its own and the
* divider, detector and logic start from zero under uic, as they are reset.
{ics}
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
save {" ".join(SAVED + list(extra_saves))}
tran 1p {stop:.6e} 0 {MAX_STEP:.3g} uic
wrdata loop.txt {" ".join(SAVED + list(extra_saves))}
.endc
.end
"""


# Runs

def logic_pump_code(table, ratio):
    """Pump code that the band search picks at ratio on this corner's table."""
    try:
        return linear.logic_codes(table, ratio)["icp"]
    except linear.LoopError as error:
        raise LoopError(str(error)) from None


class Bench:
    """Paths, ports and codes of one corner, and the folder its runs go to."""

    def __init__(self, folder, common, table, load_ff, ratio=RATIO):
        self.folder = Path(folder)
        self.table = table
        self.ratio = ratio
        self.load_ff = load_ff
        self.vdd = float(table["vdd"])
        self.period = 1 / table["f_ref_hz"]
        self.ports = subckt_ports((ROOT / "spice" / "txpll.sp").read_text(), "txpll")
        for port in ("div_rst", "pfd_rst"):
            if port not in self.ports:
                raise LoopError(f"txpll has no port {port}")
        settling = self.folder / "settling_level.sp"
        self.codes = code_run(table, ratio)
        settling.write_text(band_function(table, self.codes) + varactor_function(table, self.codes) + "\n"
                            + settling_level(table, self.codes))
        self.paths = {"txpll": common + LEVELS, "txpll_settling": common + BEHAVIOURAL + [settling]}
        self.devices = devices([path.read_text() for path in (*common[1:], *LEVELS)], "txpll")
        self.pump_code = logic_pump_code(table, ratio)
        self.locked = locked_accumulator(table, self.codes, self.pump_code)
        self.open_drift = None

    def logic(self, folder, start, pump_code):
        """The control logic compiled with the registers of the tracking entry, start as (fine, fraction)."""
        fine, fraction = start
        command = [sys.executable, str(HERE / "build_cosim.py"), str(folder), "--top", "ctrl",
                   "--div", str(self.ratio), "--icp", str(pump_code), "--band-range", str(self.codes["range"]),
                   "--band-coarse", str(self.codes["coarse"]), "--fine", str(fine),
                   "--fine-fraction", str(fraction),
                   "--track-shift", str(TRACK_SHIFT), "--hold-band", "1"]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode:
            raise LoopError(f"build_cosim.py failed: {done.stderr.strip() or done.stdout.strip()}")

    def simulate(self, name, level, edges, stop, start, vctrl, pump_code=None, extra_saves=()):
        folder = self.folder / name
        self.logic(folder, start, self.pump_code if pump_code is None else pump_code)
        (folder / "loop.txt").unlink(missing_ok=True)
        before = child_seconds()
        state = self.dco_state(folder, start[0]) if level == "txpll" else ""
        spice.run(deck(self.paths[level], level, self.ports, self.load_ff, edges, stop, vctrl, self.ratio,
                       state=state, extra_saves=extra_saves), folder, "loop")
        return folder / "loop.txt", child_seconds() - before

    def dco_state(self, folder, fine):
        """.ic lines of the DCO at its operating point with the loaded band and fine code."""
        import characterise
        text = operating_point_deck(self.paths["txpll"], self.ports, self.codes, fine,
                                    characterise.level_parameters((ROOT / "spice" / "txpll.sp").read_text()))
        state = characterise.operating_point(text, folder, "dco_op")
        return characterise.initial_conditions(state, ("ring_p", "ring_n"), lambda node: loop_node(node, self.ports))

    def place(self, level, start, offset):
        """Reference edges that close the loop with the feedback offset (s) behind the reference.

        A run with pump code 0 finds the feedback edges after the divider's release. The loop closes on the
        first feedback edge that follows the detector's release by more than the offset and a guard. If the
        detector would see a feedback edge first, the reference edge that releases it is moved after that edge,
        which needs a second feedback edge in the open-loop run.
        """
        nominal = preamble()
        stop = nominal[-1] + self.period + 0.3e-9
        ring = ["v(clk_p)", "v(xpll.vrest)"] if level == "txpll" else []
        data, seconds = self.simulate(f"{level}_open", level, nominal, stop, start, self.table["vrest_v"],
                                      pump_code=0, extra_saves=ring)
        t, ref, fb, divider_reset, detector_reset = measure.read_wrdata(
            data, ["v(ref)", "v(fb)", "v(div_rst)", "v(pfd_rst)"])
        if ring:
            self.open_drift = open_drift(data, self.vdd, stop, self.codes["kvp_hz_per_v"])
        buffered = measure.crossings(t, ref, self.vdd / 2, "rise")
        delay = float(np.median(buffered[-FAST_EDGES // 2:] - nominal[-FAST_EDGES // 2:]))
        released = measure.crossings(t, divider_reset, self.vdd / 2, "fall")
        enabled = measure.crossings(t, detector_reset, self.vdd / 2, "fall")
        feedback = measure.crossings(t, fb, self.vdd / 2, "rise")
        edges, closing = placement(nominal, released, enabled, feedback, offset + delay, self.period)
        return edges, closing, seconds


CODE_BITS = ["v(range0)", "v(range1)", "v(dither)"] + [f"v(coarse{k})" for k in range(31)] + [
    f"v(fine{k})" for k in range(7)]
# Under uic the devices' own charges start from zero and pull vctrl and vrest down by tenths of a volt,
# which they recover with R times the vctrl capacitance (about 1 ns), so the drift window starts 4 ns
# after the last code change and vctrl's share of the frequency is taken out.
DRIFT_GUARD = 4e-9
DRIFT_TICKS = 8


def open_drift(data, vdd, stop, kvp):
    """Drift of the transistor ring (ppm a ns) over an open-loop run, from DRIFT_GUARD after its last code change."""
    columns = measure.read_wrdata(data, ["v(clk_p)", "v(vctrl)", "v(xpll.vrest)"] + CODE_BITS)
    t, clock, vctrl, vrest, bits = columns[0], columns[1], columns[2], columns[3], columns[4:]
    changes = [measure.crossings(t, wave, vdd / 2, edge) for wave in bits for edge in ("rise", "fall")]
    last = max([float(found[-1]) for found in changes if found.size] + [float(t[0])])
    return ring_drift(measure.crossings(t, clock, vdd / 2, "rise"), last + DRIFT_GUARD, stop,
                      lambda times: kvp * np.interp(times, t, vctrl - vrest))


def ring_drift(ticks, start, stop, control=None):
    """Slope of the ring's frequency over the window, relative to its mean, in ppm a ns.

    The frequency is taken over pairs of periods, since the divider's first cell loads the converter on
    every other edge and makes alternate periods differ by about 0.15 %. control(times), where given, is the
    frequency that vctrl adds at those times, and it is taken out.
    """
    ticks = np.asarray(ticks, dtype=float)
    ticks = ticks[(ticks >= start) & (ticks <= stop)]
    if ticks.size < DRIFT_TICKS:
        raise LoopError(f"{ticks.size} ring edges from {start:.4g} to {stop:.4g} s, too few for the drift")
    pairs = ticks[2:] - ticks[:-2]
    middles = ticks[1:-1]
    frequency = 2 / pairs
    if control is not None:
        frequency = frequency - control(middles)
    slope = np.polyfit(middles, frequency, 1)[0]
    return float(slope / np.mean(frequency) * 1e6 * 1e-9)


def placement(nominal, released, enabled, feedback, offset, period):
    """(edges up to the closing one, index of the closing edge) from an open-loop run, as place() describes.

    offset includes the delay of the reference buffer, since the edges are those of the source.
    """
    if released.size != 1 or enabled.size != 1:
        raise LoopError(f"open-loop run: divider released {released.size} and detector {enabled.size} times, "
                        "once each expected")
    start = enabled[0]
    earlier = [index for index, edge in enumerate(nominal) if edge < start]
    if not earlier or released[0] > start:
        raise LoopError("open-loop run: the detector is released before the divider or before any reference edge")
    enabling = earlier[-1]
    if enabling != len(nominal) - 1:
        raise LoopError(f"open-loop run: the detector is released on edge {enabling}, not on the last of the "
                        f"{len(nominal)} edges of the preamble, so the logic's sequence has changed")
    lag = start - nominal[enabling]
    if not 0 < lag < period / 2:
        raise LoopError(f"open-loop run: detector released {lag * 1e12:.1f} ps after its reference edge")
    edges = list(nominal)
    seen = feedback[feedback > start]
    if seen.size and seen[0] - offset < start + GUARD:
        edges[enabling] = seen[0] + GUARD - lag
        seen = seen[1:]
    if seen.size == 0:
        raise LoopError("open-loop run: no feedback edge to close on after the detector's release")
    closing = seen[0] - offset
    if closing - edges[enabling] < period / 4:
        raise LoopError(f"closing edge {closing:.4e} s too near the detector's release")
    return edges + [closing], len(edges)


def serializer_load(bench_folder, includes):
    """Serializer clock load in fF, charge over swing of 16 kit clock pins and the wire, at this corner."""
    title, body = (HERE / "clk_buf_load.sp").read_text().split("\n", 1)
    # The load needs only the first run, up to the end of its charge window.
    body = re.sub(r"(?m)^\.tran 1p \S+$", ".tran 1p 0.47n", body.split("* buffer edges")[0]) + ".endc\n.end\n"
    text = title + "\n" + "\n".join(f".include {path}" for path in includes) + "\n" + body
    found = re.findall(r"(?m)^clk_load_ff\s*=\s*(\S+)", spice.run(text, Path(bench_folder) / "clk_load", "clk_load"))
    if len(found) != 1:
        raise LoopError("clk_buf_load: no clk_load_ff")
    return float(found[0])


def closed_edges(edges, closing, cycles, period, step_cycle):
    """Reference edges from the closing one on, with a phase step from step_cycle on."""
    start = edges[closing]
    return list(edges[:closing]) + [start + k * period + (STEP if k >= step_cycle else 0.0) for k in range(cycles + 1)]


def sample(t, wave, times, vdd):
    return np.interp(times, t, wave) > vdd / 2


def integral_state(t, bits, times, vdd):
    """Mean of fine code plus dither at the given times: the accumulator, since the dither carries its fraction."""
    code = sum(sample(t, bits[k], times, vdd) * (1 << k) for k in range(7)) + sample(t, bits[7], times, vdd)
    return float(np.mean(code))


def settling_cycles(locked, start):
    """Cycles before the phase step: the proportional pull-in, the integral path's walk and the final cycles.

    The accumulator starts at the predicted locked code, and SETTLE_MARGIN covers the error of that
    prediction. A start off it adds its own walk.
    """
    walk = abs(locked - accumulator(start)) * (1 << TRACK_SHIFT)
    return PULL_IN_CYCLES + SETTLE_MARGIN + FINAL_CYCLES + int(np.ceil(1.25 * walk))


def behavioural_accumulator(codes, frequency):
    """Accumulator (codes) at which the behavioural oscillator runs at frequency, vctrl at vrest.

    Whole codes move it by the fine step and the fraction, as the dither's density, by the dither step.
    Where the fine step is the larger, some frequencies fall between two codes, and the nearest is taken.
    """
    found = []
    for fine in range(0, 128):
        base = codes["f_hz"] + codes["fine_step_hz"] * (fine - codes["fine"]) - codes["dither_step_hz"] * codes["frac"]
        density = min(max((frequency - base) / codes["dither_step_hz"], 0.0), 1 - 2 ** -FRACTION_BITS)
        found.append((abs(frequency - base - density * codes["dither_step_hz"]), fine + density))
    miss, value = min(found)
    if miss > codes["fine_step_hz"]:
        raise LoopError(f"no accumulator gives {frequency:.6g} Hz in the behavioural oscillator")
    return value


def locked_accumulator(table, codes, pump_code):
    """Accumulator at which the settling loop holds the phase at the flop's decision point.

    There the pump's net charge each cycle, its gain times the flop's offset less its own, holds vctrl off
    vrest, and the integral path takes back what that adds through Kvp.
    """
    charge = table["icp_charge_a"][pump_code] * (table["flop_offset_s"] - table["pfd_offset_s"])
    shift = codes["kvp_hz_per_v"] * charge * table["f_ref_hz"] * table["r_ohm"]
    return behavioural_accumulator(codes, codes["ratio"] * table["f_ref_hz"] - shift)


def settle(bench, start, level="txpll_settling"):
    """Close from the reference EARLY ahead, settle, take the phase step and settle again."""
    period, vdd = bench.period, bench.vdd
    edges, closing, open_seconds = bench.place(level, start, EARLY)
    before = settling_cycles(bench.locked, start)
    total = before + AFTER_CYCLES
    edges = closed_edges(edges, closing, total, period, before)
    stop = edges[-1] + 0.6 * period
    extra = ["v(xpll.vrest)"] + (["v(xpll.dco_phase)"] if level == "txpll_settling" else ["v(clk_p)"])
    data, seconds = bench.simulate(level, level, edges, stop, start, bench.table["vrest_v"], extra_saves=extra)

    names = ["v(ref)", "v(fb)", "v(vctrl)", "v(early)", "v(xpll.vrest)", "i(vdd)", extra[1]]
    t, ref, fb, vctrl, early, vrest, supply, oscillator = measure.read_wrdata(data, names)
    bits = measure.read_wrdata(data, [f"v(fine{k})" for k in range(7)] + ["v(dither)"])[1:]
    held_band(data, bench.codes, vdd, edges[closing])
    references = measure.crossings(t, ref, vdd / 2, "rise")
    closed = references[references >= edges[closing] - period / 4]
    if closed.size != total + 1:
        raise LoopError(f"{level}: {closed.size} reference edges after closing, {total + 1} expected")
    before_step = closed[before - FINAL_CYCLES:before + 1]
    final = closed[total - FINAL_CYCLES:]
    offsets = measure.phase_errors(closed, measure.crossings(t, fb, vdd / 2, "rise"))
    np.savetxt(bench.folder / f"{level}_offsets_ps.txt", np.asarray(offsets) * 1e12, fmt="%.3f")

    found = {"start_phase_ps": offsets[0] * 1e12}
    found["start_offset_ps"] = found["start_phase_ps"] - EARLY * 1e12
    found["lock_error_ps"] = measure.lock_error_ps(t, ref, fb, vdd, FINAL_CYCLES)[0]
    found["sign_flips"] = measure.sign_changes(sample(t, early, final[:-1] + period / 2, vdd))
    found["sign_flips_before_step"] = measure.sign_changes(sample(t, early, before_step[:-1] + period / 2, vdd))
    found["vctrl_excursion_mv"] = measure.excursion(t, vctrl - vrest, closed[0], t[-1]) * 1e3
    if level == "txpll_settling":
        ticks = measure.phase_ticks(t, oscillator)
    else:
        ticks = measure.crossings(t, oscillator, vdd / 2, "rise")
    found["spur_dbc"] = measure.spur_from_ticks(ticks, 1 / period, FINAL_CYCLES)[0]
    found["count_error"] = measure.count_between(ticks, final[0], final[-1], FINAL_CYCLES * bench.ratio)
    if level == "txpll":
        found["power_mw"] = measure.power_mw(t, supply, vdd, final[0], final[-1])
    found["cpu_minutes"] = (open_seconds + seconds) / 60
    found["step_cycle"] = before
    state = {"accumulator": integral_state(t, bits, final[:-1] + period / 2, vdd),
             "vctrl_v": float(np.mean(np.interp(final[:-1] - period / 20, t, vctrl))),
             "offset_s": float(np.mean(offsets[-FINAL_CYCLES:]))}
    return found, state, offsets


def held_band(data, codes, vdd, after):
    """Fail unless range and coarse stayed at the loaded band from closing on."""
    columns = measure.read_wrdata(data, ["v(range0)", "v(range1)"] + [f"v(coarse{k})" for k in range(31)])
    t = columns[0]
    late = t >= after
    levels = [wave[late] > vdd / 2 for wave in columns[1:]]
    expected = [bool(codes["range"] & 1), bool(codes["range"] >> 1)] + [k < codes["coarse"] for k in range(31)]
    for name, level, want in zip(["range0", "range1"] + [f"coarse{k}" for k in range(31)], levels, expected):
        if not np.all(level == want):
            raise LoopError(f"{name} left the loaded band during the run")


def check(bench, state):
    """Ten reference cycles on transistors, started in lock, with the phase step at CHECK_STEP_EDGE."""
    period, vdd = bench.period, bench.vdd
    start = fixed_code(state["accumulator"])
    edges, closing, open_seconds = bench.place("txpll", start, state["offset_s"])
    edges = closed_edges(edges, closing, CHECK_CYCLES - 1, period, CHECK_STEP_EDGE)
    stop = edges[-1] + 0.6 * period
    data, seconds = bench.simulate("txpll", "txpll", edges, stop, start, state["vctrl_v"],
                                   extra_saves=["v(clk_p)", "v(xpll.vrest)"])

    t, ref, fb, clk, vctrl, vrest, supply = measure.read_wrdata(
        data, ["v(ref)", "v(fb)", "v(clk_p)", "v(vctrl)", "v(xpll.vrest)", "i(vdd)"])
    references = measure.crossings(t, ref, vdd / 2, "rise")
    closed = references[references >= edges[closing] - period / 4]
    if closed.size != CHECK_CYCLES:
        raise LoopError(f"transistor run: {closed.size} reference edges after closing, {CHECK_CYCLES} expected")
    errors = measure.phase_errors(closed, measure.crossings(t, fb, vdd / 2, "rise"))
    ticks = measure.crossings(t, clk, vdd / 2, "rise")
    bits = measure.read_wrdata(data, [f"v(fine{k})" for k in range(7)] + ["v(dither)"])[1:]
    drift = closed_drift(t, ticks, closed, bits, vctrl - vrest, bench.codes, vdd)
    # vctrl as the check has it at its first edge, since the uic start knocks it off the loaded value
    vctrl_start = float(np.interp(closed[0] - period / 20, t, vctrl))
    found = {"count_error": measure.count_between(ticks, *count_window(closed, bench.ratio),
                                                  (CHECK_CYCLES - 2) * bench.ratio),
             "power_mw": measure.power_mw(t, supply, vdd, closed[1], closed[-1]),
             "step_correction_pct": measure.step_recovery(errors, CHECK_STEP_EDGE) * 100,
             "check_drift_ppm_per_ns": drift,
             "check_open_drift_ppm_per_ns": bench.open_drift,
             "check_start_error_ps": (errors[0] - state["offset_s"]) * 1e12,
             "check_start_vctrl_error_mv": (vctrl_start - state["vctrl_v"]) * 1e3,
             "check_vctrl_excursion_mv": measure.excursion(t, vctrl - vrest, closed[0], t[-1]) * 1e3,
             "check_cpu_minutes": (open_seconds + seconds) / 60}
    response = {"step_s": STEP, "step_cycle": CHECK_STEP_EDGE, "cycles": list(range(CHECK_CYCLES)),
                "phase_error_s": [float(value) for value in errors],
                "reference_edges_s": [float(value) for value in closed],
                "start": {"range": bench.codes["range"], "coarse": bench.codes["coarse"], "fine": start[0],
                          "accumulator": accumulator(start), "vctrl_v": vctrl_start, "offset_s": float(errors[0]),
                          "ratio": bench.ratio, "pump_code": bench.pump_code, "track_shift": TRACK_SHIFT}}
    return found, response


def count_window(references, ratio):
    """Second and last reference edge of the check, each moved on by half a ring period, as the ends of its count.

    In lock the buffered clock's edge falls within a few ps of the reference edge (4 ps after it at tt),
    so the 30 ps step would carry one end of an unmoved window across a ring edge and count one too many.
    """
    references = np.asarray(references, dtype=float)
    if references.size < 3 or np.any(np.diff(references) <= 0) or not ratio > 0:
        raise LoopError("the count needs at least three rising reference edges and a ratio")
    half = float(np.median(np.diff(references))) / ratio / 2
    return references[1] + half, references[-1] + half


def closed_drift(t, ticks, edges, bits, offset, codes, vdd):
    """Drift of the transistor ring over a closed-loop run (ppm a ns), from what the code run does not explain.

    Each reference cycle's frequency, from the ring's edges inside it, less the code run's frequency for the
    cycle's fine code and dither bit and its mean vctrl less vrest (offset), is fitted with a line in time.
    """
    ticks = np.asarray(ticks, dtype=float)
    middles, residues = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = ticks[(ticks >= start) & (ticks < stop)]
        if inside.size < 3:
            raise LoopError(f"{inside.size} ring edges in the reference cycle from {start:.4g} s")
        middle = 0.5 * (start + stop)
        code = sum(int(np.interp(middle, t, bits[k]) > vdd / 2) << k for k in range(7))
        dither = int(np.interp(middle, t, bits[7]) > vdd / 2)
        window = (t >= inside[0]) & (t <= inside[-1])
        control = float(np.mean(offset[window])) if np.any(window) else float(np.interp(middle, t, offset))
        predicted = (codes["f_hz"] + codes["fine_step_hz"] * (code - codes["fine"])
                     + codes["dither_step_hz"] * (dither - codes["frac"]) + codes["kvp_hz_per_v"] * control)
        residues.append((inside.size - 1) / (inside[-1] - inside[0]) - predicted)
        middles.append(0.5 * (inside[0] + inside[-1]))
    if len(residues) < 3:
        raise LoopError("too few reference cycles for the drift")
    return float(np.polyfit(middles, residues, 1)[0] / codes["f_hz"] * 1e6 * 1e-9)


def fixed_code(codes):
    """(FINE, FINE_FRAC) nearest to an accumulator value in codes, clamped to 0.0 to 127.0 as the logic is."""
    if not np.isfinite(codes):
        raise LoopError(f"accumulator {codes} is not a number")
    total = min(max(int(round(codes * (1 << FRACTION_BITS))), 0), 127 << FRACTION_BITS)
    return total >> FRACTION_BITS, total & ((1 << FRACTION_BITS) - 1)


def accumulator(start):
    fine, fraction = start
    return fine + fraction / (1 << FRACTION_BITS)


def start_code(bench):
    """The predicted locked accumulator as FINE and FINE_FRAC."""
    return fixed_code(bench.locked)


def prepare(folder, table, ratio=RATIO, load=None):
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench_cells = folder / "bench_cells.sp"
    bench_cells.write_text(kit_text(netlist.read_text(), LEVELS))
    common = [header, netlist, bench_cells]
    return Bench(folder, common, table, serializer_load(folder, common) if load is None else load, ratio)


def run(folder, table, extra_ratios=()):
    """Settling run and transistor check at one corner; the figures and the transistor response.

    Each of extra_ratios gets its own pair of runs, whose lock error, count error and sign changes are
    returned with the prefix n{N}_.
    """
    bench = prepare(folder, table)
    settled, state, _ = settle(bench, start_code(bench))
    checked, response = check(bench, state)
    found = {key: settled[key] for key in ("lock_error_ps", "sign_flips", "sign_flips_before_step",
                                           "start_offset_ps", "start_phase_ps", "vctrl_excursion_mv", "spur_dbc")}
    found.update({"settling_count_error": settled["count_error"], "settling_cpu_minutes": settled["cpu_minutes"]})
    found.update(checked)
    found["pump_code"] = bench.pump_code
    found["start_accumulator"] = bench.locked
    found["loop_devices"] = bench.devices
    for ratio in extra_ratios:
        other = prepare(Path(folder) / f"n{ratio}", table, ratio, bench.load_ff)
        settled, state, _ = settle(other, start_code(other))
        checked, _ = check(other, state)
        prefix = f"n{ratio}_"
        found.update({prefix + "lock_error_ps": settled["lock_error_ps"], prefix + "sign_flips": settled["sign_flips"],
                      prefix + "start_offset_ps": settled["start_offset_ps"],
                      prefix + "count_error": checked["count_error"],
                      prefix + "check_drift_ppm_per_ns": checked["check_drift_ppm_per_ns"],
                      prefix + "check_open_drift_ppm_per_ns": checked["check_open_drift_ppm_per_ns"],
                      prefix + "pump_code": other.pump_code,
                      prefix + "settling_cpu_minutes": settled["cpu_minutes"],
                      prefix + "check_cpu_minutes": checked["check_cpu_minutes"]})
    for name in found:
        if name in RUNS:
            print(f"# {name} from the {RUNS[name]} run")
    found["response"] = response
    return found


# Which run made each figure
RUNS = {name: "settling" for name in ("lock_error_ps", "sign_flips", "sign_flips_before_step", "start_offset_ps",
                                      "start_phase_ps", "vctrl_excursion_mv", "spur_dbc", "settling_count_error")}
RUNS.update({name: "transistor check" for name in ("count_error", "power_mw", "step_correction_pct",
                                                   "check_start_error_ps", "check_vctrl_excursion_mv")})
RUNS["check_drift_ppm_per_ns"] = "transistor check"
RUNS["check_open_drift_ppm_per_ns"] = "open-loop transistor"
RUNS.update({f"n8_{name}": f"N = 8 {run}" for name, run in (("lock_error_ps", "settling"), ("sign_flips", "settling"),
                                                            ("start_offset_ps", "settling"),
                                                            ("count_error", "transistor check"))})
RUNS["n8_check_drift_ppm_per_ns"] = "N = 8 transistor check"
RUNS["n8_check_open_drift_ppm_per_ns"] = "N = 8 open-loop transistor"


def report(found):
    for name, value in found.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {round(float(value), 3)}")


def load_table(path):
    table = json.loads(Path(path).read_text())
    if table.get("corner") != os.environ.get("SIGNOFF_CORNER"):
        raise SystemExit(f"{path} is a table of corner {table.get('corner')}, not {os.environ.get('SIGNOFF_CORNER')}")
    return table


def extra_ratios():
    return EXTRA_RATIOS.get(os.environ.get("SIGNOFF_CORNER", ""), ())


def characterised(folder):
    import characterise
    corner = characterise.Corner(Path(folder) / "model", None)
    return characterise.characterise(corner, "python3 benches/loop.py", (RATIO,) + extra_ratios())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", help="the whole transistor loop in one run")
    parser.add_argument("--table", help="block table of this corner; characterised afresh when left out")
    arguments = parser.parse_args()
    folder = Path(setting("SIGNOFF_DIR"))
    begun = time.process_time()

    table = load_table(arguments.table) if arguments.table else characterised(folder)
    if arguments.whole:
        bench = prepare(folder, table)
        found, _, offsets = settle(bench, start_code(bench), level="txpll")
        found.pop("cpu_minutes")
        print(f"offsets_ps: {' '.join(f'{value * 1e12:.2f}' for value in offsets)}")
        found["pump_code"] = bench.pump_code
        found["loop_devices"] = bench.devices
        found["open_drift_ppm_per_ns"] = bench.open_drift
        print("# every figure from the whole transistor loop")
        report(found)
    else:
        found = run(folder, table, extra_ratios())
        (folder / "response.json").write_text(json.dumps(found["response"], indent=1) + "\n")
        errors = found["response"]["phase_error_s"]
        print(f"# transistor response, fb less ref per cycle (ps): {' '.join(f'{e * 1e12:.2f}' for e in errors)}")
        report(found)
    print(f"cpu_minutes = {(time.process_time() - begun + child_seconds()) / 60:.2f}")


if __name__ == "__main__":
    main()
