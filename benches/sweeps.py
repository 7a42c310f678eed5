#!/usr/bin/env python3
"""Benches of the sign-off configuration run again with the wire loads doubled, or at the crossings."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/txpll.toml"
CORNERS = ("tt", "ss", "ff")
LOADS = {"0.15 fF": [], "0.3 fF": ["cwire=0.3e-15"]}

# The ranges allow these crossings, each the nearest corner with temperature, supply or passives moved
CROSSINGS = {
    "SS -40 C 0.665 V": ("ss", ["temp=-40"]),
    "FF 125 C 0.665 V": ("ff", ["temp=125", "vdd=0.665"]),
    "SS, passives 0.8": ("ss", ["rscale=0.8", "cscale=0.8"]),
    "FF, passives 1.2": ("ff", ["rscale=1.2", "cscale=1.2"]),
}
# The bias bench is not a bench of the configuration, and names the same crossings as cases of its own
BIAS_CASES = {"SS -40 C 0.665 V": "ss_cold", "FF 125 C 0.665 V": "ff_hot", "SS, passives 0.8": "ss_fast_passives",
              "FF, passives 1.2": "ff_slow_passives"}
# The shortest bench of each block, and the model and loop benches
CROSSING_BENCHES = ("dco_push", "dco_tune", "divider", "pump_offset", "model", "loop")
# Longest first, so that the sweep ends soon after its longest run
ORDER = ("loop", "dco_fine", "model", "dco_tune", "pump_offset", "divider", "dco_push", "bias")


class SweepError(RuntimeError):
    pass


def configuration(path=ROOT / CONFIG):
    """Benches with corners, and every row by name, from the configuration and the files it includes."""
    text = tomllib.loads(Path(path).read_text())
    rows, benches = {}, []
    for entry in text.get("bench", []):
        if "no_corners" not in entry:
            benches.append(entry["name"])
    for entry in text.get("spec", []):
        rows[entry["name"]] = entry
    for include in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        more_rows, more_benches = configuration(ROOT / include)
        rows.update(more_rows)
        benches += more_benches
    return rows, benches


def summary_figures(log, bench):
    """Every figure of the summary lines that signoff sim prints for a bench, by where it ran."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^{re.escape(bench)} ([^:]+): (.*)$", line)
        if not match:
            continue
        figures = {}
        if match[2].startswith("the command of bench"):
            raise SweepError(match[2].split(";")[0])
        for item in match[2].split(", "):
            # a long list ends in "and N more"
            item = re.sub(r" and \d+ more$", "", item)
            name, _, value = item.partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise SweepError(f"{bench} {match[1]}: unparsed figure {item!r}") from None
        found[match[1].strip()] = figures
    return found


def row_values(path):
    """Row, where and value of each row that one signoff sim judged, from its values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path}: no row, where and value columns")
        values = {}
        for entry in reader:
            try:
                values[entry["row"]] = float(entry["value"])
            except ValueError:
                raise SweepError(f"{path}: row {entry['row']} has value {entry['value']!r}") from None
    return values


def margin(value, row):
    """Margin of a figure to its limit: a share of the limit in percent where the limit is not zero, else
    the distance in the row's unit, and negative when missed. Two-sided rows take the nearer side."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return None, ""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise SweepError(f"row {row['name']} has no limit")
    sides = []
    if low is not None and high is not None:
        half = (high - low) / 2
        sides.append(((value - low) / half * 100, "%") if half else (value - low, row.get("unit", "")))
        sides.append(((high - value) / half * 100, "%") if half else (high - value, row.get("unit", "")))
    elif low is not None:
        sides.append(((value - low) / abs(low) * 100, "%") if low else (value - low, row.get("unit", "")))
    else:
        sides.append(((high - value) / abs(high) * 100, "%") if high else (high - value, row.get("unit", "")))
    return min(sides, key=lambda side: side[0])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def printed_figures(log):
    """Every "name = number" line of a bench run outside signoff."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def run(bench, corner, settings, folder, log):
    """One signoff sim of one bench at one corner, in its own folder; its exit code, log and CPU minutes."""
    if bench == "bias":
        command = [sys.executable, "benches/bias_dco.py", corner, "--out", str(folder)]
    else:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
        for setting in settings:
            command += ["--at", setting]
    begun = time.time()
    print(f"start {' '.join(command)}", flush=True)
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"done  {bench} {corner} {' '.join(settings)}: exit {code}, {minutes:.2f} CPU min, "
          f"{(time.time() - begun) / 60:.1f} min", flush=True)
    return code, Path(log).read_text(errors="replace"), minutes


def case_name(case):
    label, bench, corner, _ = case
    return re.sub(r"[^A-Za-z0-9]+", "_", f"{bench}_{corner}_{label}").strip("_")


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (found.stdout.strip() or "unknown") + ("+changes" if dirty else "")


def execute(case, out, tree):
    """Run one case, and keep its exit code, CPU minutes and commit beside its log."""
    name = case_name(case)
    code, _, minutes = run(case[1], case[2], case[3], out / name, out / f"{name}.log")
    (out / f"{name}.status").write_text(f"{code} {minutes:.4f} {tree}\n")


def collect(case, out):
    """The figures, rows, exit code and CPU of one case from what its run left in the folder."""
    label, bench, corner, settings = case
    name = case_name(case)
    result = {"label": label, "bench": bench, "corner": corner, "settings": settings, "exit": None,
              "cpu_minutes": 0.0, "commit": "", "figures": {}, "rows": {}, "error": ""}
    try:
        status = out / f"{name}.status"
        if not status.is_file():
            raise SweepError("not run")
        try:
            code, minutes, result["commit"] = status.read_text().split()
            result["exit"], result["cpu_minutes"] = int(code), float(minutes)
        except ValueError:
            raise SweepError(f"{status}: garbled") from None
        log = (out / f"{name}.log").read_text(errors="replace")
        if bench == "bias":
            result["where"], result["figures"] = corner, printed_figures(log)
            if not result["figures"]:
                raise SweepError(f"no figures from the bias case {corner}")
            return result
        # signoff's summary line shortens a long list of figures, so they are read from the bench's own log
        found = summary_figures(log, bench)
        if len(found) != 1:
            raise SweepError(f"{len(found)} summary lines for {bench}")
        result["where"] = next(iter(found))
        logs = sorted((out / name / "spec" / bench).glob("*/command.log"))
        if len(logs) != 1:
            raise SweepError(f"{len(logs)} command logs of {bench} in {out / name}")
        result["figures"] = printed_figures(logs[0].read_text(errors="replace"))
        result["rows"] = row_values(out / name / "spec" / "values.csv")
    except (SweepError, OSError) as error:
        result["error"] = str(error)
    return result


def sweep(cases, out, jobs, chosen=None, run_any=True, only=None):
    """Run the chosen benches' cases side by side (every case without a choice), then collect every case,
    so that a second sweep of a few benches into the same folder renews only their cases."""
    out.mkdir(parents=True, exist_ok=True)
    todo = [case for case in cases if run_any and (chosen is None or case[1] in chosen)
            and (only is None or case_name(case) in only)]
    tree = commit()
    todo.sort(key=lambda case: ORDER.index(case[1]) if case[1] in ORDER else len(ORDER))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda case: execute(case, out, tree), todo))
    return [collect(case, out) for case in cases]


def write_rows(path, header, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(lines)


def rst_table(path, title, header, lines, generator):
    """A list-table in RST, opened by a comment that names the generator and the run."""
    text = [f".. Generated by {generator}. Do not edit.", "", f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append("   * - " + str(line[0]))
        text += [f"     - {cell}" for cell in line[1:]]
    Path(path).write_text("\n".join(text) + "\n")


def show(value, unit=""):
    if value is None:
        return "no figure"
    return f"{value:.4g}" + (f" {unit}" if unit else "")


def show_margin(found):
    value, unit = found
    if value is None:
        return ""
    return f"{value:.1f} %" if unit == "%" else f"{value:.3g} {unit}".strip()


def wires(args, rows, benches):
    cases = [(load, bench, corner, settings) for bench in benches for corner in CORNERS
             for load, settings in LOADS.items()]
    results = sweep(cases, args.out, args.jobs, args.chosen, not args.tables_only, args.only)
    by_case = {(r["bench"], r["corner"], r["label"]): r for r in results}
    single, double = LOADS

    table, every = [], []
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            continue
        for corner in row.get("corners", CORNERS):
            pair = [by_case[(bench, corner, load)] for load in LOADS]
            values = [result["rows"].get(name) for result in pair]
            margins = [margin(value, row) for value in values]
            change = "" if None in values else f"{values[1] - values[0]:+.4g}"
            table.append([name, corner, limit_text(row), row.get("unit", ""), show(values[0]),
                          show_margin(margins[0]), show(values[1]), show_margin(margins[1]), change])
    for bench in benches:
        for corner in CORNERS:
            pair = [by_case[(bench, corner, load)] for load in LOADS]
            for figure in sorted(set(pair[0]["figures"]) | set(pair[1]["figures"])):
                values = [result["figures"].get(figure) for result in pair]
                every.append([bench, corner, figure] + ["" if v is None else f"{v:.6g}" for v in values])

    header = ["Row", "Corner", "Limit", "Unit", f"At {single}", "Margin", f"At {double}", "Margin", "Change"]
    write_rows(args.out / "rows.csv", header, table)
    write_rows(args.out / "figures.csv", ["Bench", "Corner", "Figure", f"At {single}", f"At {double}"], every)
    if args.doc:
        rst_table(args.doc, "Every row at both wire loads (schematic, signoff sim)", header, table,
                  f"make wires (benches/sweeps.py wires), runs of commit {runs_of(results)}")
    return report(results, args.out)


def crossings(args, rows, benches):
    cases = [(label, bench, corner, settings) for label, (corner, settings) in CROSSINGS.items()
             for bench in CROSSING_BENCHES if bench in benches]
    cases += [(label, "bias", case, []) for label, case in BIAS_CASES.items()]
    results = sweep(cases, args.out, args.jobs, args.chosen, not args.tables_only, args.only)

    table = []
    for result in results:
        judged = list(result["rows"])
        for name in judged:
            if name not in rows:
                raise SweepError(f"{result['bench']} judged a row {name} that the configuration lacks")
            row = rows[name]
            value = result["rows"][name]
            found = margin(value, row)
            table.append([result["label"], result["bench"], name, limit_text(row), row.get("unit", ""),
                          show(value), show_margin(found), "met" if found[0] >= 0 else "missed"])
        if result["bench"] == "bias" and not result["error"]:
            table.append([result["label"], "bias", "(no rows)", "", "", "in figures.csv", "",
                          f"exit {result['exit']}"])
        elif result["error"] or (result["exit"] and not judged):
            # the folders of a run are the reader's own, so only the file's name is kept
            message = re.sub(r"\S*/([^/\s]+)", r"\1", result["error"]) or f"exit {result['exit']}"
            table.append([result["label"], result["bench"], "(run)", "", "", "no figure", "", message])
    header = ["Crossing", "Bench", "Row", "Limit", "Unit", "Figure", "Margin", "Status"]
    write_rows(args.out / "rows.csv", header, table)
    every = [[r["label"], r["bench"], name, f"{value:.6g}"] for r in results for name, value in r["figures"].items()]
    write_rows(args.out / "figures.csv", ["Crossing", "Bench", "Figure", "Value"], every)
    if args.doc:
        rst_table(args.doc, "Rows at the crossings of the ranges (schematic, signoff sim)", header, table,
                  f"make crossings (benches/sweeps.py crossings), runs of commit {runs_of(results)}")
    return report(results, args.out)


def runs_of(results):
    """The commits of the runs in a table, with the benches of each where they differ."""
    commits = {}
    for result in results:
        commits.setdefault(result["commit"] or "none", set()).add(result["bench"])
    if len(commits) == 1:
        return next(iter(commits))
    return "; ".join(f"{tree} ({', '.join(sorted(benches))})" for tree, benches in sorted(commits.items()))


def report(results, out):
    """CPU of every run, and exit 1 when a run gave no figures, since a run that can't run is no result."""
    broken = [r for r in results if r["error"]]
    total = sum(r["cpu_minutes"] for r in results)
    with open(out / "cpu.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["Case", "Bench", "Corner", "Exit", "CPU minutes", "Commit"])
        for r in results:
            writer.writerow([r["label"], r["bench"], r["corner"], r["exit"], f"{r['cpu_minutes']:.2f}", r["commit"]])
    print(f"{len(results)} runs, {total:.1f} CPU minutes; tables in {out}")
    for r in results:
        if r["exit"]:
            print(f"exit {r['exit']}: {r['bench']} {r['corner']} {r['label']}")
    for r in broken:
        print(f"no figures: {r['bench']} {r['corner']} {r['label']}: {r['error']}", file=sys.stderr)
    return 1 if broken else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("wires", "crossings"))
    parser.add_argument("--out", type=Path, help="folder of the runs and tables (default build/WHAT)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--doc", type=Path, help="also write the table of rows as RST here")
    parser.add_argument("--benches", help="run only these benches, with commas between them; the tables take "
                        "every case that the folder holds")
    parser.add_argument("--only", type=lambda text: text.split(","),
                        help="run only these cases, by their folder names, with commas between them")
    parser.add_argument("--tables-only", action="store_true", help="run nothing, only make the tables")
    args = parser.parse_args()
    args.out = (args.out or ROOT / "build" / args.what).resolve()
    rows, benches = configuration()
    args.chosen = None
    if args.benches:
        args.chosen = args.benches.split(",")
        unknown = [bench for bench in args.chosen if bench not in benches + ["bias"]]
        if unknown:
            parser.error(f"no bench {', '.join(unknown)} with corners in {CONFIG}")
    try:
        return wires(args, rows, benches) if args.what == "wires" else crossings(args, rows, benches)
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
