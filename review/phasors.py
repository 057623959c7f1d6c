"""IM3 phasor diagnosis from paired two-tone runs with injection on and off.

python3 review/phasors.py RUN_FOLDER [RUN_FOLDER ...] [--theta-error 2.5] [--drift ss_cold=1.3 ...]
"""
import argparse
import cmath
import math
import re
import sys
from pathlib import Path

FIGURES = ("im3l_dbc", "im3u_dbc", "im3l_phase_deg", "im3u_phase_deg", "imr3_dbc", "im3_asym_db")


class DiagnosisError(Exception):
    pass


def read_post(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise DiagnosisError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in FIGURES):
        raise DiagnosisError(f"{path}: a figure is not finite")
    return values


def phasor(dbc, degrees):
    return 10 ** (dbc / 20) * cmath.exp(1j * math.radians(degrees))


def diagnose(on, off):
    """Injected over cancelling term per sideband, and the envelope's phase error theta and the
    fixed term's turn gamma: theta turns the lower sideband's injected term by -theta and the upper's
    by +theta."""
    result = {}
    errors = []
    for side in ("l", "u"):
        fixed = phasor(off[f"im3{side}_dbc"], off[f"im3{side}_phase_deg"])
        injected = phasor(on[f"im3{side}_dbc"], on[f"im3{side}_phase_deg"]) - fixed
        result[f"ratio_{side}"] = abs(injected) / abs(fixed)
        errors.append(math.degrees(cmath.phase(injected / -fixed)))
        result[f"error_{side}_deg"] = errors[-1]
    result["r"] = math.sqrt(result["ratio_l"] * result["ratio_u"])
    result["theta_deg"] = (errors[1] - errors[0]) / 2
    result["gamma_deg"] = (errors[1] + errors[0]) / 2
    return result


def split_db(r, gamma_deg, theta_deg):
    gamma, theta = math.radians(gamma_deg), math.radians(theta_deg)
    lower = abs(1 - r * cmath.exp(1j * (gamma - theta)))
    upper = abs(1 - r * cmath.exp(1j * (gamma + theta)))
    return 20 * math.log10(lower / upper)


def worst_split_db(r, gamma_deg, theta_error_deg):
    return max(abs(split_db(r, gamma_deg, sign * theta_error_deg)) for sign in (1, -1))


def largest_depth(gamma_deg, theta_error_deg, bound_db=1.0):
    """Largest r below full cancellation whose split stays under bound_db at this gamma and error."""
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if worst_split_db(middle, gamma_deg, theta_error_deg) < bound_db:
            low = middle
        else:
            high = middle
    return low


def runs_of(folder, default_env):
    runs = Path(folder) / "spec" / "twotone"
    if not runs.is_dir():
        raise DiagnosisError(f"{folder}: no two-tone runs")
    found = {}
    for run in sorted(runs.iterdir()):
        match = re.fullmatch(r"(.*?)_?env_([01])(?:\.0)?(.*)", run.name)
        key, env = ((match.group(1) + match.group(3)).strip("_"), match.group(2)) if match else (run.name, default_env)
        found.setdefault(key, {})[env] = run / "post.log"
    return found


def pairs(folder, off_folder=None):
    """Runs by key with both states; off runs may come from another folder, since injection off
    carries no signal through the lead path."""
    found = runs_of(folder, "1")
    if off_folder:
        for key, runs in runs_of(off_folder, "0").items():
            if "0" in runs and key in found:
                found[key]["0"] = runs["0"]
    complete = {key: runs for key, runs in found.items()
                if set(runs) == {"0", "1"} and all(path.exists() for path in runs.values())}
    return complete, sorted(set(found) - set(complete))


def table(folders, theta_error_deg, drift, off_folder=None):
    lines = ["| run | IMR3 on (dBc) | asym on (dB) | IMR3 off (dBc) | ratio L | error L (deg) | ratio U "
             "| error U (deg) | r | theta (deg) | gamma (deg) | theta error (deg) | split by the formula (dB) "
             "| largest r for 1.0 dB |",
             "|" + "---|" * 14]
    for folder in folders:
        complete, incomplete = pairs(folder, off_folder)
        if incomplete:
            lines.append(f"| {folder}: no pair of finished runs for {', '.join(incomplete)} |")
        for key, runs in complete.items():
            on, off = read_post(runs["1"]), read_post(runs["0"])
            d = diagnose(on, off)
            corner = key.split("_sample")[0].split("_temp")[0]
            error = theta_error_deg + abs(drift.get(corner, 0.0))
            lines.append(
                f"| {key} | {on['imr3_dbc']:.2f} | {on['im3_asym_db']:.2f} | {off['imr3_dbc']:.2f} "
                f"| {d['ratio_l']:.3f} | {d['error_l_deg']:.1f} | {d['ratio_u']:.3f} | {d['error_u_deg']:.1f} "
                f"| {d['r']:.3f} | {d['theta_deg']:.1f} | {d['gamma_deg']:.1f} | {error:.1f} "
                f"| {worst_split_db(d['r'], d['gamma_deg'], error):.2f} "
                f"| {largest_depth(d['gamma_deg'], error):.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 review/phasors.py")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--theta-error", type=float, default=1.5,
                        help="half a trim step and the target's error, in degrees")
    parser.add_argument("--off", help="folder of the injection-off runs, where the folders hold only on runs")
    parser.add_argument("--drift", nargs="*", default=[],
                        help="CORNER=DEG, theta's drift from 27 C at that corner, added to the error")
    options = parser.parse_args(argv)
    drift = {}
    for item in options.drift:
        corner, _, value = item.partition("=")
        drift[corner] = float(value)
    try:
        print(table(options.folders, options.theta_error, drift, options.off))
    except DiagnosisError as error:
        print(f"phasors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
