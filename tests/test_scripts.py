"""Tests of the project's scripts: figures from a bench log, the README table, a corner's point."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import corner_point  # noqa: E402
import figures  # noqa: E402
import readme_table  # noqa: E402


def script(name, *args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def test_log_figures_last_value_wins_and_meas_lines_are_not_figures():
    figs = figures.parse_log((CASES / "read_run.log").read_text().splitlines())
    assert figs["dvsa0_mv"] == 638.734
    assert figs["bit_errors"] == 0.0
    assert "ms" not in figs and "tsk" in figs


def test_unparsed_figure_is_an_error():
    with pytest.raises(ValueError):
        figures.parse_log(["dvsa0_mv = nan-ish"])


def test_units_follow_suffix():
    assert figures.unit("energy_pj") == "pJ"
    assert figures.unit("dvsa0_mv") == "mV"
    assert figures.unit("bit_errors") == ""


def test_all_found_prints_units():
    r = script("figures.py", CASES / "read_run.log", "dvbl1_mv", "dvsa1_mv", "t_access_ns", "energy_pj")
    assert r.returncode == 0, r.stderr
    assert "136.208 mV" in r.stdout and "5.43572 pJ" in r.stdout and "9.4944 ns" in r.stdout


def test_missing_figure_fails():
    r = script("figures.py", CASES / "read_run.log", "dvsa1_mv", "vos_mv")
    assert r.returncode == 1
    assert "vos_mv MISSING" in r.stderr


def test_readme_table_is_signoffs_own_table(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{readme_table.BEGIN}\nold\n{readme_table.END}\ntail\n")
    r = script("readme_table.py", CASES / "table.md", readme, "abc1234")
    assert r.returncode == 0, r.stderr
    text = readme.read_text()
    assert "old" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "`signoff run signoff/taygeta.toml` at commit abc1234" in text
    assert (CASES / "table.md").read_text().strip() in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    r = script("readme_table.py", CASES / "table.md", readme, "abc1234")
    assert r.returncode == 1 and readme.read_text() == "no markers\n"


def test_empty_table_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{readme_table.BEGIN}\n{readme_table.END}\n")
    empty = tmp_path / "table.md"
    empty.write_text("\n")
    assert script("readme_table.py", empty, readme, "abc1234").returncode == 1


def test_corner_point_reads_the_lock():
    assert corner_point.point(ROOT / "signoff/taygeta.limits.toml", "ss_cold") == "--at vdd=1.62 --at temp=-40"
    assert corner_point.point(ROOT / "signoff/taygeta.limits.toml", "tt") == "--at vdd=1.8 --at temp=27"


def test_unknown_corner_fails():
    r = script("corner_point.py", ROOT / "signoff/taygeta.limits.toml", "nokit_corner")
    assert r.returncode == 1
