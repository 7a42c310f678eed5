#!/usr/bin/env python3
"""Datasheet pictures from the run folders of the benches: tuning curves, lock transient, phase noise."""
import argparse
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))

import numpy as np  # noqa: E402

import measure  # noqa: E402

CONFIG = "signoff/txpll.toml"
CORNERS = ("tt", "ss", "ff")
RANGES = 4
COARSE_CODES = 32
FINE_TOP = 127
MARKS_GHZ = (2.4, 4.8)
LABELS = {"dco": "DCO devices", "bias": "bias and vrest", "resistor": "loop resistor", "pump": "charge pump",
          "sign": "sign quantisation", "dither": "delta-sigma dither", "divider": "divider, PFD and flop",
          "reference": "reference"}
DPI = 80


class PlotError(RuntimeError):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{what}: not a list of numbers") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise PlotError(f"{what}: empty or not finite")
    return array


def caption(figure, text):
    figure.text(0.01, 0.012, text, fontsize=7, va="bottom")


# Tuning curves

def band_table(path):
    """{(range, coarse, fine): Hz} of a dco_tune band_table.json, every band at fine 0 and 127."""
    raw = read_json(path)
    if not isinstance(raw, dict):
        raise PlotError(f"{path}: not a table of bands")
    table = {}
    for key, value in raw.items():
        try:
            code = tuple(int(word) for word in key.split())
        except ValueError:
            raise PlotError(f"{path}: key {key!r} is not 'range coarse fine'") from None
        if len(code) != 3:
            raise PlotError(f"{path}: key {key!r} is not 'range coarse fine'")
        table[code] = float(finite([value], f"{path} {key}")[0])
    missing = [(r, c, f) for r in range(RANGES) for c in range(COARSE_CODES) for f in (0, FINE_TOP)
               if (r, c, f) not in table]
    if missing:
        raise PlotError(f"{path}: {len(missing)} bands missing, first range {missing[0][0]}, coarse "
                        f"{missing[0][1]}, fine {missing[0][2]}")
    return table


def tuning(tables, out, text):
    """tables: {corner: band table}, drawn side by side on one scale."""
    plt = pyplot()
    figure, panels = plt.subplots(1, len(tables), figsize=(9.0, 3.6), dpi=DPI, sharey=True)
    panels = np.atleast_1d(panels)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    codes = np.arange(COARSE_CODES)
    for axes, (corner, table) in zip(panels, tables.items()):
        for range_code in range(RANGES):
            colour = colours[range_code % len(colours)]
            for fine, style in ((0, "-"), (FINE_TOP, "--")):
                values = [table[(range_code, coarse, fine)] / 1e9 for coarse in codes]
                axes.plot(codes, values, style, color=colour, lw=1.1,
                          label=f"range {range_code}" if fine == 0 else None)
        for mark in MARKS_GHZ:
            axes.axhline(mark, color="black", lw=0.7, ls=":")
            axes.text(COARSE_CODES - 1, mark, f"{mark:g} GHz", fontsize=7, ha="right", va="bottom")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("coarse code")
        axes.set_xlim(0, COARSE_CODES - 1)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel("frequency (GHz)")
    panels[0].legend(fontsize=7, loc="upper left", title="solid fine 0, dashed fine 127", title_fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption(figure, text)
    figure.savefig(out)
    plt.close(figure)


# Lock transient

def lock_inputs(response_path, model_path, data_path):
    """(reference edges, transistor and model errors, step cycle, step, t, vctrl, fine code) of the check."""
    response = read_json(response_path)
    modelled = read_json(model_path)
    try:
        edges = finite(response["reference_edges_s"], "reference edges")
        transistor = finite(response["phase_error_s"], "transistor errors")
        model = finite(modelled["model_phase_error_s"], "model errors")
        step_cycle = int(response["step_cycle"])
        step = float(response["step_s"])
    except KeyError as error:
        raise PlotError(f"{response_path} or {model_path} lacks {error}") from None
    if not (transistor.size == model.size == edges.size):
        raise PlotError(f"{transistor.size} transistor errors, {model.size} model errors and {edges.size} edges")
    if not 0 < step_cycle < edges.size or np.any(np.diff(edges) <= 0):
        raise PlotError("the step cycle or the reference edges are out of order")
    try:
        columns = measure.read_wrdata(data_path, ["v(vctrl)", "v(xpll.vrest)", "v(dither)"] +
                                      [f"v(fine{k})" for k in range(7)])
    except ValueError as error:
        raise PlotError(str(error)) from None
    t, vctrl, vrest, dither = columns[:4]
    levels = float(np.max(np.concatenate(columns[3:])))
    if not levels > 0:
        raise PlotError(f"{data_path}: the code bits never rise")
    code = sum((wave > levels / 2).astype(int) << k for k, wave in enumerate(columns[4:]))
    code = code + (dither > levels / 2).astype(int)
    return edges, transistor, model, step_cycle, step, t, vctrl - vrest, code


def lock(inputs, out, text):
    edges, transistor, model, step_cycle, step, t, control, code = inputs
    period = float(np.median(np.diff(edges)))
    cycles = (t - edges[0]) / period
    inside = (cycles >= -0.2) & (cycles <= edges.size - 0.5)
    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8.0, 6.6), dpi=DPI, sharex=True,
                                                 gridspec_kw={"height_ratios": [1.6, 1, 1]})
    numbers = np.arange(edges.size)
    top.plot(numbers, transistor * 1e12, "o-", lw=1.2, ms=4, label="transistors")
    top.plot(numbers, model * 1e12, "s--", lw=1, ms=3.5, label="model, same cycles")
    top.set_ylabel("fb − ref (ps)")
    top.legend(fontsize=8, loc="lower right")
    middle.plot(cycles[inside], control[inside] * 1e3, lw=1)
    middle.set_ylabel("vctrl − vrest (mV)")
    bottom.step(cycles[inside], code[inside], where="post", lw=1)
    bottom.set_ylabel("fine code + dither")
    bottom.yaxis.get_major_locator().set_params(integer=True)
    bottom.set_xlabel("reference cycle of the transistor check")
    for axes in (top, middle, bottom):
        axes.axvline(step_cycle, color="red", lw=0.8, ls=":")
        axes.grid(True, lw=0.3)
    top.annotate(f"reference {step * 1e12:.0f} ps later", (step_cycle, top.get_ylim()[1]), fontsize=7,
                 color="red", xytext=(3, -10), textcoords="offset points")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, text)
    figure.savefig(out)
    plt.close(figure)


# Phase noise by source

def noise_detail(path):
    detail = read_json(path)
    try:
        frequency = finite(detail["frequency_hz"], "frequencies")
        densities = {name: finite(detail["output_s2_per_hz"][name], name) for name in LABELS}
        free = finite(detail["dco_l_per_hz"], "DCO") + finite(detail["bias_l_per_hz"], "bias")
        jitter = {name: float(detail["jitter_ps"][name]) for name in list(LABELS) + ["total"]}
        f0, corner = float(detail["f0_hz"]), str(detail["corner"])
    except KeyError as error:
        raise PlotError(f"{path} lacks {error}") from None
    if any(values.size != frequency.size for values in list(densities.values()) + [free]):
        raise PlotError(f"{path}: a spectrum of another length than the frequencies")
    return frequency, densities, free, jitter, f0, corner


def phase_noise(detail, out, text):
    frequency, densities, free, jitter, f0, corner = detail
    scale = (2 * math.pi * f0) ** 2 / 2
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8.0, 4.6), dpi=DPI)
    total = np.zeros_like(frequency)
    for name, label in LABELS.items():
        total += densities[name]
        axes.semilogx(frequency, 10 * np.log10(np.maximum(densities[name] * scale, 1e-30)), lw=1.1,
                      label=f"{label}, {jitter[name]:.2f} ps")
    axes.semilogx(frequency, 10 * np.log10(total * scale), "k", lw=2, label=f"in lock, {jitter['total']:.2f} ps")
    axes.semilogx(frequency, 10 * np.log10(free), "k--", lw=1, label="DCO and bias, free-running")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Output phase noise at {f0 / 1e9:.2f} GHz, {corner}, estimate "
                   "(flicker from BSIM-CMG defaults)", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, text)
    figure.savefig(out)
    plt.close(figure)


# All three from the folders of make plots

def run_folder(runs, bench, corner):
    return Path(runs) / f"{bench}-{corner}" / "spec" / f"plot_{bench}" / corner


def run_text(runs, bench, corners):
    """Caption: the command of each run and the commit that it ran on, as make plots wrote them."""
    commits, commands = set(), set()
    for corner in corners:
        done = Path(runs) / f"{bench}-{corner}.done"
        if not done.is_file():
            raise PlotError(f"{done}: the run did not finish")
        lines = done.read_text().splitlines()
        if len(lines) != 2 or f"--corner {corner}" not in lines[1]:
            raise PlotError(f"{done}: not a commit and the command at {corner}")
        commits.add(lines[0].strip())
        command = lines[1].split(" --out ")[0].strip()
        commands.add(command.replace(f"--corner {corner}", "--corner C") if len(corners) > 1 else command)
    if len(commits) != 1 or len(commands) != 1:
        raise PlotError(f"runs of {bench} on different commits or commands: {', '.join(sorted(commits | commands))}")
    where = f" (C = {', '.join(corners)})" if len(corners) > 1 else ""
    return f"make plots on commit {commits.pop()}: {commands.pop()}{where}"


def everything(runs, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tables = {corner: band_table(run_folder(runs, "dco_tune", corner) / "band_table.json") for corner in CORNERS}
    tuning(tables, out / "dco_tuning.png", run_text(runs, "dco_tune", CORNERS))
    folder = run_folder(runs, "loop", "tt")
    lock(lock_inputs(folder / "response.json", folder / "model_response.json", folder / "loop" / "txpll" / "loop.txt"),
         out / "lock_transient_tt.png", run_text(runs, "loop", ("tt",)))
    phase_noise(noise_detail(run_folder(runs, "model", "tt") / "noise" / "noise.json"), out / "phase_noise_tt.png",
                run_text(runs, "model", ("tt",)))
    for name in ("dco_tuning.png", "lock_transient_tt.png", "phase_noise_tt.png"):
        print(f"{out / name}: {(out / name).stat().st_size / 1024:.0f} kB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="folder of make plots' runs: draw every picture")
    parser.add_argument("--out", help="folder of the pictures, with --runs")
    sub = parser.add_subparsers(dest="picture")
    one = sub.add_parser("tuning", help="tuning curves from band_table.json of dco_tune")
    one.add_argument("tables", nargs="+", metavar="CORNER=PATH")
    two = sub.add_parser("lock", help="lock transient from the loop bench's run folder")
    two.add_argument("folder")
    three = sub.add_parser("noise", help="phase noise from the noise.json of a model run")
    three.add_argument("detail")
    for each in (one, two, three):
        each.add_argument("png")
        each.add_argument("--run", required=True, help="caption: the run that made the input")
    args = parser.parse_args()
    try:
        if args.picture is None:
            if not (args.runs and args.out):
                parser.error("give --runs and --out, or a picture")
            everything(args.runs, args.out)
        elif args.picture == "tuning":
            pairs = [item.split("=", 1) for item in args.tables]
            if any(len(pair) != 2 for pair in pairs):
                parser.error("tables go as CORNER=PATH")
            tuning({corner: band_table(path) for corner, path in pairs}, args.png, args.run)
        elif args.picture == "lock":
            folder = Path(args.folder)
            lock(lock_inputs(folder / "response.json", folder / "model_response.json",
                             folder / "loop" / "txpll" / "loop.txt"), args.png, args.run)
        else:
            phase_noise(noise_detail(args.detail), args.png, args.run)
    except PlotError as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
