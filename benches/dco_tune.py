#!/usr/bin/env python3
"""DCO band table at one corner: range ends, band overlap, the sign of every control, and Kvp at 4.8 GHz."""
import json
import math
import re
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco_codes  # noqa: E402
from dco_codes import COARSE_TOP, FINE_TOP, Dwell, RunError  # noqa: E402

TARGET = 4.8e9
KVP_OFFSET = 0.02
STEPS_PER_CYCLE = 40
# A run whose shortest measured period holds fewer steps than this fails, because its step was sized from
# a period estimate that turned out too long.
LEAST_STEPS = 36
MAX_STEP = 5e-12
# Every run starts from the DC operating point with bias_fast high, as in the band search. A code jump
# across a range takes about 1.2 ns to settle.
FINE_SETTLE = 1.2e-9
# After a coarse step the period relaxes with a time constant of about 0.6 of a period (0.35 ns at ss, range
# 0), so every dwell settles for a number of its own periods, and for more after the fine jump.
SETTLE = 1.2
JUMP_SETTLE = 2.5
# After a fine step of 32 codes or more the period rings for six to eight periods, with its first swings near a
# fine step at ss and at SS -40 C. Those dwells of the Kvp run settle longer, so that each fine bit is
# compared with a settled fine 0.
LONG_SETTLE = 8
LONG_STEP = 32
# a half period and a tenth down to 1 GHz
PROBE_WINDOW = 600e-12
# The slowest code can run under 1 GHz (0.82 GHz at FF with rscale and cscale at 1.2). A probe whose window
# holds no whole half period is run again with windows that hold one down to 0.6 GHz.
SLOW_PROBE_WINDOW = 1e-9
# The probe only sizes the steps and windows of the other runs and picks the fine bench's band, so it runs
# at a coarser step than they do.
PROBE_STEP = 6e-12
# The cold crossing runs the top codes about 18 % faster than the ss corner, so its step is sized from
# three quarters of the corner's shortest period.
CROSSING_MARGIN = 0.75
# Windows hold 0.85 of a period, enough for half periods of a few stages, of which the drift fit needs two.
WINDOW = 0.85
# The period estimate between the two ends of a range assumes at most this many coarse units of fine span,
# which errs on the long side for the real bank of about 2.5.
FINE_UNITS = 6
FINES = (0, FINE_TOP)
HALF = (COARSE_TOP + 1) // 2
RANGE_BITS = ((0, 1), (2, 3), (0, 2), (1, 3))


# Schedules

def probe_plan(range_code, window=PROBE_WINDOW):
    """Slowest and fastest code of a range, for the time step and windows of the range runs."""
    return [Dwell(range_code, 0, 0, settle=dco_codes.first_settle(range_code), window=window),
            Dwell(range_code, COARSE_TOP, FINE_TOP, settle=FINE_SETTLE, window=window)]


def probe(folder, header, netlists, load, drifts, enough=lambda ends: False):
    """(slow, fast) periods of every range from the lowest, up to the first range at which enough(ends)."""
    ends = {}
    for range_code in range(4):
        plan = probe_plan(range_code)
        name = f"probe{range_code}"
        try:
            found = dco_codes.run_stepped(folder / name, name, header, netlists, plan, PROBE_STEP, half=True,
                                          load=load, bias_fast=True)
        except dco_codes.ShortWindow as error:
            print(f"# {name}: {error}, so it runs again with windows of {SLOW_PROBE_WINDOW * 1e12:.0f} ps",
                  flush=True)
            plan = probe_plan(range_code, SLOW_PROBE_WINDOW)
            found = dco_codes.run_stepped(folder / name, name, header, netlists, plan, PROBE_STEP, half=True,
                                          load=load, bias_fast=True)
        drifts.add(name, plan, found.drifts)
        ends[range_code] = found[2]
        if enough(ends):
            break
    return ends


def sweep_orders():
    """Codes of the two halves of a range, so that all but one step are a single coarse unit.

    The lower half climbs from coarse 0 at fine 0 and comes back at fine 127. The upper half comes down from
    coarse 31 at fine 127 and climbs again at fine 0.
    """
    lower = [(coarse, 0) for coarse in range(HALF)] + [(coarse, FINE_TOP) for coarse in range(HALF - 1, -1, -1)]
    upper = [(coarse, FINE_TOP) for coarse in range(COARSE_TOP, HALF - 1, -1)] + \
            [(coarse, 0) for coarse in range(HALF, COARSE_TOP + 1)]
    return lower, upper


def period_estimate(coarse, slow, fast):
    """Period (s) no shorter than that of any fine code at this coarse code, from the range's end periods."""
    return slow - (slow - fast) * coarse / (COARSE_TOP + FINE_UNITS)


def shortest_estimate(coarse, slow, fast):
    """Period (s) no longer than that of any fine code at this coarse code, from the range's end periods."""
    units = min(coarse + FINE_UNITS, COARSE_TOP + FINE_UNITS)
    return slow - (slow - fast) * units / (COARSE_TOP + FINE_UNITS)


def range_plans(range_code, slow, fast):
    """Dwells and time step of the lower and the upper half of a range."""
    plans = []
    for order in sweep_orders():
        dwells = []
        for index, (coarse, fine) in enumerate(order):
            period = period_estimate(coarse, slow, fast)
            settle = dco_codes.first_settle(range_code) if index == 0 else \
                (JUMP_SETTLE if index == HALF else SETTLE) * period
            dwells.append(Dwell(range_code, coarse, fine, settle=settle, window=WINDOW * period))
        top = max(coarse for coarse, _ in order)
        plans.append((dwells, time_step(shortest_estimate(top, slow, fast))))
    return plans


def time_step(fastest):
    """A 40th of the shortest period, and at most 5 ps."""
    return min(max(fastest / STEPS_PER_CYCLE, 0.5e-12), MAX_STEP)


def check_steps(periods, step, what):
    """Fail a run whose shortest period holds too few time steps."""
    steps = min(periods) / step
    if steps < LEAST_STEPS:
        raise RunError(f"{what}: {steps:.1f} steps of {step * 1e12:.3g} ps in its shortest period, "
                       f"{LEAST_STEPS} needed")
    return steps


# Measurements

def band(table, range_code, coarse):
    """(low, high) frequency of one coarse band over the fine code."""
    return tuple(sorted((table[(range_code, coarse, 0)], table[(range_code, coarse, FINE_TOP)])))


def pair_overlap_pct(first, second):
    """Overlap of two bands as a share (%) of the larger span; negative for a gap."""
    spans = [high - low for low, high in (first, second)]
    if min(spans) <= 0:
        raise RunError(f"band with no span: {first} and {second}")
    common = min(first[1], second[1]) - max(first[0], second[0])
    return 100 * common / max(spans)


def overlaps(table):
    """Overlap (%) of every neighbouring pair of bands, with the pair it belongs to.

    Within a range the neighbours are coarse c and c + 1. At a range change the top band of one range is
    compared with the band of the next range that overlaps it most, since that is where the band table
    continues.
    """
    found = []
    for range_code in range(4):
        for coarse in range(COARSE_TOP):
            found.append((pair_overlap_pct(band(table, range_code, coarse), band(table, range_code, coarse + 1)),
                          f"range {range_code} coarse {coarse} and {coarse + 1}"))
    for range_code in range(3):
        top = band(table, range_code, COARSE_TOP)
        value, best = max((pair_overlap_pct(top, band(table, range_code + 1, coarse)), coarse)
                          for coarse in range(COARSE_TOP + 1))
        found.append((value, f"range {range_code} coarse {COARSE_TOP} and range {range_code + 1} coarse {best}"))
    return found


def raise_violations(table, checks=()):
    """Control steps that fail to raise the frequency: every coarse unit, the fine span and each range bit
    over the whole table, and the (what, lower, higher) frequency pairs of checks."""
    found = []
    for range_code in range(4):
        for fine in FINES:
            for coarse in range(COARSE_TOP):
                low, high = table[(range_code, coarse, fine)], table[(range_code, coarse + 1, fine)]
                if not high > low:
                    found.append(f"coarse unit {coarse} at range {range_code}, fine {fine}")
        for coarse in range(COARSE_TOP + 1):
            if not table[(range_code, coarse, FINE_TOP)] > table[(range_code, coarse, 0)]:
                found.append(f"fine 0 to {FINE_TOP} at range {range_code}, coarse {coarse}")
    for low_range, high_range in RANGE_BITS:
        for coarse in range(COARSE_TOP + 1):
            for fine in FINES:
                if not table[(high_range, coarse, fine)] > table[(low_range, coarse, fine)]:
                    found.append(f"range {low_range} to {high_range} at coarse {coarse}, fine {fine}")
    for what, low, high in checks:
        if not high > low:
            found.append(what)
    return found


def target_code(table, target):
    """(range, coarse, fine) for the target: the lowest range with a band that holds it an eighth of a span
    from either end, the band there whose middle period is nearest, and the fine code by period."""
    for range_code in range(4):
        fits = []
        for coarse in range(COARSE_TOP + 1):
            low, high = band(table, range_code, coarse)
            margin = (high - low) / 8
            if low + margin <= target <= high - margin:
                middle = 2 / (1 / low + 1 / high)
                fits.append((abs(math.log(middle / target)), coarse))
        if fits:
            coarse = min(fits)[1]
            slow, fast = table[(range_code, coarse, 0)], table[(range_code, coarse, FINE_TOP)]
            fine = round(FINE_TOP * (1 / slow - 1 / target) / (1 / slow - 1 / fast))
            return range_code, coarse, min(max(fine, 0), FINE_TOP)
    raise RunError(f"no band holds {target / 1e9:.3g} GHz with an eighth of its span to spare")


def kvp_plan(code, period):
    """vctrl at vrest and either side, then fine 0, each fine bit alone and the dither bit."""
    range_code, coarse, fine = code
    window = WINDOW * period
    settle, jump = SETTLE * period, JUMP_SETTLE * period
    dwells = [Dwell(range_code, coarse, fine, offset=offset,
                    settle=dco_codes.first_settle(range_code) if offset == 0 else settle,
                    window=window) for offset in (0.0, -KVP_OFFSET, KVP_OFFSET)]
    dwells.append(Dwell(range_code, coarse, 0, settle=jump, window=window))
    dwells += [Dwell(range_code, coarse, 1 << bit, settle=jump if bit > 3 else settle, window=window)
               for bit in range(7)]
    dwells.append(Dwell(range_code, coarse, 0, dither=1, settle=jump, window=window))

    # longer settling after the large steps
    for before, dwell in zip(dwells, dwells[1:]):
        if abs(dwell.fine - before.fine) >= LONG_STEP:
            dwell.settle = LONG_SETTLE * period
    return dwells


def kvp_checks(frequencies):
    """Kvp (Hz/V) and the sign checks of vctrl, each fine bit and the dither bit, from the kvp_plan run."""
    centre, below, above, plain, *bits, dithered = frequencies
    if len(bits) != 7:
        raise RunError(f"{len(frequencies)} dwells in the Kvp run, 11 expected")
    checks = [("vctrl below vrest", below, centre), ("vctrl above vrest", centre, above)]
    checks += [(f"fine bit {bit} alone", plain, value) for bit, value in enumerate(bits)]
    checks.append(("dither bit", plain, dithered))
    return (above - below) / (2 * KVP_OFFSET), checks


def fine_step_ppm(table, code):
    """Mean fine step (ppm of the band's middle) of the band that holds the target code."""
    slow, fast = table[(code[0], code[1], 0)], table[(code[0], code[1], FINE_TOP)]
    if not fast > slow > 0:
        raise RunError(f"band of range {code[0]}, coarse {code[1]} has no rising fine span")
    return (fast - slow) / FINE_TOP / ((fast + slow) / 2) * 1e6


# Crossings of the corner ranges

def crossing_header(text, temp=None, passives=None):
    """The corner header with its temperature, or its rscale and cscale, replaced."""
    swaps = []
    if temp is not None:
        swaps.append((r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}"))
    if passives is not None:
        swaps += [(rf"(?m)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={passives:g}")
                  for name in ("rscale", "cscale")]
    for pattern, line in swaps:
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise RunError(f"the corner header has {count} lines for {line.split('=')[0]}, not one")
    return text


def extreme_plans(fine, coarse):
    """One run a range at the same code, each from its own operating point."""
    return [[Dwell(range_code, coarse, fine, settle=dco_codes.first_settle(range_code), window=PROBE_WINDOW)]
            for range_code in range(4)]


def main():
    header = Path(dco_codes.bench_setting("SIGNOFF_HEADER"))
    netlist = Path(dco_codes.bench_setting("SIGNOFF_NETLIST"))
    folder = Path(dco_codes.bench_setting("SIGNOFF_DIR"))
    corner = dco_codes.bench_setting("SIGNOFF_CORNER")
    netlists = dco_codes.dco_netlists([netlist])
    load = dco_codes.BUFFERED_LOAD
    drifts = dco_codes.Drifts()

    # ends of every range
    ends = probe(folder, header, netlists, load, drifts)

    # every band of every range, in two halves
    table = {}
    for range_code in range(4):
        slow, fast = ends[range_code]
        for (plan, step), half in zip(range_plans(range_code, slow, fast), ("low", "high")):
            name = f"range{range_code}_{half}"
            found = dco_codes.run_stepped(folder / name, name, header, netlists, plan, step, half=True, load=load,
                                          bias_fast=True)
            periods = found[2]
            print(f"# {name}: {check_steps(periods, found.step, name):.0f} steps in its shortest period")
            drifts.add(name, plan, found.drifts)
            for dwell, value in zip(plan, periods):
                table[(range_code, dwell.coarse, dwell.fine)] = 1 / value
    f_low, f_high = min(table.values()), max(table.values())
    pairs = overlaps(table)
    worst = min(pairs)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_pct = {worst[0]:.2f}")
    print(f"# least overlap: {worst[1]}")

    # Kvp, fine bits and dither at the 4.8 GHz code
    violations = raise_violations(table)
    try:
        code = target_code(table, TARGET)
    except RunError as error:
        print(f"raise_violations = {len(violations)}")
        raise SystemExit(f"dco_tune: {error}") from None
    plan = kvp_plan(code, 1 / table[(code[0], code[1], 0)])
    step = time_step(1 / TARGET)
    found = dco_codes.run_stepped(folder / "kvp", "kvp", header, netlists, plan, step, half=True, load=load,
                                  bias_fast=True)
    periods = found[2]
    check_steps(periods, found.step, "kvp")
    drifts.add("kvp", plan, found.drifts)
    kvp, checks = kvp_checks([1 / value for value in periods])
    violations = raise_violations(table, checks)
    print(f"kvp_ghz_per_v = {kvp / 1e9:.4f}")
    print(f"kvp_f_ghz = {1 / periods[0] / 1e9:.4f}")
    print(f"# 4.8 GHz code: range {code[0]}, coarse {code[1]}, fine {code[2]}")
    print(f"raise_violations = {len(violations)}")
    for what in violations:
        print(f"# does not raise the frequency: {what}")
    print(f"fine_step_ppm = {fine_step_ppm(table, code):.1f}")

    # crossings of the ss corner: cold, and hot with fast passives
    if corner == "ss":
        base = header.read_text()
        tops = min(1 / table[(range_code, COARSE_TOP, FINE_TOP)] for range_code in range(4))
        bottoms = min(1 / table[(range_code, 0, 0)] for range_code in range(4))
        for name, text, plans, pick, shortest in (
                ("cold", crossing_header(base, temp=-40), extreme_plans(FINE_TOP, COARSE_TOP), max, tops),
                ("fast_passive", crossing_header(base, passives=0.8), extreme_plans(0, 0), min, bottoms)):
            run = folder / name
            run.mkdir(parents=True, exist_ok=True)
            (run / "header.sp").write_text(text)
            step = time_step(CROSSING_MARGIN * shortest)
            frequencies = []
            for plan in plans:
                label = f"{name}{plan[0].range_code}"
                found = dco_codes.run_stepped(run / label, label, run / "header.sp", netlists, plan, step,
                                              half=True, load=load, bias_fast=True)
                check_steps(found[2], found.step, label)
                drifts.add(label, plan, found.drifts)
                frequencies.append(1 / found[2][0])
            value = pick(frequencies)
            print(f"{'f_high_cold_ghz' if name == 'cold' else 'f_low_fast_passive_ghz'} = {value / 1e9:.4f}")

    drifts.report()
    (folder / "band_table.json").write_text(json.dumps(
        {f"{r} {c} {f}": value for (r, c, f), value in sorted(table.items())}, indent=0))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        raise SystemExit(f"dco_tune: {error}") from None
