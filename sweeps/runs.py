import cmath
import math
import re
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import numpy as np

from joltra import measure

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
CPU = re.compile(r"Total analysis time \(seconds\) = (\S+)")
DRIVE = re.compile(r"input amplitude per tone (\S+) V")
NEEDED = ("pout_dbm", "im3l_dbc", "im3u_dbc", "im3l_phase_deg", "im3u_phase_deg", "imr3_dbc")
SOURCE_OHM = 50.0


class SweepError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    params: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    cpu_s: float = None
    drive_v: float = None
    failure: str = ""

    @property
    def ok(self):
        return not self.failure

    def param(self, name, default=0.0):
        return self.params.get(name, default)

    def phasor(self, side):
        return phasor(self.figures[f"im3{side}_dbc"], self.figures[f"im3{side}_phase_deg"])


# READING A RUN FOLDER

def deck_params(text):
    # signoff appends its own .param lines after the deck's, and the last one wins
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in PARAMETER.findall(line[6:]):
                try:
                    params[name.lower()] = float(value)
                except ValueError:
                    params[name.lower()] = value
    return params


def first_error(text):
    for line in text.splitlines():
        if re.search(r"\berror\b|too small|aborted|failed", line, re.I):
            return line.strip()
    return ""


def read_run(folder):
    folder = Path(folder)
    run = Run(folder)
    problems = []

    deck = folder / "run.sp"
    if deck.is_file():
        run.params = deck_params(deck.read_text(errors="replace"))
    else:
        problems.append("no run.sp")

    log = folder / "run.log"
    log_error = ""
    if log.is_file():
        text = log.read_text(errors="replace")
        times = CPU.findall(text)
        run.cpu_s = float(times[-1]) if times else None
        drives = DRIVE.findall(text)
        run.drive_v = float(drives[-1]) if drives else None
        log_error = first_error(text)
        if run.cpu_s is None:
            problems.append("run.log has no total analysis time, so the transient did not finish")
    else:
        problems.append("no run.log")

    post = folder / "post.log"
    if post.is_file():
        other = []
        for line in post.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    run.figures[match[1]] = float(match[2])
                except ValueError:
                    other.append(line.strip())
            elif line.strip():
                other.append(line.strip())
        missing = [name for name in NEEDED if not math.isfinite(run.figures.get(name, math.nan))]
        if missing:
            problems.append(f"post.log has no {', '.join(missing)}")
        if other:
            problems.append(other[-1])
    else:
        problems.append("no post.log")

    if problems and log_error:
        problems.append(f"run.log: {log_error}")
    run.failure = "; ".join(problems)
    return run


def find_runs(root):
    root = Path(root)
    if not root.is_dir():
        raise SweepError(f"no run folder {root}")
    folders = sorted({path.parent for path in root.glob("**/spec/twotone/*/run.sp")}
                     | {path for path in root.glob("**/spec/twotone/*") if path.is_dir()})
    if not folders:
        raise SweepError(f"{root} holds no two-tone run (spec/twotone/CASE)")
    return [read_run(folder) for folder in folders]


def run_date(runs):
    stamps = [(run.folder / "run.log").stat().st_mtime for run in runs if (run.folder / "run.log").is_file()]
    if not stamps:
        raise SweepError("no run.log in any run, so the runs have no date")
    return datetime.fromtimestamp(max(stamps)).strftime("%Y-%m-%d")


def warn_failures(runs, stream):
    for run in runs:
        if not run.ok:
            print(f"FAILED {run.folder}: {run.failure}", file=stream)


# MEASUREMENTS

def phasor(dbc, degrees):
    return 10 ** (dbc / 20) * cmath.exp(1j * math.radians(degrees))


def available_dbm(volts, source=SOURCE_OHM):
    if not volts > 0:
        raise SweepError(f"source amplitude {volts} V gives no available power")
    return 10 * math.log10(volts**2 / (8 * source) / 1e-3)


def compression(pin_dbm, pout_dbm, drop_db=1.0):
    """Output per tone where the gain has fallen drop_db below that of the lowest level."""
    pin, pout = np.asarray(pin_dbm, float), np.asarray(pout_dbm, float)
    if pin.size < 2 or pin.size != pout.size or np.any(np.diff(pin) <= 0):
        raise SweepError("compression needs at least two levels in rising order")
    gain = pout - pin
    drop = gain[0] - gain
    k = measure.first_crossing(drop, drop_db)
    if k is None:
        raise SweepError(f"the gain never falls by {drop_db:g} dB (at most {drop.max():.2f} dB)")
    if k == 0:
        raise SweepError("the lowest level is already compressed")
    return {"pin_dbm": measure.at_crossing(pin, drop, k, drop_db),
            "pout_dbm": measure.at_crossing(pout, drop, k, drop_db)}


def slope(pout_dbm, im3_dbc, below_dbm):
    """Least-squares slope of IM3 (dBc) against output per tone, over the levels below below_dbm."""
    pout, im3 = np.asarray(pout_dbm, float), np.asarray(im3_dbc, float)
    chosen = pout < below_dbm
    if np.count_nonzero(chosen) < 2:
        raise SweepError(f"fewer than two levels below {below_dbm:g} dBm out")
    return float(np.polyfit(pout[chosen], im3[chosen], 1)[0])


def equivalent_injection(on, off, probe, probe_ua, probe_deg):
    """The 5 MHz current into B that would add the injected IM3 term of the on run.

    Each argument is a pair of IM3 phasors (lower, upper) against the tones.
    A current i cos(2 pi 5 MHz t + phi) into B adds a term proportional to
    i exp(-j phi) to the lower sideband and to i exp(+j phi) to the upper one,
    so the probe run gives both transfers, and each sideband gives its own
    estimate of the current.
    """
    probe_current = probe_ua * cmath.exp(1j * math.radians(probe_deg))
    estimates = []
    for side, conjugate in ((0, True), (1, False)):
        step = probe[side] - off[side]
        if abs(step) == 0:
            raise SweepError("the probe current moved an IM3 sideband by nothing")
        reference = probe_current.conjugate() if conjugate else probe_current
        current = (on[side] - off[side]) / (step / reference)
        estimates.append(current.conjugate() if conjugate else current)
    mean = sum(estimates) / 2
    return {
        "amp_ua": abs(mean),
        "phase_deg": math.degrees(cmath.phase(mean)) % 360,
        "lower": (abs(estimates[0]), math.degrees(cmath.phase(estimates[0])) % 360),
        "upper": (abs(estimates[1]), math.degrees(cmath.phase(estimates[1])) % 360),
    }


def cancelling_current(off, probe, probe_ua, probe_deg):
    """The currents into B (uA, deg) that null the lower and the upper sideband, linear from one probe run."""
    probe_current = probe_ua * cmath.exp(1j * math.radians(probe_deg))
    found = []
    for side, conjugate in ((0, True), (1, False)):
        step = probe[side] - off[side]
        if abs(step) == 0:
            raise SweepError("the probe current moved an IM3 sideband by nothing")
        reference = probe_current.conjugate() if conjugate else probe_current
        current = -off[side] / (step / reference)
        current = current.conjugate() if conjugate else current
        found.append((abs(current), math.degrees(cmath.phase(current)) % 360))
    return tuple(found)


def superposed(off, probe, probe_ua, probe_deg, amp_ua, phase_deg):
    """IM3 (dBc) of both sidebands for another current into B, linear from one probe run."""
    probe_current = probe_ua * cmath.exp(1j * math.radians(probe_deg))
    current = amp_ua * cmath.exp(1j * math.radians(phase_deg))
    lower = off[0] + (probe[0] - off[0]) * (current.conjugate() / probe_current.conjugate())
    upper = off[1] + (probe[1] - off[1]) * (current / probe_current)
    return tuple(20 * math.log10(abs(value)) for value in (lower, upper))


def phase_window(phases, lower, upper, within_db=1.0):
    """Best IMR3 over a full circle of evenly spaced phases, its phase, and the span (deg) within within_db of it."""
    phases = np.asarray(phases, float)
    imr3 = -np.maximum(lower, upper)
    if phases.size < 3 or not np.allclose(np.diff(phases), 360 / phases.size):
        raise SweepError("the phases must cover the circle in even steps")
    best = int(np.argmax(imr3))
    return {"imr3_dbc": float(imr3[best]), "phase_deg": float(phases[best]),
            "span_deg": float(np.count_nonzero(imr3 >= imr3[best] - within_db) * 360 / phases.size)}
