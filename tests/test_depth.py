import cmath
import math

import pytest

from sweeps import depth
from sweeps import runs as sweep


def figures(lower, upper):
    im3l, im3u = 20 * math.log10(abs(lower)), 20 * math.log10(abs(upper))
    return {"pout_dbm": -10.0, "im3l_dbc": im3l, "im3u_dbc": im3u,
            "im3l_phase_deg": math.degrees(cmath.phase(lower)), "im3u_phase_deg": math.degrees(cmath.phase(upper)),
            "imr3_dbc": -max(im3l, im3u), "im3_asym_db": abs(im3l - im3u)}


def injected_pair(fixed_l, fixed_u, r, theta_deg, gamma_deg):
    """On-state phasors for a depth r, envelope error theta and common turn gamma."""
    lower = fixed_l - r * fixed_l * cmath.exp(1j * math.radians(gamma_deg - theta_deg))
    upper = fixed_u - r * fixed_u * cmath.exp(1j * math.radians(gamma_deg + theta_deg))
    return lower, upper


def write_run(folder, env, values, post=True):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"Joltra two-tone\n.param env=1\n.param env={env}\n.end\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 200.0\n")
    if post:
        (folder / "post.log").write_text("".join(f"{name} = {value:.6f}\n" for name, value in values.items()))


def sweep_folder(root, cases):
    for name, env, values in cases:
        write_run(root / "spec" / "twotone" / name, env, values)
    return root


FIXED_L = 3.2e-3 * cmath.exp(1j * math.radians(170))
FIXED_U = 3.0e-3 * cmath.exp(1j * math.radians(-160))


# DIAGNOSIS

@pytest.mark.parametrize("r, theta, gamma", [(0.6, 3.0, 10.0), (0.6, -3.0, 10.0), (1.3, 2.0, -15.0), (0.3, 0.0, 4.0)])
def test_diagnose_recovers_depth_theta_and_gamma(r, theta, gamma):
    on = sweep.Run(folder=None, figures=figures(*injected_pair(FIXED_L, FIXED_U, r, theta, gamma)))
    off = sweep.Run(folder=None, figures=figures(FIXED_L, FIXED_U))
    result = depth.diagnose(on, off)
    assert result["r"] == pytest.approx(r, rel=1e-4)
    assert result["theta_deg"] == pytest.approx(theta, abs=1e-3)
    assert result["gamma_deg"] == pytest.approx(gamma, abs=1e-3)


def test_diagnose_tells_twice_the_depth():
    on = sweep.Run(folder=None, figures=figures(*injected_pair(FIXED_L, FIXED_U, 0.8, 1.0, 2.0)))
    off = sweep.Run(folder=None, figures=figures(FIXED_L, FIXED_U))
    assert depth.diagnose(on, off)["r"] == pytest.approx(0.8, rel=1e-4)
    assert depth.diagnose(on, off)["r"] != pytest.approx(0.4, rel=0.1)


# SPLIT FORMULA, with the figures that the architecture works through

@pytest.mark.parametrize("r, gamma, theta, split", [
    (0.9, 1.7, 1.0, 0.73), (0.9, 1.7, 2.0, 1.37), (1.28, 15.4, 2.0, 1.21),
    (0.7, 2.0, 2.4, 0.19), (0.7, 10.0, 2.4, 0.79), (0.7, 15.0, 2.4, 0.95),
    (0.8, 2.0, 2.4, 0.48), (0.8, 10.0, 2.4, 1.55), (0.8, 15.0, 2.4, 1.59)])
def test_split_matches_worked_figures(r, gamma, theta, split):
    assert abs(depth.split_db(r, gamma, theta)) == pytest.approx(split, abs=0.01)


def test_split_is_zero_without_theta_and_changes_sign_with_it():
    assert depth.split_db(0.9, 12.0, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert depth.split_db(0.9, 12.0, 2.0) == pytest.approx(-depth.split_db(0.9, 12.0, -2.0))


def test_allowed_error_sits_at_the_bound():
    allowed = depth.allowed_error_deg(0.8, 10.0)
    assert depth.worst_split_db(0.8, 10.0, allowed) < depth.SPLIT_BOUND_DB
    assert depth.worst_split_db(0.8, 10.0, allowed + 0.05) >= depth.SPLIT_BOUND_DB
    assert depth.allowed_error_deg(0.3, 5.0) > depth.allowed_error_deg(0.9, 5.0)


# RUN FOLDERS

def test_pairs_join_on_and_off_runs_of_each_corner(tmp_path):
    on_l, on_u = injected_pair(FIXED_L, FIXED_U, 0.5, 2.0, 3.0)
    root = sweep_folder(tmp_path, [("tt_env_1.0", 1, figures(on_l, on_u)), ("tt_env_0.0", 0, figures(FIXED_L, FIXED_U)),
                                   ("ss_cold_env_1.0", 1, figures(on_l, on_u)),
                                   ("ss_cold_env_0.0", 0, figures(FIXED_L, FIXED_U))])
    table = depth.pairs([root])
    assert list(table) == ["tt", "ss_cold"]
    assert depth.diagnose(table["ss_cold"]["on"], table["ss_cold"]["off"])["r"] == pytest.approx(0.5, rel=1e-4)


def test_a_run_without_its_pair_fails(tmp_path):
    root = sweep_folder(tmp_path, [("tt_env_1.0", 1, figures(FIXED_L, FIXED_U))])
    with pytest.raises(sweep.SweepError, match="no on and off pair for tt"):
        depth.pairs([root])


def test_a_run_without_figures_fails(tmp_path):
    write_run(tmp_path / "spec" / "twotone" / "tt_env_1.0", 1, figures(FIXED_L, FIXED_U), post=False)
    with pytest.raises(sweep.SweepError, match="no post.log"):
        depth.pairs([tmp_path])


def test_a_garbled_figure_fails(tmp_path):
    values = figures(FIXED_L, FIXED_U)
    values["im3_asym_db"] = math.nan
    root = sweep_folder(tmp_path, [("tt_env_1.0", 1, values), ("tt_env_0.0", 0, figures(FIXED_L, FIXED_U))])
    with pytest.raises(sweep.SweepError, match="im3_asym_db"):
        depth.pairs([root])


def test_drift_needs_the_corner_at_27_c():
    assert depth.drifts({"tt": -7.3, "ss_cold": -9.9}, {"tt": -7.3, "ss_cold": -11.0})["ss_cold"] == pytest.approx(1.1)
    with pytest.raises(sweep.SweepError, match="ff_cold"):
        depth.drifts({"tt": -7.3, "ff_cold": -1.7}, {"tt": -7.3})
