import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import plot_datasheet  # noqa: E402
import results_table  # noqa: E402
from joltra import measure  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def rows():
    return {row["name"]: row for row in results_table.rows_of(CASE / "case.toml")}


def values(run=CASE / "run"):
    return results_table.read_values(Path(run) / "spec" / "values.csv", results_table.netlist_label(run))


def table(run=CASE / "run"):
    lines = results_table.figures([(CASE / "case.toml", run, "case")], CASE / "pending")
    return cells_of(lines)


def cells_of(lines):
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    return {row[0]: row for row in cells}


# SAMPLED ROWS

def test_sigma_of_samples():
    (mean, three), = results_table.spread(rows()["gain_mm"], values()["gain_mm"]).values()

    # 11 to 15 dB: sample sigma sqrt(2.5), not the population's sqrt(2)
    assert mean == pytest.approx(13.0, abs=1e-12)
    assert three == pytest.approx(3 * np.sqrt(2.5), rel=1e-9)


def test_three_sigma_pairs():
    spreads = results_table.spread(rows()["rise_low"], values()["rise_low"])
    assert spreads == {"tt": pytest.approx((10.0, 3.0)), "ss": pytest.approx((5.0, 1.0))}

    # the lowest mean - 3 sigma is at ss, so its mean and 3 sigma are shown
    cells = table()["rise_low"]
    assert cells[4:9] == ["4", "10", "13", "5 (ss)", "1"]


def test_three_sigma_needs_pairs():
    found = values()["rise_low"] + [(8.0, "tt, 3sigma of 4 samples", "schematic", "uA")]
    with pytest.raises(SystemExit, match="3 figures at tt"):
        results_table.spread(rows()["rise_low"], found)


def test_gain_columns():
    cells = table()["gain"]
    assert cells[4:9] == ["13", "14", "14", "", ""]
    assert cells[-1] == "met"


# SOURCE AND RUN

def test_source_from_netlist(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    assert table(run)["gain"][10] == "schematic"

    (run / "netlists").mkdir()
    (run / "netlists" / "jt_core.spice").write_text("* jt_core, extracted by Magic\n.subckt jt_core B\n.ends\n")
    assert table(run)["gain"][10] == "extracted core"

    layout = {"gain": [(14.0, "tt", "layout", "dB")]}
    assert results_table.source_of(rows()["gain"], layout["gain"]) == "extracted layout"
    assert results_table.source_of(rows()["model_on"], []) == "model"


def commit_all(folder, date):
    subprocess.run(["git", "-C", str(folder), "add", "-A"], check=True)
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=case", "-c", "user.email=case@example.invalid",
                    "commit", "-q", "-m", "case", "--date", date], check=True,
                   env={"GIT_COMMITTER_DATE": date, "PATH": os.environ["PATH"]})
    return subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()


def test_commit_of_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    assert table(run)["gain"][11] == "gain, unknown"
    with pytest.raises(SystemExit, match="not inside a git checkout"):
        results_table.figures([(CASE / "case.toml", run, "case")], CASE / "pending", strict=True)

    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "gain.sp").write_text("Gain\n.end\n")
    commit = commit_all(tmp_path, "2020-01-01T00:00:00Z")
    assert table(run)["gain"][11] == f"gain, {commit}"

    (tmp_path / "benches" / "gain.sp").write_text("Gain, changed\n.end\n")
    assert table(run)["gain"][11] == f"gain, {commit} with local changes"

    # a commit made after the run's figures were written
    commit_all(tmp_path, "2099-01-01T00:00:00Z")
    assert table(run)["gain"][11] == "gain, unknown"
    with pytest.raises(SystemExit, match="made after the run"):
        results_table.run_commit(run, strict=True)


def test_run_note(tmp_path):
    note = " ".join(results_table.run_note(CASE / "run"))
    assert "tests/cases/datasheet/run (commit " in note and "SIGNOFF OPEN" in note

    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    note = " ".join(results_table.run_note(run))
    assert "run (commit unknown, SIGNOFF OPEN" in note and "cannot be listed" in note
    (run / "report.json").write_text("{")
    with pytest.raises(SystemExit, match="missing or garbled"):
        results_table.run_note(run)


# MISSING FIGURES

def test_missing_row_is_not_run():
    cells = table()["model_on"]
    assert cells[4:9] == ["", "not run", "", "", ""]
    assert cells[10:] == ["model", "model, not run", "not run"]


def test_missing_goal_is_not_run():
    lines = results_table.goal_figures([(CASE / "case.toml", CASE / "run")])
    goals = cells_of(lines)
    assert goals["model_error"][3:5] == ["not run", "model, schematic"]
    assert goals["model_error"][-1] == "not run"
    assert goals["gain_spread"][3] == "0.7857"
    assert goals["gain_spread"][-1] == "met"


def test_goals_of_two_runs_in_one_table():
    lines = results_table.goal_figures([(CASE / "case.toml", CASE / "run"), (CASE / "case.toml", CASE / "run")])
    assert len(lines) == 2 + 2 * len(results_table.goals_of(CASE / "case.toml"))


def test_configuration_without_include(tmp_path):
    config = tmp_path / "own.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "gain"\nfigure = "gain.gain_db"\nmin = 12\n')
    assert [row["name"] for row in results_table.rows_of(config)] == ["gain"]
    assert results_table.corners_of(config) == ["tt"]
    assert results_table.goals_of(config) == []


def test_conditions_name_a_lone_corner():
    assert results_table.conditions({"name": "gain"}, ["tt"]) == "tt"
    assert results_table.conditions({"name": "gain"}, ["tt", "ss"]) == "every corner"
    assert results_table.conditions({"name": "gain", "at": {"env": 0}}, ["tt"]) == "tt, env = 0"


# GARBLED INPUT

@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ngain,tt,14,dB\n",
    HEADER + "gain,tt,fourteen,dB,schematic\n",
    HEADER + "gain,tt,nan,dB,schematic\n",
    HEADER + "gain,tt,14\n",
    HEADER + "gain,tt,14,dB,schematic,extra\n",
    HEADER,
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        results_table.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        results_table.read_values(tmp_path / "values.csv")


# TWO-TONE SPECTRUM

def test_spectrum_of_known_tones(tmp_path):
    time = np.arange(0.99e-6, 1.41e-6, 10e-12)
    tone = np.sqrt(2 * 50 * 1e-3 * 10 ** (-10 / 10))
    vout = tone * np.cos(2 * np.pi * 1947.5e6 * time) + tone / 100 * np.cos(2 * np.pi * 1942.5e6 * time + 1)
    path = tmp_path / "twotone.dat"
    np.savetxt(path, np.column_stack([time, vout]), fmt="%.10e", header="time vout", comments="")

    frequency, power = plot_datasheet.spectrum(path)
    assert frequency[779] == pytest.approx(1947.5e6)
    assert power[779] == pytest.approx(-10.0, abs=0.02)
    assert power[777] == pytest.approx(-50.0, abs=0.05)
    assert power[781] < -80

    with pytest.raises(measure.MeasureError):
        plot_datasheet.spectrum(tmp_path / "missing.dat")


# TRIM CODES

def trim_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return results_table.read_values(path)


def test_trim_codes_beside_their_runs(tmp_path):
    found = trim_values(tmp_path, "trim_code,tt,8,,schematic\ntrim_code,ff_cold,15,,schematic\n"
                                  "trim_code_mm,tt sample 2,6,,schematic\nim3_asym,tt,0.15,dB,schematic\n"
                                  "im3_asym_mm,tt sample 2,0.2,dB,schematic\nimr3,ff_cold,58.5,dBc,schematic\n")
    lines = results_table.trim_codes(found)
    assert "| tt | 8 | 1000 | 0.150 |  |" in lines
    assert "| ff_cold | 15 | 1111 |  | 58.50 |" in lines
    assert "| tt sample 2 | 6 | 0110 | 0.200 |  |" in lines


@pytest.mark.parametrize("code", ["16", "7.5", "-1"])
def test_trim_code_out_of_range_fails(tmp_path, code):
    with pytest.raises(SystemExit, match="no 4-bit code"):
        results_table.trim_codes(trim_values(tmp_path, f"trim_code,tt,{code},,schematic\n"))


def test_missing_trim_codes_fail(tmp_path):
    with pytest.raises(SystemExit, match="no trim_code"):
        results_table.trim_codes(trim_values(tmp_path, "gain,tt,15,dB,schematic\n"))


def flow_run(tmp_path, skip=None):
    folder = tmp_path / "run" / "spec" / "trim_flow" / "tt"
    folder.mkdir(parents=True)
    lines = [f"{name} = {index}.5" for index, (name, _, _) in enumerate(results_table.FLOW_FIGURES) if name != skip]
    (folder / "command.log").write_text("\n".join(["flow on 1 cores", *lines, "# flow CPU 50.1 s"]) + "\n")
    return tmp_path / "run"


def test_trim_flow_table(tmp_path):
    lines = results_table.trim_flow(flow_run(tmp_path))
    assert len(lines) == 2 + len(results_table.FLOW_FIGURES)
    assert lines[2] == "| violations left after detailed route | 0.5 |  |"


def test_trim_flow_missing_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="hold_slack_fast_ns"):
        results_table.trim_flow(flow_run(tmp_path, skip="hold_slack_fast_ns"))


def test_command_bench_netlist():
    row = {"name": "trim_route", "figure": "trim_flow.drc_violations"}
    assert results_table.netlist_of(row, "configured") == "routed netlist"
    assert results_table.netlist_of({"figure": "model.gain"}, "configured") == "configured"
    assert results_table.netlist_of(row, "extracted core") == "extracted core"
