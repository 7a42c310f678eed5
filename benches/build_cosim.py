#!/usr/bin/env python3
"""Compile the logic for ngspice's d_cosim (Icarus through ivlng) with its register contents fixed."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import header  # noqa: E402
import kitcells  # noqa: E402

RTL = ROOT / "rtl"
CTRL_SOURCES = [RTL / f"{name}.sv" for name in (
    "txpll_ctrl_cosim", "txpll_ctrl", "txpll_regs", "txpll_band_search", "txpll_lock_detect",
    "txpll_edge_counter", "txpll_ref_monitor", "txpll_integral")]
KIT = ["INVx2_ASAP7_75t_R"]

# Wrapper parameters of the control top and their bit widths
CTRL_FIELDS = {"DIV": 5, "ICP": 5, "PUMP_CONSTANT": 11, "BAND_RANGE": 2, "BAND_COARSE": 5, "FINE": 7,
               "FINE_FRACTION": 12, "CODES_PER_UNIT": 7, "ACQ_SHIFT": 4, "TRACK_SHIFT": 4, "COUNT_SHIFT": 4,
               "LOCK_SHIFT": 4, "HOLD_BAND": 1, "HOLD_ICP": 1, "AUTO_RECAL": 1, "BIAS_WAIT": 13}


def number(text):
    return int(text, 0)


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--top", choices=["ctrl"], default="ctrl", help="the control logic, the only top")
    parser.add_argument("--name", default="txpll_ctrl.vvp", help="name of the .vvp")
    parser.add_argument("--bench-files", metavar="CORNER",
                        help="also write header.sp for this corner and kit.sp for the smoke deck")

    ctrl = parser.add_argument_group("registers")
    ctrl.add_argument("--div", type=number, default=16)
    ctrl.add_argument("--icp", type=number, default=6)
    ctrl.add_argument("--pump-constant", type=number, default=1750)
    ctrl.add_argument("--band-range", type=number, default=0)
    ctrl.add_argument("--band-coarse", type=number, default=16)
    ctrl.add_argument("--fine", type=number, default=64)
    ctrl.add_argument("--fine-fraction", type=number, default=0, help="FINE_FRAC, in 1/4096 of a fine code")
    ctrl.add_argument("--codes-per-unit", type=number, default=0)
    ctrl.add_argument("--acq-shift", type=number, default=5)
    ctrl.add_argument("--track-shift", type=number, default=10)
    ctrl.add_argument("--count-shift", type=number, default=8)
    ctrl.add_argument("--lock-shift", type=number, default=6)
    ctrl.add_argument("--hold-band", type=number, choices=[0, 1], default=1)
    ctrl.add_argument("--hold-icp", type=number, choices=[0, 1], default=0)
    ctrl.add_argument("--auto-recal", type=number, choices=[0, 1], default=0)
    ctrl.add_argument("--bias-wait", type=number, default=4096,
                      help="reference cycles that bias_fast stays high after reset, a restart or a range change")
    return parser.parse_args(argv)


def ctrl_values(args):
    values = {"DIV": args.div, "ICP": args.icp, "PUMP_CONSTANT": args.pump_constant,
              "BAND_RANGE": args.band_range, "BAND_COARSE": args.band_coarse, "FINE": args.fine,
              "FINE_FRACTION": args.fine_fraction, "CODES_PER_UNIT": args.codes_per_unit,
              "ACQ_SHIFT": args.acq_shift, "TRACK_SHIFT": args.track_shift,
              "COUNT_SHIFT": args.count_shift, "LOCK_SHIFT": args.lock_shift, "HOLD_BAND": args.hold_band,
              "HOLD_ICP": args.hold_icp, "AUTO_RECAL": args.auto_recal, "BIAS_WAIT": args.bias_wait}
    for key, value in values.items():
        if not 0 <= value < 1 << CTRL_FIELDS[key]:
            raise SystemExit(f"{key.lower()} {value} does not fit {CTRL_FIELDS[key]} bits")
    if not 8 <= args.div <= 16:
        raise SystemExit(f"divide ratio {args.div} is outside 8 to 16")
    return values


def compile_top(outdir, top, sources, values, name):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(outdir / name)]
    command += [f"-P{top}.{key}={value}" for key, value in values.items()]
    command += [str(source) for source in sources]
    subprocess.run(command, check=True)


def main(argv=None):
    args = options(argv)
    values = ctrl_values(args)
    args.outdir.mkdir(parents=True, exist_ok=True)
    compile_top(args.outdir, "txpll_ctrl_cosim", CTRL_SOURCES, values, args.name)

    # ngspice is started in outdir, since ivlng finds the .vvp relative to it
    header.spiceinit(args.outdir)
    if args.bench_files:
        (args.outdir / "header.sp").write_text(header.header(args.bench_files))
        (args.outdir / "kit.sp").write_text(kitcells.cells(KIT))

    print(f"{args.outdir / args.name}: " + ", ".join(f"{key.lower()} {value}" for key, value in values.items()))


if __name__ == "__main__":
    main()
