#!/usr/bin/env python3
"""Count input cycles per feedback cycle of the divider for N = 8 to 16 at one corner."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import header  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402

RATIOS = range(8, 17)
# gmin and source stepping notes are ordinary, these lines are not
FAILURE = re.compile(r"(?im)^.*(error|aborted|solution failed|timestep too small|failed!).*$")
KIT = ["INVx2_ASAP7_75t_R", "INVxp33_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
LEAVES = ["div23", "cml2cmos", "clk_buf"]


def cells(folder):
    """Leaf netlists, the divider and the kit cells the deck needs, outside sign-off."""
    sys.path.insert(0, str(ROOT / "xschem"))
    import netlist
    parts = []
    for leaf in LEAVES:
        target = folder / f"{leaf}.spice"
        netlist.netlist(ROOT / "xschem" / f"{leaf}.sch", target)
        parts.append(target.read_text())
    parts.append((ROOT / "spice" / "divider.sp").read_text())
    parts.append(kitcells.cells(KIT))
    return "\n".join(parts)


def deck(folder, corner, source):
    body = source.read_text().split("\n", 1)
    if os.environ.get("SIGNOFF_HEADER"):
        # sign-off lists the leaves only, so the divider level comes from the project
        includes = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
        includes += (ROOT / "spice" / "divider.sp").read_text() + kitcells.cells(KIT)
    else:
        includes = header.header(corner) + cells(folder)
    return body[0] + "\n" + includes + "\n" + body[1]


def ratios(time, clock, feedback, vdd):
    """Input rising edges between successive feedback rising edges, after two settling cycles."""
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")[2:]
    if feedback_edges.size < 2:
        raise ValueError(f"{feedback_edges.size + 2} feedback edges, too few to count a ratio")
    return [int(np.sum((clock_edges >= a) & (clock_edges < b))) for a, b in zip(feedback_edges, feedback_edges[1:])]


def count(path, vdd):
    """Ratios from one wrdata file of v(clk) and v(fb), written without a single time scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 2 or not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: not two vectors on one time scale")
    return ratios(data[:, 0], data[:, 1], data[:, 3], vdd)


def single(source, corner):
    """Run one of the other block decks outside sign-off and print its figures."""
    folder = ROOT / "build" / "div" / f"{source.stem}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header.spiceinit(folder)
    (folder / "run.sp").write_text(deck(folder, corner, source))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    for line in log.splitlines():
        if " = " in line and not line.startswith(("Reference", "No. of")):
            print(line.strip())
    broken = run.returncode != 0 or FAILURE.search(log) is not None
    if broken:
        print(f"ngspice reported an error, see {folder / 'run.log'}", file=sys.stderr)
    return 1 if broken else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--deck", type=Path, help="run another block deck instead of the ratio sweep")
    parser.add_argument("--sweep", type=Path, default=ROOT / "benches" / "divider_ratio.sp",
                        help="ratio deck, for instance a copy with a fault put in")
    args = parser.parse_args()
    if args.deck:
        return single(args.deck.resolve(), args.corner)
    name = "ratio" if args.sweep.stem == "divider_ratio" else args.sweep.stem
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "div" / f"{name}_{args.corner}"))
    folder.mkdir(parents=True, exist_ok=True)
    header.spiceinit(folder)
    (folder / "ratio.sp").write_text(deck(folder, args.corner, args.sweep.resolve()))
    for old in folder.glob("ratio_[0-9]*"):
        old.unlink()

    run = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ratio.log").write_text(log)
    broken = run.returncode != 0 or FAILURE.search(log) is not None
    vdd = float(os.environ.get("SIGNOFF_VDD", header.corner(args.corner)["vdd"]))

    # a missing or short record counts as an error, never as a pass
    errors = 0
    for ratio in RATIOS:
        path = folder / f"ratio_{ratio}"
        try:
            counts = count(path, vdd)
        except (OSError, ValueError) as error:
            print(f"ratio_{ratio}: {error}", file=sys.stderr)
            counts = []
        good = len(counts) >= 3 and all(value == ratio for value in counts)
        errors += not good
        shown = counts[0] if counts and len(set(counts)) == 1 else "/".join(map(str, counts)) or "none"
        print(f"ratio_{ratio} = {shown}")
    if broken:
        errors = len(RATIOS)
        print("ngspice reported an error, see ratio.log", file=sys.stderr)
    print(f"ratio_errors = {errors}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
