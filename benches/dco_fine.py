#!/usr/bin/env python3
"""Fine-bank monotonicity of the DCO under threshold mismatch, and the phase kick of the 63 to 64 carry."""
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco_codes  # noqa: E402
import dco_tune  # noqa: E402
from mismatch import mismatch_netlist  # noqa: E402
from dco_codes import COARSE_TOP, FINE_TOP, Dwell, RunError  # noqa: E402

SEEDS = range(1, 21)
TARGET = 4.8e9
# Codes in the order they are held. The carries come first as adjacent pairs, and the single low bits last,
# between two runs of code 0, whose readings give any drift left in the ring. That drift is taken out of
# every reading.
SEQUENCE = (127, 95, 96, 63, 64, 31, 32, 0, 16, 8, 4, 2, 1, 0)
CARRIES = (31, 63, 95)
KICK = (63, 64)
# Every seed starts from its own DC operating point with bias_fast low, as in tracking, where the fine bank
# and the dither move. Some seeds run up to a third slower than the nominal ring (seeds 11 and 19 at ff), so
# a window of 1.4 nominal periods can miss the two whole periods that its drift needs. A seed that fails to measure is run again with
# every dwell 1.5 times as long, which a ring that cannot run fails as well.
START = dco_codes.START
SLOW_SEED = 1.5
# Settling in periods: the period relaxes with a time constant of about 0.6 of a period after a step, and
# for longest after a step of 16 codes or more.
SETTLE = 1.5
LONG_SETTLE = 3.0
LONG_STEP = 16
# Two whole periods of some crossing kinds for the drift, for a seed up to 10 % slower than the nominal ring
WINDOW = 1.4
# fine span of the bank in coarse units, only to aim the band near the target
FINE_UNITS = 2.5
# The carry from 63 to 64 is run at 200 steps a period or more, from a quarter period before the window of 63
# to the end of the window of 64. At the bench's 40 steps a period the kick of one seed at ff moved from
# +2.14 to -1.54 ps. The grid's spacing is set for a ring 10 % faster than the nominal one, and the worst
# seed is run again at half the spacing to show that the kick has stopped moving.
KICK_STEPS = 200
GRID_MARGIN = 1.1
GRID_LEAD = 0.25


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


def carry_grid(plan, period, spacing):
    """(start, stop, spacing) of the fine time steps over the carry, for a ring of about the given period."""
    times = dco_codes.dwell_times(plan)
    before, after = (times[SEQUENCE.index(code)] for code in KICK)
    return before[1] - GRID_LEAD * period, after[2], spacing


def grid_spacing(period, steps=KICK_STEPS, margin=GRID_MARGIN):
    """Breakpoint spacing that holds a ring of period / margin to the given steps a period.

    ngspice takes about four steps between two breakpoints, the longest about 0.53 of the spacing.
    """
    return period / margin / steps / 0.53


def carry_steps(stepped, plan, grid):
    """Steps a period over the carry: the shorter of the periods at 63 and 64 over the longest step there."""
    t, _, periods = stepped
    index = SEQUENCE.index(KICK[0])
    return min(periods[index:index + 2]) / dco_codes.largest_step(t, grid[0], grid[1])


def seed_kick(stepped, plan):
    """Phase kick (s) of the 63 to 64 carry in a seed's run."""
    t, signals, _ = stepped
    times = dco_codes.dwell_times(plan)
    before, after = (times[SEQUENCE.index(code)] for code in KICK)
    kinds = dco_codes.crossing_kinds(t, signals)
    return dco_codes.phase_kick(kinds, after[0] + dco_codes.EDGE / 2, before[1:], after[1:])


def run_seed(run, header, netlists, plan, step, spacing, period, nodes, load):
    """A seed's stepped run, made again at a step and grid of its own when its ring runs faster than they
    allow.

    Some seeds run much faster than the nominal ring (seed 13 at tt, 140 against 197 ps at fine 127, with
    90 mV of swing), and sizing every seed's step for them would take 40 % more steps in every seed.
    """
    grid = carry_grid(plan, period, spacing)
    stepped = dco_codes.run_stepped(run, "fine", header, netlists, plan, step, nodes=nodes, load=load,
                                    bias_fast=False, grid=grid)
    shortest = min(stepped[2])
    steps = carry_steps(stepped, plan, grid)
    if shortest / stepped.step >= dco_tune.LEAST_STEPS and steps >= KICK_STEPS:
        return stepped, grid
    own = min(dco_tune.time_step(shortest), stepped.step)
    spacing *= min(steps / KICK_STEPS / GRID_MARGIN, 1.0)
    grid = carry_grid(plan, period, spacing)
    print(f"# {run.name}: shortest period {shortest * 1e12:.1f} ps, {steps:.0f} steps a period over the carry, "
          f"run again at {own * 1e12:.3g} ps with a grid of {spacing * 1e12:.3g} ps")
    stepped = dco_codes.run_stepped(run, "fine", header, netlists, plan, own, nodes=nodes, load=load,
                                    bias_fast=False, grid=grid)
    dco_tune.check_steps(stepped[2], stepped.step, run.name)
    if (steps := carry_steps(stepped, plan, grid)) < KICK_STEPS:
        raise RunError(f"{run.name}: {steps:.0f} steps a period over the carry, {KICK_STEPS} needed")
    return stepped, grid


def reaches(ends):
    try:
        fine_band(ends)
    except RunError:
        return False
    return True


def main():
    header = Path(dco_codes.bench_setting("SIGNOFF_HEADER"))
    netlist = Path(dco_codes.bench_setting("SIGNOFF_NETLIST"))
    folder = Path(dco_codes.bench_setting("SIGNOFF_DIR"))
    nominal = dco_codes.dco_netlists([netlist])
    nodes = dco_codes.ring_nodes(nominal)
    load = dco_codes.BUFFERED_LOAD
    drifts = dco_codes.Drifts()

    # a band near 4.8 GHz, without mismatch
    ends = dco_tune.probe(folder, header, nominal, load, drifts, enough=reaches)
    range_code, coarse = fine_band(ends)
    slow = dco_tune.period_estimate(coarse, *ends[range_code])
    step = dco_tune.time_step(1 / TARGET)
    print(f"# fine bank at range {range_code}, coarse {coarse}")

    # the nominal ring sets the time step and the carry grid of the seeds
    plan = [Dwell(range_code, coarse, code, settle=START if index == 0 else LONG_SETTLE * slow,
                  window=WINDOW * slow) for index, code in enumerate((SEQUENCE[0], KICK[0]))]
    found = dco_codes.run_stepped(folder / "nominal", "nominal", header, nominal, plan, step, half=True,
                                  load=load, bias_fast=False)
    drifts.add("nominal", plan, found.drifts)
    shortest, carry_period = found[2]
    step = dco_tune.time_step(shortest)
    spacing = grid_spacing(carry_period)
    print(f"# seeds at {step * 1e12:.3g} ps and a carry grid of {spacing * 1e12:.3g} ps, nominal period "
          f"{shortest * 1e12:.1f} ps at fine {SEQUENCE[0]} and {carry_period * 1e12:.1f} ps at fine {KICK[0]}")

    # one run a seed
    all_steps, kicks, spans, swings, grids, least_steps, failed = [], {}, [], [], {}, {}, []
    for seed in SEEDS:
        run = folder / f"seed{seed}"
        run.mkdir(parents=True, exist_ok=True)
        text, count = mismatch_netlist(nominal, seed)
        (run / "mismatch.sp").write_text(text)
        netlists = [netlist, run / "mismatch.sp"]
        plan = seed_plan(range_code, coarse, slow)
        try:
            stepped, grid = run_seed(run, header, netlists, plan, step, spacing, slow, nodes, load)
        except RunError as error:
            print(f"# seed {seed}: {error}; run again with longer dwells")
            plan = seed_plan(range_code, coarse, SLOW_SEED * slow)
            try:
                stepped, grid = run_seed(run, header, netlists, plan, step, spacing, SLOW_SEED * slow, nodes,
                                         load)
            except RunError as error:
                print(f"# seed {seed} with longer dwells: {error}")
                failed.append(seed)
                continue
        t, signals, found = stepped
        times = dco_codes.dwell_times(plan)
        drifts.add(f"seed{seed}", plan, stepped.drifts)
        swings.append(min(dco_codes.swing(t, signals, start, stop) for _, start, stop in times))
        periods = drift_corrected([(dwell.fine, (start + stop) / 2, value)
                                   for dwell, (_, start, stop), value in zip(plan, times, found)])
        steps = fine_steps(periods)
        all_steps += steps
        spans.append(periods[0] - periods[FINE_TOP])
        kicks[seed] = seed_kick(stepped, plan)
        grids[seed] = (run, netlists, plan, stepped.step, grid)
        least_steps[seed] = carry_steps(stepped, plan, grid)
        print(f"# seed {seed}: {count} devices, {reversals(steps)} reversals, least step "
              f"{min(steps) / (spans[-1] / FINE_TOP):.3f} LSB, kick {kicks[seed] * 1e12:+.3f} ps at "
              f"{least_steps[seed]:.0f} steps a period, least differential swing {swings[-1] * 1e3:.0f} mV")

    if not all_steps:
        raise RunError("no seed could be measured")
    lsb = np.mean(spans) / FINE_TOP
    worst = max(kicks, key=lambda seed: abs(kicks[seed]))

    # the worst kick again at half the grid spacing
    run, netlists, plan, seed_step, (start, stop, spacing) = grids[worst]
    again = dco_codes.run_stepped(run.parent / f"{run.name}_half_grid", "fine", header, netlists, plan,
                                  seed_step, nodes=nodes, load=load, bias_fast=False,
                                  grid=(start, stop, spacing / 2))
    drifts.add(f"seed{worst} half grid", plan, again.drifts)
    finer = seed_kick(again, plan)
    print(f"# seed {worst}: kick {kicks[worst] * 1e12:+.3f} ps at {least_steps[worst]:.0f} steps a "
          f"period and {finer * 1e12:+.3f} ps at {carry_steps(again, plan, (start, stop)):.0f}")

    print(f"reversals = {reversals(all_steps)}")
    print(f"least_step_lsb = {min(all_steps) / lsb:.3f}")
    print(f"kick_ps = {abs(kicks[worst]) * 1e12:.3f}")
    print(f"kick_half_grid_ps = {abs(finer) * 1e12:.3f}")
    print(f"kick_moves_ps = {abs(finer - kicks[worst]) * 1e12:.3f}")
    print(f"kick_steps_per_period = {min(least_steps.values()):.0f}")
    print(f"fine_lsb_ps = {lsb * 1e12:.4f}")
    print(f"least_swing_mv = {min(swings) * 1e3:.1f}")
    drifts.report()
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
