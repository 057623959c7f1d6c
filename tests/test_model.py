from pathlib import Path

import numpy as np
import pytest

import model
from model import detector, device, imd, tables

CASES = Path(__file__).resolve().parent / "cases" / "model"
VT = 0.025852


def bessel_i(order, x, terms=40):
    k = np.arange(terms)
    factorials = np.array([np.prod(np.arange(1, n + 1, dtype=float)) for n in range(terms + order + 1)])
    return float(np.sum((x / 2) ** (2 * k + order) / (factorials[k] * factorials[k + order])))


# DETECTOR

def test_detector_matches_bessel_form_of_an_exponential():
    ic0 = 20e-6
    vbe0 = 0.67
    drive1 = 0.8 * VT * np.exp(0.3j)
    drive2 = 0.5 * VT * np.exp(1.1j)
    vbe = np.arange(vbe0 - 0.2, vbe0 + 0.2, 1e-3)
    curve = detector.table_curve(vbe, ic0 * np.exp((vbe - vbe0) / VT))
    beat, rise = detector.envelope_current(curve, vbe0, drive1, drive2)

    expected = 2 * ic0 * bessel_i(1, 0.8) * bessel_i(1, 0.5)
    assert abs(beat) == pytest.approx(expected, rel=1e-4)
    assert np.angle(beat) == pytest.approx(0.8, abs=1e-9)
    assert rise == pytest.approx(ic0 * (bessel_i(0, 0.8) * bessel_i(0, 0.5) - 1), rel=1e-4)


def test_detector_refuses_a_drive_beyond_its_table():
    vbe = np.linspace(0.6, 0.7, 101)
    curve = detector.table_curve(vbe, 1e-6 * np.exp((vbe - 0.65) / VT))
    with pytest.raises(ValueError, match="leaves its current table"):
        detector.envelope_current(curve, 0.65, 0.04, 0.03)


def test_detector_refuses_a_bad_table():
    with pytest.raises(ValueError, match="rising"):
        detector.table_curve([0.6, 0.6, 0.7], [1e-6, 2e-6, 3e-6])
    with pytest.raises(ValueError, match="at or below zero"):
        detector.table_curve([0.6, 0.65, 0.7], [1e-6, 0, 3e-6])


# COEFFICIENTS

def test_taylor_coefficients_of_an_exponential():
    vbe = np.arange(-0.04, 0.0401, 0.5e-3)
    gm, k2, k3 = device.transconductance(vbe, 1e-3 * np.exp(vbe / VT), 0.0, count=16)
    assert gm == pytest.approx(16e-3 / VT, rel=1e-3)
    assert k2 == pytest.approx(16e-3 / (2 * VT**2), rel=1e-3)
    assert k3 == pytest.approx(16e-3 / (6 * VT**3), rel=1e-2)


def test_taylor_tensors_of_a_polynomial_in_three_controls():
    rng = np.random.default_rng(3)
    points = rng.uniform(-0.1, 0.1, (600, 3))
    x, y, z = points.T
    values = 0.07 * x - 0.09 * y + 0.2 * x**2 - 0.5 * x * y + 0.3 * y * z - 0.2 * x * y * z + 0.4 * z**3
    first, second, third = device.taylor_tensors(points, values)
    assert first == pytest.approx([0.07, -0.09, 0], abs=1e-9)
    assert second[0, 0] == pytest.approx(0.2) and second[0, 1] == pytest.approx(-0.25)
    assert second[1, 0] == pytest.approx(-0.25) and second[1, 2] == pytest.approx(0.15)
    assert third[0, 1, 2] == pytest.approx(-0.2 / 6) and third[2, 1, 0] == pytest.approx(-0.2 / 6)
    assert third[2, 2, 2] == pytest.approx(0.4)
    probe = np.array([0.01, -0.02, 0.03])
    series = first @ probe + probe @ second @ probe + np.einsum("ijk,i,j,k", third, probe, probe, probe)
    exact = (0.07 * 0.01 + 0.09 * 0.02 + 0.2e-4 + 0.5 * 2e-4 - 0.3 * 6e-4 + 0.2 * 6e-6 + 0.4 * 27e-6)
    assert series == pytest.approx(exact, rel=1e-9)


def test_capacitance_coefficients_follow_equation_2():
    vbe = np.linspace(-0.03, 0.03, 13)
    cpi, k2c, k3c = device.capacitance(vbe, 600e-15 + 2 * 1e-12 * vbe + 3 * 8e-12 * vbe**2, 0.0)
    assert (cpi, k2c, k3c) == pytest.approx((600e-15, 1e-12, 8e-12), rel=1e-6)


# IM3 BY NONLINEAR CURRENTS

RS, RE, RL = 300.0, 2.0, 40.0
GM, K2GM, K3GM = 0.25, 4.0, 36.0
GPI, K2GPI, K3GPI = 0.3e-3, 5e-3, 50e-3


def polynomial_network():
    """A polynomial device between B, C and E of a resistive network, as the model reads an IP."""
    admittance = np.diag([1 / RS, 1 / RL, 1 / RE]).astype(complex)
    for row, sign in ((0, 1), (2, -1)):
        admittance[row, 0] += sign * GPI
        admittance[row, 2] -= sign * GPI
    for row, sign in ((1, 1), (2, -1)):
        admittance[row, 0] += sign * GM
        admittance[row, 2] -= sign * GM
    nodes = np.column_stack([np.linalg.inv(admittance), np.zeros(3)])   # nothing is injected at OUT
    z = np.vstack([nodes, nodes[1], np.zeros(4), nodes[1], nodes[0]])  # OUT and RFOUT on C, DET on B
    source = z[:, 0] / RS
    names = ("im3l", "f1", "f2", "im3u", "2f1", "f1+f2", "2f2", "fd")
    network = {"z": {name: z for name in names}, "source": {"f1": source, "f2": source}}
    qa = {"k2gm": K2GM, "k3gm": K3GM, "k2cc": 0.0, "k3cc": 0.0,
          "k2gpi": K2GPI, "k3gpi": K3GPI, "k2c": 0.0, "k3c": 0.0}
    return imd.elements(qa), network, source


def brute_force(emf, envelope=0.0, envelope_phase=0.0, points=512):
    """Time-domain solution of the same network, tones in bins 9 and 10 of one period."""
    t = np.arange(points) / points
    vs = emf * (np.cos(2 * np.pi * 9 * t) + np.cos(2 * np.pi * 10 * t))
    vs = vs + envelope * np.cos(2 * np.pi * t + envelope_phase)

    def collector(v):
        return GM * v + K2GM * v**2 + K3GM * v**3

    def base(v):
        return GPI * v + K2GPI * v**2 + K3GPI * v**3

    vbe = vs / (1 + RE * GM)
    for _ in range(50):
        error = vbe - vs + RS * base(vbe) + RE * (base(vbe) + collector(vbe))
        slope = 1 + RS * (GPI + 2 * K2GPI * vbe + 3 * K3GPI * vbe**2) \
            + RE * (GPI + GM + 2 * (K2GPI + K2GM) * vbe + 3 * (K3GPI + K3GM) * vbe**2)
        vbe = vbe - error / slope
    spectrum = 2 * np.fft.fft(-RL * collector(vbe)) / points
    return imd.relative(spectrum[8], spectrum[9], spectrum[10], spectrum[11])


def test_im3_of_a_memoryless_cubic_matches_the_closed_form():
    amplitude = 2e-3
    qa = {"k2gm": 0.0, "k3gm": K3GM, "k2cc": 0.0, "k3cc": 0.0, "k2gpi": 0.0, "k3gpi": 0.0, "k2c": 0.0, "k3c": 0.0}
    vbe_only = np.zeros(7, complex)
    vbe_only[[imd.B, imd.RFOUT]] = 1, -GM * RL
    network = {"z": {name: np.zeros((7, 4)) for name in ("im3l", "im3u", "2f1", "2f2", "fd")},
               "source": {"f1": vbe_only, "f2": vbe_only * np.exp(0.7j)}}
    network["z"]["im3l"][imd.RFOUT] = network["z"]["im3u"][imd.RFOUT] = [0, RL, 0, 0]
    (lower, tone1, tone2, upper), _ = imd.three_tone(imd.elements(qa), network, amplitude, np.zeros(7))
    assert abs(lower) / abs(tone1) == pytest.approx(0.75 * K3GM * amplitude**2 / GM, rel=1e-12)
    im3l, im3u = imd.relative(lower, tone1, tone2, upper)
    # A positive K3 adds to the tones' own third-order product, so the phase is zero on both sides
    assert abs(np.angle(im3l)) < 1e-9
    assert abs(np.angle(im3u)) < 1e-9


@pytest.mark.parametrize("envelope, phase", [(0.0, 0.0), (1e-6, 0.4), (1e-6, 2.5)])
def test_im3_matches_a_time_domain_solution_on_both_sidebands(envelope, phase):
    parts, network, source = polynomial_network()
    emf = 0.5e-3 * (1 + RE * GM + RS * GPI)
    (lower, tone1, tone2, upper), _ = imd.three_tone(parts, network, emf, source * envelope * np.exp(1j * phase))
    model_lower, model_upper = imd.relative(lower, tone1, tone2, upper)
    exact_lower, exact_upper = brute_force(emf, envelope, phase)

    for predicted, exact in ((model_lower, exact_lower), (model_upper, exact_upper)):
        assert 20 * np.log10(abs(predicted) / abs(exact)) == pytest.approx(0, abs=0.02)
        assert np.degrees(np.angle(predicted / exact)) == pytest.approx(0, abs=0.2)
    # The network has no memory, so the envelope turns the two sidebands apart in phase only
    if envelope:
        assert abs(np.degrees(np.angle(exact_lower / exact_upper))) > 10


# TABLES AND PARAMETERS

def test_table_reads_named_columns():
    scale, (current,) = tables.read_table(CASES / "good.dat", ["i(vcs)"], rows=3)
    assert scale.tolist() == [0.60, 0.61, 0.62]
    assert current[2] == pytest.approx(2.2e-6)


@pytest.mark.parametrize("name, message", [
    ("absent.dat", "cannot read"),
    ("nan.dat", "NaN"),
    ("truncated.dat", "garbled"),
    ("wrong_column.dat", "expected i\\(vcs\\)"),
    ("short.dat", "2 rows, expected 3"),
])
def test_table_refuses_missing_or_garbled_data(name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read_table(CASES / name, ["i(vcs)"], rows=3)


def minimal_parameters(rows=7):
    pair = [[0.0, 0.0]] * rows
    network = {"z": {name: [[[1.0, 0.0]] * 4] * rows
                     for name in ("im3l", "f1", "f2", "im3u", "2f1", "f1+f2", "2f2", "fd")},
               "source": {"f1": pair, "f2": pair}, "envelope": pair}
    qa = {key: 1.0 for key in ("k2gm", "k3gm", "k2cc", "k3cc", "k2gpi", "k3gpi", "k2c", "k3c")}
    cascode = {"k2": np.zeros((3, 3)).tolist(), "k3": np.zeros((3, 3, 3)).tolist()}
    return {"corner": "tt", "qa": {"on": qa, "off": qa}, "cascode": {"on": cascode, "off": cascode},
            "qs": {"on": {"vbe": 0.67}, "off": {"vbe": 0.67},
                   "table": {"vbe": [0.5, 0.67, 0.8], "ic": [1e-8, 2e-5, 3e-3]}},
            "network": {"on": network, "off": network}}


def test_parameters_refuse_transfers_of_the_wrong_shape(tmp_path):
    import json
    good = tmp_path / "good.json"
    good.write_text(json.dumps(minimal_parameters()))
    assert model.load(good)["corner"] == "tt"
    short = tmp_path / "short.json"
    short.write_text(json.dumps(minimal_parameters(rows=5)))
    with pytest.raises(model.ParameterError, match="shape"):
        model.load(short)


def test_parameters_refuse_a_missing_file_and_a_partial_one():
    with pytest.raises(model.ParameterError, match="cannot read"):
        model.load(CASES / "absent.json")
    with pytest.raises(model.ParameterError, match="lacks or garbles"):
        model.load(CASES / "partial.json")


# CASCODE IN THE SAME NETWORK

RC = 30.0
CASCODE = {"g1": 0.09, "gd": 0.002, "a": 0.3, "b": -0.007, "c": 4e-5, "d": -0.2, "e": 0.05}


def cascode_current(vc, vd):
    k = CASCODE
    return (-k["g1"] * vc + k["gd"] * vd + k["a"] * vc**2 + k["b"] * vc * vd + k["c"] * vd**2
            + k["d"] * vc**3 + k["e"] * vc**2 * vd)


def cascode_network():
    """QA with a cascode from OUT to C, whose current follows C and OUT with cross terms."""
    k = CASCODE
    admittance = np.zeros((4, 4))
    admittance[0, 0] = 1 / RS
    admittance[1, 1], admittance[2, 2], admittance[3, 3] = 1 / RC, 1 / RE, 1 / RL
    for row, sign in ((0, 1), (2, -1)):
        admittance[row, 0] += sign * GPI
        admittance[row, 2] -= sign * GPI
    for row, sign in ((1, 1), (2, -1)):
        admittance[row, 0] += sign * GM
        admittance[row, 2] -= sign * GM
    for row, sign in ((1, 1), (3, -1)):   # the cascode current leaves OUT and enters C
        admittance[row, 1] -= sign * -k["g1"]
        admittance[row, 3] -= sign * k["gd"]
    nodes = np.linalg.inv(admittance)
    z = np.vstack([nodes, np.zeros(4), nodes[3], nodes[0]])
    names = ("im3l", "f1", "f2", "im3u", "2f1", "f1+f2", "2f2", "fd")
    network = {"z": {name: z for name in names}, "source": {"f1": z[:, 0] / RS, "f2": z[:, 0] / RS}}
    qa = {"k2gm": K2GM, "k3gm": K3GM, "k2cc": 0.0, "k3cc": 0.0,
          "k2gpi": K2GPI, "k3gpi": K3GPI, "k2c": 0.0, "k3c": 0.0}
    second = np.zeros((3, 3))
    second[1, 1], second[1, 2], second[2, 1], second[2, 2] = k["a"], k["b"] / 2, k["b"] / 2, k["c"]
    third = np.zeros((3, 3, 3))
    third[1, 1, 1] = k["d"]
    for index in ((1, 1, 2), (1, 2, 1), (2, 1, 1)):
        third[index] = k["e"] / 3
    return imd.elements(qa, {"k2": second, "k3": third}), network


def cascode_brute_force(emf, points=256):
    t = np.arange(points) / points
    vs = emf * (np.cos(2 * np.pi * 9 * t) + np.cos(2 * np.pi * 10 * t))
    k = CASCODE

    def residual(v):
        vb, vc, ve, vo = v
        vbe = vb - ve
        ic = GM * vbe + K2GM * vbe**2 + K3GM * vbe**3
        ib = GPI * vbe + K2GPI * vbe**2 + K3GPI * vbe**3
        im = cascode_current(vc, vo)
        return np.array([(vs - vb) / RS - ib, -ic + im - vc / RC, ib + ic - ve / RE, -im - vo / RL])

    voltages = np.zeros((4, points))
    for _ in range(40):
        base = residual(voltages)
        jacobian = np.empty((points, 4, 4))
        for column in range(4):
            step = np.zeros((4, 1))
            step[column] = 1e-7
            jacobian[:, :, column] = ((residual(voltages + step) - base) / 1e-7).T
        voltages = voltages - np.linalg.solve(jacobian, -(-base.T)[..., None])[..., 0].T
    spectrum = 2 * np.fft.fft(voltages[3]) / points
    return imd.relative(spectrum[8], spectrum[9], spectrum[10], spectrum[11])


def test_im3_with_a_cascode_of_two_controls_matches_a_time_domain_solution():
    parts, network = cascode_network()
    emf = 0.3e-3 * (1 + RE * GM + RS * GPI)
    (lower, tone1, tone2, upper), _ = imd.three_tone(parts, network, emf, np.zeros(7))
    model_lower, model_upper = imd.relative(lower, tone1, tone2, upper)
    exact_lower, exact_upper = cascode_brute_force(emf)
    for predicted, exact in ((model_lower, exact_lower), (model_upper, exact_upper)):
        assert 20 * np.log10(abs(predicted) / abs(exact)) == pytest.approx(0, abs=0.05)
        assert np.degrees(np.angle(predicted / exact)) == pytest.approx(0, abs=0.5)

    # The cascode's own share is large enough that leaving it out fails
    (alone, tone1, tone2, _), _ = imd.three_tone(parts[:2], network, emf, np.zeros(7))
    assert abs(20 * np.log10(abs(imd.relative(alone, tone1, tone2, alone)[0]) / abs(exact_lower))) > 1


# NETLIST

def test_netlist_counts_and_cascode_fingers():
    from model import bench
    assert bench.counts(CASES / "core.spice") == (16, 16)
    devices, gate = bench.cascode_devices(CASES / "core.spice")
    assert gate == "xdut.xcore.xamp_cg"
    assert len(devices) == 4
    assert devices[0].startswith("X0_{d} {d} {g} {s} 0 sg13_hv_nmos ad=7.6p")
    assert devices[3].split()[1:4] == ["{s}", "{g}", "{d}"]   # a finger written source first keeps its roles


def test_netlist_without_a_cascode_fails():
    from model import bench
    with pytest.raises(bench.BenchError, match="cascode"):
        bench.cascode_devices(CASES / "no_cascode.spice")
