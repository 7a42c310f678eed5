#!/usr/bin/env python3
"""Compile the integral path for ngspice's d_cosim (Icarus through ivlng) with its preset and gains fixed."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import header  # noqa: E402
import kitcells  # noqa: E402

SOURCES = [ROOT / "rtl" / "txpll_integral.sv", ROOT / "rtl" / "txpll_integral_cosim.sv"]
TOP = "txpll_integral_cosim"
KIT = ["INVx2_ASAP7_75t_R"]


def number(text):
    return int(text, 0)


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--preset", type=number, default=64 << 12,
                        help="whole accumulator value, integer and fraction (e.g. 0x40000 is 64.0)")
    parser.add_argument("--acq-shift", type=number, default=6)
    parser.add_argument("--track-shift", type=number, default=12)
    parser.add_argument("--track", type=number, choices=[0, 1], default=1)
    parser.add_argument("--frac", type=number, default=12)
    parser.add_argument("--name", default="txpll_integral.vvp")
    parser.add_argument("--bench-files", metavar="CORNER",
                        help="also write header.sp for this corner and kit.sp for the smoke deck")
    return parser.parse_args()


def main():
    args = options()
    if args.frac < 10:
        raise SystemExit("the accumulator needs at least 10 fractional bits")
    if not 0 <= args.preset < 1 << (args.frac + 7):
        raise SystemExit(f"preset {args.preset:#x} does not fit 7.{args.frac} bits")
    for shift in (args.acq_shift, args.track_shift):
        if not 0 <= shift <= 15:
            raise SystemExit(f"shift {shift} does not fit 4 bits")

    args.outdir.mkdir(parents=True, exist_ok=True)
    values = {"FRAC": args.frac, "PRESET": args.preset, "ACQ_SHIFT": args.acq_shift,
              "TRACK_SHIFT": args.track_shift, "TRACK": args.track}
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(args.outdir / args.name)]
    command += [f"-P{TOP}.{key}={value}" for key, value in values.items()]
    command += [str(source) for source in SOURCES]
    subprocess.run(command, check=True)

    # ngspice is started in outdir, since ivlng finds the .vvp relative to it
    header.spiceinit(args.outdir)
    if args.bench_files:
        (args.outdir / "header.sp").write_text(header.header(args.bench_files))
        (args.outdir / "kit.sp").write_text(kitcells.cells(KIT))

    fraction = args.preset & ((1 << args.frac) - 1)
    print(f"{args.outdir / args.name}: preset {args.preset >> args.frac} + {fraction}/{1 << args.frac}, "
          f"acq_shift {args.acq_shift}, track_shift {args.track_shift}, track {args.track}")


if __name__ == "__main__":
    main()
