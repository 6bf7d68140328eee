"""Gear map table from model bench logs"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "gear_map_table.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import gear_map_table as gmt  # noqa: E402

GAINS = [("16", "1", "staged"), ("4", "0.125", "staged"), ("0.796875", "0.0546875", "paired"),
         ("0.3125", "0.03125", "paired")]


def write_run(root, skip=None, timing=None):
    for k, corner in enumerate(gmt.CORNERS):
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = []
        for g, (kp, ki, how) in enumerate(GAINS):
            how = timing if timing and corner == "ff" and g == 3 else how
            lines.append(f"gear {g}: Kp {kp}, Ki {ki} fine steps, {how}")
            for name in ("bandwidth_gear{g}_mhz", "gear{g}_crossover_mhz", "gear{g}_phase_margin_deg",
                         "gear{g}_worst_crossover_mhz", "gear{g}_worst_phase_margin_deg", "gear{g}_minus3db_mhz",
                         "gear{g}_peaking_db", "gear{g}_sigma_ps"):
                key = name.format(g=g)
                if key != skip:
                    lines.append(f"{key} = {8 + g + k / 10 if 'mhz' in key else 20 + g}")
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return root


def test_brief_gives_a_line_a_gear(tmp_path):
    text = gmt.brief(str(write_run(tmp_path)))
    rows = text.splitlines()[2:]
    assert len(rows) == 4
    assert rows[2].startswith("| 2 | paired | 0.796875, 0.0546875 | 10.00 / 10.10 / 10.20 |")


def test_full_table_has_every_figure(tmp_path):
    rows = gmt.table(str(write_run(tmp_path))).splitlines()[2:]
    assert len(rows) == 4 * len(gmt.COLUMNS)
    assert rows[0].startswith("| 0 | staged | 16, 1 | Crossover, worst (MHz) | 8.00 | 8.10 | 8.20 |")


@pytest.mark.parametrize("skip, timing", [("gear1_peaking_db", None), (None, "every edge")])
def test_missing_figure_or_differing_gears_fail(tmp_path, skip, timing):
    with pytest.raises(gmt.TableError):
        gmt.table(str(write_run(tmp_path, skip, timing)))


def test_command_fails_without_logs(tmp_path):
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1 and "no model bench log" in result.stderr
