#!/usr/bin/env python3
"""Divider bench at one corner: ratios at 6.3 GHz, release from reset, ratios at the search's top speed."""
import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dco_codes  # noqa: E402
import header  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# ratios and frequencies
RATIOS = range(8, 17)
# no swallow, cell 0, cells 0 and 1, cells 0 to 2, and the extension
FAST_RATIOS = (8, 9, 11, 15, 16)
RATIO_GHZ = 6.3
FAST_FACTOR = 1.25
SEARCH_EDGE = 5.04e9

# DCO top codes
# One run powers up in range 0 and steps through the others with the bias filter bypassed. At ss the
# period still drifts by about 1 % a nanosecond 3 ns after power-up, so a window may spread by 2 %.
TOP_CODE = (dco_codes.COARSE_TOP, dco_codes.FINE_TOP)
RANGES = range(4)
POWER_UP_SETTLE = 3.5e-9
RANGE_SETTLE = 1.2e-9
DCO_WINDOW = 0.6e-9
DCO_SPREAD = 0.02
DCO_STEP = 2e-12

# reset schedule
START = 0.5e-9
HOLD = 3
AFTER = 3.5
EDGE = 20e-12

# measurement
RUNT_LOW = 0.3
RUNT_HIGH = 0.7
PROBES = ["v(clk)", "v(fb)", "v(rst)", "v(xdut.rst_retimed)",
          "v(xdut.div1)", "v(xdut.div2)", "v(xdut.div3)", "v(xdut.div4)"]

KIT = ["INVx2_ASAP7_75t_R", "INVxp33_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
LEAVES = ["ring_stage", "tune_cap", "plate_drv", "ring_bias", "cml2cmos", "clk_buf", "div23", "pfd"]


class BenchError(RuntimeError):
    pass


def netlists(folder, corner, cells=LEAVES):
    """Corner header and leaf netlists: from signoff when it runs the bench, else made here."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]), [Path(os.environ["SIGNOFF_NETLIST"])]
    sys.path.insert(0, str(ROOT / "xschem"))
    import netlist
    made = folder / "netlist"
    made.mkdir(parents=True, exist_ok=True)
    paths = []
    for leaf in cells:
        paths.append(made / f"{leaf}.spice")
        netlist.netlist(ROOT / "xschem" / f"{leaf}.sch", paths[-1])
    corner_header = folder / "header.sp"
    corner_header.write_text(header.header(corner))
    return corner_header, paths


# runs

def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def timed(deck_text, folder, name):
    """spice.run, with the CPU time of the run on stderr."""
    before = cpu_minutes()
    log = spice.run(deck_text, folder, name)
    print(f"{name} in {folder.name}: {cpu_minutes() - before:.2f} CPU min", file=sys.stderr)
    return log


# DCO top codes

def search_top(folder, corner_header, leaves):
    """Top-code frequency of each range from the lowest up, to the first that reaches the search's edge.

    One run steps through all four ranges. Ranges above the first one past the edge are left out, even
    when they have not settled, since the search never gets there.
    """
    dwells = [dco_codes.Dwell(range_code, *TOP_CODE, settle=RANGE_SETTLE if range_code else POWER_UP_SETTLE,
                              window=DCO_WINDOW) for range_code in RANGES]
    run = folder / "dco"
    (run / "dco_top.txt").unlink(missing_ok=True)
    try:
        deck_text = dco_codes.stepped_deck(corner_header, leaves + [ROOT / "spice" / "dco.sp"], dwells,
                                           DCO_STEP, "dco_top")
        timed(deck_text, run, "dco_top")
        t, signals = dco_codes.stage_signals(run / "dco_top.txt")
        kinds = dco_codes.crossing_kinds(t, signals)
    except dco_codes.RunError as error:
        raise BenchError(f"DCO top codes: {error}") from None
    found = {}
    for dwell, (_, start, stop) in zip(dwells, dco_codes.dwell_times(dwells)):
        try:
            if stop > t[-1] + 1e-15:
                raise dco_codes.RunError(f"the run ends at {t[-1]:.4g} s, before {stop:.4g} s")
            if (low := dco_codes.swing(t, signals, start, stop)) < dco_codes.MIN_SWING:
                raise dco_codes.RunError(f"differential swing {low:.3g} V, the ring stopped")
            found[dwell.range_code] = 1 / dco_codes.period(kinds, start, stop, spread=DCO_SPREAD)
        except dco_codes.RunError as error:
            raise BenchError(f"DCO top code of range {dwell.range_code}: {error}") from None
        if found[dwell.range_code] >= SEARCH_EDGE:
            break
    return found


def highest_visited(tops):
    """Highest frequency the bottom-up search can reach: the top of the first range past the edge."""
    if not tops:
        raise BenchError("no DCO range was measured")
    for range_code in sorted(tops):
        if tops[range_code] >= SEARCH_EDGE:
            return tops[range_code]
    return max(tops.values())


# schedule of resets and ratios

def schedule(f_in, phases, ratios=RATIOS):
    """(ratio, release, end) of each segment: reset held, bits set, release at a phase of the input.

    Releases sit at the given fractions of an input period after a whole number of periods from time 0.
    """
    if len(phases) != len(ratios):
        raise ValueError(f"{len(phases)} phases for {len(ratios)} ratios")
    period = 1 / f_in
    segments, cycle = [], math.ceil(START / period)
    for ratio, phase in zip(ratios, phases):
        release = (cycle + HOLD + phase) * period
        end = release + (ratio + AFTER) * period
        segments.append((ratio, release, end))
        cycle = math.ceil(end / period)
    return segments


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def sources(segments, f_in):
    """Reset through a kit inverter and ratio bits behind 200 ohm; bits change while reset is held."""
    period = 1 / f_in
    rst_b = [(0.0, "0")]
    level = lambda ratio, bit: "{vdd}" if (ratio >> bit) & 1 else "0"  # noqa: E731
    bits = {bit: [(0.0, level(segments[0][0], bit))] for bit in range(5)}
    start = 0.0
    for ratio, release, end in segments:
        change = start + period
        for bit, points in bits.items():
            points += [(change - EDGE / 2, points[-1][1]), (change + EDGE / 2, level(ratio, bit))]
        rst_b += [(release - EDGE / 2, "0"), (release + EDGE / 2, "{vdd}"),
                  (end - EDGE / 2, "{vdd}"), (end + EDGE / 2, "0")]
        start = end
    lines = [f"Vrst rst_source 0 {pwl(rst_b)}", "Rrst rst_source rst_in 200",
             "Xrst_buffer 0 vdd rst_in rst INVx2_ASAP7_75t_R"]
    for bit, points in bits.items():
        lines += [f"Vn{bit} n{bit}_source 0 {pwl(points)}", f"Rn{bit} n{bit}_source n{bit} 200"]
    return "\n".join(lines)


def deck(corner_header, leaves, kit, f_in, segments, data):
    includes = [f".include {corner_header}"] + [f".include {path}" for path in leaves]
    includes += [f".include {ROOT / 'spice' / 'divider.sp'}", f".include {kit}"]
    fields = {"@INCLUDES@": "\n".join(includes), "@FIN@": f"{f_in:.6e}",
              "@SOURCES@": sources(segments, f_in), "@STOP@": f"{segments[-1][2]:.4e}", "@DATA@": data}
    text = (ROOT / "benches" / "divider_ratio.sp").read_text()
    for key, value in fields.items():
        text = text.replace(key, value)
    return text


# measurements

def between(edges, first, last):
    """Edges in (first, last]."""
    return int(np.sum((edges > first) & (edges <= last)))


def runts(v, vdd, low=RUNT_LOW, high=RUNT_HIGH):
    """Excursions that leave the low or high band and return to it without reaching the other."""
    v = np.asarray(v, dtype=float)
    band = np.where(v <= low * vdd, -1, np.where(v >= high * vdd, 1, 0))
    settled = band[band != 0]
    if settled.size == 0:
        return 0
    index = np.nonzero(band)[0]
    gaps = np.diff(index) > 1
    return int(np.sum(gaps & (settled[1:] == settled[:-1])))


def segment(t, waves, vdd, release, end):
    """Counts of one segment from the release of reset to its end.

    first: input rising edges from the release to the first feedback rise. latency: edges from the
    release to the edge that retimed it. after: edges from that edge to the first feedback rise.
    ratio: edges between the first two feedback falls. rises: feedback rises between them. delay:
    from the input edge that launches the first feedback rise to that rise.
    """
    clock, feedback, retimed = waves["v(clk)"], waves["v(fb)"], waves["v(xdut.rst_retimed)"]
    clock_rises = measure.crossings(t, clock, vdd / 2, "rise")
    window = lambda edges: edges[(edges > release) & (edges <= end)]  # noqa: E731
    fb_rises = window(measure.crossings(t, feedback, vdd / 2, "rise"))
    fb_falls = window(measure.crossings(t, feedback, vdd / 2, "fall"))
    released = window(measure.crossings(t, retimed, vdd / 2, "fall"))
    if released.size != 1:
        raise ValueError(f"retimed reset fell {released.size} times after the release")
    if fb_falls.size < 2 or fb_rises.size < 1:
        raise ValueError(f"{fb_rises.size} feedback rises and {fb_falls.size} falls after the release")
    sample = clock_rises[clock_rises < released[0]]
    if sample.size == 0:
        raise ValueError("no input edge before the retimed release")
    inside = (t >= release) & (t <= end)
    launch = clock_rises[clock_rises < fb_rises[0]][-1]
    return {"first": between(clock_rises, release, fb_rises[0]), "delay": fb_rises[0] - launch,
            "latency": between(clock_rises, release, sample[-1]),
            "after": between(clock_rises, sample[-1], fb_rises[0]),
            "ratio": between(clock_rises, fb_falls[0], fb_falls[1]),
            "early": between(fb_rises, release, fb_falls[0]),
            "rises": between(fb_rises, fb_falls[0], fb_falls[1]),
            "runts": sum(runts(waves[name][inside], vdd) for name in waves if name not in ("v(clk)", "v(rst)"))}


def judge(ratio, counts):
    """(ratio right, release right) for the counts of one segment."""
    clean = counts["early"] == 0 and counts["runts"] == 0
    ratio_ok = clean and counts["ratio"] == ratio and counts["rises"] == 1
    release_ok = clean and counts["latency"] in (1, 2) and counts["after"] == ratio
    return ratio_ok, release_ok


def sweep(folder, name, corner_header, leaves, kit, f_in, ratios, phases, vdd):
    """Run one sweep and return {ratio: counts or None}, with the reason for each None on stderr."""
    segments = schedule(f_in, phases, ratios)
    run = folder / name
    data = run / f"{name}.txt"
    data.unlink(missing_ok=True)
    timed(deck(corner_header, leaves, kit, f_in, segments, f"{name}.txt"), run, name)
    try:
        t, *columns = measure.read_wrdata(data, PROBES)
    except ValueError as error:
        raise BenchError(str(error)) from None
    waves = dict(zip(PROBES, columns))
    found = {}
    for ratio, release, end in segments:
        try:
            found[ratio] = segment(t, waves, vdd, release, end)
        except ValueError as error:
            print(f"{name} N = {ratio}: {error}", file=sys.stderr)
            found[ratio] = None
    return found


# other block decks, outside signoff

def single(source, corner):
    """Run another block deck with the corner header, every leaf, the divider and the kit cells."""
    folder = ROOT / "build" / "div" / f"{source.stem}_{corner}"
    every_leaf = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    corner_header, leaves = netlists(folder, corner, every_leaf)
    kit = folder / "kit.sp"
    kit.write_text(kitcells.cells(KIT))
    title, body = source.read_text().split("\n", 1)
    includes = [f".include {corner_header}"] + [f".include {path}" for path in leaves]
    includes += [f".include {ROOT / 'spice' / 'divider.sp'}", f".include {kit}"]
    log = spice.run(title + "\n" + "\n".join(includes) + "\n" + body, folder, "run")
    for line in log.splitlines():
        if " = " in line and not line.startswith(("Reference", "No. of")):
            print(line.strip())
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--deck", type=Path, help="run another block deck instead of the divider bench")
    args = parser.parse_args()
    if args.deck:
        return single(args.deck.resolve(), args.corner)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "div" / args.corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", header.corner(args.corner)["vdd"]))
    corner_header, leaves = netlists(folder, args.corner)
    kit = folder / "kit.sp"
    kit.write_text(kitcells.cells(KIT))

    # highest frequency of the band search
    tops = search_top(folder, corner_header, leaves)
    for range_code, f_top in tops.items():
        print(f"top_ghz_range{range_code} = {f_top / 1e9:.4f}")
    if max(tops.values()) < SEARCH_EDGE:
        print(f"no range reaches {SEARCH_EDGE / 1e9:.2f} GHz, so the search can visit every range",
              file=sys.stderr)
    f_fast = FAST_FACTOR * highest_visited(tops)
    print(f"search_top_ghz = {f_fast / FAST_FACTOR / 1e9:.4f}")
    print(f"fast_input_ghz = {f_fast / 1e9:.4f}")

    # ratios and releases at 6.3 GHz, releases spread over one input period
    phases = [k / len(RATIOS) for k in range(len(RATIOS))]
    found = sweep(folder, "ratio", corner_header, leaves, kit, RATIO_GHZ * 1e9, RATIOS, phases, vdd)
    ratio_errors = reset_errors = 0
    for ratio, counts in found.items():
        ratio_ok, release_ok = judge(ratio, counts) if counts else (False, False)
        ratio_errors += not ratio_ok
        reset_errors += not release_ok
        if counts:
            print(f"ratio_{ratio} = {counts['ratio']}")
            print(f"reset_count_{ratio} = {counts['first']}")
            if counts["runts"] or counts["early"]:
                print(f"ratio N = {ratio}: {counts['runts']} runts, {counts['early']} early feedback edges",
                      file=sys.stderr)
    delays = [counts["delay"] for counts in found.values() if counts]
    if delays:
        print(f"fb_delay_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"ratio_errors = {ratio_errors}")
    print(f"reset_errors = {reset_errors}")

    # ratios at 1.25 times the highest search frequency, releases at other phases
    phases = [(k + 0.5) / len(FAST_RATIOS) for k in range(len(FAST_RATIOS))]
    found = sweep(folder, "fast", corner_header, leaves, kit, f_fast, FAST_RATIOS, phases, vdd)
    fast_errors = 0
    for ratio, counts in found.items():
        fast_errors += not (counts and judge(ratio, counts)[0])
        if counts:
            print(f"fast_ratio_{ratio} = {counts['ratio']}")
    print(f"fast_ratio_errors = {fast_errors}")

    print(f"ngspice in all: {cpu_minutes():.2f} CPU min", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, BenchError, dco_codes.RunError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
