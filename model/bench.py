#!/usr/bin/env python3
"""Command benches model and loop: the corner's blocks, the loop model, and the transistor comparison."""
import json
import math
import os
import sys
import time
import traceback
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import characterise  # noqa: E402
import linear  # noqa: E402
import loop_model  # noqa: E402
import progress  # noqa: E402
import pump_offset  # noqa: E402

RATIOS = range(8, 17)
START_PHASES = 8
LOCK_CYCLES = 3000
# A response that names no step edge is from a check that stepped at its second edge.
STEP_EDGE = 1


class BenchError(RuntimeError):
    pass


def pump_codes(table):
    """Pump code that the band search picks at each ratio, from the same table."""
    try:
        return {n: linear.logic_codes(table, n)["icp"] for n in RATIOS}
    except linear.LoopError as error:
        raise BenchError(str(error)) from None


def icp_headroom(table, codes):
    """Full-scale pump current over the largest current that the picked codes use."""
    used = {n: table["icp_a"][code] for n, code in codes.items()}
    largest, _ = loop_model.worst(used)
    if not largest > 0:
        raise BenchError("the picked pump codes give no current")
    return table["icp_a"][31] / largest


def lock_figure(table, phases=START_PHASES):
    """Worst lock time (s) over every ratio and start phase, and where it was, for each of the model's three
    lock times: 'lock' (the row), 'settle' (errors within 10 ps) and 'declare' (the logic's lock flag), and
    'handover', the lock time over the ratios whose codes had a handover run. Each time must hold to the end
    of a run of LOCK_CYCLES cycles."""
    times = {}
    for n in RATIOS:
        for step in range(phases):
            times[(n, step)] = loop_model.lock_times(table, n, step / phases, LOCK_CYCLES, to_end=True)
    worst = {}
    for name in ("lock", "settle", "declare"):
        value, where = loop_model.worst({key: found[name] for key, found in times.items()})
        if math.isinf(value):
            raise BenchError(f"no {name} within {LOCK_CYCLES} cycles at N = {where[0]}, "
                             f"start phase {where[1]}/{phases}")
        worst[name] = value, where
    measured = {run["ratio"] for run in table.get("bias_handover", [])}
    if measured:
        worst["handover"] = loop_model.worst({key: found["lock"] for key, found in times.items() if key[0] in measured})
    return worst


def model_error(transistor, modelled, step):
    """Largest difference of two phase-error responses over the same cycles, as a share of the step (%)."""
    if len(transistor) != len(modelled) or not transistor:
        raise BenchError(f"responses of {len(transistor)} and {len(modelled)} cycles")
    if not step:
        raise BenchError("a phase step of zero")
    pairs = [(a, b) for a, b in zip(transistor, modelled)]
    if any(a is None or b is None or math.isnan(a) or math.isnan(b) for a, b in pairs):
        raise BenchError("a cycle without a comparison in one of the responses")
    return 100 * max(abs(a - b) for a, b in pairs) / abs(step)


def start_frequency_error(table, start, before, probe=1e6):
    """Frequency error of the transistor run's start (Hz), fitted to its phase errors before the step.

    The model's errors before the step are close to linear in a small frequency error, so two runs give
    the slope and a least-squares fit gives the error. Only cycles before the step are used.
    """
    cycles = len(before)
    base = np.array(loop_model.step_response(table, start, 0.0, cycles, cycles))
    moved = np.array(loop_model.step_response(table, dict(start, frequency_error_hz=probe), 0.0, cycles, cycles))
    slope = (moved - base) / probe
    if not np.any(slope):
        raise BenchError("the errors before the step do not depend on the start frequency")
    return float(np.dot(slope, np.array(before) - base) / np.dot(slope, slope))


def generator(corner):
    return os.environ.get("MODEL_TABLE_GENERATOR") or (
        f"python3 model/bench.py model, run by signoff sim signoff/txpll.toml model --corner {corner}")


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def table_figures(table):
    """Drift of the ring over each block run, the pump's charge ratio and the CPU time of each run."""
    print("# drift: the ring's frequency at the first dwell of a run against a repeat of it at the end, "
          "from the DC operating point")
    for run, value in table["drift_ppm_per_ns"].items():
        say(f"drift_{run}_ppm_per_ns", float(value), 3)
    print(f"# pump charge per second of phase error over its DC current, code {characterise.PUMP_CODE}, "
          "detector run")
    say("pump_charge_ratio", float(table["pump_charge_ratio"]), 4)
    print("# pump probe: the ring's step between the probe's two levels of vctrl less vrest, over Kvp at vrest "
          "times the same span, on the code run's codes")
    for ratio, run in table["code_runs"].items():
        prefix = "" if int(ratio) == characterise.RATIO else f"n{ratio}_"
        low, high = run["probe_levels_v"]
        say(f"{prefix}probe_low_mv", low * 1e3, 4)
        say(f"{prefix}probe_high_mv", high * 1e3, 4)
        say(f"{prefix}probe_step_mhz", run["probe_step_hz"] / 1e6, 4)
        say(f"{prefix}probe_small_signal_mhz", run["kvp_hz_per_v"] * (high - low) / 1e6, 4)
        say(f"{prefix}probe_gain_ratio", float(run["probe_gain_ratio"]), 4)
    print("# the same ratio from each range's varactor curve at coarse 31, fine 64, and the model's step at the "
          "code run's codes against the one measured there")
    dco = loop_model.Dco(table)
    low, high = loop_model.probe_levels(table)
    for range_code, varactor in enumerate(dco.varactors):
        say(f"probe_gain_ratio_range{range_code}", (varactor.value(high) - varactor.value(low)) / (high - low), 4)
    main = table["code_runs"][str(characterise.RATIO)]
    modelled = dco.control(*main["kvp_code"], high) - dco.control(*main["kvp_code"], low)
    say("probe_model_step_mhz", modelled / 1e6, 4)
    say("probe_model_error_pct", 100 * (modelled / main["probe_step_hz"] - 1), 3)
    if "bias_handover" in table:
        print("# bias filter handover: the ring on the filter against the ring on the drive levels, from the DC "
              f"operating point with bias_fast high; it decays through R6 and C4 ({table['bias_tau_s'] * 1e6:.3g} us)")
        for run in table["bias_handover"]:
            prefix = f"handover_n{run['ratio']}"
            say(f"{prefix}_code", " ".join(map(str, run["code"])))
            say(f"{prefix}_f_before_ghz", run["f_before_hz"] / 1e9, 6)
            say(f"{prefix}_vbp_offset_mv", run["vbp_offset_v"] * 1e3, 4)
            say(f"{prefix}_step_mhz", (run["f_after_hz"] - run["f_before_hz"]) / 1e6, 4)
            say(f"{prefix}_step_pct", run["share"] * 100, 4)
            for window, drift in zip(("before", "after"), run["window_drifts_ppm_per_ns"]):
                say(f"{prefix}_drift_{window}_ppm_per_ns", float(drift), 3)
        say("bias_tau_us", table["bias_tau_s"] * 1e6, 3)
    for run, value in table["cpu_minutes_by_run"].items():
        say(f"characterise_{run}_cpu_minutes", float(value), 3)
    say("characterise_cpu_minutes", float(table["cpu_minutes"]), 3)


def model_bench(folder, table, failures, noise_runs=True):
    codes = {}
    try:
        codes = pump_codes(table)
        for n, code in codes.items():
            say(f"pump_code_n{n}", code)
        say("icp_headroom", icp_headroom(table, codes), 3)
    except Exception as error:
        failures.append(f"pump codes: {error}")

    # jitter estimate, ahead of the bandwidth rows that take its detector jitter
    detector = None
    if noise_runs:
        import noise
        runs = {}
        try:
            progress.say("noise runs of the jitter estimate")
            found = noise.jitter(table, folder / "noise", runs=runs)
            if "jitter_ps" not in found:
                raise BenchError("noise.jitter gave no jitter_ps")
            for line in noise.statements(found):
                print(line)
            for name, value in found.items():
                if isinstance(value, (int, float)):
                    say(name, float(value))
            detector = found["detector_jitter_high_ps"] * 1e-12, found["detector_jitter_low_ps"] * 1e-12
        except noise.EstimateRefused as error:
            # The other rows stand on their own runs. The jitter rows go without a figure, so they fail.
            print(f"jitter not given: {error}", file=sys.stderr)
            print("jitter_ps not given: the estimate was refused")
        except Exception as error:
            failures.append(f"jitter: {error}")
        if runs:
            store_noise(folder / "table.json", table, runs)
    else:
        print("jitter not estimated: it needs the corner's noise runs")
        print(f"# bandwidth and peaking at {linear.LOWEST_JITTER_S * 1e12:g} ps of detector jitter, not the estimate's")
        detector = linear.LOWEST_JITTER_S, linear.LOWEST_JITTER_S

    # bandwidth at the highest detector jitter, peaking and the widest loop at the lowest
    if detector is None:
        print("bw_min_mhz, bw_max_mhz and peaking_db not given: they need the estimate's detector jitter")
    else:
        try:
            high, low = detector
            narrow = {n: linear.bandwidth_peaking(table, n, high) for n in RATIOS}
            wide = {n: linear.bandwidth_peaking(table, n, low) for n in RATIOS}
            for n in RATIOS:
                say(f"bw_n{n}_mhz", narrow[n][0] / 1e6)
                say(f"bw_wide_n{n}_mhz", wide[n][0] / 1e6)
                say(f"peaking_n{n}_db", wide[n][1], 3)
            say("bw_min_mhz", -loop_model.worst({n: -bw for n, (bw, _) in narrow.items()})[0] / 1e6)
            say("bw_max_mhz", loop_model.worst({n: bw for n, (bw, _) in wide.items()})[0] / 1e6)
            say("peaking_db", loop_model.worst({n: pk for n, (_, pk) in wide.items()})[0], 3)
            say("prop_gain_spread_pct", linear.proportional_spread(table, RATIOS)[0], 3)
        except Exception as error:
            failures.append(f"bandwidth and peaking: {error}")

    try:
        progress.say(f"lock times over N = {RATIOS[0]} to {RATIOS[-1]}, {START_PHASES} start phases each")
        print("# each lock run starts from filters that took over this many reference cycles before the search "
              "ended, the fewest that the logic allows")
        say("handover_lead_cycles", loop_model.handover_lead())
        worst = lock_figure(table)
        for name, figure in (("lock", "lock_time_us"), ("settle", "lock_settle_us"),
                             ("declare", "lock_declare_us"), ("handover", "handover_lock_time_us")):
            if name not in worst:
                print(f"{figure} not given: the table holds no handover run")
                continue
            value, (n, step) = worst[name]
            print(f"{figure} worst at N = {n}, start phase {step}/{START_PHASES} of a DCO period")
            say(figure, value * 1e6, 3)
    except Exception as error:
        failures.append(f"lock time: {error}")


def store_noise(path, table, runs):
    """The corner table again, with what the jitter estimate read from the noise runs, unrounded.

    The noise runs go on one line at the end, since they hold thousands of numbers.
    """
    text = json.dumps(table, indent=1)
    if not text.endswith("\n}") or "noise_runs" in table:
        raise BenchError("the table cannot take the noise runs")
    path.write_text(text[:-2] + ',\n "noise_runs": ' + json.dumps(runs, separators=(",", ":")) + "\n}\n")
    print(f"table with the noise runs: {path}")


def mismatch_spur(folder, table):
    """Reference spur at 4.8 GHz that the residual charge of the worst mismatch seed makes, from this bench's
    own seed runs of the detector, flop and pump at the pump code that the search picks at N = 16."""
    import mismatch
    import spur
    begun = characterise.child_seconds()
    try:
        code = pump_codes(table)[spur.RATIO]
        (folder / "seeds").mkdir(parents=True, exist_ok=True)
        seeds = pump_offset.Bench(table["corner"], folder / "seeds")
        centre = (table["pfd_offset_s"] + table["flop_offset_s"]) / 2 * 1e12
        sweep = pump_offset.seed_sweep(seeds, table["vrest_v"], centre, code=code)
        worst, residual_ps = mismatch.worst_of({seed: found[2] - found[0] for seed, found in sweep.items()})
        zero, _, decision, _ = sweep[worst]
        charge = table["icp_charge_a"][code] * residual_ps * 1e-12
        closed = spur.residual_spur_dbc(table["kvp_hz_per_v"], charge, table["r_ohm"], table["c_vctrl_f"],
                                        table["f_ref_hz"])
        nominal, _ = spur.lock_spur(table)
        found, error = spur.lock_spur(spur.seed_table(table, zero * 1e-12, decision * 1e-12))
    except Exception as error:
        # The spur row fails for want of its figure, and the bench's other rows stand.
        print(f"mismatch spur not given: {error}", file=sys.stderr)
        print(f"# mismatch_spur_dbc not given: {error}")
        return
    print(f"# mismatch spur: worst seed of decision less zero-charge point at code {code}, loop model locked "
          f"at N = {spur.RATIO}, spur over its final {spur.SPUR_CYCLES} of {spur.LOCK_CYCLES} cycles")
    say("mismatch_pump_code", code)
    say("mismatch_seeds", len(sweep))
    say("mismatch_worst_seed", worst)
    say("mismatch_zero_charge_ps", zero, 4)
    say("mismatch_flop_decision_ps", decision, 4)
    say("mismatch_residual_ps", residual_ps, 4)
    say("mismatch_residual_charge_fc", charge * 1e15, 4)
    say("mismatch_lock_error_ps", error * 1e12, 4)
    say("nominal_spur_dbc", nominal, 4)
    say("mismatch_spur_closed_form_dbc", closed, 4)
    say("mismatch_spur_dbc", found, 4)
    say("mismatch_cpu_minutes", (characterise.child_seconds() - begun) / 60, 3)


def loop_bench(folder, table, failures):
    import loop
    found = loop.run(folder / "loop", table, loop.extra_ratios())
    response = found.pop("response")
    (folder / "response.json").write_text(json.dumps(response, indent=1) + "\n")
    if hasattr(loop, "report"):
        loop.report(found)
    else:
        for name, value in found.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                say(name, value)
    modelled = compare(table, response)
    (folder / "model_response.json").write_text(json.dumps(modelled, indent=1) + "\n")


def compare(table, response):
    """The model's response to the transistor run's step, cycle by cycle, and model_error_pct.

    Returns both responses and the model's start, for the lock transient plot.
    """
    start = response["start"]
    step = response["step_s"]
    transistor = response["phase_error_s"]
    step_cycle = response.get("step_cycle", STEP_EDGE)
    if step_cycle >= 3 and "frequency_error_hz" not in start:
        start = dict(start, frequency_error_hz=start_frequency_error(table, start, transistor[:step_cycle]))
        say("start_frequency_error_mhz", start["frequency_error_hz"] / 1e6, 3)
    modelled = loop_model.step_response(table, start, step, len(transistor), step_cycle)
    print("# model_error_pct: the model against the transistor check run")
    print("cycle  transistor_ps  model_ps")
    for number, (a, b) in enumerate(zip(transistor, modelled)):
        print(f"{number:5d}  {a * 1e12:13.2f}  {b * 1e12:8.2f}")
    say("model_error_pct", model_error(transistor[step_cycle:], modelled[step_cycle:], step), 3)
    return {"step_s": step, "step_cycle": step_cycle, "transistor_phase_error_s": transistor,
            "model_phase_error_s": [float(value) for value in modelled], "start": start}


def figures(path):
    """The model's figures from a committed table, without block runs or noise runs."""
    failures = []
    model_bench(Path("."), characterise.load(path), failures, noise_runs=False)
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "figures":
        return figures(sys.argv[2])
    if len(sys.argv) == 4 and sys.argv[1] == "compare":
        response = json.loads(Path(sys.argv[3]).read_text())
        return compare(characterise.load(sys.argv[2]), response.get("response", response))
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise SystemExit("usage: bench.py model|loop, bench.py figures TABLE.json, "
                         "or bench.py compare TABLE.json RESPONSE.json")
    which = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("SIGNOFF_DIR is not set: this bench runs under signoff")
    begun = time.process_time()
    failures = []

    # corner table, characterised in this bench's own folder
    progress.say(f"block runs of the {os.environ.get('SIGNOFF_CORNER', '')} corner")
    corner = characterise.Corner(folder / "blocks")
    ratios = (characterise.RATIO,)
    if which == "loop":
        import loop
        ratios += loop.extra_ratios()
    handover = characterise.HANDOVER_RATIOS if which == "model" else ()
    table = characterise.rounded(characterise.characterise(corner, generator(corner.name), ratios, handover))
    (folder / "table.json").write_text(json.dumps(table, indent=1) + "\n")
    print(f"table: {folder / 'table.json'}")
    table_figures(table)

    try:
        if which == "model":
            model_bench(folder, table, failures)
            if corner.name in pump_offset.SEED_CORNERS:
                mismatch_spur(folder, table)
            else:
                print(f"# mismatch spur: the seeds run at {', '.join(pump_offset.SEED_CORNERS)} only")
        else:
            loop_bench(folder, table, failures)
    except Exception as error:
        failures.append(f"{which}: {error}")
        traceback.print_exc()

    usage = os.times()
    say("cpu_minutes", (time.process_time() - begun + usage.children_user + usage.children_system) / 60, 3)
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
