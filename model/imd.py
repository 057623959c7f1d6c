import numpy as np

from model.decks import TONES

LOAD = 50.0

# Rows of the network's voltage vectors and columns of its injections
B, C, E, OUT, GATE, RFOUT, DET = range(7)
INJECTED = ("b", "c", "e", "out")


def omega(frequency):
    return 2 * np.pi * frequency


def injection(**currents):
    """Vector of currents into the injected nodes, e.g. injection(c=-1, e=1)."""
    return np.array([currents.get(node, 0) for node in INJECTED], complex)


def selector(*rows):
    matrix = np.zeros((len(rows), 7))
    for k, row in enumerate(rows):
        matrix[k, row] = 1
    return matrix


# NONLINEAR ELEMENTS

def elements(qa, cascode=None):
    """QA's nonlinear currents, and the cascode's, each with its control voltages and its path.

    QA's collector current leaves C and enters E, its base current and charge leave B and enter
    E, and all of them follow vbe alone. The collector's own charge (a transit delay seen at C)
    rides with the collector current. The cascode's drain current leaves OUT and enters C and
    follows its gate, source and drain voltages.
    """
    vbe = np.zeros((1, 7))
    vbe[0, B], vbe[0, E] = 1, -1
    parts = [
        {"name": "collector", "control": vbe, "inject": injection(c=-1, e=1),
         "k2": [[qa["k2gm"]]], "k3": [[[qa["k3gm"]]]], "q2": [[qa["k2cc"]]], "q3": [[[qa["k3cc"]]]]},
        {"name": "base", "control": vbe, "inject": injection(b=-1, e=1),
         "k2": [[qa["k2gpi"]]], "k3": [[[qa["k3gpi"]]]], "q2": [[qa["k2c"]]], "q3": [[[qa["k3c"]]]]},
    ]
    if cascode is not None:
        parts.append({"name": "cascode", "control": selector(GATE, C, OUT), "inject": injection(out=-1, c=1),
                      "k2": cascode["k2"], "k3": cascode["k3"],
                      "q2": np.zeros((3, 3)), "q3": np.zeros((3, 3, 3))})
    return parts


def second(part, frequency, a, b):
    """Second-degree current K2(a, b), plus j w Q2(a, b) for the charge, as in (2) and (3)."""
    tensor = np.asarray(part["k2"]) + 1j * omega(frequency) * np.asarray(part["q2"])
    return a @ tensor @ b


def third(part, frequency, a, b, c):
    tensor = np.asarray(part["k3"]) + 1j * omega(frequency) * np.asarray(part["q3"])
    return np.einsum("ijk,i,j,k", tensor, a, b, c)


def responses(network, name, parts, currents):
    total = sum(part["inject"] * value for part, value in zip(parts, currents))
    return network["z"][name] @ total


def source_amplitude(network, pout_dbm=None, pin_dbm=None):
    """Peak EMF per tone behind 50 ohm, for a mean output per tone or an available input per tone."""
    if (pout_dbm is None) == (pin_dbm is None):
        raise ValueError("give exactly one of pout_dbm and pin_dbm")
    if pin_dbm is not None:
        return np.sqrt(8 * LOAD * 1e-3 * 10 ** (pin_dbm / 10))
    gains = [abs(network["source"][name][RFOUT]) ** 2 for name in ("f1", "f2")]
    power = 1e-3 * 10 ** (pout_dbm / 10)
    return np.sqrt(2 * LOAD * power * 2 / sum(gains))


def three_tone(parts, network, emf, injected):
    """IM3 at RFOUT for two tones of peak EMF emf and injected node voltages at f2 - f1.

    Returns the output phasors at 2f1-f2, f1, f2 and 2f2-f1, and the vbe terms for the diagnosis.
    """
    f1, f2 = TONES
    fd = f2 - f1
    first1 = network["source"]["f1"] * emf
    first2 = network["source"]["f2"] * emf
    x1 = [part["control"] @ first1 for part in parts]
    x2 = [part["control"] @ first2 for part in parts]

    # Second order: (7) at 2w, (8) at the difference, phasor of v(w2 - w1)
    second1 = responses(network, "2f1", parts, [second(p, 2 * f1, a, a) / 2 for p, a in zip(parts, x1)])
    second2 = responses(network, "2f2", parts, [second(p, 2 * f2, b, b) / 2 for p, b in zip(parts, x2)])
    own = responses(network, "fd", parts, [second(p, fd, b, np.conj(a)) for p, a, b in zip(parts, x1, x2)])
    difference = own + injected

    # Third order: (10) with the products of (11) and (12); the envelope's own square is dropped
    lower, upper = [], []
    low, high = 2 * f1 - f2, 2 * f2 - f1
    for part, a, b in zip(parts, x1, x2):
        twice1, twice2, beat = (part["control"] @ v for v in (second1, second2, difference))
        lower.append(second(part, low, twice1, np.conj(b)) + second(part, low, a, np.conj(beat))
                     + 0.75 * third(part, low, a, a, np.conj(b)))
        upper.append(second(part, high, twice2, np.conj(a)) + second(part, high, b, beat)
                     + 0.75 * third(part, high, b, b, np.conj(a)))
    lower = responses(network, "im3l", parts, lower)[RFOUT]
    upper = responses(network, "im3u", parts, upper)[RFOUT]

    tone1, tone2 = first1[RFOUT], first2[RFOUT]
    vbe = parts[0]["control"][0]
    terms = {"vbe_f1": vbe @ first1, "vbe_f2": vbe @ first2, "vbe_2f1": vbe @ second1, "vbe_2f2": vbe @ second2,
             "vbe_fd_own": vbe @ own, "vbe_fd_injected": vbe @ injected}
    return (lower, tone1, tone2, upper), terms


def relative(lower, tone1, tone2, upper):
    """IM3 phasors in dBc and phase against the tones' own third-order products, as the two-tone bench reads them."""
    im3l = abs(lower) / abs(tone1) * np.exp(1j * (np.angle(lower) - 2 * np.angle(tone1) + np.angle(tone2)))
    im3u = abs(upper) / abs(tone2) * np.exp(1j * (np.angle(upper) - 2 * np.angle(tone2) + np.angle(tone1)))
    return im3l, im3u


def dbm(amplitude):
    return 10 * np.log10(abs(amplitude) ** 2 / (2 * LOAD) / 1e-3)
