#!/usr/bin/env python3
"""Closed transistor loop at one corner: lock error, cycle count, reference spur and power."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import dco_codes  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402

F_REF = 300e6
RATIO = 16
EDGE = 20e-12
EARLY = 200e-12
STEP = 30e-12
SETTLE_CYCLES = 40
AFTER_CYCLES = 60
FINAL_CYCLES = 20
MAX_STEP = 2e-12
FRACTION_BITS = 12
# A tracking step of 2^-8 codes a cycle puts the integral zero near 0.9 MHz at 2 ps of phase jitter,
# under an eighth of the crossover.
TRACK_SHIFT = 8
PUMP_CODE = 6
RLOOP = "10k"
CRIPPLE = "80f"
BENCH_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: this bench runs under signoff (make loop)")
    return value


def ngspice(deck, folder, log):
    """Run one deck and fail on any abort that ngspice reports with exit code 0."""
    path = Path(folder, log).with_suffix(".sp")
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(folder, log).with_suffix(".log").write_text(text)
    bad = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix|no such).*$", text)
    if done.returncode or bad:
        raise SystemExit(f"ngspice failed in {path}: {bad[0] if bad else done.returncode}")
    return text


def tie(bit):
    return "vdd" if bit else "0"


def instance(codes):
    """The PLL with its static register bits tied to the rails; the logic drives fine and dither."""
    ports = ["ref", "clk_p", "clk_n", tie(codes["range"] & 1), tie(codes["range"] >> 1 & 1)]
    ports += [tie(k < codes["coarse"]) for k in range(31)]
    ports += [f"fine{k}" for k in range(7)] + ["dither"]
    ports += [tie(PUMP_CODE >> k & 1) for k in range(5)] + ["pump_en"]
    ports += [tie(RATIO >> k & 1) for k in range(5)] + ["early", "fb", "vctrl", "vdd", "0"]
    lines, line = [], "xpll"
    for port in ports:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line + f" txpll rloop={RLOOP} cripple={CRIPPLE}")
    return "\n".join(lines)


def reference_edges(first, count, step_at, step):
    """Rising-edge times of the reference, with a phase step from cycle step_at on."""
    return [first + k / F_REF + (step if k >= step_at else 0.0) for k in range(count)]


def pwl(edges, high_first=False):
    """Clock of 50 % duty with real edges, as a PWL source; inverted when high_first."""
    low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    half = 0.5 / F_REF
    points = [f"0 {low}"]
    for edge in edges:
        points += [f"{edge - EDGE / 2:.6e} {low}", f"{edge + EDGE / 2:.6e} {high}",
                   f"{edge + half - EDGE / 2:.6e} {high}", f"{edge + half + EDGE / 2:.6e} {low}"]
    return "PWL(" + " ".join(points) + ")"


def step_source(name, node, at, rising=True):
    before, after = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"{name} {node} 0 PWL(0 {before} {at - EDGE / 2:.6e} {before} {at + EDGE / 2:.6e} {after})"


def deck(paths, codes, edges, close, stop, load_ff):
    """The whole loop: reference through a kit buffer, the PLL, the logic through d_cosim, the serializer load."""
    includes = "\n".join(f".include {path}" for path in paths)
    return f"""Closed transistor loop, N = {RATIO}
{includes}

* supplies: the IP alone on vdd
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}

* reference through a source resistance and a kit inverter
vref ref_source 0 {pwl(edges, high_first=True)}
rref ref_source ref_in 200
xref_buffer 0 vbench ref_in ref INVx4_ASAP7_75t_R

* PLL and serializer clock load
{instance(codes)}
cload_p clk_p 0 {load_ff:.2f}f
cload_n clk_n 0 {load_ff:.2f}f

* pump enable and logic controls, as register bits
{step_source("ven_source", "en_source", close, rising=False)}
rpump_en en_source en_in 200
xen_buffer 0 vbench en_in pump_en INVx2_ASAP7_75t_R
{step_source("vrst", "rst_n", 0.3 / F_REF)}
{step_source("venable", "enable", close)}
{step_source("vload", "load", close, rising=False)}

* integral path RTL
aadc [early ref rst_n enable load] [d_early d_clk d_rst_n d_enable d_load] to_logic
aintegral [d_early d_clk d_rst_n d_enable d_load]
+ [d_dither d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] integral
adac [d_dither d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [dither fine6 fine5 fine4 fine3 fine2 fine1 fine0] to_analog
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=15p t_fall=15p
.model integral d_cosim simulation="ivlng" sim_args=["txpll_integral.vvp"] delay=10p

* start from rest with the ring off balance and vctrl at vrest
* The dynamic nodes of the divider and detector have no operating point, so the run starts from these
* conditions alone.
.ic v(xpll.ring_p)=0.1 v(xpll.ring_n)=0 v(vctrl)={codes["vrest"]:.4f}
.options method=trap rshunt=1e9
.save v(ref) v(fb) v(clk_p) v(vctrl) v(early) i(vdd) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(dither)
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {MAX_STEP:.3g} uic
wrdata loop.txt v(ref) v(fb) v(clk_p) v(vctrl) v(early) i(vdd) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(dither)
rusage totiter
.endc
.end
"""


def kit_text(netlist_text, levels):
    """Kit cells of the bench and of the levels above the leaves that the cells' own netlist lacks."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    used = set(BENCH_CELLS) | {name for level in levels for name in re.findall(r"\b\w+_ASAP7_75t_R\b", level.read_text())}
    wanted = sorted(name for name in used if name.lower() not in defined)
    if not wanted:
        return ""
    text = kitcells.cells(wanted)
    # drop the kit's parasitic subcircuits that the netlist holds already
    keep = []
    for block in re.findall(r"(?ims)^\.subckt\s+\S+.*?^\.ends", text):
        if re.match(r"(?i)\.subckt\s+(\S+)", block)[1].lower() not in defined:
            keep.append(block)
    return "\n\n".join(keep) + "\n"


def devices(texts, top):
    """BSIM-CMG devices under one subcircuit, counted through the hierarchy."""
    bodies = {}
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", joined):
            bodies.setdefault(match[1].lower(), match[2])

    def count(name, depth=0):
        if depth > 20:
            raise SystemExit(f"subcircuit {name} nests too deep")
        total = 0
        for line in bodies[name].split("\n"):
            words = re.split(r"\s+(?:params:|\S+=)", line.strip())[0].split()
            if not words:
                continue
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                total += count(words[-1].lower(), depth + 1)
        return total

    return count(top.lower())


def serializer_load(folder, includes):
    """Serializer clock load in fF, charge over swing of 16 kit clock pins and the wire, at this corner."""
    title, body = (HERE / "clk_buf_load.sp").read_text().split("\n", 1)
    text = title + "\n" + "\n".join(f".include {path}" for path in includes) + "\n" + body
    found = re.findall(r"(?m)^clk_load_ff\s*=\s*(\S+)", ngspice(text, folder, "clk_load"))
    if len(found) != 1:
        raise SystemExit("clk_buf_load: no clk_load_ff")
    return float(found[0])


def offsets_at(t, ref, fb, vdd, when):
    """Feedback less reference at the reference edge nearest to when, in ps."""
    references = measure.crossings(t, ref, vdd / 2, "rise")
    feedbacks = measure.crossings(t, fb, vdd / 2, "rise")
    if references.size == 0 or feedbacks.size == 0:
        raise SystemExit("closed-loop run: no reference or feedback edge")
    edge = references[np.argmin(np.abs(references - when))]
    return (feedbacks[np.argmin(np.abs(feedbacks - edge))] - edge) * 1e12


def edges_of(path, name):
    t, v = measure.read_wrdata(path, [name])
    vdd = float(os.environ["SIGNOFF_VDD"])
    return measure.crossings(t, v, vdd / 2, "rise")


def figures(data, edges, close_cycle, total, vdd, preset):
    """Lock, count, spur, power and the integral path over the final cycles of the closed-loop run."""
    period = 1 / F_REF
    t, ref, fb, clk, vctrl, early, supply = measure.read_wrdata(
        data, ["v(ref)", "v(fb)", "v(clk_p)", "v(vctrl)", "v(early)", "i(vdd)"])
    worst, offsets = measure.lock_error_ps(t, ref, fb, vdd)
    window = edges[total - FINAL_CYCLES], edges[total]
    final = [edge + period / 2 for edge in edges[total - FINAL_CYCLES:total]]
    samples = np.interp(final, t, early) > vdd / 2

    # Integral path: fine code and dither read half a period after each edge, as the plates see them
    bits = measure.read_wrdata(data, [f"v(fine{k})" for k in range(7)] + ["v(dither)"])
    code = sum((np.interp(final, t, bits[k + 1]) > vdd / 2) * (1 << k) for k in range(7))
    code = code + (np.interp(final, t, bits[8]) > vdd / 2)

    return {"offsets": offsets,
            "lock_error_ps": round(worst, 3),
            "count_error": measure.count_error(t, ref, clk, vdd, RATIO),
            "spur_dbc": round(measure.spur_dbc(t, clk, vdd, F_REF)[0], 2),
            "power_mw": round(measure.power_mw(t, supply, vdd, *window), 3),
            "sign_flips": int(np.count_nonzero(samples[1:] != samples[:-1])),
            "first_sign": int(np.interp(edges[close_cycle] + period / 2, t, early) > vdd / 2),
            "start_offset_ps": round(offsets_at(t, ref, fb, vdd, edges[close_cycle]), 1),
            "integral_drift_codes": round(float(np.mean(code)) - preset / (1 << FRACTION_BITS), 3),
            "vctrl_final_v": round(float(np.interp(window[1], t, vctrl)), 4)}


def main():
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    begun = time.process_time()

    # Kit cells of the bench, and every level above the leaves
    levels = [ROOT / "spice" / name for name in ("dco.sp", "divider.sp", "txpll.sp")]
    bench_cells = folder / "bench_cells.sp"
    bench_cells.write_text(kit_text(netlist.read_text(), levels))
    paths = [header, netlist, bench_cells, *levels]
    count = devices([path.read_text() for path in (netlist, bench_cells, *levels)], "txpll")

    load_ff = serializer_load(folder, paths[:3])

    # Codes for N x 300 MHz from the DCO's own runs, loaded as in the loop but for the divider, whose
    # load on the converter output barely reaches the ring
    load = ("cw_ring_p outp vss {cwire*cscale}\ncw_ring_n outn vss {cwire*cscale}\n"
            f"xconvert outp outn osc oscb vdd vss cml2cmos\nxbuffer_p osc clk_p vdd vss clk_buf\n"
            f"xbuffer_n oscb clk_n vdd vss clk_buf\ncload_p clk_p vss {load_ff:.2f}f\n"
            f"cload_n clk_n vss {load_ff:.2f}f\n")
    codes = dco_codes.find_codes(folder / "codes", header, [netlist, bench_cells, levels[0], levels[1]], RATIO * F_REF, load=load)
    preset = round((codes["fine"] + codes["frac"]) * (1 << FRACTION_BITS))

    # Logic compiled with the preset: the tracking entry
    run = folder / "run"
    subprocess.run([sys.executable, str(HERE / "build_cosim.py"), str(run), "--preset", str(preset),
                    "--track", "1", "--track-shift", str(TRACK_SHIFT), "--frac", str(FRACTION_BITS)],
                   check=True, capture_output=True, text=True)

    # Open-loop run: where the feedback edges fall before the loop closes
    period = 1 / F_REF
    first, close_cycle = 0.5 * period, 5
    nominal = reference_edges(first, close_cycle + 2, 10**6, 0.0)
    close = nominal[close_cycle] - period / 4
    ngspice(deck(paths, codes, nominal, close + 10 * period, nominal[close_cycle] + period / 2, load_ff), run, "open")
    feedback = edges_of(run / "loop.txt", "v(fb)")
    near = feedback[np.abs(feedback - nominal[close_cycle]) <= period / 2]
    if near.size != 1:
        raise SystemExit(f"open-loop run: {near.size} feedback edges near reference edge {close_cycle}")
    shift = near[0] - EARLY - nominal[close_cycle]

    # Closed loop: reference EARLY ahead at closing, settle, phase step, settle again
    total = close_cycle + SETTLE_CYCLES + AFTER_CYCLES
    edges = reference_edges(first + shift, total + 1, close_cycle + SETTLE_CYCLES, STEP)
    close = edges[close_cycle] - period / 4
    stop = edges[total] + 0.6 * period
    before = child_seconds()
    ngspice(deck(paths, codes, edges, close, stop, load_ff), run, "closed")
    settling = child_seconds() - before

    # Figures
    found = figures(run / "loop.txt", edges, close_cycle, total, vdd, preset)

    print(f"codes: range {codes['range']} coarse {codes['coarse']} fine {codes['fine'] + codes['frac']:.4f} "
          f"vrest {codes['vrest']:.4f} V kvp {codes['kvp_hz_per_v'] / 1e9:.3f} GHz/V")
    print(f"offsets_ps: {' '.join(f'{value:.2f}' for value in found.pop('offsets'))}")
    for name, value in found.items():
        print(f"{name} = {value}")
    print(f"loop_devices = {count}")
    print(f"settling_cpu_minutes = {settling / 60:.2f}")
    print(f"cpu_minutes = {(time.process_time() - begun + child_seconds()) / 60:.2f}")


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    main()
