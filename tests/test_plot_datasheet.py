"""Datasheet plots from a run folder"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plot_datasheet  # noqa: E402

SOURCES = {"pair": -121.9, "tail": -127.0, "coil": -128.0, "banks": -139.4, "bias": -136.5, "buffers": -154.9}


def noise_log(total=-119.8, skip=None, garble=None):
    lines = ["dco_noise at tt, run folder somewhere", "ISF run: 3.1883 GHz, 32 kicks, 209 CPU-s"]
    for name, level in SOURCES.items():
        if name == skip:
            continue
        value = "nan-ish" if name == garble else f"{level}"
        lines += [f"pn_{name}_white_dbc = {level - 0.5}", f"pn_{name}_dbc = {value}"]
    lines += [f"pn_1mhz_dbc = {total}", "cpu_s = 263.7"]
    return "\n".join(lines) + "\n"


def make_run(folder, drop=None):
    """A run folder with every table the plots read, 10 MHz a coarse code and 100 kHz a fine code."""
    folder.mkdir()
    folder.joinpath("report.json").write_text("{}")
    for corner in plot_datasheet.CORNERS:
        coarse = folder / "spec" / "dco_coarse" / corner
        coarse.mkdir(parents=True)
        rows = ["coarse,fine,freq_hz"]
        for code in range(32):
            for fine in (0, 255) + ((128,) if code in (0, 15, 16, 31) else ()):
                if (code, fine) != drop:
                    rows.append(f"{code},{fine},{3.4e9 - code * 10e6 - fine * 100e3}")
        coarse.joinpath(f"dco_coarse_{corner}.csv").write_text("\n".join(rows) + "\n")
        noise = folder / "spec" / "dco_noise" / corner
        noise.mkdir(parents=True)
        noise.joinpath("command.log").write_text(noise_log())
        loop = folder / "spec" / "loop" / corner
        loop.mkdir(parents=True)
        rows = ["cycle,phase_error_ps,model_ps,code,model_code"]
        rows += [f"{n},{8.0 - 0.5 * n},{8.1 - 0.5 * n},{138 - n // 8},{138 - n // 8}" for n in range(20)]
        loop.joinpath("phase_errors.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_printed_figures_and_sources(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(noise_log())
    figures = plot_datasheet.printed_figures(str(path))
    print("read", len(figures), "figures")
    assert figures["cpu_s"] == pytest.approx(263.7)
    parts, total = plot_datasheet.noise_sources(figures)
    assert total == pytest.approx(-119.8)
    assert parts["pair"] == pytest.approx(-121.9) and parts["tail"] == pytest.approx(-127.0)
    # the white part alone is never taken for the source
    assert parts["coil"] != pytest.approx(-128.5)


def test_missing_or_garbled_noise_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(noise_log(skip="tail"))
    with pytest.raises(plot_datasheet.PlotError, match="pn_tail_dbc"):
        plot_datasheet.noise_sources(plot_datasheet.printed_figures(str(path)), str(path))
    path.write_text(noise_log(garble="coil"))
    with pytest.raises(plot_datasheet.PlotError, match="pn_coil_dbc"):
        plot_datasheet.printed_figures(str(path))
    path.write_text("no figures here\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.printed_figures(str(path))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.printed_figures(str(tmp_path / "absent.log"))


def test_tuning_table_needs_every_band(tmp_path):
    run = make_run(tmp_path / "short", drop=(7, 255))
    with pytest.raises(SystemExit):
        plot_datasheet.tuning_table(str(run), "tt")
    run = make_run(tmp_path / "whole")
    bands, _ = plot_datasheet.tuning_table(str(run), "ss")
    assert bands[0][0] == pytest.approx(3.4) and bands[31][255] == pytest.approx(3.0645)
    assert sorted(code for code in bands if 128 in bands[code]) == [0, 15, 16, 31]


def test_every_plot_from_a_run(tmp_path):
    run = make_run(tmp_path / "run")
    out = tmp_path / "img"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_datasheet.py"), str(run),
                             "--out", str(out)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    names = sorted(os.listdir(out))
    assert names == ["datasheet_lock_ff.png", "datasheet_lock_ss.png", "datasheet_lock_tt.png",
                     "datasheet_phase_noise.png", "datasheet_tuning.png"]
    assert all(0 < os.path.getsize(out / name) < plot_datasheet.MAX_BYTES for name in names)


def test_folder_that_is_not_a_run_fails(tmp_path):
    run = make_run(tmp_path / "run")
    os.remove(run / "report.json")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_datasheet.py"), str(run),
                             "--out", str(tmp_path / "img")], capture_output=True, text=True)
    assert result.returncode == 1 and "report.json" in result.stderr
    run = make_run(tmp_path / "partial")
    os.remove(run / "spec" / "loop" / "ff" / "phase_errors.csv")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "plot_datasheet.py"), str(run),
                             "--out", str(tmp_path / "img2")], capture_output=True, text=True)
    assert result.returncode == 1 and "phase_errors.csv" in result.stderr
