#!/usr/bin/env python3
"""Pump zero-charge point and flop decision point at code 6, with out held at vrest."""
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import header  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
from dco_codes import RunError  # noqa: E402

CODE = 6
PERIOD = 1 / 300e6
EDGE = 20e-12
LEAVES = ["pfd", "bb_flop", "charge_pump", "ring_bias"]
KIT = ["INVx2_ASAP7_75t_R"]
COLUMNS = ["v(ref)", "v(fb)", "v(early)", "charge"]

# Two comparisons settle the detector from its uic start, so every run begins with two at the first offset.
SETTLE = 2
COARSE_PS = [-40, 40, -6, 6, -3, 3, -1.5, 1.5, 0]
PUMP_FIT_PS = [-1, -0.5, 0, 0.5, 1]
FLOP_STEPS = 8

# Mismatch seeds run at the model's 1.2 ns comparison period, with one run a seed around the nominal points.
# At tt the nominal zero-charge point moved by 0.006 ps from the 3.33 ns period to this one.
SEEDS = range(1, 11)
# Mismatch runs at the typical corner, where signoff draws its own samples
SEED_CORNERS = ("tt",)
SEED_PERIOD = 1.2e-9
SEED_PS = [-2.5, -1.0, -0.35, 0.35, 1.0, 2.5]
LINE_REACH_PS = 4.0
SEED_RUNS = 5
# Some seed decks stop with "timestep too small" at a clock edge (seed 1 at tt at 11.19 ns with the 1 ps
# limit, not at 0.9 ps), so such a run is made again at the next smaller limit.
SEED_STEPS = (1e-12, 0.9e-12, 0.8e-12)
CELLS = ("pfd", "bb_flop", "charge_pump")

NETS = {
    "pfd": {"ref": "ref", "fb": "fb", "rst": "rst", "up": "up", "dn": "dn", "vdd": "vdd", "vss": "0"},
    "charge_pump": {"up": "up", "dn": "dn", "en": "vdd", "probe": "0", "out": "out", "vdd": "vdd", "vss": "0",
                    **{f"icp{bit}": f"icp{bit}" for bit in range(5)}},
    "ring_bias": {"vbn": "vbn", "vbp": "vbp", "vrest": "vrest", "range0": "vdd", "range1": "vdd",
                  "bias_fast": "vdd", "vdd": "vdd", "vss": "0"},
}

# ring_bias in its top range, the one that serves 4.8 GHz at the typical corner
VREST_DECK = """Pump offset: vrest of ring_bias
{includes}
vsupply vdd 0 {{vdd}}
Xbias {ports} ring_bias
.control
op
let rest = v(vrest)
echo "vrest_v = $&rest"
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def ports(netlist, cell):
    """Nets of one subcircuit instance in the order of its .subckt line."""
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist)
    if not found:
        raise BenchError(f"netlist has no subcircuit {cell}")
    names = [name for name in found[1].split() if "=" not in name]
    missing = [name for name in names if name not in NETS[cell]]
    if missing:
        raise BenchError(f"{cell} has ports this bench does not know: {' '.join(missing)}")
    return " ".join(NETS[cell][name] for name in names)


def inverted_clock(edges, period=PERIOD):
    """PWL source that falls at each edge, so a kit inverter after it rises there."""
    points = ["0 {vdd}"]
    for edge in edges:
        points += [f"{edge - EDGE / 2:.6e} {{vdd}}", f"{edge + EDGE / 2:.6e} 0",
                   f"{edge + period / 2 - EDGE / 2:.6e} 0", f"{edge + period / 2 + EDGE / 2:.6e} {{vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def read_record(path):
    """Time and the columns of one wrdata file. Rows whose time does not advance are dropped, because
    ngspice restarts at a breakpoint with steps far below the printed precision."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time"] + COLUMNS:
        raise ValueError(f"{path}: header is not time {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(COLUMNS) + 1:
        raise ValueError(f"{path}: expected rows of {len(COLUMNS) + 1} fields")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    keep = np.concatenate(([True], data[1:, 0] > np.maximum.accumulate(data[:-1, 0])))
    return tuple(data[keep].T)


def comparisons(t, ref, fb, early, charge, vdd, period=PERIOD):
    """Offset (ps, feedback late is positive), net charge (fC) and sign of every comparison.

    charge is the running integral of the pump current. A comparison's charge is its change over the
    period centred on the reference edge. The sign is read at the falling reference edge and again just
    before the next comparison, and it must be a clear level and the same at both.
    """
    t, ref = measure._waveform(t, ref)
    for wave in (fb, early, charge):
        measure._waveform(t, wave)
    references = measure.crossings(t, ref, vdd / 2, "rise")
    feedbacks = measure.crossings(t, fb, vdd / 2, "rise")
    rows = []
    for reference in references:
        start, stop = reference - period / 2, reference + period / 2
        if start < t[0] or reference + period - 60e-12 > t[-1]:
            continue
        near = feedbacks[np.abs(feedbacks - reference) < period / 2]
        if near.size != 1:
            raise ValueError(f"{near.size} feedback edges within half a period of {reference:.4e} s")
        delivered = np.interp(stop, t, charge) - np.interp(start, t, charge)

        levels = np.interp([reference + period / 2, reference + period - 60e-12], t, early) / vdd
        if np.any((levels > 0.3) & (levels < 0.7)):
            raise ValueError(f"early undecided ({levels[0]:.2f}, {levels[1]:.2f} of vdd) after {reference:.4e} s")
        signs = levels > 0.5
        if signs[0] != signs[1]:
            raise ValueError(f"early not held until the next comparison after {reference:.4e} s")
        rows.append(((near[0] - reference) * 1e12, delivered * 1e15, int(signs[0])))
    if not rows:
        raise ValueError("no complete comparison in the record")
    return rows


def zero_crossing(offsets, charges):
    """Offset (ps) at which a straight line through the charges crosses zero, and its slope (fC/ps)."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.shape != charges.shape or np.ptp(offsets) == 0:
        raise ValueError("a zero crossing needs at least two distinct offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError(f"charge falls with the feedback delay ({slope:.3g} fC/ps), so up and dn are swapped")
    zero = -intercept / slope
    span = np.ptp(offsets)
    if not offsets.min() - span <= zero <= offsets.max() + span:
        raise ValueError(f"zero crossing at {zero:.2f} ps lies far outside the fitted points")
    return float(zero), float(slope)


def decision_point(offsets, signs):
    """Offset (ps) halfway between the latest early = 0 and the earliest early = 1, and the gap between them.

    The reference leads when the offset is positive, so early must be 0 below the point and 1 above it.
    """
    offsets, signs = np.asarray(offsets, float), np.asarray(signs)
    if offsets.shape != signs.shape or not np.all(np.isin(signs, (0, 1))):
        raise ValueError("signs must be 0 or 1, one per offset")
    if not (np.any(signs == 0) and np.any(signs == 1)):
        raise ValueError("early never changes over the offsets run")
    low, high = offsets[signs == 0].max(), offsets[signs == 1].min()
    if low >= high:
        raise ValueError(f"early is 1 at {high:.3f} ps but 0 at {low:.3f} ps, against the sign table")
    return float((low + high) / 2), float(high - low)


def seed_figures(rows):
    """(zero, slope, decision, gap, estimate) of a seed's comparisons. zero is None where the line through
    the charges crosses zero outside the offsets run (estimate is that crossing), and decision and gap are
    None where early does not change over them."""
    offsets, charges, signs = (np.array(column, float) for column in zip(*rows))
    if offsets.size < 2 or np.ptp(offsets) == 0:
        raise ValueError("a seed needs at least two distinct offsets")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError(f"charge falls with the feedback delay ({slope:.3g} fC/ps), so up and dn are swapped")
    estimate = -intercept / slope

    # Far from the nominal points the charge bends, so the zero comes from the points near it. Where their
    # own line crosses zero outside them, that crossing is where the seed is run again.
    close = np.abs(offsets - estimate) <= LINE_REACH_PS
    if close.sum() >= 2 and np.ptp(offsets[close]) > 0:
        local, intercept = np.polyfit(offsets[close], charges[close], 1)
        if local > 0:
            slope, estimate = local, -intercept / local
    zero = None
    if close.sum() >= 3 and offsets[close].min() <= estimate <= offsets[close].max():
        zero, slope = zero_crossing(offsets[close], charges[close])

    # Tens of picoseconds out the charge bends enough for the local line to miss, so a sign change between
    # two neighbouring offsets is taken as the crossing where they lie close, and as the next centre otherwise.
    if zero is None:
        order = np.argsort(offsets)
        ordered, values = offsets[order], charges[order]
        turns = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        if turns.size:
            low, high = turns[0], turns[0] + 1
            estimate = ordered[low] - values[low] * (ordered[high] - ordered[low]) / (values[high] - values[low])
            if ordered[high] - ordered[low] <= np.max(np.diff(sorted(SEED_PS))):
                zero = estimate
    decision = gap = None
    if not np.all(signs == signs[0]):
        decision, gap = decision_point(offsets, signs.astype(int))
    return zero, float(slope), decision, gap, float(estimate)


def seed_centre(rows, figures):
    """Offset (ps, as measured) about which to run a seed again: its zero-charge estimate where the zero
    lies outside the offsets run, else half the offsets' span beyond the end where early did not change."""
    offsets, _, signs = (np.array(column, float) for column in zip(*rows))
    if figures[0] is None:
        return figures[4]
    span = np.ptp(SEED_PS)
    return offsets.min() - span / 2 if signs[0] == 1 else offsets.max() + span / 2


class Bench:
    def __init__(self, corner, folder):
        self.folder = folder
        if os.environ.get("SIGNOFF_HEADER"):
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            sys.path.insert(0, str(ROOT / "xschem"))
            import netlist as xschem_netlist
            self.vdd = float(header.corner(corner)["vdd"])
            parts = []
            for leaf in LEAVES:
                target = folder / f"{leaf}.spice"
                xschem_netlist.netlist(ROOT / "xschem" / f"{leaf}.sch", target)
                parts.append(target.read_text())
            self.netlist, self.header = folder / "cells.spice", folder / "header.spice"
            self.netlist.write_text("\n".join(parts))
            self.header.write_text(header.header(corner))
        netlist = self.netlist.read_text()
        self.includes = f".include {self.header}\n.include {self.netlist}\n"
        (folder / "kit.spice").write_text(kitcells.cells(KIT))
        self.ports = {cell: ports(netlist, cell) for cell in NETS}

    def vrest(self):
        deck = VREST_DECK.format(includes=self.includes, ports=self.ports["ring_bias"])
        found = spice.figures(spice.run(deck, self.folder / "vrest", "vrest"))
        if "vrest_v" not in found or not 0.1 < found["vrest_v"] < self.vdd - 0.1:
            raise BenchError(f"ring_bias gives no usable vrest: {found.get('vrest_v')}")
        return found["vrest_v"]

    def run(self, name, offsets_ps, vrest, period=PERIOD, includes=None, code=CODE, max_step=1e-12):
        measured = len(offsets_ps)
        offsets_ps = [offsets_ps[0]] * SETTLE + list(offsets_ps)
        references = [1e-9 + k * period for k in range(len(offsets_ps))]
        feedbacks = [edge + offset * 1e-12 for edge, offset in zip(references, offsets_ps)]
        sources = "\n".join(f"vicp{bit} icp{bit} 0 {{{code >> bit & 1}*vdd}}" for bit in range(5))
        fields = {"HEADER": "", "NETLISTS": (includes or self.includes) + f".include {self.folder / 'kit.spice'}",
                  "REF_PWL": inverted_clock(references, period), "FB_PWL": inverted_clock(feedbacks, period),
                  "PFD_PORTS": self.ports["pfd"], "PUMP_PORTS": self.ports["charge_pump"],
                  "CODE_SOURCES": sources, "VREST": f"{vrest:.4f}",
                  "STOP": f"{references[-1] + period - 20e-12:.6e}", "MAX_STEP": f"{max_step * 1e12:.3g}p",
                  "DATA": f"{name}.txt"}
        deck = (ROOT / "benches" / "pump_offset.sp").read_text()
        for key, value in fields.items():
            deck = deck.replace(f"@{key}@", value)
        if unfilled := re.search(r"@\w+@", deck):
            raise BenchError(f"unfilled field in the deck: {unfilled[0]}")
        data = self.folder / name / f"{name}.txt"
        data.unlink(missing_ok=True)
        spice.run(deck, self.folder / name, name)
        rows = comparisons(*read_record(data), self.vdd, period)

        # a comparison with no whole period before it is never measured
        expected = sum(1 for edge in references if edge - period / 2 >= 0)
        if len(rows) != expected:
            raise BenchError(f"{name}: {len(rows)} comparisons measured, {expected} expected")
        return rows[-measured:]

    def seed(self, seed, vrest, centre_ps, code=CODE, period=SEED_PERIOD):
        """Zero-charge point, charge slope, decision point and its bracket of one mismatch seed, from one run
        around centre_ps (programmed offset) and up to two more where the first does not hold both points."""
        folder = self.folder / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        text, count = mismatch.mismatch_netlist([self.netlist], seed, tops=CELLS)
        netlist = folder / "mismatch.spice"
        netlist.write_text(text)
        includes = f".include {self.header}\n.include {netlist}\n"
        rows, shift = [], 0.0
        for attempt in range(SEED_RUNS):
            offsets = [centre_ps + offset for offset in SEED_PS]
            name = f"seed{seed}_{attempt}" if attempt else f"seed{seed}"
            for number, step in enumerate(SEED_STEPS):
                try:
                    found = self.run(name, offsets, vrest, period, includes, code, step)
                    break
                except spice.SpiceError as error:
                    if "timestep too small" not in str(error).lower() or number == len(SEED_STEPS) - 1:
                        raise
                    print(f"# seed {seed}: {error}; run again with a {SEED_STEPS[number + 1] * 1e12:.2g} ps limit")
            rows += found
            shift = float(np.median([row[0] for row in found])) - centre_ps
            figures = seed_figures(rows)
            if figures[0] is not None and figures[2] is not None:
                return count, len(rows), figures[:4]
            centre_ps = seed_centre(rows, figures) - shift
        raise BenchError(f"seed {seed}: {SEED_RUNS} runs hold no zero crossing and flop decision")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pump_offset" / args.corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(args.corner, folder)

    vrest = bench.vrest()
    print(f"vrest_v = {vrest:.4f}")

    # coarse pass for the sign table, the pump's slope and the flop's bracket
    coarse = bench.run("coarse", COARSE_PS, vrest)
    offsets, charges, signs = (np.array(column) for column in zip(*coarse))
    near = np.abs(offsets) < 10
    estimate, _ = zero_crossing(offsets[near], charges[near])
    bracket = decision_point(offsets, signs)
    low, high = bracket[0] - bracket[1] / 2, bracket[0] + bracket[1] / 2

    # fine pass, around both points
    programmed = np.array(COARSE_PS)
    shift = float(np.median(offsets - programmed))
    flop_ps = [low - shift + (high - low) * step / FLOP_STEPS for step in range(1, FLOP_STEPS)]
    pump_ps = [estimate - shift + offset for offset in PUMP_FIT_PS]
    fine = bench.run("fine", sorted(flop_ps + pump_ps), vrest)
    rows = coarse + fine
    for offset, charge, sign in sorted(rows):
        print(f"offset {offset:8.3f} ps  charge {charge:8.4f} fC  early {sign}")

    fine_offsets, fine_charges, _ = (np.array(column) for column in zip(*fine))
    close = np.abs(fine_offsets - estimate) <= max(PUMP_FIT_PS) + 0.25
    zero, slope = zero_crossing(fine_offsets[close], fine_charges[close])
    point, gap = decision_point([row[0] for row in rows], [row[2] for row in rows])
    print(f"charge_slope_fc_per_ps = {slope:.4f}")
    print(f"zero_charge_offset_ps = {zero:.3f}")
    print(f"flop_decision_ps = {point:.3f}")
    print(f"flop_resolution_ps = {gap:.3f}")
    print(f"flop_offset_ps = {point - zero:.3f}")
    nominal_cpu = child_seconds()
    print(f"nominal_cpu_minutes = {nominal_cpu / 60:.2f}")

    # mismatch seeds around the nominal points
    if args.corner not in SEED_CORNERS:
        print(f"# mismatch seeds run at {', '.join(SEED_CORNERS)} only")
        print(f"cpu_minutes = {child_seconds() / 60:.2f}")
        return 0
    # A seed that cannot be measured leaves the mismatch figures out, so their rows fail, and the bench
    # still exits 0 to keep the nominal rows above.
    try:
        sweep = seed_sweep(bench, vrest, (zero + point) / 2 - shift)
    except BenchError as error:
        print(f"pump_offset: {error}, so the mismatch figures are not given", file=sys.stderr)
        print(f"# mismatch figures not given: {error}")
        print(f"cpu_minutes = {child_seconds() / 60:.2f}")
        return 0
    zeros = {seed: found[0] for seed, found in sweep.items()}
    flops = {seed: found[2] - found[0] for seed, found in sweep.items()}
    zero_seed, worst_zero = mismatch.worst_of(zeros)
    flop_seed, worst_flop = mismatch.worst_of(flops)
    print(f"mismatch_seeds = {len(sweep)}")
    print(f"mismatch_zero_charge_offset_ps = {worst_zero:.3f}")
    print(f"mismatch_zero_charge_seed = {zero_seed}")
    print(f"mismatch_flop_offset_ps = {worst_flop:.3f}")
    print(f"mismatch_flop_seed = {flop_seed}")
    print(f"seed_cpu_minutes = {(child_seconds() - nominal_cpu) / 60 / len(sweep):.3f}")
    print(f"cpu_minutes = {child_seconds() / 60:.2f}")
    return 0


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def seed_sweep(bench, vrest, centre_ps, seeds=SEEDS, code=CODE):
    """(zero, slope, decision, gap) of every seed by seed number, each printed as it is measured.

    Every seed is run, and a seed that cannot be measured fails the sweep after the others."""
    sweep, failed = {}, []
    print(f"# seeds: delvtrand {mismatch.SIGMA * 1e3:g} mV/sqrt(nfin) on every device of "
          f"{', '.join(CELLS)}, code {code}, one comparison every {SEED_PERIOD * 1e9:g} ns")
    print("# seed  devices  comparisons  zero (ps)  decision (ps)  bracket (ps)  decision less zero (ps)  "
          "slope (fC/ps)  CPU (s)")
    for seed in seeds:
        begun = child_seconds()
        try:
            count, compared, found = bench.seed(seed, vrest, centre_ps, code)
        except (BenchError, RunError, spice.SpiceError, ValueError) as error:
            print(f"# seed {seed}: {error}")
            failed.append(seed)
            continue
        sweep[seed] = found
        zero, slope, decision, gap = found
        print(f"# {seed:4d}  {count:7d}  {compared:11d}  {zero:9.3f}  {decision:13.3f}  {gap:12.3f}  "
              f"{decision - zero:23.3f}  {slope:13.4f}  {child_seconds() - begun:7.1f}")
    if failed:
        raise BenchError(f"{'seeds' if len(failed) > 1 else 'seed'} {', '.join(map(str, failed))} could not be "
                         f"measured")
    return sweep


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RunError, spice.SpiceError, ValueError, OSError) as error:
        print(f"pump_offset: {error}", file=sys.stderr)
        sys.exit(1)
