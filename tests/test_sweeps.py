import cmath
import math
import sys

import pytest

from sweeps import imd, phase
from sweeps import runs as sweep
from sweeps.model_link import Model, ModelMissing

FIGURES = ("pout_dbm", "im3l_dbc", "im3u_dbc", "im3l_phase_deg", "im3u_phase_deg", "imr3_dbc")


def write_run(folder, params, figures=None, cpu_s=240.5, drive_v=0.0374, post=True, log_tail=""):
    folder.mkdir(parents=True)
    deck = [".param env=1", ".param drive=0 inj_ua=0 inj_deg=0"] + [f".param {k}={v}" for k, v in params.items()]
    (folder / "run.sp").write_text("\n".join(["Joltra two-tone", *deck, ".end"]) + "\n")
    log = [f"input amplitude per tone {drive_v} V"]
    if cpu_s is not None:
        log.append(f"Total analysis time (seconds) = {cpu_s}")
    (folder / "run.log").write_text("\n".join(log + [log_tail]) + "\n")
    if post:
        figures = figures or {}
        (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))
    return folder


def figures_from(lower, upper, pout=-10.0):
    im3l, im3u = 20 * math.log10(abs(lower)), 20 * math.log10(abs(upper))
    return {"pout_dbm": pout, "im3l_dbc": im3l, "im3u_dbc": im3u,
            "im3l_phase_deg": math.degrees(cmath.phase(lower)), "im3u_phase_deg": math.degrees(cmath.phase(upper)),
            "imr3_dbc": -max(im3l, im3u)}


# READING RUNS

def test_read_run_takes_last_param_and_cpu(tmp_path):
    figures = figures_from(1e-3, 2e-3)
    run = sweep.read_run(write_run(tmp_path / "tt_env_0.0", {"env": 0.0, "drive": 0.05}, figures))
    assert run.ok, run.failure
    assert run.param("env") == 0 and run.param("drive") == 0.05
    assert run.cpu_s == pytest.approx(240.5) and run.drive_v == pytest.approx(0.0374)
    assert run.figures["im3u_dbc"] == pytest.approx(-53.98, abs=1e-3)


@pytest.mark.parametrize("post, cpu_s, figures, reason", [
    (False, 240.5, None, "no post.log"),
    (True, None, figures_from(1e-3, 1e-3), "no total analysis time"),
    (True, 240.5, {"pout_dbm": -10.0, "im3l_dbc": -50.0}, "post.log has no im3u_dbc"),
])
def test_read_run_records_failure(tmp_path, post, cpu_s, figures, reason):
    run = sweep.read_run(write_run(tmp_path / "case", {}, figures, cpu_s=cpu_s, post=post,
                                   log_tail="Error: timestep too small"))
    assert not run.ok
    assert reason in run.failure
    assert "timestep too small" in run.failure


def test_find_runs_needs_runs(tmp_path):
    with pytest.raises(sweep.SweepError, match="no run folder"):
        sweep.find_runs(tmp_path / "absent")
    with pytest.raises(sweep.SweepError, match="no two-tone run"):
        sweep.find_runs(tmp_path)


# MEASUREMENTS

def test_available_power():
    assert sweep.available_dbm(1.0) == pytest.approx(3.979, abs=1e-3)
    assert sweep.available_dbm(0.0374) == pytest.approx(-24.56, abs=0.01)
    with pytest.raises(sweep.SweepError):
        sweep.available_dbm(0)


def test_compression_known_answer():
    # 15 dB of gain that falls by half a dB per dB above -20 dBm in: 1 dB down at -18 dBm in
    pin = [-30, -24, -20, -19, -17, -15]
    pout = [p + 15 - 0.5 * max(0, p + 20) for p in pin]
    found = sweep.compression(pin, pout)
    assert found["pin_dbm"] == pytest.approx(-18)
    assert found["pout_dbm"] == pytest.approx(-4)
    with pytest.raises(sweep.SweepError, match="never falls"):
        sweep.compression(pin[:3], pout[:3])


def test_slope_known_answer():
    pout = [-30, -24, -18, -14, -10, -6]
    im3 = [-60 + 2 * (level + 10) for level in pout[:4]] + [-40, -20]
    assert sweep.slope(pout, im3, -12) == pytest.approx(2)
    with pytest.raises(sweep.SweepError, match="fewer than two levels"):
        sweep.slope(pout, im3, -25)


@pytest.mark.parametrize("amp_ua, phase_deg", [(35.0, 40.0), (12.0, 250.0)])
def test_equivalent_injection_known_answer(amp_ua, phase_deg):
    off = (cmath.rect(2e-3, 0.4), cmath.rect(1.5e-3, -1.2))
    transfer = (cmath.rect(3e-5, 2.0), cmath.rect(4e-5, -0.5))

    def with_current(ua, deg):
        current = ua * cmath.exp(1j * math.radians(deg))
        return off[0] + transfer[0] * current.conjugate(), off[1] + transfer[1] * current

    on, probe = with_current(amp_ua, phase_deg), with_current(20, 0)
    found = sweep.equivalent_injection(on, off, probe, 20, 0)
    assert found["amp_ua"] == pytest.approx(amp_ua)
    assert found["phase_deg"] == pytest.approx(phase_deg)
    assert found["lower"] == pytest.approx((amp_ua, phase_deg))

    # the superposition of the probe gives the on run back
    lower, upper = sweep.superposed(off, probe, 20, 0, amp_ua, phase_deg)
    assert lower == pytest.approx(20 * math.log10(abs(on[0])))
    assert upper == pytest.approx(20 * math.log10(abs(on[1])))


def test_equivalent_injection_needs_a_step():
    same = (1e-3 + 0j, 1e-3 + 0j)
    with pytest.raises(sweep.SweepError, match="moved an IM3 sideband by nothing"):
        sweep.equivalent_injection(same, same, same, 20, 0)


def test_model_missing(tmp_path):
    with pytest.raises(ModelMissing, match="no model.json"):
        Model(tmp_path)


# IMD SWEEP

def test_imd_writes_table_and_plot(tmp_path, capsys):
    runs = tmp_path / "imd" / "spec" / "twotone"
    for drive, pout in ((0.01, -21.4), (0.02, -15.4), (0.04, -9.6)):
        for env in (1.0, 0.0):
            im3 = 10 ** ((-60 + 2 * (pout + 10) + 8 * (env - 1)) / 20)
            write_run(runs / f"tt_drive_{drive}_env_{env}", {"drive": drive, "env": env},
                      figures_from(im3, im3 * 1.1, pout), drive_v=drive)
    write_run(runs / "tt_drive_0.08_env_1.0", {"drive": 0.08, "env": 1.0}, post=False, drive_v=0.08)

    document, picture = tmp_path / "imd.md", tmp_path / "imd.png"
    imd.main([str(tmp_path / "imd"), "--write", str(document), "--plot", str(picture)])
    text = document.read_text()
    assert "6 of 7 runs gave figures, and 1 failed." in text
    assert "failed: no post.log" in text
    assert "| 0.0100 | -36.02 | 1 | -21.40 |" in text
    assert picture.stat().st_size > 1000
    assert "FAILED" in capsys.readouterr().err


def test_imd_fails_when_nothing_usable(tmp_path):
    write_run(tmp_path / "imd" / "spec" / "twotone" / "tt_env_1.0", {"env": 1.0}, post=False)
    with pytest.raises(SystemExit) as error:
        imd.main([str(tmp_path / "imd"), "--write", str(tmp_path / "a.md"), "--plot", str(tmp_path / "a.png")])
    assert "none of the 1 runs" in str(error.value)
    assert not (tmp_path / "a.md").exists()


# PHASE SWEEP

def test_phase_plan_from_probe(tmp_path, capsys):
    off = (cmath.rect(3e-3, 2.8), cmath.rect(3e-3, 3.0))
    transfer = (cmath.rect(4e-5, 0.3), cmath.rect(4e-5, 2.9))
    current = 30 * cmath.exp(1j * math.radians(100))
    on = (off[0] + transfer[0] * current.conjugate(), off[1] + transfer[1] * current)
    probe = (off[0] + transfer[0] * 20, off[1] + transfer[1] * 20)
    runs = tmp_path / "reference" / "spec" / "twotone"
    write_run(runs / "tt_env_1.0", {"env": 1.0}, figures_from(*on))
    write_run(runs / "tt_env_0.0", {"env": 0.0}, figures_from(*off))
    write_run(tmp_path / "probe" / "spec" / "twotone" / "tt_probe", {"env": 0.0, "inj_ua": 20.0, "inj_deg": 0.0},
              figures_from(*probe))

    phase.main(["plan", "--reference", str(tmp_path / "reference"), "--probe", str(tmp_path / "probe"),
                "--count", "4"])
    lines = capsys.readouterr().out.split("\n")
    assert lines[:4] == ["30.00 100", "30.00 190", "30.00 10", "30.00 280"]


def test_phase_plan_needs_reference(tmp_path):
    write_run(tmp_path / "reference" / "spec" / "twotone" / "tt_env_1.0", {"env": 1.0}, figures_from(1e-3, 1e-3))
    write_run(tmp_path / "probe" / "spec" / "twotone" / "tt_probe", {"env": 0.0, "inj_ua": 20.0},
              figures_from(1e-3, 1e-3))
    with pytest.raises(SystemExit) as error:
        phase.main(["plan", "--reference", str(tmp_path / "reference"), "--probe", str(tmp_path / "probe")])
    assert "no calibrated run with env 0" in str(error.value)


# MODEL LINK

class LinearModel:
    """IM3 of a fixed term plus a B current's term, with the circuit's own current at 0.8 uA, 350 degrees."""

    OFF = (cmath.rect(3e-3, 2.9), cmath.rect(3e-3, 3.0))
    TRANSFER = (cmath.rect(2e-3, 0.2), cmath.rect(2e-3, 2.7))
    OWN = 0.8 * cmath.exp(1j * math.radians(350))

    @staticmethod
    def load(path):
        return {"path": str(path)}

    @classmethod
    def result(cls, current):
        lower = cls.OFF[0] + cls.TRANSFER[0] * current.conjugate()
        upper = cls.OFF[1] + cls.TRANSFER[1] * current
        return {"im3l": lower, "im3u": upper,
                "im3l_dbc": 20 * math.log10(abs(lower)), "im3u_dbc": 20 * math.log10(abs(upper))}

    @classmethod
    def predict(cls, params, pout_dbm=-10, env=1):
        return cls.result(cls.OWN if env else 0j)

    @classmethod
    def predict_b_current(cls, params, pout_dbm, amp_ua, phase_deg):
        return cls.result(amp_ua * cmath.exp(1j * math.radians(phase_deg)))


def test_model_link_refers_own_current(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "model", LinearModel)
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "model" / "tt" / "model.json").write_text("{}")
    model = Model(tmp_path)
    amp, phase_deg = model.own_b_current()
    assert amp == pytest.approx(0.8) and phase_deg == pytest.approx(350)
    lower, upper = model.with_b_current(0.8, 350)
    assert (lower, upper) == pytest.approx(model.imd(-10, 1))


def test_model_link_refuses_a_prediction_without_sidebands(tmp_path, monkeypatch):
    class Broken(LinearModel):
        @classmethod
        def predict(cls, params, pout_dbm=-10, env=1):
            return {"imr3_dbc": 50.0}

    monkeypatch.setitem(sys.modules, "model", Broken)
    (tmp_path / "model.json").write_text("{}")
    model = Model(tmp_path)
    with pytest.raises(ModelMissing, match="im3l_dbc"):
        model.imd(-10, 1)
    with pytest.raises(ModelMissing, match="no IM3 phasor"):
        model.own_b_current()


def test_imd_model_lines_end_where_the_model_does(tmp_path, monkeypatch):
    class Shallow(LinearModel):
        @classmethod
        def predict(cls, params, pout_dbm=-10, env=1):
            if pout_dbm > -12:
                raise ValueError("the detector's drive leaves its current table")
            return {"im3l_dbc": -60 + 2 * (pout_dbm + 10), "im3u_dbc": -61 + 2 * (pout_dbm + 10)}

    monkeypatch.setitem(sys.modules, "model", Shallow)
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "model.json").write_text("{}")
    runs = tmp_path / "imd" / "spec" / "twotone"
    for drive, pout in ((0.01, -21.4), (0.04, -9.6)):
        write_run(runs / f"tt_drive_{drive}_env_1.0", {"drive": drive, "env": 1.0},
                  figures_from(1e-4, 1e-4, pout), drive_v=drive)
    document = tmp_path / "imd.md"
    imd.main([str(tmp_path / "imd"), "--model", str(tmp_path / "model"), "--write", str(document),
              "--plot", str(tmp_path / "imd.png")])
    assert "They end where the model does (at -11.8 dBm out the model stops" in document.read_text()


def test_phase_window_known_answer():
    # IMR3 falls 0.1 dB per degree either side of 30 degrees: 1 dB holds over 21 one-degree points
    phases = [float(angle) for angle in range(360)]
    worst = [-60 + 0.1 * abs((angle - 30 + 180) % 360 - 180) for angle in phases]
    found = sweep.phase_window(phases, worst, [value - 2 for value in worst])
    assert found == {"imr3_dbc": pytest.approx(60), "phase_deg": 30.0, "span_deg": pytest.approx(21)}
    with pytest.raises(sweep.SweepError, match="even steps"):
        sweep.phase_window(phases[:180], worst[:180], worst[:180])


def test_phase_report_from_runs(tmp_path, capsys):
    off, transfer = LinearModel.OFF, LinearModel.TRANSFER

    def with_current(ua, deg):
        current = ua * cmath.exp(1j * math.radians(deg))
        return off[0] + transfer[0] * current.conjugate(), off[1] + transfer[1] * current

    runs = tmp_path / "reference" / "spec" / "twotone"
    write_run(runs / "tt_env_1.0", {"env": 1.0}, figures_from(*with_current(0.8, 350)))
    write_run(runs / "tt_env_0.0", {"env": 0.0}, figures_from(*off))
    write_run(tmp_path / "probe" / "spec" / "twotone" / "tt_probe", {"env": 0.0, "inj_ua": 2.0, "inj_deg": 0.0},
              figures_from(*with_current(2, 0)))
    for angle in (350, 50, 170):
        write_run(tmp_path / "points" / f"deg_{angle}" / "spec" / "twotone" / "tt_point",
                  {"env": 0.0, "inj_ua": 0.8, "inj_deg": float(angle)}, figures_from(*with_current(0.8, angle)))
    write_run(tmp_path / "points" / "deg_290" / "spec" / "twotone" / "tt_point",
              {"env": 0.0, "inj_ua": 0.8, "inj_deg": 290.0}, post=False)

    document = tmp_path / "phase.md"
    phase.main(["report", "--reference", str(tmp_path / "reference"), "--probe", str(tmp_path / "probe"),
                "--points", str(tmp_path / "points"), "--write", str(document), "--plot", str(tmp_path / "p.png")])
    text = document.read_text()
    assert "equivalent to 0.80 uA at -10 degrees into B, from the transistor referral" in text
    assert "3 of 4 transistor points gave figures" in text
    assert "failed: no post.log" in text
    # the superposition is exact here, so the circuit's own point is the on run
    on_imr3 = -max(20 * math.log10(abs(value)) for value in with_current(0.8, 350))
    assert f"where it gives {on_imr3:.1f} dBc" in text
    assert "The transistor points lie within 0.00 dB of the superposition." in text
    assert (tmp_path / "p.png").stat().st_size > 1000


def test_cancelling_current_nulls_each_sideband():
    off, transfer = LinearModel.OFF, LinearModel.TRANSFER

    def with_current(ua, deg):
        current = ua * cmath.exp(1j * math.radians(deg))
        return off[0] + transfer[0] * current.conjugate(), off[1] + transfer[1] * current

    probe = with_current(2, 0)
    (lower_ua, lower_deg), (upper_ua, upper_deg) = sweep.cancelling_current(off, probe, 2, 0)
    assert lower_ua == pytest.approx(1.5) and upper_ua == pytest.approx(1.5)
    assert abs(with_current(lower_ua, lower_deg)[0]) < 1e-12
    assert abs(with_current(upper_ua, upper_deg)[1]) < 1e-12
    assert lower_deg == pytest.approx(math.degrees(math.pi - 2.7))
