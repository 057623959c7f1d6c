import argparse
import cmath
import math

import pytest

from sweeps import runs as sweep
from sweeps import trim
from tests.test_depth import figures, injected_pair

# equal sidebands without injection, so that the split comes from theta alone
FIXED_L = 3.0e-3 * cmath.exp(1j * math.radians(170))
FIXED_U = 3.0e-3 * cmath.exp(1j * math.radians(-160))


def write_run(folder, params, values, log=""):
    folder.mkdir(parents=True)
    lines = "".join(f".param {name}={value}\n" for name, value in params.items())
    (folder / "run.sp").write_text(f"Joltra two-tone\n.param env=1 search=1\n{lines}.end\n")
    (folder / "run.log").write_text(log + "Total analysis time (seconds) = 200.0\n")
    (folder / "post.log").write_text("".join(f"{name} = {value:.6f}\n" for name, value in values.items()))


def on_figures(theta, r=0.6, gamma=5.0):
    return figures(*injected_pair(FIXED_L, FIXED_U, r, theta, gamma))


def target_folders(root, thetas, phases):
    target = root / "target" / "spec" / "twotone"
    for corner, theta in thetas.items():
        suffix = "search_0.0_temp_27.0_vdd_1.5_vddd_1.2"
        write_run(target / f"{corner}_env_1.0_{suffix}", {"env": 1, "search": 0}, on_figures(theta), "trim_code = 8\n")
        write_run(target / f"{corner}_env_0.0_{suffix}", {"env": 0, "search": 0}, figures(FIXED_L, FIXED_U),
                  "trim_code = 8\n")
    for corner, phase in phases.items():
        folder = root / "trim27" / "spec" / "trim" / f"{corner}_temp_27.0_vdd_1.5_vddd_1.2"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"trim_code = 8\ntrim_phase_1000_deg = {phase}\n")
    return root / "target", root / "trim27"


def check_folder(root, name, chosen, thetas):
    """The search's run at the chosen code, and runs at the neighbours, each with its own theta."""
    write_run(root / "chosen" / "spec" / "twotone" / name, {}, on_figures(thetas[chosen]), f"trim_code = {chosen}\n")
    for code, theta in thetas.items():
        if code != chosen:
            write_run(root / "near" / "spec" / "twotone" / f"{name}_search_0.0_trim_{code}.0",
                      {"search": 0, "trim": code}, on_figures(theta), f"trim_code = {code}\n")
    return [root / "chosen", root / "near"]


def options(target, trim27, check):
    return argparse.Namespace(target_runs=target, target_trim=trim27, check_runs=check, write=None)


# TARGET

def test_target_is_the_phase_less_theta(tmp_path):
    target, trim27 = target_folders(tmp_path, {"tt": -0.7, "ss_cold": -8.8}, {"tt": -2.26, "ss": -10.68})
    rows = {row["process"]: row for row in trim.targets(options(target, trim27, []))}
    assert rows["tt"]["target"] == pytest.approx(-2.26 + 0.7, abs=1e-3)
    assert rows["ss"]["target"] == pytest.approx(-10.68 + 8.8, abs=1e-3)


def test_target_runs_must_hold_code_1000(tmp_path):
    target, trim27 = target_folders(tmp_path, {"tt": -0.7}, {"tt": -2.26})
    log = next((target / "spec" / "twotone").glob("tt_env_1.0*")) / "run.log"
    log.write_text("trim_code = 7\nTotal analysis time (seconds) = 200.0\n")
    with pytest.raises(sweep.SweepError, match="code 1000"):
        trim.targets(options(target, trim27, []))


def test_target_without_its_trim_run_fails(tmp_path):
    target, trim27 = target_folders(tmp_path, {"tt": -0.7, "ff_cold": 8.2}, {"tt": -2.26})
    with pytest.raises(sweep.SweepError, match="no trim run for ff_cold"):
        trim.targets(options(target, trim27, []))


def test_garbled_trim_figure_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("trim_code = eight\n")
    with pytest.raises(sweep.SweepError, match="no number"):
        trim.log_figures(folder)


# SEARCH CHECK

def test_chosen_code_at_the_optimum_holds(tmp_path):
    check = check_folder(tmp_path, "tt", 8, {7: 1.6, 8: 0.1, 9: -1.5})
    (row,) = trim.checks(options(None, None, check))
    assert row["code"] == 8 and row["ok"]
    assert row["split"] < trim.SPLIT_BOUND_DB
    assert row["better"] < trim.NEIGHBOUR_BOUND_DB


def test_chosen_code_far_from_the_optimum_fails(tmp_path):
    check = check_folder(tmp_path, "ss_cold_temp_27.0_vdd_1.5_vddd_1.2", 5, {4: 13.0, 5: 11.0, 6: 9.0})
    (row,) = trim.checks(options(None, None, check))
    assert not row["ok"]
    assert row["split"] > trim.SPLIT_BOUND_DB


def test_a_missing_neighbour_fails(tmp_path):
    check = check_folder(tmp_path, "tt", 8, {7: 1.6, 8: 0.1})
    with pytest.raises(sweep.SweepError, match="no run at code 9"):
        trim.checks(options(None, None, check))


def test_code_15_has_one_neighbour(tmp_path):
    check = check_folder(tmp_path, "ff_cold_temp_27.0_vdd_1.5_vddd_1.2", 15, {14: 1.0, 15: -0.3})
    (row,) = trim.checks(options(None, None, check))
    assert row["code"] == 15 and row["ok"]


def test_neighbours_of_the_worst_samples(tmp_path):
    root = tmp_path / "samples" / "spec" / "twotone"
    for sample, (code, theta) in enumerate([(8, 0.2), (6, 3.0), (8, 0.1), (9, 2.0)], start=1):
        write_run(root / f"tt_sample_{sample}", {}, on_figures(theta), f"trim_code = {code}\n")
    found = trim.neighbours(argparse.Namespace(folder=tmp_path / "samples", case="tt_sample", worst=2))
    assert found == "5,7,8,10"


def test_last_of_the_worst_samples(tmp_path):
    root = tmp_path / "samples" / "spec" / "twotone"
    for sample, (code, theta) in enumerate([(8, 0.2), (6, 3.0), (8, 0.1), (9, 2.0)], start=1):
        write_run(root / f"tt_sample_{sample}", {}, on_figures(theta), f"trim_code = {code}\n")
    found = trim.neighbours(argparse.Namespace(folder=tmp_path / "samples", case="tt_sample", worst=2,
                                               last_sample=True))
    assert found == "4"


def test_only_the_two_worst_samples_are_checked(tmp_path):
    root = tmp_path / "samples" / "spec" / "twotone"
    near = tmp_path / "near" / "spec" / "twotone"
    for sample, (code, theta) in enumerate([(8, 0.2), (6, 3.0), (8, 0.1), (9, 2.0)], start=1):
        write_run(root / f"tt_sample_{sample}", {}, on_figures(theta), f"trim_code = {code}\n")
    for sample, code in ((2, 5), (2, 7), (4, 8), (4, 10)):
        write_run(near / f"tt_search_0.0_trim_{code}.0_sample_{sample}", {"search": 0, "trim": code},
                  on_figures(1.0), f"trim_code = {code}\n")
    rows = trim.checks(options(None, None, [tmp_path / "samples", tmp_path / "near"]))
    assert [row["case"] for row in rows] == ["tt_sample_2", "tt_sample_4"]
