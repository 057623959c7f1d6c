import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from joltra import measure, post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BIN = 2.5e6
LOAD = 50.0
TAU = 50e-9
WINDOW = 200e-9


def jittered_time(end, step=4e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.0, int(end / step / 0.6) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def amplitude(power_dbm):
    return np.sqrt(2 * LOAD * 1e-3 * 10 ** (power_dbm / 10))


def two_tone(time, tone_dbm=(-10.0, -10.0), im3_dbc=(-45.0, -48.0), phases=(0.3, 1.1, 2.0, -0.7),
             spacing=5e6, im3_change=None):
    """im3_change = (time, lower factor, upper factor) multiplies each IM3 phasor before that time."""
    low, high = amplitude(tone_dbm[0]), amplitude(tone_dbm[1])
    before = np.ones_like(time, dtype=complex), np.ones_like(time, dtype=complex)
    if im3_change:
        start, lower, upper = im3_change
        before = np.where(time < start, lower, 1), np.where(time < start, upper, 1)
    lines = [
        (low, -0.5, phases[0], 1),
        (high, 0.5, phases[1], 1),
        (low * 10 ** (im3_dbc[0] / 20), -1.5, phases[2], before[0]),
        (high * 10 ** (im3_dbc[1] / 20), 1.5, phases[3], before[1]),
        (0.01, 1.95e9 / spacing, 0.5, 1),  # second harmonic
        (0.005, -1.95e9 / spacing + 1, 0.0, 1),  # envelope at the tone spacing
    ]
    vout = 0.02 + sum(np.real(a * factor * np.exp(1j * (2 * np.pi * (1.95e9 + k * spacing) * time + phase)))
                      for a, k, phase, factor in lines)

    # Settling current with envelope and RF ripple that average out over each window
    iqa = (8e-3 * (1 + np.exp(-time / TAU))
           + 1e-3 * np.cos(2 * np.pi * spacing * time)
           + 2e-3 * np.cos(2 * np.pi * 1.95e9 * time))
    return vout, iqa


def expected_settle(window=WINDOW):
    excess = TAU / window * (np.exp(window / TAU) - 1)
    return TAU * np.log(excess / 0.01)


def write_wrdata(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=" ".join(names), comments="")


@pytest.fixture(scope="module")
def record_time():
    return jittered_time(1400e-9)


# READER

def test_reader_on_ngspice_file():
    time, (vout, current) = measure.read_wrdata(CASES / "rc_sine.dat", ["vout", "iin"])

    # RC of 50 ohm and 1 pF driven by a 0.3 V sine at 1.95 GHz from rest
    omega, tau = 2 * np.pi * 1.95e9, 50e-12
    x = omega * tau
    exact = 0.3 / (1 + x**2) * (np.sin(omega * time) - x * np.cos(omega * time) + x * np.exp(-time / tau))
    assert len(time) == 84 and time[-1] == pytest.approx(0.3e-9)
    assert np.max(np.abs(vout - exact)) < 2e-3
    assert np.max(np.abs(current - (0.3 * np.sin(omega * time) - vout) / 50)) < 1e-6


# TWO-TONE

@pytest.mark.parametrize("im3_dbc", [(-45.0, -48.0), (-48.0, -45.0)])
def test_twotone_figures(record_time, im3_dbc):
    vout, iqa = two_tone(record_time, tone_dbm=(-10.3, -9.8), im3_dbc=im3_dbc)
    figures = measure.twotone(record_time, vout, iqa)

    mean_dbm = 10 * np.log10((10**-1.03 + 10**-0.98) / 2)
    assert figures["pout_dbm"] == pytest.approx(mean_dbm, abs=0.05)
    assert figures["pout_lo_dbm"] == pytest.approx(-10.3, abs=0.05)
    assert figures["pout_hi_dbm"] == pytest.approx(-9.8, abs=0.05)
    assert figures["im3l_dbc"] == pytest.approx(im3_dbc[0], abs=0.05)
    assert figures["im3u_dbc"] == pytest.approx(im3_dbc[1], abs=0.05)
    assert figures["imr3_dbc"] == pytest.approx(45.0, abs=0.05)
    assert figures["im3_asym_db"] == pytest.approx(3.0, abs=0.05)
    assert figures["iqa_ma"] == pytest.approx(8.0, abs=1e-3)
    assert figures["settle_iqa_ns"] == pytest.approx(expected_settle() * 1e9, abs=0.01)
    assert figures["settle_ns"] == 0


@pytest.mark.parametrize("phases, expected_deg", [
    ((0.3, 1.1, 2.0, -0.7), (143.24, -148.97)),
    ((0.5, -0.4, 1.0, 0.2), (-22.92, 85.94)),
])
def test_twotone_im3_phasors(record_time, phases, expected_deg):
    # Lower IM3 against 2 phi1 - phi2, upper against 2 phi2 - phi1, wrapped to +/-180
    vout, iqa = two_tone(record_time, phases=phases)
    figures = measure.twotone(record_time, vout, iqa)
    assert figures["im3l_phase_deg"] == pytest.approx(expected_deg[0], abs=0.2)
    assert figures["im3u_phase_deg"] == pytest.approx(expected_deg[1], abs=0.2)


def test_twotone_phasors_free_of_time_origin(record_time):
    vout, iqa = two_tone(record_time)
    late, _ = two_tone(record_time + 0.1234e-9)
    first = measure.twotone(record_time, vout, iqa)
    shifted = measure.twotone(record_time, late, iqa)
    for name in ("im3l_phase_deg", "im3u_phase_deg"):
        assert shifted[name] == pytest.approx(first[name], abs=0.2)


def test_twotone_grid_step_at_minus_60_dbc(record_time):
    vout, iqa = two_tone(record_time, im3_dbc=(-60.0, -60.0))
    fine = measure.twotone(record_time, vout, iqa, step=2e-12)
    coarse = measure.twotone(record_time, vout, iqa, step=4e-12)

    for name in ("im3l_dbc", "im3u_dbc"):
        assert fine[name] == pytest.approx(-60.0, abs=0.05)
        assert abs(fine[name] - coarse[name]) < 0.1


def test_settle_when_never_outside(record_time):
    current = 8e-3 + 2e-3 * np.cos(2 * np.pi * 1.95e9 * record_time)
    settle = measure.current_settle_time(record_time, current, WINDOW, 8e-3)
    assert settle == pytest.approx(WINDOW, abs=5e-12)


# PHASOR SETTLE

def window_mix(start, change, factor, record=400e-9):
    """IM3 phasor of a record-long window from start, against the record's, when it was factor times before change."""
    share = np.clip((change - start) / record, 0, 1)
    return 1 + share * (factor - 1)


def expected_phasor_settle(change, factor, record_start=1000e-9, grid=10e-9):
    settle = 0.0
    for start in np.arange(0, record_start, grid):
        mixed = window_mix(start, change, factor)
        if abs(20 * np.log10(abs(mixed))) > 0.2 or abs(np.degrees(np.angle(mixed))) > 2:
            settle = start + grid
    return settle


@pytest.mark.parametrize("change_ns, lower, upper, settle_ns", [
    (637, -1, 1, 640),  # lower sideband turned over: the first window clear of it
    (603, 1, -1, 600),  # 0.75 % of the window turned over moves the upper IM3 by 0.13 dB only
    (700, 1, 10 ** (1 / 20), None),  # 1 dB higher before, within 0.2 dB 76 ns into the window
    (700, np.exp(1j * np.radians(10)), 1, None),  # 10 degrees earlier, within 2 degrees 80 ns in
])
def test_phasor_settle_of_a_step(record_time, change_ns, lower, upper, settle_ns):
    vout, iqa = two_tone(record_time, im3_change=(change_ns * 1e-9, lower, upper))
    figures = measure.twotone(record_time, vout, iqa)

    if settle_ns is None:
        factor = lower if lower != 1 else upper
        settle_ns = expected_phasor_settle(change_ns * 1e-9, factor) * 1e9
        assert 600 < settle_ns < change_ns
    assert figures["settle_ns"] == pytest.approx(settle_ns, abs=1e-6)
    assert figures["im3l_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["settle_iqa_ns"] < 400


def test_phasor_settle_of_a_decay(record_time):
    # The lower IM3 decays as 1 + exp(-t / 100 ns). A window from s holds a mean
    # excess of about exp(-s / 100 ns) / 4, which falls to 0.2 dB (2.33 %) at 237 ns.
    time = record_time
    vout, iqa = two_tone(time)
    lower3 = amplitude(-10.0) * 10 ** (-45 / 20)
    vout = vout + lower3 * np.exp(-time / 100e-9) * np.cos(2 * np.pi * (1.95e9 - 7.5e6) * time + 2.0)
    figures = measure.twotone(time, vout, iqa)

    starts = np.arange(0, 1000e-9, 10e-9)
    excess = 100e-9 / 400e-9 * (np.exp(-starts / 100e-9) - np.exp(-(starts + 400e-9) / 100e-9))
    reference = 100e-9 / 400e-9 * (np.exp(-1e-6 / 100e-9) - np.exp(-1.4e-6 / 100e-9))
    outside = np.abs(20 * np.log10((1 + excess) / (1 + reference))) > 0.2
    assert figures["settle_ns"] == pytest.approx((starts[outside][-1] + 10e-9) * 1e9, abs=1e-6)
    assert 230 < figures["settle_ns"] < 250


def test_phasor_settle_missed_before_the_record(record_time):
    # Only the record itself matches, so the run must fail a 1000 ns limit
    vout, iqa = two_tone(record_time, im3_change=(995e-9, -1, 1))
    figures = measure.twotone(record_time, vout, iqa)
    assert figures["settle_ns"] == pytest.approx(record_time[-1] * 1e9)
    assert figures["settle_ns"] > 1000


# OTHER SPACINGS

@pytest.mark.parametrize("spacing, record, bins", [
    (5e6, 400e-9, [777, 779, 781, 783]),
    (5e6, 800e-9, [1554, 1558, 1562, 1566]),
    (2.5e6, 800e-9, [1557, 1559, 1561, 1563]),
    (10e6, 400e-9, [774, 778, 782, 786]),
    (20e6, 400e-9, [768, 776, 784, 792]),
])
def test_tone_bins(spacing, record, bins):
    assert measure.tone_bins(spacing, record) == bins
    grid = 1 / record
    frequencies = [k * grid for k in bins]
    assert frequencies[1] == pytest.approx(1.95e9 - spacing / 2)
    assert frequencies[3] - frequencies[0] == pytest.approx(3 * spacing)


@pytest.mark.parametrize("spacing, record", [
    (2.5e6, 400e-9),
    (3e6, 400e-9),
    (5e6, 300e-9),
    (7.5e6, 400e-9),
    (0.0, 400e-9),
    (-5e6, 400e-9),
    (5e6, 0.0),
])
def test_tone_bins_off_the_grid(spacing, record):
    with pytest.raises(measure.MeasureError):
        measure.tone_bins(spacing, record)


@pytest.mark.parametrize("spacing, record, end, window", [
    (2.5e6, 800e-9, 1800e-9, 400e-9),
    (10e6, 400e-9, 1400e-9, 200e-9),
    (20e6, 400e-9, 1400e-9, 200e-9),
])
def test_twotone_at_other_spacings(spacing, record, end, window):
    time = jittered_time(end, step=8e-12)
    vout, iqa = two_tone(time, tone_dbm=(-10.2, -9.9), im3_dbc=(-52.0, -47.0), spacing=spacing,
                         im3_change=(500e-9, -1, 1))
    figures = measure.twotone(time, vout, iqa, record=record, spacing=spacing)
    assert figures["pout_lo_dbm"] == pytest.approx(-10.2, abs=0.02)
    assert figures["pout_hi_dbm"] == pytest.approx(-9.9, abs=0.02)
    assert figures["im3l_dbc"] == pytest.approx(-52.0, abs=0.05)
    assert figures["im3u_dbc"] == pytest.approx(-47.0, abs=0.05)
    assert figures["im3l_phase_deg"] == pytest.approx(143.24, abs=0.2)
    assert figures["settle_ns"] == pytest.approx(500, abs=1e-6)

    # Qa's mean is taken over whole periods of the spacing's ripple
    assert figures["settle_iqa_ns"] == pytest.approx(expected_settle(window) * 1e9, abs=0.05)


def test_twotone_refuses_the_wrong_grid(record_time):
    vout, iqa = two_tone(record_time)
    with pytest.raises(measure.MeasureError, match="not on the 2.5 MHz grid"):
        measure.twotone(record_time, vout, iqa, spacing=2.5e6)


def test_spacing_and_record_from_environment(tmp_path, capsys, monkeypatch):
    time = jittered_time(1800e-9, step=8e-12)
    vout, iqa = two_tone(time, im3_dbc=(-50.0, -46.0), spacing=2.5e6)
    write_wrdata(tmp_path / "twotone.dat", ["time", "vout", "iqa"], [time, vout, iqa])
    monkeypatch.setenv("SIGNOFF_SPACING", "2500000.0")
    monkeypatch.setenv("SIGNOFF_RECORD", "800n")
    post.main(["twotone", "--dir", str(tmp_path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["im3l_dbc"]) == pytest.approx(-50.0, abs=0.05)
    assert float(figures["im3u_dbc"]) == pytest.approx(-46.0, abs=0.05)


@pytest.mark.parametrize("spacing, record, reason", [
    ("2.5e6", "400n", "not on the"),
    ("5 MHz", "400n", "not a number"),
    ("5e6", "", "not a number"),
])
def test_bad_spacing_fails(record_time, tmp_path, capsys, monkeypatch, spacing, record, reason):
    vout, iqa = two_tone(record_time)
    write_wrdata(tmp_path / "twotone.dat", ["time", "vout", "iqa"], [record_time, vout, iqa])
    monkeypatch.setenv("SIGNOFF_SPACING", spacing)
    monkeypatch.setenv("SIGNOFF_RECORD", record)
    with pytest.raises(SystemExit) as error:
        post.main(["twotone", "--dir", str(tmp_path)])
    assert error.value.code == 1
    assert reason in capsys.readouterr().err


def test_post_defaults_are_the_deck_defaults(monkeypatch):
    # A parameter that no row sets reaches the deck but not the environment
    deck = (ROOT / "benches" / "twotone.sp").read_text()
    spacing, record = re.search(r"(?m)^\.param spacing=(\S+) record=(\S+)$", deck).groups()
    monkeypatch.delenv("SIGNOFF_SPACING", raising=False)
    monkeypatch.delenv("SIGNOFF_RECORD", raising=False)
    options = post.parse(["twotone", "--dir", "."])
    assert post.spice_number(options.spacing, "spacing") == post.spice_number(spacing, "spacing") == 5e6
    assert post.spice_number(options.record, "record") == pytest.approx(post.spice_number(record, "record"))
    assert post.spice_number(record, "record") == pytest.approx(400e-9)


@pytest.mark.parametrize("text, value", [
    ("5e6", 5e6), ("2.5meg", 2.5e6), ("2.5MEG", 2.5e6), ("800n", 800e-9), ("8e-07", 800e-9),
    ("400ns", 400e-9), ("2500000.0", 2.5e6), ("10m", 10e-3),
])
def test_spice_number(text, value):
    assert post.spice_number(text, "x") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("tone_dbm, passes", [(-10.2, False), (-10.05, True)])
def test_level_check(record_time, tmp_path, capsys, tone_dbm, passes):
    vout, iqa = two_tone(record_time, tone_dbm=(tone_dbm, tone_dbm))
    write_wrdata(tmp_path / "twotone.dat", ["time", "vout", "iqa"], [record_time, vout, iqa])

    if passes:
        post.main(["twotone", "--dir", str(tmp_path)])
    else:
        with pytest.raises(SystemExit) as error:
            post.main(["twotone", "--dir", str(tmp_path)])
        assert error.value.code == 1

    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert len(figures) == 12
    assert float(figures["pout_dbm"]) == pytest.approx(tone_dbm, abs=0.01)
    assert ("target" in output.err) != passes


@pytest.mark.parametrize("drive, passes", [("0.0", False), ("0.00374", True)])
def test_level_check_left_out_at_a_set_drive(record_time, tmp_path, capsys, monkeypatch, drive, passes):
    vout, iqa = two_tone(record_time, tone_dbm=(-30.0, -30.0))
    write_wrdata(tmp_path / "twotone.dat", ["time", "vout", "iqa"], [record_time, vout, iqa])
    monkeypatch.setenv("SIGNOFF_DRIVE", drive)

    if passes:
        post.main(["twotone", "--dir", str(tmp_path)])
    else:
        with pytest.raises(SystemExit) as error:
            post.main(["twotone", "--dir", str(tmp_path)])
        assert error.value.code == 1

    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(figures["pout_dbm"]) == pytest.approx(-30.0, abs=0.01)
    assert float(figures["im3l_dbc"]) == pytest.approx(-45.0, abs=0.01)
    assert ("target" in output.err) != passes


@pytest.mark.parametrize("drive", ["0.02V", "-0.01", "nan", ""])
def test_bad_drive_fails(record_time, tmp_path, capsys, monkeypatch, drive):
    vout, iqa = two_tone(record_time)
    write_wrdata(tmp_path / "twotone.dat", ["time", "vout", "iqa"], [record_time, vout, iqa])
    monkeypatch.setenv("SIGNOFF_DRIVE", drive)
    with pytest.raises(SystemExit) as error:
        post.main(["twotone", "--dir", str(tmp_path)])
    assert error.value.code == 1
    output = capsys.readouterr()
    assert "drive" in output.err and not output.out


# BAD INPUT

def small_record(path, end=1400e-9, step=1e-9, header="time vout iqa"):
    time = np.arange(0, end + step / 2, step)
    np.savetxt(path, np.column_stack([time, np.cos(time * 1e9), np.full_like(time, 8e-3)]),
               fmt="%.8e", header=header, comments="")
    return path.read_text().splitlines()


def replace_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def garbled(path):
    small_record(path)
    replace_line(path, 100, " 9.90000000e-08  abc  8.00000000e-03")


def truncated(path):
    small_record(path)
    replace_line(path, 100, " 9.90000000e-08  1.00000000e-01")


def with_nan(path):
    small_record(path)
    replace_line(path, 100, " 9.90000000e-08  nan  8.00000000e-03")


def backwards(path):
    lines = small_record(path)
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("make, reason", [
    (lambda path: None, "cannot read"),
    (lambda path: path.write_text(""), "no data rows"),
    (lambda path: small_record(path, header="time vout iq"), "no column iqa"),
    (garbled, "garbled"),
    (truncated, "garbled"),
    (with_nan, "NaN"),
    (backwards, "does not increase"),
    (lambda path: small_record(path, end=1200e-9), "does not cover"),
    (lambda path: small_record(path), "only 400 points"),
])
def test_twotone_bad_input(tmp_path, capsys, make, reason):
    make(tmp_path / "twotone.dat")
    with pytest.raises(SystemExit) as error:
        post.main(["twotone", "--dir", str(tmp_path)])
    assert error.value.code == 1
    assert reason in capsys.readouterr().err


def test_missing_file_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "joltra.post", "twotone"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


# STEPPED COMPRESSION

SATURATION = 0.5
VOLTAGE_GAIN = 10 ** (15 / 20)
THETA = np.linspace(0, 2 * np.pi, 4096, endpoint=False)


def tanh_pout(pin_dbm, saturation=SATURATION):
    drive = VOLTAGE_GAIN * amplitude(pin_dbm) / saturation
    first = 2 * np.mean(np.tanh(drive * np.cos(THETA)) * np.cos(THETA))
    return 10 * np.log10((saturation * first) ** 2 / (2 * LOAD) / 1e-3)


def tanh_sweep(time, first_dbm, saturation=SATURATION, dwell=200e-9, reference_dbm=None):
    step = np.floor(time / dwell).astype(int)
    level = first_dbm + step
    if reference_dbm is not None:
        level = np.where(step == 0, reference_dbm, first_dbm + step - 1)
    drive = VOLTAGE_GAIN * amplitude(level) / saturation
    phase = 2 * np.pi * 1.95e9 * time
    swing = saturation * np.tanh(drive * np.cos(phase))
    vout = 0.05 + swing + 0.01 * np.cos(2 * phase + 0.4)

    # Spike at the start of each step, outside the read window but inside the sweep
    vce = 0.75 - 0.9 * swing + 0.3 * (time - step * dwell < 10e-9)
    return vout, vce


def tanh_ip1db(reference):
    gain_ss = tanh_pout(reference) - reference
    low, high = reference, reference + 30
    for _ in range(50):
        middle = (low + high) / 2
        if gain_ss - (tanh_pout(middle) - middle) < 1:
            low = middle
        else:
            high = middle
    return gain_ss, low


@pytest.mark.parametrize("reference, first, count", [
    (None, -24.0, 15),
    (-24.0, -17.0, 8),
])
def test_p1db_on_tanh_amplifier(reference, first, count):
    steps = count + (reference is not None)
    time = jittered_time(steps * 200e-9)
    vout, vce = tanh_sweep(time, first, reference_dbm=reference)
    figures = measure.p1db(time, vout, vce, first_dbm=first, count=count, reference_dbm=reference)

    gain_ss, ip1db = tanh_ip1db(first if reference is None else reference)
    last = first + count - 1
    vce_max = 0.75 + 0.9 * SATURATION * np.tanh(VOLTAGE_GAIN * amplitude(last) / SATURATION) + 0.3

    assert figures["gain_ss_db"] == pytest.approx(gain_ss, abs=0.02)
    assert figures["ip1db_dbm"] == pytest.approx(ip1db, abs=0.1)
    assert figures["op1db_dbm"] == pytest.approx(tanh_pout(ip1db), abs=0.1)
    assert figures["pout_max_dbm"] == pytest.approx(tanh_pout(last), abs=0.02)
    assert figures["vce_max_v"] == pytest.approx(vce_max, abs=1e-3)


def test_p1db_never_compresses(tmp_path, capsys):
    time = jittered_time(600e-9, step=10e-12)
    vout, vce = tanh_sweep(time, -24.0, saturation=100.0)
    write_wrdata(tmp_path / "p1db.dat", ["time", "vout", "vce"], [time, vout, vce])

    with pytest.raises(SystemExit) as error:
        post.main(["p1db", "--dir", str(tmp_path), "--first-dbm", "-24", "--count", "3"])
    assert error.value.code == 1
    assert "never compresses" in capsys.readouterr().err


def test_p1db_reference_from_command_line(tmp_path, capsys):
    reference, first, count = -24.0, -17.0, 8
    time = jittered_time((count + 1) * 150e-9)
    vout, vce = tanh_sweep(time, first, dwell=150e-9, reference_dbm=reference)
    write_wrdata(tmp_path / "p1db.dat", ["time", "vout", "vce"], [time, vout, vce])

    post.main(["p1db", "--dir", str(tmp_path), "--reference-dbm", "-24", "--first-dbm", "-17",
               "--count", "8", "--dwell-ns", "150"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    gain_ss, ip1db = tanh_ip1db(reference)
    assert float(printed["gain_ss_db"]) == pytest.approx(gain_ss, abs=0.02)
    assert float(printed["ip1db_dbm"]) == pytest.approx(ip1db, abs=0.1)


@pytest.mark.parametrize("reference, first, count, reason", [
    (None, -24.0, 12, "less than 3 dB"),
    (None, -20.0, 10, "less than 10 dB"),
    (-24.0, -17.0, 5, "less than 3 dB"),
    (-21.0, -17.0, 8, "less than 10 dB"),
    (-24.0, -13.0, 4, "in the gap after the reference"),
    (-17.0, -17.0, 8, "does not lie below"),
])
def test_p1db_sweep_range(reference, first, count, reason):
    steps = count + (reference is not None)
    time = jittered_time(steps * 200e-9)
    vout, vce = tanh_sweep(time, first, reference_dbm=reference)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.p1db(time, vout, vce, first_dbm=first, count=count, reference_dbm=reference)


# MODE CHANGES

def toggled_current(time, pulses):
    iqa = (8e-3 + 1e-3 * np.sin(2 * np.pi * 5e6 * time + 0.3)
           + 2e-3 * np.cos(2 * np.pi * 1.95e9 * time))
    for start, height in pulses:
        iqa += height * ((time >= start) & (time < start + 50e-9))
    return iqa


@pytest.mark.parametrize("pulses, worst_start_ns", [
    ([(400e-9, 0.4e-3), (700e-9, -0.6e-3)], 700),
    ([(400e-9, -0.6e-3), (700e-9, 0.4e-3)], 400),
])
def test_toggle_excursion(pulses, worst_start_ns):
    time = jittered_time(900e-9, step=16e-12)
    figures = measure.toggle(time, toggled_current(time, pulses), first_edge=250e-9)

    # A 50 ns pulse of 0.6 mA moves the 200 ns mean by 0.15 mA, 1.875 % of 8 mA
    assert figures["iqa_settled_ma"] == pytest.approx(8.0, abs=2e-3)
    assert figures["iqa_excursion_pct"] == pytest.approx(1.875, abs=0.03)

    # Every window that holds the whole larger pulse is worst
    assert worst_start_ns + 50 <= figures["iqa_excursion_ns"] <= worst_start_ns + 200


def test_toggle_from_command_line(tmp_path, capsys):
    time = jittered_time(900e-9, step=16e-12)
    write_wrdata(tmp_path / "toggle.dat", ["time", "iqa"],
                 [time, toggled_current(time, [(300e-9, 0.8e-3)])])
    post.main(["toggle", "--dir", str(tmp_path), "--first-edge-ns", "250"])

    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["iqa_excursion_pct"]) == pytest.approx(2.5, abs=0.03)


@pytest.mark.parametrize("first_edge, end, header, reason", [
    (150e-9, 900e-9, "time iqa", "no settled window"),
    (250e-9, 400e-9, "time iqa", "less than one window"),
    (250e-9, 900e-9, "time iq", "no column iqa"),
])
def test_toggle_bad_input(tmp_path, capsys, first_edge, end, header, reason):
    time = jittered_time(end, step=16e-12)
    np.savetxt(tmp_path / "toggle.dat", np.column_stack([time, toggled_current(time, [])]),
               fmt="%.8e", header=header, comments="")
    with pytest.raises(SystemExit) as error:
        post.main(["toggle", "--dir", str(tmp_path), "--first-edge-ns", f"{first_edge * 1e9:g}"])
    assert error.value.code == 1
    assert reason in capsys.readouterr().err
