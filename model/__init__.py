import json
from pathlib import Path

import numpy as np

from model import decks, detector, imd

STATES = {1: "on", 0: "off"}


class ParameterError(Exception):
    pass


# PARAMETERS

def to_complex(value):
    array = np.asarray(value, float)
    if array.shape[-1:] != (2,):
        raise ParameterError(f"a complex entry needs [re, im] pairs, got shape {array.shape}")
    return array[..., 0] + 1j * array[..., 1]


def from_complex(value):
    array = np.asarray(value, complex)
    return np.stack([array.real, array.imag], axis=-1).tolist()


def load(path):
    """Model parameters from the model.json that the command bench writes."""
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read {path}: {error}")
    try:
        params = {"corner": raw["corner"], "qa": {}, "cascode": {}, "qs": {}, "network": {}}
        for state in STATES.values():
            params["qa"][state] = {key: float(value) for key, value in raw["qa"][state].items()}
            params["cascode"][state] = {key: np.asarray(raw["cascode"][state][key], float) for key in ("k2", "k3")}
            params["qs"][state] = {"vbe": float(raw["qs"][state]["vbe"]),
                                   "curve": detector.table_curve(raw["qs"]["table"]["vbe"], raw["qs"]["table"]["ic"])}
            network = raw["network"][state]
            params["network"][state] = {
                "z": {name: to_complex(value) for name, value in network["z"].items()},
                "source": {name: to_complex(value) for name, value in network["source"].items()},
                "envelope": to_complex(network["envelope"]),
            }
        check_network(path, params["network"])
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{path} lacks or garbles an entry: {error!r}")
    params["raw"] = raw
    return params


def check_network(path, networks):
    lines = [name for band in decks.BANDS.values() for name in band]
    rows, columns = len(decks.probes("gate")), len(decks.NODES)
    for state, network in networks.items():
        missing = [name for name in lines if name not in network["z"]]
        if missing:
            raise ParameterError(f"{path} has no {state} transfers at {', '.join(missing)}")
        shapes = {np.shape(value) for value in network["z"].values()}
        vectors = {np.shape(value) for value in (network["source"]["f1"], network["source"]["f2"], network["envelope"])}
        if shapes != {(rows, columns)} or vectors != {(rows,)}:
            raise ParameterError(f"{path} holds {state} transfers of shape {shapes} and {vectors}, "
                                 f"expected ({rows}, {columns}) and ({rows},)")
        if not all(np.isfinite(value).all() for value in network["z"].values()):
            raise ParameterError(f"{path} holds a transfer that is not finite")


# PREDICTION

def detected(params, state, emf):
    """Difference-frequency rise of Ic(QS) under both tones, peak phasor (A)."""
    network = params["network"][state]
    drive1 = network["source"]["f1"][imd.DET] * emf
    drive2 = network["source"]["f2"][imd.DET] * emf
    beat, _ = detector.envelope_current(params["qs"][state]["curve"], params["qs"][state]["vbe"], drive1, drive2)
    return beat


def evaluate(params, state, emf, injected, cascode):
    network = params["network"][state]
    parts = imd.elements(params["qa"][state], params["cascode"][state] if cascode else None)
    phasors, terms = imd.three_tone(parts, network, emf, injected)
    lower, tone1, tone2, upper = phasors
    im3l, im3u = imd.relative(*phasors)
    im3l_dbc, im3u_dbc = 20 * np.log10(abs(im3l)), 20 * np.log10(abs(im3u))
    return {
        "pout_dbm": 10 * np.log10((10 ** (imd.dbm(tone1) / 10) + 10 ** (imd.dbm(tone2) / 10)) / 2),
        "pin_dbm": 10 * np.log10(emf**2 / (8 * imd.LOAD) / 1e-3),
        "im3l_dbc": im3l_dbc,
        "im3u_dbc": im3u_dbc,
        "imr3_dbc": -max(im3l_dbc, im3u_dbc),
        "im3_asym_db": abs(im3l_dbc - im3u_dbc),
        "im3l": im3l,
        "im3u": im3u,
        "im3l_phase_deg": np.degrees(np.angle(im3l)),
        "im3u_phase_deg": np.degrees(np.angle(im3u)),
        "terms": terms,
    }


def predict(params, pout_dbm=-10.0, pin_dbm=None, env_scale=1.0, env_phase_deg=0.0, env=1, cascode=True):
    """Both IM3 sidebands at a per-tone output (or available input) power.

    env selects the netlist state (1 injection on, 0 off). env_scale and env_phase_deg scale and
    turn the detector's injected envelope at f2 - f1 before it mixes. cascode=False leaves out
    the cascode's own nonlinearity, as the paper's network does. The IM3 phasors (im3l,
    im3u) are relative to the tones' own third-order products, as the two-tone bench prints them.
    """
    state = STATES[env]
    network = params["network"][state]
    emf = imd.source_amplitude(network, None if pin_dbm is not None else pout_dbm, pin_dbm)
    envelope = network["envelope"] * detected(params, state, emf)
    injected = env_scale * np.exp(1j * np.radians(env_phase_deg)) * envelope
    return evaluate(params, state, emf, injected, cascode)


def predict_b_current(params, pout_dbm=-10.0, amp_ua=1.0, phase_deg=0.0, pin_dbm=None, cascode=True):
    """IM3 with injection off and an ideal current of amp_ua at f2 - f1 into B.

    The current is amp_ua cos((w2 - w1) t + phase_deg + phi2 - phi1), where phi1 and phi2 are
    the phases of the two source tones written as cosines.
    """
    network = params["network"]["off"]
    emf = imd.source_amplitude(network, None if pin_dbm is not None else pout_dbm, pin_dbm)
    leak = network["envelope"] * detected(params, "off", emf)
    current = amp_ua * 1e-6 * np.exp(1j * np.radians(phase_deg))
    injected = leak + network["z"]["fd"] @ imd.injection(b=1) * current
    return evaluate(params, "off", emf, injected, cascode)


def diagnose(params, pout_dbm=-10.0, env_scale=1.0, env_phase_deg=0.0, cascode=True):
    """Injected against cancelling IM3 term per sideband, as the on-off phasor diagnosis reads them."""
    full = predict(params, pout_dbm, env_scale=env_scale, env_phase_deg=env_phase_deg, cascode=cascode)
    fixed = predict(params, pout_dbm, env_scale=0.0, cascode=cascode)
    figures = {}
    errors = []
    for side in ("im3l", "im3u"):
        injected = full[side] - fixed[side]
        figures[f"ratio_{side[-1]}"] = abs(injected) / abs(fixed[side])
        errors.append(np.degrees(np.angle(injected / -fixed[side])))
        figures[f"error_{side[-1]}_deg"] = errors[-1]
    figures["theta_deg"] = (errors[1] - errors[0]) / 2
    figures["gamma_deg"] = (errors[1] + errors[0]) / 2
    return figures


def optimum_phase(params, pout_dbm=-10.0, env_scale=1.0, step_deg=0.5, cascode=True):
    """Added envelope phase that gives the best worse-sideband IMR3, and that IMR3."""
    phases = np.arange(-180, 180, step_deg)
    imr3 = [predict(params, pout_dbm, env_scale=env_scale, env_phase_deg=p, cascode=cascode)["imr3_dbc"]
            for p in phases]
    best = int(np.argmax(imr3))
    return float(phases[best]), float(imr3[best])
