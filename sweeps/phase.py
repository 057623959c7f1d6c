import argparse
import sys
from pathlib import Path

import numpy as np

from sweeps import runs as sweep
from sweeps.model_link import Model, ModelMissing, ModelRefused

SCALES = (0.5, 1.0, 1.5)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.phase")
    steps = parser.add_subparsers(dest="step", required=True)
    plan = steps.add_parser("plan", help="print the amplitude and phases of the transistor points")
    report = steps.add_parser("report", help="write the note and the plot")
    for step in (plan, report):
        step.add_argument("--reference", required=True, help="two-tone runs at tt with env 1 and env 0, calibrated")
        step.add_argument("--probe", required=True, help="two-tone run at tt with env 0 and a current into B")
        step.add_argument("--model", help="run folder of the model bench at tt")
    plan.add_argument("--count", type=int, default=6)
    report.add_argument("--points", required=True, help="two-tone runs with env 0 at the planned currents")
    report.add_argument("--write", required=True)
    report.add_argument("--plot", required=True)
    return parser.parse_args(argv)


def calibrated(run):
    return not run.param("drive") and not run.param("inj_ua")


def reference_runs(folder):
    runs = [run for run in sweep.find_runs(folder) if calibrated(run)]
    chosen = {}
    for env in (1, 0):
        found = [run for run in runs if int(run.param("env", 1)) == env]
        if not found:
            raise sweep.SweepError(f"{folder} holds no calibrated run with env {env}")
        if not found[0].ok:
            raise sweep.SweepError(f"the calibrated run with env {env} failed: {found[0].failure}")
        chosen[env] = found[0]
    return chosen


def probe_run(folder):
    runs = [run for run in sweep.find_runs(folder) if run.param("inj_ua") and not run.param("drive")]
    if not runs:
        raise sweep.SweepError(f"{folder} holds no calibrated run with a current into B")
    if not runs[0].ok:
        raise sweep.SweepError(f"the probe run failed: {runs[0].failure}")
    if int(runs[0].param("env", 1)) != 0:
        raise sweep.SweepError("the probe run has injection on, so its B current is not alone")
    return runs[0]


def pair(run):
    return run.phasor("l"), run.phasor("u")


def own_injection(reference, probe, model):
    """The circuit's injected current at B: the model's if it gives one, else the transistors' referral."""
    referral = sweep.equivalent_injection(pair(reference[1]), pair(reference[0]), pair(probe),
                                          probe.param("inj_ua"), probe.param("inj_deg"))
    if model is not None:
        try:
            amp, phase = model.own_b_current()
            return amp, phase, "the model", referral
        except ModelMissing as error:
            print(f"phase sweep: {error}, so the transistor referral sets the amplitude", file=sys.stderr)
    return referral["amp_ua"], referral["phase_deg"], "the transistor referral (probe run)", referral


def load_model(folder):
    try:
        if not folder:
            raise ModelMissing("no model run was given")
        return Model(folder), ""
    except ModelMissing as error:
        print(f"phase sweep: no model curves, {error}", file=sys.stderr)
        return None, str(error)


def plan(options):
    reference, probe = reference_runs(options.reference), probe_run(options.probe)
    model, _ = load_model(options.model)
    amp, phase, source, _ = own_injection(reference, probe, model)
    print(f"phase sweep: {amp:.1f} uA at {phase:.0f} deg from {source}", file=sys.stderr)
    for step in range(options.count):
        offset = (step + 1) // 2 * 360 / options.count * (1 if step % 2 else -1)
        print(f"{amp:.2f} {round(phase + offset) % 360}")


def angle_between(first, second):
    return (first - second + 180) % 360 - 180


def report(options):
    reference, probe = reference_runs(options.reference), probe_run(options.probe)
    model, model_problem = load_model(options.model)
    amp, phase, source, referral = own_injection(reference, probe, model)
    points = sorted((run for run in sweep.find_runs(options.points) if run.param("inj_ua")),
                    key=lambda run: angle_between(run.param("inj_deg"), 0))
    sweep.warn_failures(points, sys.stderr)
    usable = [run for run in points if run.ok]
    if not usable:
        sys.exit(f"phase sweep: none of the {len(points)} transistor points in {options.points} gave figures")
    everything = [reference[1], reference[0], probe, *points]
    date = sweep.run_date(everything)
    phases = np.arange(-180, 180, 1.0)

    # CURVES
    off, step = pair(reference[0]), pair(probe)

    def superposition(scale):
        values = [sweep.superposed(off, step, probe.param("inj_ua"), probe.param("inj_deg"), scale * amp, angle)
                  for angle in phases]
        return np.array([value[0] for value in values]), np.array([value[1] for value in values])

    curves = {}
    if model is not None:
        try:
            for scale in SCALES:
                lower, upper = zip(*(model.with_b_current(scale * amp, angle) for angle in phases))
                curves[scale] = (np.array(lower), np.array(upper))
        except ModelMissing as error:
            curves, model_problem = {}, str(error)
    linear = superposition(1.0)
    linear = np.column_stack(linear)

    # OPTIMUM AT EACH AMPLITUDE
    # The probe superposition stands on transistor runs alone, so the note's
    # cost and spans come from it; the model's optimum is given beside it.
    windows = {scale: sweep.phase_window(phases, *superposition(scale)) for scale in SCALES}
    model_windows = {scale: sweep.phase_window(phases, *curves[scale]) for scale in curves}
    circuit = windows[1.0]
    own_index = (int(round(angle_between(phase, 0))) + 180) % 360
    own_lower, own_upper = superposition(1.0)
    own_imr3 = -max(own_lower[own_index], own_upper[own_index])
    measured = max(usable, key=lambda run: run.figures["imr3_dbc"])
    deviation = max(abs(run.figures[f"im3{side}_dbc"] - value)
                    for run in usable
                    for side, value in zip("lu", sweep.superposed(off, step, probe.param("inj_ua"), probe.param("inj_deg"),
                                                                    run.param("inj_ua"), run.param("inj_deg"))))
    try:
        model_off = model.imd(-10, 0) if curves else None
    except ModelRefused:
        model_off = None
    offset = angle_between(phase, circuit["phase_deg"])

    plot(phases, curves, linear, usable, reference, amp, phase, options.plot,
         f"twotone, tt, extracted core, env 0 with a 5 MHz current into B, {date}")

    # NOTE
    rows = ["| current into B (uA) | phase (deg) | pout per tone (dBm) | IM3L (dBc) | IM3U (dBc) | IMR3 (dBc) "
            "| CPU (s) | run |", "|---|---|---|---|---|---|---|---|"]
    for run in [reference[1], reference[0], probe, *points]:
        label = {id(reference[1]): "circuit, env 1", id(reference[0]): "none, env 0"}.get(id(run))
        current = label or f"{run.param('inj_ua'):g}"
        angle = "" if label else f"{angle_between(run.param('inj_deg'), 0):.0f}"
        figures = [f"{run.figures[name]:.2f}" if name in run.figures else ""
                   for name in ("pout_dbm", "im3l_dbc", "im3u_dbc", "imr3_dbc")]
        if not run.ok:
            figures[-1] = f"failed: {run.failure}".replace("|", "/")
        cpu = f"{run.cpu_s:.0f}" if run.cpu_s else ""
        rows.append(f"| {current} | {angle} | " + " | ".join(figures) + f" | {cpu} | {run.folder.name} |")

    nulls = sweep.cancelling_current(off, step, probe.param("inj_ua"), probe.param("inj_deg"))
    lower_ua, lower_deg = referral["lower"]
    upper_ua, upper_deg = referral["upper"]
    model_text = (f"The lines are the model's IM3 with the current into B at {', '.join(f'{s:g}' for s in SCALES)} "
                  f"times the circuit's amplitude, from {model.source}."
                  if curves else f"The plot has no model lines, because {model_problem}.")
    text = [
        "# IM3 against the envelope phase",
        "",
        f"Generated by sweeps/phase.py (make phase-sweep) from the runs in {options.reference}, "
        f"{options.probe} and {options.points}. Do not edit.",
        "",
        "The envelope reaches Qa as a 5 MHz current into B. We replace the circuit's own injection (env 0) by a "
        "bench current into B, i cos(2 pi 5 MHz t + phase), whose zero phase is the peak of the detected "
        "envelope of the two tones, and sweep its phase around the circle at -10 dBm out per tone, tt (1.5 V, "
        f"27 C), on the extracted core. The runs were made on {date}.",
        "",
        "## Result",
        "",
        f"- The circuit's own injection is equivalent to {amp:.2f} uA at {angle_between(phase, 0):.0f} degrees into B, from {source}. "
        f"The probe run gives {lower_ua:.2f} uA at {angle_between(lower_deg, 0):.0f} degrees from the lower sideband and "
        f"{upper_ua:.2f} uA at {angle_between(upper_deg, 0):.0f} degrees from the upper one.",
        f"- At that amplitude the probe superposition puts the best IMR3, {circuit['imr3_dbc']:.1f} dBc, at "
        f"{circuit['phase_deg']:.0f} degrees, {angle_between(circuit['phase_deg'], phase):+.0f} degrees from the "
        f"circuit's own phase, where it gives {own_imr3:.1f} dBc."
        + (f" The model puts it at {model_windows[1.0]['phase_deg']:.0f} degrees with "
           f"{model_windows[1.0]['imr3_dbc']:.1f} dBc." if model_windows else ""),
        f"- By the probe run, {nulls[0][0]:.2f} uA at {angle_between(nulls[0][1], 0):.0f} degrees nulls the lower sideband and "
        f"{nulls[1][0]:.2f} uA at {angle_between(nulls[1][1], 0):.0f} degrees the upper one, so the circuit injects "
        f"{2 * amp / (nulls[0][0] + nulls[1][0]):.2f} of the cancelling amplitude.",
        f"- The best transistor point is {measured.figures['imr3_dbc']:.2f} dBc at "
        f"{angle_between(measured.param('inj_deg'), 0):.0f} degrees. The circuit itself gives {reference[1].figures['imr3_dbc']:.2f} dBc "
        f"with injection on and {reference[0].figures['imr3_dbc']:.2f} dBc with it off.",
        "",
        "The table gives the best IMR3 at each amplitude and the span of phase over which IMR3 stays within "
        "1 dB of it, from the probe superposition and from the model.",
        "",
        "| amplitude | current into B (uA) | best IMR3 (dBc) | at phase (deg) | 1 dB span (deg) "
        "| model best IMR3 (dBc) | model at phase (deg) | model 1 dB span (deg) |",
        "|---|---|---|---|---|---|---|---|",
        *(f"| {scale:g} x | {scale * amp:.2f} | {found['imr3_dbc']:.1f} | {found['phase_deg']:.0f} "
          f"| {found['span_deg']:.0f} | " + (" | ".join([f"{model_windows[scale]['imr3_dbc']:.1f}",
                                                        f"{model_windows[scale]['phase_deg']:.0f}",
                                                        f"{model_windows[scale]['span_deg']:.0f}"])
                                              if scale in model_windows else " | ") + " |"
          for scale, found in windows.items()),
        "",
        "## Why the lead network",
        "",
        "The injected products cancel the fixed third-order products at both sidebands alike only when the "
        "envelope reaches Qa at one phase against the detected envelope, as section II of \"Analysis of Envelope "
        "Signal Injection for Improvement of RF Amplifier Intermodulation Distortion\" shows. In the paper's "
        f"circuit that took a +90 degree shift. Here the best phase of the current into B is {circuit['phase_deg']:.0f} "
        + ("degrees, close to the detected envelope itself, so the envelope path must add almost no net phase. "
           if abs(angle_between(circuit["phase_deg"], 0)) <= 20 else "degrees. ")
        + "Every stage after the detector lags: the detector's and the mirrors' poles at 150 MHz or above and B's own "
        "pole at 60 MHz or above. C1, last in the path and in series with R1 and B, is a high-pass network "
        "whose 141 ns time constant leads by about 13 degrees at 5 MHz and so cancels those lags. C1 also keeps "
        "R1's DC voltage off B, so the lead mirror does not move Qa's bias.",
        "",
        f"At tt the circuit's current {'lags' if offset < 0 else 'leads'} the best phase by {abs(offset):.0f} "
        f"degrees, which by the probe superposition costs {circuit['imr3_dbc'] - own_imr3:.1f} dB of IMR3 at the circuit's depth. Deeper "
        f"injection raises the best IMR3 to {windows[1.5]['imr3_dbc']:.1f} dBc at 1.5 times the amplitude but "
        f"narrows the 1 dB span from {windows[1.0]['span_deg']:.0f} to {windows[1.5]['span_deg']:.0f} degrees."
        + (" This is why the depth stays near 0.6 of the cancelling amplitude until the phase is trimmed, as the "
           "Envelope path section of the Joltra architecture plans."
           if windows[1.5]["span_deg"] < windows[1.0]["span_deg"] / 2 else ""),
        "",
        "## Runs",
        "",
        f"{len(usable)} of {len(points)} transistor points gave figures. CPU time is ngspice's total analysis time.",
        "",
        *rows,
        "",
        "## Plot",
        "",
        f"![IM3 against envelope phase]({Path(options.plot).name})",
        "",
        f"{model_text} The grey lines are the probe run's superposition, the off run plus the probe's IM3 step "
        "scaled and turned to each current, at the circuit's amplitude. The vertical line marks the circuit's "
        f"own phase. The transistor points lie within {deviation:.2f} dB of the superposition."
        + (f" Without injection the model gives {model_off[0]:.1f} and {model_off[1]:.1f} dBc against the "
           f"transistors' {reference[0].figures['im3l_dbc']:.1f} and {reference[0].figures['im3u_dbc']:.1f} dBc, "
           "which sets its curves apart from the points." if model_off else ""),
        "",
    ]
    Path(options.write).write_text("\n".join(text))
    print(f"phase sweep: {len(usable)} of {len(points)} points usable, wrote {options.write} and {options.plot}")


def plot(phases, curves, linear, points, reference, amp, phase, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=100)
    shades = {0.5: "tab:green", 1.0: "tab:blue", 1.5: "tab:purple"}
    for scale, (lower, upper) in curves.items():
        axes.plot(phases, lower, "-", color=shades[scale], lw=1, label=f"model IM3L, {scale * amp:.2f} uA")
        axes.plot(phases, upper, "--", color=shades[scale], lw=1, label=f"model IM3U, {scale * amp:.2f} uA")
    axes.plot(phases, linear[:, 0], "-", color="0.6", lw=1, label="probe superposition IM3L")
    axes.plot(phases, linear[:, 1], "--", color="0.6", lw=1, label="probe superposition IM3U")
    angles = [angle_between(run.param("inj_deg"), 0) for run in points]
    phase = angle_between(phase, 0)
    axes.plot(angles, [run.figures["im3l_dbc"] for run in points], "v", color="k", label="transistors IM3L")
    axes.plot(angles, [run.figures["im3u_dbc"] for run in points], "^", mfc="none", color="k", label="transistors IM3U")
    axes.axvline(phase, color="tab:orange", lw=1)
    axes.plot([phase], [reference[1].figures["im3l_dbc"]], "v", color="tab:orange", label="circuit, env 1")
    axes.plot([phase], [reference[1].figures["im3u_dbc"]], "^", mfc="none", color="tab:orange")
    axes.axhline(reference[0].figures["im3l_dbc"], color="tab:red", lw=0.8, ls=":", label="env 0, no current")
    axes.set_xlim(-180, 180)
    axes.set_xticks(range(-180, 181, 60))
    axes.set_xlabel("phase of the 5 MHz current into B against the detected envelope (deg)")
    axes.set_ylabel("IM3 at -10 dBm per tone (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=3)
    axes.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    options = parse(argv)
    try:
        (plan if options.step == "plan" else report)(options)
    except sweep.SweepError as error:
        sys.exit(f"phase sweep: {error}")


if __name__ == "__main__":
    main()
