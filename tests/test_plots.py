import json
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import follow  # noqa: E402
import plots  # noqa: E402
import progress  # noqa: E402



def write_bands(path, scale=1.0, drop=None):
    table = {}
    for r in range(4):
        for c in range(32):
            for f in (0, 127):
                if (r, c, f) != drop:
                    table[f"{r} {c} {f}"] = scale * 1.5e9 * 1.3 ** r * (1 + 0.03 * c) * (1.08 if f else 1.0)
    path.write_text(json.dumps(table))
    return path


# Tuning curves

def test_tuning_picture(tmp_path):
    tables = {corner: plots.band_table(write_bands(tmp_path / f"{corner}.json", scale))
              for corner, scale in (("tt", 1.0), ("ss", 0.9), ("ff", 1.1))}
    assert tables["tt"][(1, 2, 127)] == pytest.approx(1.5e9 * 1.3 * 1.06 * 1.08)
    plots.tuning(tables, tmp_path / "tuning.png", "a run")
    assert (tmp_path / "tuning.png").stat().st_size > 10000


def test_missing_band_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="1 bands missing, first range 3, coarse 31, fine 127"):
        plots.band_table(write_bands(tmp_path / "tt.json", drop=(3, 31, 127)))


def test_garbled_band_table_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"0 0": 1e9')
    with pytest.raises(plots.PlotError):
        plots.band_table(path)
    path.write_text('{"0 0": 1e9}')
    with pytest.raises(plots.PlotError, match="not 'range coarse fine'"):
        plots.band_table(path)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.band_table(tmp_path / "none.json")


# Lock transient

def lock_folder(tmp_path, cycles=10, model_cycles=10):
    period = 1 / 300e6
    edges = 1e-9 + period * np.arange(cycles)
    errors = [-3e-12, -2e-12, -1e-12] + [-30e-12 * 0.8 ** k for k in range(cycles - 3)]
    (tmp_path / "response.json").write_text(json.dumps(
        {"step_s": 30e-12, "step_cycle": 3, "phase_error_s": errors, "reference_edges_s": edges.tolist()}))
    (tmp_path / "model_response.json").write_text(json.dumps(
        {"model_phase_error_s": [error * 0.95 for error in errors[:model_cycles]]}))
    t = np.linspace(0, edges[-1] + period, 400)
    vdd = 0.7
    # fine 76 = 1001100 throughout, dither high from the fifth cycle
    fine = [(76 >> k & 1) * vdd * np.ones_like(t) for k in range(7)]
    dither = np.where(t > edges[4], vdd, 0.0)
    header = ["time", "v(vctrl)", "v(xpll.vrest)", "v(dither)"] + [f"v(fine{k})" for k in range(7)]
    rows = np.column_stack([t, 0.40 + 0.01 * np.sin(t / period), np.full_like(t, 0.40), dither] + fine)
    folder = tmp_path / "loop" / "txpll"
    folder.mkdir(parents=True)
    np.savetxt(folder / "loop.txt", rows, header=" ".join(header), comments="")
    return tmp_path


def test_lock_picture(tmp_path):
    folder = lock_folder(tmp_path)
    inputs = plots.lock_inputs(folder / "response.json", folder / "model_response.json",
                               folder / "loop" / "txpll" / "loop.txt")
    edges, transistor, model, step_cycle, step, t, control, code = inputs
    assert step_cycle == 3 and step == pytest.approx(30e-12)
    assert code[0] == 76 and code[-1] == 77
    assert np.max(np.abs(control)) == pytest.approx(0.01, rel=1e-2)
    plots.lock(inputs, tmp_path / "lock.png", "a run")
    assert (tmp_path / "lock.png").stat().st_size > 10000


def test_lock_of_unequal_responses_fails(tmp_path):
    folder = lock_folder(tmp_path, model_cycles=9)
    with pytest.raises(plots.PlotError, match="10 transistor errors, 9 model errors"):
        plots.lock_inputs(folder / "response.json", folder / "model_response.json",
                          folder / "loop" / "txpll" / "loop.txt")


def test_lock_without_wrdata_fails(tmp_path):
    folder = lock_folder(tmp_path)
    (folder / "loop" / "txpll" / "loop.txt").write_text("time v(vctrl)\n0 0.4\n1e-9 0.4\n")
    with pytest.raises(plots.PlotError, match="no column"):
        plots.lock_inputs(folder / "response.json", folder / "model_response.json",
                          folder / "loop" / "txpll" / "loop.txt")


# Phase noise

def noise_detail(path, drop=None):
    frequency = np.geomspace(1e4, 1e8, 50)
    detail = {"corner": "tt", "f0_hz": 4.8e9, "frequency_hz": frequency.tolist(),
              "output_s2_per_hz": {name: (1e-30 / frequency).tolist() for name in plots.LABELS},
              "dco_l_per_hz": (1e-2 / frequency ** 2).tolist(), "bias_l_per_hz": (1e-3 / frequency ** 2).tolist(),
              "jitter_ps": {name: 0.1 for name in list(plots.LABELS) + ["total"]}}
    if drop:
        del detail["output_s2_per_hz"][drop]
    path.write_text(json.dumps(detail))
    return path


def test_noise_picture(tmp_path):
    plots.phase_noise(plots.noise_detail(noise_detail(tmp_path / "noise.json")), tmp_path / "noise.png", "a run")
    assert (tmp_path / "noise.png").stat().st_size > 10000


def test_noise_lacking_a_source_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="lacks 'pump'"):
        plots.noise_detail(noise_detail(tmp_path / "noise.json", drop="pump"))


# Runs of make plots

def test_caption_names_command_corner_and_commit(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"dco_tune-{corner}.done").write_text(
            f"abc1234\nsignoff sim build/plots/plots.toml plot_dco_tune --corner {corner} --out build/plots/x\n")
    text = plots.run_text(tmp_path, "dco_tune", ("tt", "ss"))
    assert text == ("make plots on commit abc1234: signoff sim build/plots/plots.toml plot_dco_tune --corner C "
                    "(C = tt, ss)")
    assert plots.run_text(tmp_path, "dco_tune", ("ss",)).endswith("plot_dco_tune --corner ss")
    (tmp_path / "dco_tune-ss.done").write_text("def5678\nsignoff sim build/plots/plots.toml plot_dco_tune --corner ss\n")
    with pytest.raises(plots.PlotError, match="different commits"):
        plots.run_text(tmp_path, "dco_tune", ("tt", "ss"))
    (tmp_path / "dco_tune-ss.done").write_text("abc1234\nsignoff sim build/plots/plots.toml plot_dco_tune --corner tt\n")
    with pytest.raises(plots.PlotError, match="not a commit and the command at ss"):
        plots.run_text(tmp_path, "dco_tune", ("tt", "ss"))
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.run_text(tmp_path, "loop", ("tt",))


# Quick look

def test_quick_fails_on_a_table_without_noise_runs(tmp_path):
    table = json.loads((ROOT / "model" / "tables" / "tt.json").read_text())
    table.pop("noise_runs", None)
    (tmp_path / "tt.json").write_text(json.dumps(table))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "quick.py"), str(tmp_path / "tt.json"),
                           "--folder", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "lock_time" in done.stdout
    assert "holds no noise runs" in done.stderr


# Progress

def test_stop_time_of_a_deck():
    assert progress.stop_time("title\n.control\ntran 1p 3.300000e-07 0 2e-12 uic\n.endc\n") == pytest.approx(330e-9)
    assert progress.stop_time(".tran 1p 41n\n") == pytest.approx(41e-9)
    assert progress.stop_time("tran 2p $&stop_time 0 10p\n") is None
    assert progress.stop_time("op\n") is None


def test_simulated_time_from_the_cosim_file(tmp_path):
    assert progress.simulated(tmp_path) is None
    (tmp_path / progress.COSIM_TIME).write_text("26667\n53333\n")
    assert progress.simulated(tmp_path) == pytest.approx(53.333e-9)
    (tmp_path / progress.COSIM_TIME).write_text("53333\n8000")
    assert progress.simulated(tmp_path) == pytest.approx(8e-9)


def test_follow_takes_whole_lines_only(tmp_path):
    log = tmp_path / "command.log"
    assert follow.new_lines(log, 0) == ([], 0)
    log.write_text("progress: a\nx = 1\nprogress: b")
    lines, position = follow.new_lines(log, 0)
    assert lines == ["progress: a", "x = 1"] and position == len("progress: a\nx = 1\n")
    with open(log, "a") as file:
        file.write("\n")
    assert follow.new_lines(log, position)[0] == ["progress: b"]
