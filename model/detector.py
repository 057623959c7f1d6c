import numpy as np

POINTS = 64


def envelope_current(curve, vbe0, drive1, drive2, points=POINTS):
    """Difference-frequency phasor and DC rise of a device's current under two tones at its base.

    curve(v) gives the current at base-emitter voltage v; drive1 and drive2 are the complex peak
    phasors of the tones at the base. The current is averaged over the two-tone cycle, so for a
    pure exponential the result is 2 Ic0 I1(x1) I1(x2) at the phase of drive2 over drive1.
    """
    angles = 2 * np.pi * np.arange(points) / points
    theta1, theta2 = np.meshgrid(angles, angles, indexing="ij")
    a1, a2 = abs(drive1), abs(drive2)
    current = curve(vbe0 + a1 * np.cos(theta1) + a2 * np.cos(theta2))
    if not np.isfinite(current).all():
        raise ValueError("the detector's drive leaves its current table")

    beat = 2 * np.mean(current * np.cos(theta1) * np.cos(theta2))
    rise = np.mean(current) - curve(np.array(vbe0))
    phase = np.angle(drive2) - np.angle(drive1)
    return beat * np.exp(1j * phase), float(rise)


def table_curve(vbe, current):
    """Exponential-exact interpolation of a current table, NaN outside it."""
    vbe = np.asarray(vbe, float)
    current = np.asarray(current, float)
    if vbe.size < 3 or np.any(np.diff(vbe) <= 0):
        raise ValueError("the detector's table needs rising vbe")
    if np.any(current <= 0):
        raise ValueError("the detector's table holds a current at or below zero")
    logs = np.log(current)

    def curve(v):
        return np.exp(np.interp(v, vbe, logs, left=np.nan, right=np.nan))
    return curve
