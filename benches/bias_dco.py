#!/usr/bin/env python3
"""Ring bias figures, held-bias gains and start-up times at one corner or crossing, run by hand."""
import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import header  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECK = HERE / "bias_dco.sp"
STARTUP_DECK = HERE / "bias_startup.sp"
LEAVES = ("ring_stage", "tune_cap", "plate_drv", "ring_bias")
FIGURES = ("tail_ua", "supply_ma", "swing_mv", "tail_vds_margin_mv", "pair_vds_margin_mv", "start_mv",
           "start_leak_na", "vbn_mv", "vbp_mv", "vrest_mv")
SETTINGS = ".param range_code=0 coarse_code=0 fine_code=0 supply_scale=1 vctrl_offset=0 steps=1"
STARTUP_SETTINGS = ".param range_code=0 supply_scale=1"
BIAS_NODES = ("ref_gate", "ref_drain", "ref_source", "pbias", "nbias", "cascode", "start", "swing_ref",
              "swing_gate", "vbn_replica", "replica_tail", "vbn_drive", "replica", "load_tail", "amp_mirror",
              "amp_tail", "vbp_drive", "vbn_filter", "vbp_filter", "vbn_charge", "vbp_charge", "charge_mirror",
              "charge_tail", "vbn_resistor", "vbp_resistor", "leg0_gate", "leg1_gate")

# Corners and crossings: corner, temperature, rscale and cscale, supply
CASES = {
    "tt": ("tt", None, None, None),
    "ss": ("ss", None, None, None),
    "ff": ("ff", None, None, None),
    "ss_cold": ("ss", -40, None, None),
    "ff_hot": ("ff", 125, None, 0.665),
    "ss_fast_passives": ("ss", None, 0.8, None),
    "ff_slow_passives": ("ff", None, 1.2, None),
}

# Codes nearest 4.8 GHz (range, coarse, fine), from runs of this bench
CODES = {
    "tt": (2, 27, 64),
    "ss": (3, 28, 64),
    "ff": (1, 29, 64),
    "ss_cold": (3, 26, 64),
    "ff_hot": (1, 29, 64),
    "ss_fast_passives": (1, 25, 64),
    "ff_slow_passives": (1, 29, 64),
}

# Measuring windows of bias_dco.sp (s): the ring as it is, then after the steps on C3, C4 and vctrl
WINDOWS = {"base": (3.0e-9, 4.5e-9), "vbn": (6.0e-9, 7.5e-9), "vbp": (9.0e-9, 10.5e-9),
           "vctrl": (11.0e-9, 12.5e-9)}
# without the steps, for pushing at any code
WHOLE = (3.0e-9, 12.5e-9)

BYPASS_S = 4096 / 300e6
RING_BOUND = 1e-4
FILTER_BOUND = 1e-3
SUPPLY_STEP = 0.01


def corner_header(corner, temp=None, passives=None, vdd=None):
    """Header of a corner, with the temperature, rscale and cscale or supply of a crossing put over it."""
    lines = header.header(corner).splitlines()
    if temp is not None:
        lines = [f".temp {temp:g}" if line.startswith(".temp ") else line for line in lines]
    if vdd is not None:
        lines = [f".param vdd={vdd:g}" if line.startswith(".param vdd=") else line for line in lines]
    if passives is not None:
        lines += [f".param rscale={passives:g}", f".param cscale={passives:g}"]
    return "\n".join(lines) + "\n"


def _fill(template, settings, line, head, netlists, extra=""):
    text = template.read_text()
    if settings not in text:
        raise ValueError(f"{template.name} has no settings line to fill")
    includes = "\n".join(f".include {Path(path).resolve()}" for path in netlists)
    title, rest = text.split("\n", 1)
    return f"{title}\n{head}{includes}\n{extra}" + rest.replace(settings, line)


def deck(head, netlists, range_code, coarse, fine, supply_scale=1.0, vctrl_offset=0.0, state="", steps=True):
    if not (0 <= range_code <= 3 and 0 <= coarse <= 31 and 0 <= fine <= 127):
        raise ValueError(f"code out of range: range {range_code}, coarse {coarse}, fine {fine}")
    line = (f".param range_code={range_code} coarse_code={coarse} fine_code={fine} "
            f"supply_scale={supply_scale:g} vctrl_offset={vctrl_offset:g} steps={int(steps)}")
    return _fill(DECK, SETTINGS, line, head, netlists, state)


def startup_deck(head, netlists, range_code, supply_scale=1.0):
    if not 0 <= range_code <= 3:
        raise ValueError(f"code out of range: range {range_code}")
    line = f".param range_code={range_code} supply_scale={supply_scale:g}"
    return _fill(STARTUP_DECK, STARTUP_SETTINGS, line, head, netlists)


def figures(log, names=FIGURES):
    """The named figures from a log; a missing one is an error."""
    found = spice.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"no figure {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def initial_state(settled, vdd, instance="xdco"):
    """.ic lines that put the DCO's bias at the settled state of a start-up run, with bias_fast low.

    The filter nodes take the drive levels, as they do at DC with the filter in, and vdd and bias_slow are
    listed because uic would take them as 0 V."""
    values = figures(settled, [f"settled_{node}" for node in BIAS_NODES + ("vrest",)])
    levels = {node: values[f"settled_{node}"] for node in BIAS_NODES}
    levels["vbn_filter"] = levels["vbn_resistor"] = levels["vbn_drive"]
    levels["vbp_filter"] = levels["vbp_resistor"] = levels["vbp_drive"]
    levels["vbn_damp"], levels["vbp_damp"] = levels["vbn_drive"], levels["vbp_drive"]
    levels["bias_slow"] = vdd
    lines = [f".ic v({instance}.xbias.{node})={value:.9g}" for node, value in levels.items()]
    lines += [f".ic v({instance}.vbn)={levels['vbn_drive']:.9g}", f".ic v({instance}.vbp)={levels['vbp_drive']:.9g}",
              f".ic v(vrest)={values['settled_vrest']:.9g}", f".ic v(vdd)={vdd:.9g}"]
    return "\n".join(lines) + "\n"


def corner_vdd(head):
    """Supply of a header, from its .param vdd line."""
    for line in head.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise ValueError("header sets no vdd")


def frequency(t, diff, start, stop):
    """Mean frequency (Hz) over the rising zero crossings of diff between start and stop."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings from {start:.3g} to {stop:.3g} s, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window(t, diff, start, stop):
    """Frequency (Hz) over a window and its drift (ppm) from the first half to the second."""
    middle = (start + stop) / 2
    whole = frequency(t, diff, start, stop)
    drift = (frequency(t, diff, middle, stop) - frequency(t, diff, start, middle)) / whole * 1e6
    return whole, drift


def mean(t, v, start, stop):
    """Time average of v from start to stop."""
    t, v = measure._waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.3g} to {stop:.3g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def gain(f_before, f_after, v_before, v_after, least=1e-4):
    """Frequency change per volt (Hz/V) between two windows; a step under least volts is an error."""
    if abs(v_after - v_before) < least:
        raise ValueError(f"the step moved the node by {abs(v_after - v_before) * 1e3:.3g} mV only")
    return (f_after - f_before) / (v_after - v_before)


def settle_time(t, error, bound):
    """Time after which |error| stays within bound (0 if it always does); an error that ends outside is a fault."""
    t, error = measure._waveform(t, error)
    if not bound > 0:
        raise ValueError(f"bound must be positive, got {bound}")
    outside = np.nonzero(np.abs(error) > bound)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError(f"the error ends at {error[-1]:.3g}, outside {bound:.3g}")
    fraction = (abs(error[last]) - bound) / (abs(error[last]) - abs(error[last + 1]))
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def ring_error(vbn, vbp, vrest, gains, f_final):
    """Relative frequency error of the ring from the deviations of vbn, vbp and vrest from their final values,
    with vctrl following vrest as the loop resistor makes it."""
    kn, kp, kv = gains
    deviation = kn * (vbn - vbn[-1]) + kp * (vbp - vbp[-1]) + kv * (vrest - vrest[-1])
    return deviation / f_final


def ring_figures(folder, netlists, head, code, state, supply_scale=1.0, steps=True):
    """Figures of one DCO run from the settled bias, and the frequency and drift of every window."""
    text = deck(head, netlists, *code, supply_scale=supply_scale, state=state, steps=steps)
    log = spice.run(text, folder, "bias_dco")
    found = figures(log)
    t, diff, vbn, vbp, vctrl = measure.read_wrdata(Path(folder) / "bias_dco.txt",
                                                   ["diff", "vbn_ring", "vbp_ring", "vctrl_ring"])
    levels = {"vbn": vbn, "vbp": vbp, "vctrl": vctrl}
    windows = {}
    for name, (start, stop) in (WINDOWS.items() if steps else {"whole": WHOLE}.items()):
        f, drift = window(t, diff, start, stop)
        windows[name] = (f, {node: mean(t, v, start, stop) for node, v in levels.items()})
        found[f"drift_{name}_ppm"] = drift
    found["freq_ghz"] = windows["base" if steps else "whole"][0] / 1e9
    return found, windows


def pushing(frequencies, step=SUPPLY_STEP):
    """Frequency change (%) per 1 % of supply below and above nominal, from (down, nominal, up)."""
    down, nominal, up = frequencies
    if not min(frequencies) > 0:
        raise ValueError(f"frequencies {frequencies} are not all positive")
    return (nominal - down) / nominal / step, (up - nominal) / nominal / step


def held_gains(windows):
    """Frequency per volt of vbn, vbp and vctrl (Hz/V), each with the other bias nets held."""
    steps = (("vbn", "base", "vbn"), ("vbp", "vbn", "vbp"), ("vctrl", "vbp", "vctrl"))
    return tuple(gain(windows[before][0], windows[after][0], windows[before][1][node], windows[after][1][node])
                 for node, before, after in steps)


def netlist_leaves(out):
    cells = out / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    netlists = []
    for leaf in LEAVES:
        netlist = cells / f"{leaf}.spice"
        command = [sys.executable, str(ROOT / "xschem" / "netlist.py"), str(ROOT / "xschem" / f"{leaf}.sch"),
                   str(netlist)]
        subprocess.run(command, check=True)
        netlists.append(netlist)
    return netlists


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--code", type=int, nargs=3, metavar=("RANGE", "COARSE", "FINE"))
    parser.add_argument("--pushing", action="store_true", help="only the pushing, at 0.99, 1 and 1.01 of vdd")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    code = tuple(args.code) if args.code else CODES[args.case]
    head = corner_header(*CASES[args.case])
    netlists = netlist_leaves(args.out)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    bias = netlists[:1] + netlists[3:]
    dco = netlists + [ROOT / "spice" / "dco.sp"]
    vdd = corner_vdd(head)
    found = {}
    if args.pushing:
        frequencies = []
        for name, scale in (("down", 1 - SUPPLY_STEP), ("nominal", 1.0), ("up", 1 + SUPPLY_STEP)):
            settled = spice.run(startup_deck(head, bias, code[0], scale), args.out / f"startup_{name}",
                                "bias_startup")
            state = initial_state(settled, vdd * scale)
            ring, _ = ring_figures(args.out / f"push_{name}", dco, head, code, state, scale, steps=False)
            frequencies.append(ring["freq_ghz"] * 1e9)
            found[f"push_drift_{name}_ppm"] = ring["drift_whole_ppm"]
        found["pushing_down_pct_per_pct"], found["pushing_up_pct_per_pct"] = pushing(frequencies)
    else:
        # start-up from power-up, bias_fast high
        log = spice.run(startup_deck(head, bias, code[0]), args.out / "startup", "bias_startup")
        t, vbn, vbp, vrest, vbn_error, vbp_error = measure.read_wrdata(
            args.out / "startup" / "bias_startup.txt", ["vbn", "vbp", "vrest", "vbn_error", "vbp_error"])

        # ring from the settled bias
        found, windows = ring_figures(args.out / "ring", dco, head, code, initial_state(log, vdd))
        gains = held_gains(windows)
        found["vbn_gain_ghz_per_v"], found["vbp_gain_ghz_per_v"], found["kvp_ghz_per_v"] = (k / 1e9 for k in gains)

        # start-up times against the bypass time
        ring_settle = settle_time(t, ring_error(vbn, vbp, vrest, gains, windows["base"][0]), RING_BOUND)
        found["ring_settle_us"] = ring_settle * 1e6
        found["vbn_filter_settle_us"] = settle_time(t, vbn_error, FILTER_BOUND) * 1e6
        found["vbp_filter_settle_us"] = settle_time(t, vbp_error, FILTER_BOUND) * 1e6
        found["vbn_filter_offset_mv"] = vbn_error[-1] * 1e3
        found["vbp_filter_offset_mv"] = vbp_error[-1] * 1e3
        found["bypass_us"] = BYPASS_S * 1e6

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"case = {args.case}, code = {code[0]} {code[1]} {code[2]}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        sys.exit(f"bias_dco: {error}")
