#!/usr/bin/env python3
"""Frequency pushing of the DCO for a 1 % supply step, at the lowest and the highest code."""
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco_codes  # noqa: E402
from dco_codes import COARSE_TOP, FINE_TOP, Dwell, RunError  # noqa: E402

SUPPLY_STEP = 0.01
SUPPLIES = (1 - SUPPLY_STEP, 1.0, 1 + SUPPLY_STEP)
# Codes, time steps and settle times. The three supplies of one code share a step, so the integration
# error of trap cancels from the figure, and each step gives at least 40 points a cycle up to 10 GHz.
# After the start from the DC point the period of the top code rings (about 0.85 ns a cycle at ss) and the
# bottom code of range 0 relaxes for a few ns. At ss both stay under 2 ppm/ns of drift in their windows
# only after 2.4 and 4.5 ns, against 35 and 12 ppm/ns after the 1.2 and 3.5 ns of the other benches.
ENDS = {"low": ((0, 0, 0), 5e-12, 4.5e-9), "high": ((3, COARSE_TOP, FINE_TOP), 2.5e-12, 2.4e-9)}
# Every supply starts from its own DC operating point with bias_fast high. The logic holds it high until
# the filters have settled on the running ring, so in lock the bias sits where the bypassed bias puts it.
# With the filter in from the balanced DC point, the running ring moves the filtered bias for microseconds
# (about -300 ppm/ns at the lowest code at ff).
WINDOW = 1.2e-9
# The lowest code runs at 0.82 GHz at FF with rscale and cscale at 1.2, where a half of the window holds no
# whole half period. Such a code is run again at every supply with windows that hold one down to 0.6 GHz.
SLOW_WINDOW = 2.4e-9
# The two halves of a window must agree this closely, which bounds the error of a pushing figure from an
# unsettled bias to 0.02 %/%.
DRIFT = 2e-4


def settled_period(kinds, start, stop, drift=DRIFT):
    """Period (s) over start to stop, after checking that both halves of the window agree."""
    middle = (start + stop) / 2
    first = dco_codes.period(kinds, start, middle, half=True)
    second = dco_codes.period(kinds, middle, stop, half=True)
    if abs(second - first) > drift * first:
        raise RunError(f"period moves from {first:.6g} to {second:.6g} s within the window, not settled")
    return dco_codes.period(kinds, start, stop, half=True)


def measure_supply(folder, name, header, netlists, code, step, settle, window, supply, drifts):
    """Frequency (Hz) of one code at one supply, over a window whose halves agree, and the time step it ran at."""
    plan = [Dwell(*code, settle=settle, window=window)]
    stepped = dco_codes.run_stepped(folder / name, name, header, netlists, plan, step, supply, half=True,
                                    bias_fast=True)
    drifts.add(name, plan, stepped.drifts)
    t, signals, _ = stepped
    _, start, stop = dco_codes.dwell_times(plan)[0]
    return 1 / settled_period(dco_codes.crossing_kinds(t, signals), start, stop), stepped.step


def measure_end(folder, header, netlists, end, code, step, settle, drifts):
    """Frequencies (Hz) of one code at every supply, all over windows of one length and at one time step."""
    found, window, waiting = {}, WINDOW, list(SUPPLIES)
    while waiting:
        supply = waiting.pop(0)
        name = f"{end}_{supply * 1000:.0f}"
        try:
            found[supply], used = measure_supply(folder, name, header, netlists, code, step, settle, window, supply,
                                                 drifts)
        except dco_codes.ShortWindow as error:
            if window == SLOW_WINDOW:
                raise
            window = SLOW_WINDOW
            print(f"# {name}: {error}, so the {end} code runs again with windows of {window * 1e9:.1f} ns",
                  flush=True)
            waiting = [value for value in SUPPLIES if value in found or value == supply or value in waiting]
            found = {}
            continue

        # a supply that needed a shorter step takes the others with it
        if used < step:
            step = used
            again = [value for value in found if value != supply]
            if again:
                print(f"# {name} ran at {used * 1e12:.3g} ps, so the other supplies run again at that step",
                      flush=True)
            waiting = [value for value in SUPPLIES if value in again or value in waiting]
            found = {supply: found[supply]}
    return [found[supply] for supply in SUPPLIES]


def pushing(frequencies, step=SUPPLY_STEP):
    """Frequency change (%) per 1 % of supply, for the supply below and above nominal, as (below, above)."""
    low, nominal, high = frequencies
    if not min(frequencies) > 0:
        raise RunError(f"frequencies {frequencies} are not all positive")
    return (nominal - low) / nominal / step, (high - nominal) / nominal / step


def worst(values):
    """The value of largest size."""
    if not values:
        raise RunError("no pushing figure")
    return max(values, key=abs)


def main():
    header = Path(dco_codes.bench_setting("SIGNOFF_HEADER"))
    netlist = Path(dco_codes.bench_setting("SIGNOFF_NETLIST"))
    folder = Path(dco_codes.bench_setting("SIGNOFF_DIR"))
    netlists = dco_codes.dco_netlists([netlist])

    drifts = dco_codes.Drifts()
    figures = {}
    for end, (code, step, settle) in ENDS.items():
        frequencies = measure_end(folder, header, netlists, end, code, step, settle, drifts)
        below, above = pushing(frequencies)
        figures[end] = worst([below, above])
        print(f"# {end} code {code}: {frequencies[1] / 1e9:.4f} GHz, {below:+.3f} %/% below and "
              f"{above:+.3f} %/% above nominal supply")
        print(f"f_{end}_code_ghz = {frequencies[1] / 1e9:.4f}")
        print(f"pushing_{end}_pct_per_pct = {figures[end]:.4f}")
    print(f"pushing_pct_per_pct = {abs(worst(list(figures.values()))):.4f}")
    drifts.report()
    print(f"drift_error_ppm_per_ns = {drifts.largest_error():.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        raise SystemExit(f"dco_push: {error}") from None
