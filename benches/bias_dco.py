#!/usr/bin/env python3
"""Run bias_dco.sp at one corner and code and print its figures."""
import argparse
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import header  # noqa: E402
import spice  # noqa: E402

DECK = HERE / "bias_dco.sp"
LEAVES = ("ring_stage", "tune_cap", "plate_drv", "ring_bias")
FIGURES = ("freq_ghz", "tail_ua", "supply_ma", "swing_mv", "tail_vds_margin_mv", "pair_vds_margin_mv",
           "start_mv", "start_leak_na", "vbn_mv", "vbp_mv", "vrest_mv")
SETTINGS = ".param range_code=0 coarse_code=0 fine_code=0 supply_scale=1 fast=1 vctrl_offset=0"


def corner_header(corner, temp=None, passives=None):
    """Header of a corner, with the temperature or the rscale and cscale of a crossing put over it."""
    lines = header.header(corner).splitlines()
    if temp is not None:
        lines = [f".temp {temp:g}" if line.startswith(".temp ") else line for line in lines]
    if passives is not None:
        lines += [f".param rscale={passives:g}", f".param cscale={passives:g}"]
    return "\n".join(lines) + "\n"


def deck(head, netlists, range_code, coarse, fine, supply_scale=1.0, fast=1, vctrl_offset=0.0):
    if not (0 <= range_code <= 3 and 0 <= coarse <= 31 and 0 <= fine <= 127 and fast in (0, 1)):
        raise ValueError(f"code out of range: range {range_code}, coarse {coarse}, fine {fine}, fast {fast}")
    text = DECK.read_text()
    if SETTINGS not in text:
        raise ValueError(f"{DECK.name} has no settings line to fill")
    settings = (f".param range_code={range_code} coarse_code={coarse} fine_code={fine} "
                f"supply_scale={supply_scale:g} fast={fast} vctrl_offset={vctrl_offset:g}")
    includes = "\n".join(f".include {Path(path).resolve()}" for path in netlists)
    title, rest = text.split("\n", 1)
    return f"{title}\n{head}{includes}\n" + rest.replace(SETTINGS, settings)


def figures(log):
    """The bench's figures from a log; a missing one is an error."""
    found = spice.figures(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SpiceError(f"no figure {', '.join(missing)} in the log")
    return {name: found[name] for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("range_code", type=int)
    parser.add_argument("coarse", type=int)
    parser.add_argument("fine", type=int)
    parser.add_argument("--supply-scale", type=float, default=1.0)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--passives", type=float, help="rscale and cscale of a crossing")
    parser.add_argument("--vctrl", type=float, default=0.0, help="offset of vctrl from vrest in V")
    parser.add_argument("--slow", action="store_true", help="bias_fast low, filter in")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    cells = args.out / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    netlists = []
    for leaf in LEAVES:
        netlist = cells / f"{leaf}.spice"
        command = [sys.executable, str(ROOT / "xschem" / "netlist.py"), str(ROOT / "xschem" / f"{leaf}.sch"),
                      str(netlist)]
        subprocess.run(command, check=True)
        netlists.append(netlist)
    netlists.append(ROOT / "spice" / "dco.sp")

    head = corner_header(args.corner, args.temp, args.passives)
    text = deck(head, netlists, args.range_code, args.coarse, args.fine, args.supply_scale, 0 if args.slow else 1,
                args.vctrl)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, args.out, "bias_dco")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        sys.exit(f"bias_dco: {error}")
