#!/usr/bin/env python3
"""Quick look at one corner: the model's lock transient and the jitter by source, from a corner table alone."""
import argparse
import math
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

import numpy as np  # noqa: E402

import characterise  # noqa: E402
import loop_model  # noqa: E402
import noise  # noqa: E402

RATIO = 16
START_PHASES = 8
CYCLES = 3000
SHOWN_AFTER_LOCK = 64
AVERAGE = 16


def transient(table, ratio=RATIO, phases=START_PHASES):
    """Lock times at each start phase, and the cycles of the phase with the longest lock time.

    Each cycle is (lock flag, phase error in s or None, fine code, dither bit).
    """
    times = {step: loop_model.lock_times(table, ratio, step / phases, CYCLES) for step in range(phases)}
    slowest = max(times, key=lambda step: times[step]["lock"])
    if math.isinf(times[slowest]["lock"]):
        raise loop_model.ModelError(f"no lock within {CYCLES} cycles at N = {ratio}, start phase {slowest}/{phases}")
    period = 1 / table["f_ref_hz"]
    length = int(round(times[slowest]["lock"] / period)) + SHOWN_AFTER_LOCK
    cycles = [(lock, error, codes["fine"], codes["dither"]) for _, (lock, error, codes) in
              zip(range(length), loop_model.lock_run(table, ratio, slowest / phases))]
    return times, slowest, cycles


def print_transient(table, times, slowest, cycles, ratio=RATIO, phases=START_PHASES):
    period = 1 / table["f_ref_hz"]
    print(f"# lock transient at N = {ratio} from the end of the band search, start phase {slowest}/{phases} "
          "of a DCO period (the slowest to lock)")
    print("cycle  error_ps  fine  dither  lock")
    for number, (lock, error, fine, dither) in enumerate(cycles):
        if number < 16 or number % 16 == 0 or number == len(cycles) - 1:
            shown = f"{error * 1e12:8.2f}" if error is not None else "       -"
            print(f"{number:5d}  {shown}  {fine:4d}  {dither:6d}  {int(bool(lock)):4d}")
    print("# lock times by start phase (us): lock, errors within 10 ps, lock flag")
    for step, found in times.items():
        print(f"phase {step}/{phases}: {found['lock'] * 1e6:.3f}, {found['settle'] * 1e6:.3f}, "
              f"{found['declare'] * 1e6:.3f}")
    worst = times[slowest]
    print(f"quick_lock_time_us = {worst['lock'] * 1e6:.3g}")
    print(f"quick_lock_settle_us = {max(found['settle'] for found in times.values()) * 1e6:.3g}")
    print(f"# {len(cycles)} cycles of {period * 1e9:.3f} ns from the end of the search")


def jitter(table, folder):
    """The jitter estimate from the noise runs that the table carries."""
    if "noise_runs" not in table:
        raise noise.NoiseError("the table holds no noise runs, so the jitter cannot be estimated from it; "
                               "make model-tables writes tables that hold them")
    return noise.estimate(table, noise.restored(table["noise_runs"]), folder)


def picture(path, table, cycles, figures, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    period = 1 / table["f_ref_hz"]
    figure, (top, middle, right) = plt.subplots(1, 3, figsize=(9.0, 3.4), dpi=80,
                                                gridspec_kw={"width_ratios": [1.3, 1.3, 1]})
    numbers = [k for k, (_, error, _, _) in enumerate(cycles) if error is not None]
    top.plot([k * period * 1e6 for k in numbers], [cycles[k][1] * 1e12 for k in numbers], lw=1)
    top.axhline(10, color="grey", lw=0.5, ls=":")
    top.axhline(-10, color="grey", lw=0.5, ls=":")
    top.set_xlabel("time after the search (µs)")
    top.set_ylabel("fb − ref (ps)")
    top.set_title(f"phase error, N = {RATIO}", fontsize=9)
    times = [k * period * 1e6 for k in range(len(cycles))]
    codes = np.array([fine + dither for _, _, fine, dither in cycles], dtype=float)
    middle.step(times, [fine for _, _, fine, _ in cycles], where="post", lw=1, label="fine code")
    middle.plot(times[AVERAGE - 1:], np.convolve(codes, np.ones(AVERAGE) / AVERAGE, mode="valid"), lw=1,
                label=f"with dither, mean of {AVERAGE} cycles")
    middle.legend(fontsize=7, loc="lower right")
    middle.set_xlabel("time after the search (µs)")
    middle.set_ylabel("code")
    middle.set_title("integral path", fontsize=9)
    if figures:
        names = [name for name in noise.NAMES]
        values = [figures[f"jitter_{name}_ps"] for name in names]
        right.barh(range(len(names)), values)
        right.set_yticks(range(len(names)), [noise.NAMES[name] for name in names], fontsize=7)
        right.invert_yaxis()
        right.set_xlabel("rms jitter (ps)")
        right.set_title(f"jitter {figures['jitter_ps']:.3g} ps, estimate", fontsize=9)
    else:
        right.text(0.5, 0.5, "no noise runs in the table", ha="center", va="center", fontsize=8)
        right.set_axis_off()
    for axes in (top, middle):
        axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.subplots_adjust(bottom=0.22)
    figure.text(0.01, 0.01, f"model/quick.py on {source}", fontsize=7)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="corner table (model/tables/CORNER.json or a model run's table.json)")
    parser.add_argument("--png", help="picture to write")
    parser.add_argument("--folder", help="where the estimate writes its noise.json (default beside the picture)")
    args = parser.parse_args()
    begun = time.process_time()
    try:
        table = characterise.load(args.table)
    except characterise.CharacterisationError as error:
        raise SystemExit(f"quick: {error}")
    print(f"# table {args.table}, corner {table['corner']}, from: {table.get('generator', 'no generator named')}")

    times, slowest, cycles = transient(table)
    print_transient(table, times, slowest, cycles)

    # jitter by source, from the stored noise runs
    folder = Path(args.folder or (Path(args.png).parent if args.png else "build/quick"))
    failed = None
    figures = {}
    try:
        figures = jitter(table, folder)
        for line in noise.statements(figures):
            print(line)
        for name, value in figures.items():
            if isinstance(value, (int, float)):
                print(f"{name} = {float(value):.4g}")
    except noise.NoiseError as error:
        failed = str(error)

    if args.png:
        picture(args.png, table, cycles, figures, args.table)
        print(f"picture: {args.png}")
    print(f"# {time.process_time() - begun:.1f} CPU seconds")
    if failed:
        raise SystemExit(f"quick: jitter not given: {failed}")


if __name__ == "__main__":
    main()
