#!/usr/bin/env python3
"""Fine-bank monotonicity of the DCO under threshold mismatch, and the phase kick of the 63 to 64 carry."""
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco_codes  # noqa: E402
import dco_tune  # noqa: E402
from dco_codes import COARSE_TOP, FINE_TOP, Dwell, RunError  # noqa: E402

SEEDS = range(1, 21)
SIGMA = 0.015
TARGET = 4.8e9
# Codes in the order they are held. The carries come first as adjacent pairs, and the single low bits last,
# between two runs of code 0. The bias filter capacitors charge through their resistors for microseconds
# after power-up even with the filter bypassed, and the period drifts by about 7e-5 a nanosecond; the two
# code 0 readings give that drift, which is taken out of every reading.
SEQUENCE = (127, 95, 96, 63, 64, 31, 32, 0, 16, 8, 4, 2, 1, 0)
CARRIES = (31, 63, 95)
KICK = (63, 64)
# The nominal run starts from the probe's state at the nearer end of its range, and every seed starts from
# its last node voltages. Now and then a seed's ring dies down after such a start and needs 2 ns to grow
# again (seed 3 at ss), and some seeds run up to a third slower than the nominal ring (seeds 11 and 19 at
# ff), so a window of 1.25 nominal periods can miss a whole period. A seed that fails to measure is run
# again from power-up with every dwell 1.5 times as long, which a ring that cannot run fails as well.
POWER_UP = dco_tune.POWER_UP
START = 1.5e-9
SLOW_SEED = 1.5
# Settling in periods: the period relaxes with a time constant of about 0.6 of a period after a step, and
# for longest after a step of 16 codes or more.
SETTLE = 1.5
LONG_SETTLE = 3.0
LONG_STEP = 16
# a whole period of some crossing kind, with a margin
WINDOW = 1.25
# fine span of the bank in coarse units, only to aim the band near the target
FINE_UNITS = 2.5


# Mismatch copy of the DCO

def nfin_expression(line):
    found = re.search(r"\bnfin\s*=\s*(\S+)", line, re.IGNORECASE)
    return found[1].strip("{}'\"") if found else None


def mismatch_netlist(netlists, seed, sigma=SIGMA, top="dco"):
    """A copy of the DCO in which every BSIM-CMG device has a threshold offset of its own.

    Each subcircuit instance below the DCO gets a copy of its subcircuit under a name of its own, and every
    device line in it (names start with N) gets delvtrand = sigma z / sqrt(nfin), with z drawn from a fixed
    seed in netlist order. nfin stays an expression, so a leaf's fins parameter sets the sigma of each copy.
    Returns the netlist text and the number of devices.
    """
    cells = {}
    for path in netlists:
        lines = dco_codes.logical_lines(Path(path).read_text())
        for index, line in enumerate(lines):
            words = line.split()
            if words[0].lower() == ".subckt":
                end = next(position for position in range(index, len(lines))
                           if lines[position].split()[0].lower() == ".ends")
                cells.setdefault(words[1].lower(), (line, lines[index + 1:end]))
    if top not in cells:
        raise RunError(f"no .subckt {top} in the netlists")
    random = np.random.default_rng(seed)
    written, count = [], 0

    def copy(name, new_name):
        nonlocal count
        heading, body = cells[name]
        words = heading.split()
        out = [" ".join([words[0], new_name] + words[2:])]
        for line in body:
            words = line.split()
            first = words[0].lower()
            if first.startswith("n"):
                shift = sigma * random.standard_normal()
                fins = nfin_expression(line)
                value = f"{{{shift:.6g}/sqrt({fins})}}" if fins else f"{shift:.6g}"
                out.append(f"{line} delvtrand={value}")
                count += 1
            elif first.startswith("x"):
                cell_at = max(position for position, word in enumerate(words) if "=" not in word)
                cell = words[cell_at].lower()
                if cell not in cells:
                    raise RunError(f"{line}: no .subckt {cell} in the netlists")
                child = f"{cell}__{new_name}_{words[0].lower()}"
                copy(cell, child)
                words[cell_at] = child
                out.append(" ".join(words))
            else:
                out.append(line)
        out.append(f".ends {new_name}")
        written.append("\n".join(out))

    copy(top, top)
    return f"* DCO with threshold mismatch, seed {seed}\n" + "\n\n".join(written) + "\n", count


# Schedule and figures

def fine_band(ends, target=TARGET):
    """(range, coarse) of a band near the target at mid fine code, from the (slow, fast) periods of every
    range: the lowest range whose top reaches 5 % above the target."""
    for range_code in sorted(ends):
        slow, fast = ends[range_code]
        if 1 / fast >= 1.05 * target:
            units = (slow - 1 / target) / (slow - fast) * (COARSE_TOP + FINE_UNITS) - FINE_UNITS / 2
            return range_code, int(min(max(round(units), 0), COARSE_TOP))
    raise RunError(f"no range reaches {1.05 * target / 1e9:.3g} GHz")


def seed_plan(range_code, coarse, period, start=START):
    dwells = []
    for index, fine in enumerate(SEQUENCE):
        if index == 0:
            settle = start
        else:
            settle = (LONG_SETTLE if abs(fine - SEQUENCE[index - 1]) >= LONG_STEP else SETTLE) * period
        dwells.append(Dwell(range_code, coarse, fine, settle=settle, window=WINDOW * period))
    return dwells


def drift_corrected(readings):
    """Periods by code from (code, mid-window time, period) readings, less the linear drift that two
    readings of code 0 show, referred to the time of the first."""
    zeros = [(time, value) for code, time, value in readings if code == 0]
    if len(zeros) != 2:
        raise RunError(f"{len(zeros)} readings of code 0, two needed for the drift")
    (first, before), (last, after) = zeros
    rate = (after - before) / (last - first)
    periods = {}
    for code, time, value in readings:
        periods.setdefault(code, value - rate * (time - first))
    return periods


def trailing_ones(code):
    count = 0
    while code & 1:
        code >>= 1
        count += 1
    return count


def fine_steps(periods):
    """Period decrease (s) of every fine step n to n + 1, from a dict of measured periods by code.

    A binary bank can only reverse where a carry toggles its low bits, and a step with k trailing ones is
    bit k less bits 0 to k - 1. Those weights are taken in period, which is close to linear in the bank's
    capacitance, from the single bits against code 0. The carries 31, 63 and 95, where that sum is too
    large to trust, are the measured adjacent pairs.
    """
    weight = {bit: periods[0] - periods[1 << bit] for bit in range(5)}
    steps = []
    for code in range(FINE_TOP):
        if code in CARRIES:
            steps.append(periods[code] - periods[code + 1])
        else:
            ones = trailing_ones(code)
            if ones > 4:
                raise RunError(f"step {code} to {code + 1} is neither a low carry nor a measured one")
            steps.append(weight[ones] - sum(weight[bit] for bit in range(ones)))
    return steps


def reversals(steps):
    """Steps that fail to raise the frequency, i.e. do not shorten the period."""
    return sum(1 for step in steps if not step > 0)


def worst_kick(kicks):
    """The kick of largest size, with its sign."""
    if not kicks:
        raise RunError("no phase kick measured")
    return max(kicks, key=abs)


def run_seed(run, header, netlists, plan, step, nodes, warm, load):
    """A seed's stepped run, made again at a step of its own when its ring runs faster than the step allows.

    Some seeds run much faster than the nominal ring (seed 13 at tt, 140 against 197 ps at fine 127, with
    90 mV of swing), and sizing every seed's step for them would take 40 % more steps in every seed.
    """
    stepped = dco_codes.run_stepped(run, "fine", header, netlists, plan, step, nodes=nodes, warm=warm, load=load)
    shortest = min(stepped[2])
    if shortest / stepped.step >= dco_tune.LEAST_STEPS:
        return stepped
    own = dco_tune.time_step(shortest)
    print(f"# {run.name}: shortest period {shortest * 1e12:.1f} ps, run again at {own * 1e12:.3g} ps")
    stepped = dco_codes.run_stepped(run, "fine", header, netlists, plan, own, nodes=nodes, warm=warm, load=load)
    dco_tune.check_steps(stepped[2], stepped.step, run.name)
    return stepped


def main():
    header = Path(dco_codes.bench_setting("SIGNOFF_HEADER"))
    netlist = Path(dco_codes.bench_setting("SIGNOFF_NETLIST"))
    folder = Path(dco_codes.bench_setting("SIGNOFF_DIR"))
    nominal = dco_codes.dco_netlists([netlist])
    nodes = dco_codes.ring_nodes(nominal)
    load = dco_codes.BUFFERED_LOAD

    # a band near 4.8 GHz, without mismatch
    plan = dco_tune.probe_plan()
    periods = dco_codes.run_stepped(folder / "probe", "probe", header, nominal, plan, dco_tune.PROBE_STEP,
                                    half=True, save=True, load=load)[2]
    ends = {}
    for dwell, value in zip(plan, periods):
        ends.setdefault(dwell.range_code, []).append(value)
    states = dco_tune.probe_states(folder / "probe", plan)
    range_code, coarse = fine_band(ends)
    slow = dco_tune.period_estimate(coarse, *ends[range_code])
    step = dco_tune.time_step(1 / TARGET)
    print(f"# fine bank at range {range_code}, coarse {coarse}")

    # the nominal state that every seed starts from
    plan = seed_plan(range_code, coarse, slow)
    nearest = (range_code, 0, 0) if coarse < dco_tune.HALF else (range_code, COARSE_TOP, FINE_TOP)
    first = [Dwell(range_code, coarse, SEQUENCE[0], settle=START, window=plan[0].window)]
    shortest = dco_codes.run_stepped(folder / "warm", "warm", header, nominal, first, step, half=True,
                                     warm=states[nearest], save=True, load=load)[2][0]
    warm = dco_codes.final_voltages(folder / "warm" / "warm.raw")
    (folder / "warm" / "warm.raw").unlink()
    step = dco_tune.time_step(shortest)
    print(f"# seeds at {step * 1e12:.3g} ps, nominal period {shortest * 1e12:.1f} ps at fine {SEQUENCE[0]}")

    # one run a seed
    all_steps, kicks, spans, swings, failed = [], [], [], [], []
    for seed in SEEDS:
        run = folder / f"seed{seed}"
        run.mkdir(parents=True, exist_ok=True)
        text, count = mismatch_netlist(nominal, seed)
        (run / "mismatch.sp").write_text(text)
        netlists = [netlist, run / "mismatch.sp"]
        plan = seed_plan(range_code, coarse, slow)
        try:
            stepped = run_seed(run, header, netlists, plan, step, nodes, warm, load)
        except RunError as error:
            print(f"# seed {seed} from the nominal state: {error}; run again from power-up")
            plan = seed_plan(range_code, coarse, SLOW_SEED * slow, POWER_UP)
            try:
                stepped = run_seed(run, header, netlists, plan, step, nodes, None, load)
            except RunError as error:
                print(f"# seed {seed} from power-up: {error}")
                failed.append(seed)
                continue
        t, signals, found = stepped
        times = dco_codes.dwell_times(plan)
        swings.append(min(dco_codes.swing(t, signals, start, stop) for _, start, stop in times))
        periods = drift_corrected([(dwell.fine, (start + stop) / 2, value)
                                   for dwell, (_, start, stop), value in zip(plan, times, found)])
        steps = fine_steps(periods)
        all_steps += steps
        spans.append(periods[0] - periods[FINE_TOP])
        before, after = (times[SEQUENCE.index(code)] for code in KICK)
        kinds = dco_codes.crossing_kinds(t, signals)
        kicks.append(dco_codes.phase_kick(kinds, after[0] + dco_codes.EDGE / 2, before[1:], after[1:]))
        print(f"# seed {seed}: {count} devices, {reversals(steps)} reversals, least step "
              f"{min(steps) / (spans[-1] / FINE_TOP):.3f} LSB, kick {kicks[-1] * 1e12:+.3f} ps, "
              f"least differential swing {swings[-1] * 1e3:.0f} mV")

    if not all_steps:
        raise RunError("no seed could be measured")
    lsb = np.mean(spans) / FINE_TOP
    print(f"reversals = {reversals(all_steps)}")
    print(f"least_step_lsb = {min(all_steps) / lsb:.3f}")
    print(f"kick_ps = {abs(worst_kick(kicks)) * 1e12:.3f}")
    print(f"fine_lsb_ps = {lsb * 1e12:.4f}")
    print(f"least_swing_mv = {min(swings) * 1e3:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")

    # The figures above cover the seeds that ran, and a seed that could not be measured fails the bench.
    if failed:
        raise RunError(f"{'seeds' if len(failed) > 1 else 'seed'} {', '.join(map(str, failed))} could not be "
                       f"measured, so the figures above cover {len(SEEDS) - len(failed)} of {len(SEEDS)} seeds")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        raise SystemExit(f"dco_fine: {error}") from None
