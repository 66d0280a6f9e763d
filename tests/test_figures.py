"""Tests of scripts/figures.py: reading figures from signoff sim output and bench logs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import figures  # noqa: E402


def test_summary_line_is_split_into_figures():
    lines = ["read tt: bit_errors=0, dvsa0_mv=312.5, dvsa1_mv=298, t_access_ns=9.81",
             "Not a sign-off. Schematic of core; runs in build/x"]
    runs = figures.parse_summary(lines, "read")
    assert runs == [("tt", {"bit_errors": 0.0, "dvsa0_mv": 312.5, "dvsa1_mv": 298.0, "t_access_ns": 9.81})]


def test_summary_of_another_bench_is_ignored():
    assert figures.parse_summary(["pump tt: vpp_max_v=4.1"], "read") == []


def test_summary_with_sweep_point_keeps_where():
    runs = figures.parse_summary(["read ss_cold vdd=1.62 temp=-40: dvsa0_mv=150"], "read")
    assert runs == [("ss_cold vdd=1.62 temp=-40", {"dvsa0_mv": 150.0})]


def test_unparsed_value_is_an_error():
    with pytest.raises(ValueError):
        figures.parse_summary(["read tt: dvsa0_mv=nan-ish"], "read")


def test_unparsed_item_is_an_error():
    with pytest.raises(ValueError):
        figures.parse_summary(["read tt: dvsa0_mv 150"], "read")


def test_log_lines_last_value_wins():
    lines = ["dvsa0_mv = 1.0e2", "noise", "dvsa0_mv = 2.5E+02", "  t_access_ns = 9.5  "]
    assert figures.parse_log(lines) == {"dvsa0_mv": 250.0, "t_access_ns": 9.5}


def test_units_follow_suffix():
    assert figures.unit("energy_pj") == "pJ"
    assert figures.unit("dvsa0_mv") == "mV"
    assert figures.unit("bit_errors") == ""


def run(tmp_path, text, *args):
    log = tmp_path / "sim.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts/figures.py"), str(log), *args],
                          capture_output=True, text=True)


def test_missing_figure_fails(tmp_path):
    r = run(tmp_path, "read tt: dvsa0_mv=300\n", "read", "dvsa0_mv", "energy_pj")
    assert r.returncode == 1
    assert "energy_pj" in r.stderr and "MISSING" in r.stderr


def test_no_run_fails(tmp_path):
    r = run(tmp_path, "read tt: the measure x found nothing\n", "read", "dvsa0_mv")
    assert r.returncode == 1


def test_all_found_prints_units(tmp_path):
    r = run(tmp_path, "read tt: dvsa0_mv=300, energy_pj=4.2\n", "read", "dvsa0_mv", "energy_pj")
    assert r.returncode == 0
    assert "300 mV" in r.stdout and "4.2 pJ" in r.stdout
