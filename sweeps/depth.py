import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

from sweeps import runs as sweep

SPLIT_BOUND_DB = 1.0
PHASE = re.compile(r"^vbe_phase_deg = (\S+)\s*$", re.M)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.depth")
    parser.add_argument("folders", nargs="+", help="signoff sim folders of two-tone runs at env 1 and env 0")
    parser.add_argument("--envphase", required=True, help="envphase runs at the corners")
    parser.add_argument("--envphase-27", required=True, help="envphase runs at the same corners at 27 C")
    parser.add_argument("--half-step", type=float, default=1.0, help="half the trim's phase step, degrees")
    parser.add_argument("--target", type=float, default=0.5, help="error of the trim's target phase, degrees")
    parser.add_argument("--commit", help="commit of the checkout the runs were made from, where it is not the folder's")
    parser.add_argument("--write", help="markdown file to write")
    return parser.parse_args(argv)


# DIAGNOSIS

def diagnose(on, off):
    """Injected over cancelling term of each sideband, the envelope's phase error theta (it turns
    the lower sideband's injected term by -theta and the upper's by +theta) and the fixed term's
    common turn gamma."""
    result = {}
    errors = []
    for side in ("l", "u"):
        fixed = off.phasor(side)
        injected = on.phasor(side) - fixed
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


def worst_split_db(r, gamma_deg, error_deg):
    """Largest split for any theta within error_deg of zero."""
    steps = 50
    return max(abs(split_db(r, gamma_deg, error_deg * k / steps)) for k in range(-steps, steps + 1))


def allowed_error_deg(r, gamma_deg, bound_db=SPLIT_BOUND_DB, limit_deg=30.0):
    """Largest theta error that keeps the split under bound_db at this depth and gamma."""
    if worst_split_db(r, gamma_deg, limit_deg) < bound_db:
        return limit_deg
    low, high = 0.0, limit_deg
    for _ in range(40):
        middle = (low + high) / 2
        if worst_split_db(r, gamma_deg, middle) < bound_db:
            low = middle
        else:
            high = middle
    return low


# RUNS

def case(run):
    """Corner and sample of a run, from its folder name, without the env sweep."""
    name = re.sub(r"_?env_[01](\.0)?", "", run.folder.name)
    return name


def pairs(folders):
    found = {}
    for folder in folders:
        for run in sweep.find_runs(folder):
            if not run.ok:
                raise sweep.SweepError(f"{run.folder}: {run.failure}")
            if not math.isfinite(run.figures.get("im3_asym_db", math.nan)):
                raise sweep.SweepError(f"{run.folder}: post.log has no im3_asym_db")
            env = run.param("env", 1.0)
            if env not in (0.0, 1.0):
                raise sweep.SweepError(f"{run.folder}: env {env} is neither on nor off")
            slot = found.setdefault(case(run), {})
            state = "on" if env == 1.0 else "off"
            if state in slot:
                raise sweep.SweepError(f"two {state} runs for {case(run)}: {slot[state].folder} and {run.folder}")
            slot[state] = run
    missing = [key for key, slot in found.items() if set(slot) != {"on", "off"}]
    if missing:
        raise sweep.SweepError(f"no on and off pair for {', '.join(sorted(missing))}")
    return dict(sorted(found.items(), key=lambda item: (item[0].split("_sample")[0] != "tt", item[0])))


def envphase(folder):
    phases = {}
    runs = Path(folder) / "spec" / "envphase"
    if not runs.is_dir():
        raise sweep.SweepError(f"{folder}: no envphase runs")
    for run in sorted(runs.iterdir()):
        log = run / "run.log"
        found = PHASE.findall(log.read_text(errors="replace")) if log.is_file() else []
        if not found:
            raise sweep.SweepError(f"{run}: no vbe_phase_deg")
        phases[re.sub(r"_temp_27(\.0)?", "", run.name)] = float(found[-1])
    return phases


def drifts(at_corner, at_27):
    """Theta's drift from 27 C at each corner: the path's phase at the corner's temperature
    less its phase at 27 C on the same process and supply."""
    result = {"tt": 0.0}
    for corner, phase in at_corner.items():
        if corner == "tt":
            continue
        if corner not in at_27:
            raise sweep.SweepError(f"no envphase run of {corner} at 27 C")
        result[corner] = phase - at_27[corner]
    return result


# REPORT

def commit(folder):
    """Commit of the checkout that holds the run folder, as the runs were made from it."""
    try:
        out = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def report(options):
    table = pairs(options.folders)
    drift = drifts(envphase(options.envphase), envphase(options.envphase_27))
    lines = [
        "<!-- generated by sweeps/depth.py (make depth-table); do not edit -->",
        "# Depth and phase budget",
        "",
        f"Two-tone runs with injection on and off (twotone, extracted core, commit {options.commit or commit(options.folders[0])}, "
        f"{sweep.run_date([run for slot in table.values() for run in slot.values()])}) from "
        + ", ".join(f"`{folder}`" for folder in options.folders)
        + f", and the envelope path's phase at QA's vbe at each corner and at 27 C (envphase) from "
        f"`{options.envphase}` and `{options.envphase_27}`.",
        "",
        "The ratio is the injected term over the term that cancels the fixed IM3 product, per sideband, and r "
        "their geometric mean. Theta is the envelope's phase error and gamma the fixed term's common turn. "
        "With these, split = 20 log10(|1 - r exp(j(gamma - theta))| / |1 - r exp(j(gamma + theta))|), "
        "which is zero at theta = 0 whatever r and gamma are. "
        f"The theta error is what the trim leaves: half a step ({options.half_step:g} degree), the target's "
        f"error ({options.target:g} degree) and the drift of the path's phase from 27 C to the corner. "
        f"The last two columns give the split by the formula at that error, and the largest error that keeps "
        f"the split under {SPLIT_BOUND_DB:g} dB at the run's r and gamma.",
        "",
        "| case | IMR3 on (dBc) | asym on (dB) | IMR3 off (dBc) | ratio L | error L (deg) | ratio U | error U (deg) "
        "| r | theta (deg) | gamma (deg) | drift (deg) | theta error (deg) | split at that error (dB) "
        "| allowed theta error (deg) |",
        "|" + "---|" * 15,
    ]
    failing = []
    for key, slot in table.items():
        on, off = slot["on"], slot["off"]
        d = diagnose(on, off)
        corner = key.split("_sample")[0]
        if corner not in drift:
            raise sweep.SweepError(f"no envphase drift for {corner}")
        error = options.half_step + options.target + abs(drift[corner])
        split = worst_split_db(d["r"], d["gamma_deg"], error)
        allowed = allowed_error_deg(d["r"], d["gamma_deg"])
        if split >= SPLIT_BOUND_DB:
            failing.append(f"{key} ({split:.2f} dB, allowed {allowed:.1f} degrees against {error:.1f})")
        lines.append(
            f"| {key} | {on.figures['imr3_dbc']:.2f} | {on.figures['im3_asym_db']:.2f} | {off.figures['imr3_dbc']:.2f} "
            f"| {d['ratio_l']:.3f} | {d['error_l_deg']:.1f} | {d['ratio_u']:.3f} | {d['error_u_deg']:.1f} "
            f"| {d['r']:.3f} | {d['theta_deg']:.1f} | {d['gamma_deg']:.1f} | {drift[corner]:+.2f} | {error:.2f} "
            f"| {split:.2f} | {allowed:.2f} |")
    lines.append("")
    if failing:
        lines.append(f"Over {SPLIT_BOUND_DB:g} dB at the trim's error: " + "; ".join(failing) + ".")
    else:
        lines.append(f"Every case stays under {SPLIT_BOUND_DB:g} dB at the trim's error.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    options = parse(argv)
    try:
        text = report(options)
    except sweep.SweepError as error:
        print(f"depth: {error}", file=sys.stderr)
        return 1
    if options.write:
        Path(options.write).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
