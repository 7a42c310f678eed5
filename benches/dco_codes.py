#!/usr/bin/env python3
"""Range, coarse and fine codes of the DCO for a target frequency, from short transients."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import header as corners  # noqa: E402
import measure  # noqa: E402

TEMPLATE = HERE / "dco_run.sp"
LEAVES = ("ring_stage", "tune_cap", "plate_drv", "ring_bias")
FINE_MID = 64
FINE_TOP = 127
COARSE_TOP = 31
KVP_STEP = 0.02
STOP = 10e-9
SETTLE = 3e-9
MIN_CYCLES = 8
MIN_SWING = 0.1
KICK_AT = 5e-9
KICK_EDGE = 20e-12
KICK_SETTLE = 1e-9
KICK_STOP = 12e-9
# Stand-in for the CML-to-CMOS input on each output until that cell can be included.
STAND_IN_LOAD = "cload_p outp vss {2f*cscale}\ncload_n outn vss {2f*cscale}"
# gmin stepping can fail on the idle bank capacitors before source stepping finds the operating point,
# so only a failure that ends the analysis counts.
FAILURE = re.compile(r"(?im)^\s*error\b.*$|^.*(abort|timestep too small|doanalyses|source stepping failed|"
                     r"simulation interrupted|no such vector|fatal).*$")


class RunError(RuntimeError):
    pass


def code_sources(range_code, coarse, fine, dither=0):
    if not (0 <= range_code <= 3 and 0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP and dither in (0, 1)):
        raise ValueError(f"code out of range: range {range_code}, coarse {coarse}, fine {fine}, dither {dither}")
    levels = {"range0": range_code & 1, "range1": range_code >> 1, "dither": dither}
    levels.update({f"coarse{k}": int(k < coarse) for k in range(COARSE_TOP)})
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(7)})
    return "\n".join(f"v{name} {name} vss {{{level}*vdd}}" for name, level in levels.items())


def deck(header, netlists, codes, load, offset):
    text = TEMPLATE.read_text()
    fields = {"@HEADER@": f".include {Path(header).resolve()}",
              "@NETLISTS@": "\n".join(f".include {Path(path).resolve()}" for path in netlists),
              "@CODES@": code_sources(*codes), "@LOAD@": load or STAND_IN_LOAD,
              "@OFFSET@": f"{offset:.6g}", "@STOP@": f"{STOP:.3g}"}
    for key, value in fields.items():
        text = text.replace(key, value)
    return text


def frequency(t, diff, settle=SETTLE):
    """Mean frequency over the whole cycles of diff after settle."""
    late = t > settle
    if np.ptp(diff[late]) < MIN_SWING:
        raise RunError(f"differential swing {np.ptp(diff[late]):.3g} V after {settle:.3g} s, the ring stopped")
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges > settle]
    if edges.size < MIN_CYCLES + 1:
        raise RunError(f"{edges.size} rising edges after {settle:.3g} s, too few to measure")
    periods = np.diff(edges)
    if periods.max() > 1.1 * periods.min():
        raise RunError(f"periods from {periods.min():.4g} to {periods.max():.4g} s, the ring has not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def result(folder):
    """Frequency, mean vrest and mean supply current of a finished run."""
    folder = Path(folder)
    log = folder / "ngspice.log"
    if not log.is_file():
        raise RunError(f"{log}: no log")
    if failed := FAILURE.search(log.read_text()):
        raise RunError(f"{log}: {failed[0].strip()}")
    try:
        t, diff, vrest, supply = measure.read_wrdata(folder / "dco_run.txt", ["diff", "v(vrest)", "supply"])
    except ValueError as error:
        raise RunError(str(error)) from None
    late = t > SETTLE
    return {"f_hz": frequency(t, diff), "vrest": float(np.mean(vrest[late])),
            "supply_a": float(np.mean(supply[late]))}


def run_all(folder, header, netlists, jobs, load=""):
    """Run each (range, coarse, fine, offset) or (range, coarse, fine, offset, dither) job, two at a time."""
    folder = Path(folder)
    out, pending = [], list(enumerate(jobs))
    while pending:
        batch, pending = pending[:2], pending[2:]
        started = []
        for index, (range_code, coarse, fine, offset, *dither) in batch:
            dither = dither[0] if dither else 0
            run = folder / f"run{index}_r{range_code}c{coarse}f{fine}d{dither}o{offset * 1000:+.0f}m"
            run.mkdir(parents=True, exist_ok=True)
            corners.spiceinit(run)
            (run / "dco_run.txt").unlink(missing_ok=True)
            (run / "dco_run.sp").write_text(deck(header, netlists, (range_code, coarse, fine, dither), load, offset))
            with open(run / "ngspice.log", "w") as log:
                started.append((run, subprocess.Popen(["ngspice", "-b", "dco_run.sp"], cwd=run,
                                                      stdout=log, stderr=subprocess.STDOUT)))
        for run, process in started:
            if process.wait() != 0:
                raise RunError(f"{run}: ngspice exit {process.returncode}")
            out.append(result(run))
    return out


def pick_range(target, middles):
    """Range whose mid-code frequency is nearest the target on a log scale."""
    return min(range(len(middles)), key=lambda code: abs(math.log(middles[code] / target)))


def bisect_step(low, high, f_mid, target):
    """Next coarse bracket (low, high) after measuring the middle code, with f(low) <= target < f(high)."""
    middle = (low + high) // 2
    return (middle, high) if f_mid <= target else (low, middle)


def nearer(codes_and_f, target):
    return min(codes_and_f, key=lambda pair: abs(math.log(pair[1] / target)))[0]


def fine_position(f_low, f_high, target, f_mid=None, top=FINE_TOP, mid=FINE_MID):
    """Fine code (float) for the target, with the period linear in the fine code between measured points.

    The bank adds capacitance in equal steps, so the period is close to linear. The mid-scale point, when
    given, takes out most of the bow.
    """
    if not (f_high > f_low > 0):
        raise RunError(f"fine bank not rising: {f_low:.6g} Hz at 0, {f_high:.6g} Hz at {top}")
    if not (f_low <= target <= f_high):
        raise RunError(f"target {target:.6g} Hz outside the fine span {f_low:.6g} to {f_high:.6g} Hz")
    points = [(0, f_low), (top, f_high)]
    if f_mid is not None:
        if not (f_low < f_mid < f_high):
            raise RunError(f"fine mid-scale {f_mid:.6g} Hz not between its ends")
        points.insert(1, (mid, f_mid))
    for (code_a, f_a), (code_b, f_b) in zip(points, points[1:]):
        if target <= f_b:
            return code_a + (code_b - code_a) * (1 / f_a - 1 / target) / (1 / f_a - 1 / f_b)
    return float(top)


def dither_position(fine, f_plain, f_dithered, target, final=False):
    """(fine, dither density) for the target, from the frequencies at one fine code without and with dither.

    A target outside the dither step moves the fine code by one, and the caller measures again; a second
    miss (final) takes the nearer end, since the integral path trims what is left.
    """
    if not f_dithered > f_plain > 0:
        raise RunError(f"dither bit not rising: {f_plain:.6g} Hz without, {f_dithered:.6g} Hz with")
    density = (target - f_plain) / (f_dithered - f_plain)
    if 0 <= density <= 1:
        return fine, density
    if final:
        return fine, min(max(density, 0.0), 1.0)
    return min(max(fine + (1 if density > 1 else -1), 0), FINE_TOP - 1), None


def find_codes(folder, header, netlists, target_hz, load=""):
    folder = Path(folder)
    go = lambda jobs: run_all(folder, header, netlists, jobs, load)  # noqa: E731
    mid_coarse = (COARSE_TOP + 1) // 2

    # range
    middles = [run["f_hz"] for run in go([(code, mid_coarse, FINE_MID, 0.0) for code in range(4)])]
    range_code = pick_range(target_hz, middles)

    # coarse by bisection at fine mid-scale
    seen = {mid_coarse: middles[range_code]}
    for end in (0, COARSE_TOP):
        if end not in seen and ((end == 0) == (target_hz < seen[mid_coarse])):
            seen[end] = go([(range_code, end, FINE_MID, 0.0)])[0]["f_hz"]
    if not (seen.get(0, 0) <= target_hz or seen[mid_coarse] <= target_hz):
        raise RunError(f"target {target_hz:.6g} Hz below coarse 0 ({seen[0]:.6g} Hz) in range {range_code}")
    if target_hz > seen.get(COARSE_TOP, math.inf):
        raise RunError(f"target {target_hz:.6g} Hz above coarse {COARSE_TOP} ({seen[COARSE_TOP]:.6g} Hz)")
    low, high = (mid_coarse, COARSE_TOP) if target_hz >= seen[mid_coarse] else (0, mid_coarse)
    while high - low > 1:
        middle = (low + high) // 2
        if middle not in seen:
            seen[middle] = go([(range_code, middle, FINE_MID, 0.0)])[0]["f_hz"]
        low, high = bisect_step(low, high, seen[middle], target_hz)
    for code in (low, high):
        if code not in seen:
            seen[code] = go([(range_code, code, FINE_MID, 0.0)])[0]["f_hz"]
    coarse = nearer([(code, seen[code]) for code in (low, high)], target_hz)

    # fine by interpolation
    f_low, f_high = (run["f_hz"] for run in go([(range_code, coarse, 0, 0.0), (range_code, coarse, FINE_TOP, 0.0)]))
    position = fine_position(f_low, f_high, target_hz, seen[coarse])
    fine = min(int(position), FINE_TOP - 1)
    step = target_hz ** 2 * (1 / f_low - 1 / f_high) / FINE_TOP

    # dither density between the two neighbouring codes, since the bits are not exactly binary
    centre, dithered = go([(range_code, coarse, fine, 0.0, 0), (range_code, coarse, fine, 0.0, 1)])
    fine, fraction = dither_position(fine, centre["f_hz"], dithered["f_hz"], target_hz)
    if fraction is None:
        centre, dithered = go([(range_code, coarse, fine, 0.0, 0), (range_code, coarse, fine, 0.0, 1)])
        fine, fraction = dither_position(fine, centre["f_hz"], dithered["f_hz"], target_hz, final=True)

    # proportional gain
    below, above = go([(range_code, coarse, fine, -KVP_STEP), (range_code, coarse, fine, KVP_STEP)])
    return {"range": range_code, "coarse": coarse, "fine": fine, "frac": fraction,
            "fine_step_hz": step, "kvp_hz_per_v": (above["f_hz"] - below["f_hz"]) / (2 * KVP_STEP),
            "vrest": centre["vrest"], "f_hz": centre["f_hz"], "supply_a": centre["supply_a"]}


def stepped_sources(range_code, coarse, fine_from, fine_to, when):
    """Static range and coarse levels, and fine bits that move from one code to another at when."""
    lines = [line for line in code_sources(range_code, coarse, fine_from).splitlines()
             if not line.startswith(("vfine", "vdither"))]
    lines.append("vdither dither vss 0")
    for bit in range(7):
        start, end = (fine_from >> bit) & 1, (fine_to >> bit) & 1
        lines.append(f"vfine{bit} fine{bit}_reg vss pwl(0 {{{start}*vdd}} {when:.4g} {{{start}*vdd}} "
                     f"{when + KICK_EDGE:.4g} {{{end}*vdd}})")
        lines.append(f"rfine{bit} fine{bit}_reg fine{bit} 1k")
    return "\n".join(lines)


def kick_ps(t_step, t_reference, when, settle=KICK_SETTLE):
    """Phase kick (ps) at when: the edge-time difference after settling, fitted by a line back to when."""
    count = min(t_step.size, t_reference.size)
    if count < 20:
        raise RunError(f"{count} edges, too few for the phase kick")
    edges, difference = t_reference[:count], t_step[:count] - t_reference[:count]
    if np.any(np.abs(difference[edges < when]) > 0.05e-12):
        raise RunError("the two runs differ before the step")
    late = edges > when + settle
    if late.sum() < 10:
        raise RunError(f"{late.sum()} edges after settling, too few for the phase kick")
    slope, intercept = np.polyfit(edges[late] - when, difference[late], 1)
    return intercept * 1e12


def phase_kick(folder, header, netlists, range_code, coarse, load=""):
    """Phase kick of the fine carry 63 to 64 at the given range and coarse code, in ps."""
    folder = Path(folder)
    edges = []
    runs = []
    for name, fine_to in (("step", 64), ("hold", 63)):
        run = folder / f"kick_{name}"
        run.mkdir(parents=True, exist_ok=True)
        corners.spiceinit(run)
        (run / "dco_kick.txt").unlink(missing_ok=True)
        text = (HERE / "dco_kick.sp").read_text()
        fields = {"@HEADER@": f".include {Path(header).resolve()}",
                  "@NETLISTS@": "\n".join(f".include {Path(path).resolve()}" for path in netlists),
                  "@CODES@": stepped_sources(range_code, coarse, 63, fine_to, KICK_AT),
                  "@LOAD@": load or STAND_IN_LOAD, "@STOP@": f"{KICK_STOP:.3g}"}
        for key, value in fields.items():
            text = text.replace(key, value)
        (run / "dco_kick.sp").write_text(text)
        log = open(run / "ngspice.log", "w")
        runs.append((run, log, subprocess.Popen(["ngspice", "-b", "dco_kick.sp"], cwd=run,
                                                stdout=log, stderr=subprocess.STDOUT)))
    for run, log, process in runs:
        process.wait()
        log.close()
        if process.returncode != 0:
            raise RunError(f"{run}: ngspice exit {process.returncode}")
        if failed := FAILURE.search((run / "ngspice.log").read_text()):
            raise RunError(f"{run}: {failed[0].strip()}")
        try:
            t, diff = measure.read_wrdata(run / "dco_kick.txt", ["diff"])
        except ValueError as error:
            raise RunError(str(error)) from None
        frequency(t, diff)
        found = measure.crossings(t, diff, 0.0, "rise")
        edges.append(found[found > SETTLE])
    return kick_ps(edges[0], edges[1], KICK_AT)


def netlist_leaves(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for leaf in LEAVES:
        path = folder / f"{leaf}.spice"
        subprocess.run([sys.executable, str(HERE.parent / "xschem" / "netlist.py"),
                        str(HERE.parent / "xschem" / f"{leaf}.sch"), str(path)], check=True)
        paths.append(path)
    return paths + [HERE.parent / "spice" / "dco.sp"]


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    target = float(sys.argv[2]) if len(sys.argv) > 2 else 4.8e9
    work = HERE.parent / "build" / "dco" / f"codes_{corner}"
    netlists = netlist_leaves(work / "netlist")
    header_path = work / "header.sp"
    header_path.write_text(corners.header(corner))
    found = find_codes(work, header_path, netlists, target)
    if "--kick" in sys.argv:
        found["kick_ps"] = phase_kick(work, header_path, netlists, found["range"], found["coarse"])
    print(json.dumps(found, indent=1))
