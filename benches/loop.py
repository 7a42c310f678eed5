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
import measure  # noqa: E402
import spice  # noqa: E402

RATIO = 16
EDGE = 20e-12
EARLY = 200e-12
STEP = 30e-12
PULL_IN_CYCLES = 30
SETTLE_MARGIN = 100
AFTER_CYCLES = 40
FINAL_CYCLES = 20
CHECK_CYCLES = 10
GUARD = 60e-12
FAST_START = 0.4e-9
FAST_PERIOD = 0.4e-9
FAST_EDGES = 14
MAX_STEP = 2e-12
TRACK_SHIFT = 8
FRACTION_BITS = 12
BENCH_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
LEVELS = [ROOT / "spice" / name for name in ("dco.sp", "divider.sp", "txpll.sp")]
BEHAVIOURAL = [HERE / "loop_oscillator.sp", HERE / "loop_divider.sp"]
DROPPED = ("xconvert", "xbuffer_p", "xbuffer_n")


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


def band_function(table):
    """loop_band_shift(range, units): frequency at the anchor fine position less the anchor's, from the band table."""
    codes = table["codes_4g8"]
    position = codes["fine"] + codes["frac"]

    def at(low, high):
        return 1 / (1 / low + (1 / high - 1 / low) * position / 127)

    anchor = at(*table["bands"][codes["range"]][codes["coarse"]])
    terms = []
    for code, rows in enumerate(table["bands"]):
        points = ", ".join(f"{unit}, {at(*row) - anchor:.6e}" for unit, row in enumerate(rows))
        terms.append(f"(1 - min(abs(r - {code}), 1)) * pwl(c, {points})")
    return ".func loop_band_shift(r, c) = {" + "\n+ + ".join(terms) + "}\n"


def oscillator_parameters(table):
    codes = table["codes_4g8"]
    values = {"fanchor": table["f_4g8_hz"], "fineanchor": codes["fine"], "fracanchor": codes["frac"],
              "finestep": table["fine_step_hz"], "ditherstep": table["dither_step_hz"],
              "kvp": table["kvp_hz_per_v"], "vrestout": table["vrest_v"], "cvaractor": table["c_varactor_f"]}
    return " ".join(f"{key}={value:.6g}" for key, value in values.items())


def settling_level(table):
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
            lines.append(wrap(["xoscillator", *ports, "loop_oscillator", oscillator_parameters(table)]))
            replaced.add(name)
        elif name == "xdivider":
            nets = instance_nets(line, divider_ports)
            nets.update({"phase": "dco_phase", "rst": nets.get("rst", "vss")})
            ports = [nets[port] for port in counter_ports]
            delay = f"delay={table['divider_delay_s']:.6g} fref={table['f_ref_hz']:.6g}"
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


def deck(paths, level, ports, load_ff, edges, stop, vctrl, extra_saves=()):
    includes = "\n".join(f".include {path}" for path in paths)
    digital = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    ics = [f"v(vctrl)={vctrl:.4f}"]
    if level == "txpll":
        ics = ["v(xpll.ring_p)=0.1", "v(xpll.ring_n)=0"] + ics
    return f"""Closed loop, N = {RATIO}, {level}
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
+ [{" ".join(LOGIC_OUTPUTS)}] to_analog
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=15p t_fall=15p
.model logic d_cosim simulation="ivlng" sim_args=["txpll_ctrl.vvp"] delay=10p

* start from rest with the ring off balance and vctrl given
* The dynamic nodes of the divider and detector have no operating point, so the run starts from these
* conditions alone.
.ic {" ".join(ics)}
.options method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {MAX_STEP:.3g} uic
wrdata loop.txt {" ".join(SAVED + list(extra_saves))}
.endc
.end
"""


# Runs

def logic_pump_code(table):
    """Pump code that the band search picks at RATIO on this corner's table."""
    try:
        return linear.logic_codes(table, RATIO)["icp"]
    except linear.LoopError as error:
        raise LoopError(str(error)) from None


class Bench:
    """Paths, ports and codes of one corner, and the folder its runs go to."""

    def __init__(self, folder, common, table, load_ff):
        self.folder = Path(folder)
        self.table = table
        self.load_ff = load_ff
        self.vdd = float(table["vdd"])
        self.period = 1 / table["f_ref_hz"]
        self.ports = subckt_ports((ROOT / "spice" / "txpll.sp").read_text(), "txpll")
        for port in ("div_rst", "pfd_rst"):
            if port not in self.ports:
                raise LoopError(f"txpll has no port {port}")
        settling = self.folder / "settling_level.sp"
        settling.write_text(band_function(table) + "\n" + settling_level(table))
        self.paths = {"txpll": common + LEVELS, "txpll_settling": common + BEHAVIOURAL + [settling]}
        self.devices = devices([path.read_text() for path in (*common[1:], *LEVELS)], "txpll")
        self.codes = table["codes_4g8"]
        self.pump_code = logic_pump_code(table)

    def logic(self, folder, start, pump_code):
        """The control logic compiled with the registers of the tracking entry, start as (fine, fraction)."""
        fine, fraction = start
        command = [sys.executable, str(HERE / "build_cosim.py"), str(folder), "--top", "ctrl",
                   "--div", str(RATIO), "--icp", str(pump_code), "--band-range", str(self.codes["range"]),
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
        spice.run(deck(self.paths[level], level, self.ports, self.load_ff, edges, stop, vctrl,
                       extra_saves=extra_saves), folder, "loop")
        return folder / "loop.txt", child_seconds() - before

    def place(self, level, start, offset):
        """Reference edges that close the loop with the feedback offset (s) behind the reference.

        A run with pump code 0 finds the feedback edges after the divider's release. The loop closes on the
        first feedback edge that follows the detector's release by more than the offset and a guard. If the
        detector would see a feedback edge first, the reference edge that releases it is moved after that edge,
        which needs a second feedback edge in the open-loop run.
        """
        nominal = preamble()
        stop = nominal[-1] + self.period + 0.3e-9
        data, seconds = self.simulate(f"{level}_open", level, nominal, stop, start, self.table["vrest_v"],
                                      pump_code=0)
        t, ref, fb, divider_reset, detector_reset = measure.read_wrdata(
            data, ["v(ref)", "v(fb)", "v(div_rst)", "v(pfd_rst)"])
        buffered = measure.crossings(t, ref, self.vdd / 2, "rise")
        delay = float(np.median(buffered[-FAST_EDGES // 2:] - nominal[-FAST_EDGES // 2:]))
        released = measure.crossings(t, divider_reset, self.vdd / 2, "fall")
        enabled = measure.crossings(t, detector_reset, self.vdd / 2, "fall")
        feedback = measure.crossings(t, fb, self.vdd / 2, "rise")
        edges, closing = placement(nominal, released, enabled, feedback, offset + delay, self.period)
        return edges, closing, seconds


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


def settling_cycles(table, start):
    """Cycles before the phase step: the proportional pull-in, the integral path's walk and the final cycles.

    The accumulator starts at the 4.8 GHz code to 2^-12, so the walk left is the one that brings the phase
    to the flop's decision point, where the pump's net charge holds vctrl off vrest. At tt that took 0.43
    codes (110 cycles at 2^-8), and SETTLE_MARGIN covers it. A start off that code adds its own walk.
    """
    codes = table["codes_4g8"]
    walk = abs(codes["fine"] + codes["frac"] - accumulator(start)) * (1 << TRACK_SHIFT)
    return PULL_IN_CYCLES + SETTLE_MARGIN + FINAL_CYCLES + int(np.ceil(1.25 * walk))


def settle(bench, start, level="txpll_settling"):
    """Close from the reference EARLY ahead, settle, take the phase step and settle again."""
    period, vdd = bench.period, bench.vdd
    edges, closing, open_seconds = bench.place(level, start, EARLY)
    before = settling_cycles(bench.table, start)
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
    found["count_error"] = measure.count_between(ticks, final[0], final[-1], FINAL_CYCLES * RATIO)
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
    """Ten reference cycles on transistors, started in lock, with the phase step at the second cycle."""
    period, vdd = bench.period, bench.vdd
    start = fixed_code(state["accumulator"])
    edges, closing, open_seconds = bench.place("txpll", start, state["offset_s"])
    edges = closed_edges(edges, closing, CHECK_CYCLES - 1, period, 1)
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
    found = {"count_error": measure.count_between(ticks, closed[1], closed[-1], (CHECK_CYCLES - 2) * RATIO),
             "power_mw": measure.power_mw(t, supply, vdd, closed[1], closed[-1]),
             "step_correction_pct": measure.step_recovery(errors, 1) * 100,
             "check_start_error_ps": (errors[0] - state["offset_s"]) * 1e12,
             "check_vctrl_excursion_mv": measure.excursion(t, vctrl - vrest, closed[0], t[-1]) * 1e3,
             "check_cpu_minutes": (open_seconds + seconds) / 60}
    response = {"step_s": STEP, "step_cycle": 1, "cycles": list(range(CHECK_CYCLES)),
                "phase_error_s": [float(value) for value in errors],
                "start": {"range": bench.codes["range"], "coarse": bench.codes["coarse"], "fine": start[0],
                          "accumulator": accumulator(start), "vctrl_v": state["vctrl_v"], "offset_s": float(errors[0]),
                          "ratio": RATIO, "pump_code": bench.pump_code, "track_shift": TRACK_SHIFT}}
    return found, response


def fixed_code(codes):
    """(FINE, FINE_FRAC) nearest to an accumulator value in codes, clamped to 0.0 to 127.0 as the logic is."""
    if not np.isfinite(codes):
        raise LoopError(f"accumulator {codes} is not a number")
    total = min(max(int(round(codes * (1 << FRACTION_BITS))), 0), 127 << FRACTION_BITS)
    return total >> FRACTION_BITS, total & ((1 << FRACTION_BITS) - 1)


def accumulator(start):
    fine, fraction = start
    return fine + fraction / (1 << FRACTION_BITS)


def start_code(table):
    """The 4.8 GHz code of the code search as FINE and FINE_FRAC."""
    return fixed_code(table["codes_4g8"]["fine"] + table["codes_4g8"]["frac"])


def prepare(folder, table):
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench_cells = folder / "bench_cells.sp"
    bench_cells.write_text(kit_text(netlist.read_text(), LEVELS))
    common = [header, netlist, bench_cells]
    return Bench(folder, common, table, serializer_load(folder, common))


def run(folder, table):
    """Settling run and transistor check at one corner; the figures and the transistor response."""
    bench = prepare(folder, table)
    settled, state, _ = settle(bench, start_code(table))
    checked, response = check(bench, state)
    found = {key: settled[key] for key in ("lock_error_ps", "sign_flips", "sign_flips_before_step",
                                           "start_offset_ps", "start_phase_ps", "vctrl_excursion_mv", "spur_dbc")}
    found.update({"settling_count_error": settled["count_error"], "settling_cpu_minutes": settled["cpu_minutes"]})
    found.update(checked)
    found["pump_code"] = bench.pump_code
    found["loop_devices"] = bench.devices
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


def report(found):
    for name, value in found.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {round(float(value), 3)}")


def load_table(path):
    table = json.loads(Path(path).read_text())
    if table.get("corner") != os.environ.get("SIGNOFF_CORNER"):
        raise SystemExit(f"{path} is a table of corner {table.get('corner')}, not {os.environ.get('SIGNOFF_CORNER')}")
    return table


def characterised(folder):
    import characterise
    corner = characterise.Corner(Path(folder) / "model", None)
    return characterise.characterise(corner, "python3 benches/loop.py")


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
        found, _, offsets = settle(bench, start_code(table), level="txpll")
        found.pop("cpu_minutes")
        print(f"offsets_ps: {' '.join(f'{value * 1e12:.2f}' for value in offsets)}")
        found["pump_code"] = bench.pump_code
        found["loop_devices"] = bench.devices
        print("# every figure from the whole transistor loop")
        report(found)
    else:
        found = run(folder, table)
        (folder / "response.json").write_text(json.dumps(found["response"], indent=1) + "\n")
        errors = found["response"]["phase_error_s"]
        print(f"# transistor response, fb less ref per cycle (ps): {' '.join(f'{e * 1e12:.2f}' for e in errors)}")
        report(found)
    print(f"cpu_minutes = {(time.process_time() - begun + child_seconds()) / 60:.2f}")


if __name__ == "__main__":
    main()
