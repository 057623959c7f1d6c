import argparse
import math
import os
import re
import sys
from pathlib import Path

from joltra import measure


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m joltra.post")
    benches = parser.add_subparsers(dest="bench", required=True)

    twotone = benches.add_parser("twotone")
    twotone.add_argument("--record-start-ns", type=float, default=1000)
    twotone.add_argument("--spacing", default=os.environ.get("SIGNOFF_SPACING", "5e6"))
    twotone.add_argument("--record", default=os.environ.get("SIGNOFF_RECORD", "400n"))
    twotone.add_argument("--load-ohm", type=float, default=50)
    twotone.add_argument("--target-dbm", type=float, default=-10)
    twotone.add_argument("--tolerance-db", type=float, default=0.1)
    twotone.add_argument("--window-ns", type=float, default=200)
    twotone.add_argument("--drive", default=os.environ.get("SIGNOFF_DRIVE", "0"))

    p1db = benches.add_parser("p1db")
    p1db.add_argument("--reference-dbm", type=float, default=None)
    p1db.add_argument("--first-dbm", type=float, required=True)
    p1db.add_argument("--step-db", type=float, default=1)
    p1db.add_argument("--count", type=int, required=True)
    p1db.add_argument("--dwell-ns", type=float, default=200)
    p1db.add_argument("--read-ns", type=float, default=50)
    p1db.add_argument("--freq-hz", type=float, default=1.95e9)
    p1db.add_argument("--load-ohm", type=float, default=50)
    p1db.add_argument("--start-ns", type=float, default=0)

    toggle = benches.add_parser("toggle")
    toggle.add_argument("--first-edge-ns", type=float, required=True)
    toggle.add_argument("--window-ns", type=float, default=200)

    for bench in (twotone, p1db, toggle):
        bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    return parser.parse_args(argv)


def run(options):
    if not options.dir:
        raise measure.MeasureError("no run folder, set SIGNOFF_DIR or give --dir")
    path = Path(options.dir) / f"{options.bench}.dat"

    if options.bench == "twotone":
        time, (vout, iqa) = measure.read_wrdata(path, ["vout", "iqa"])
        return measure.twotone(
            time, vout, iqa,
            record_start=options.record_start_ns * 1e-9,
            record=spice_number(options.record, "record"),
            spacing=spice_number(options.spacing, "spacing"),
            load=options.load_ohm,
            window=options.window_ns * 1e-9)

    if options.bench == "toggle":
        time, (iqa,) = measure.read_wrdata(path, ["iqa"])
        return measure.toggle(time, iqa, first_edge=options.first_edge_ns * 1e-9,
                              window=options.window_ns * 1e-9)

    time, (vout, vce) = measure.read_wrdata(path, ["vout", "vce"])
    return measure.p1db(
        time, vout, vce,
        first_dbm=options.first_dbm,
        count=options.count,
        step_db=options.step_db,
        dwell=options.dwell_ns * 1e-9,
        read=options.read_ns * 1e-9,
        frequency=options.freq_hz,
        load=options.load_ohm,
        start=options.start_ns * 1e-9,
        reference_dbm=options.reference_dbm)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, name):
    """A deck parameter as ngspice reads it, scale suffix and trailing unit letters included."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*",
                         str(text), re.IGNORECASE)
    if not match:
        raise measure.MeasureError(f"{name} {text!r} is not a number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} {text!r} is not finite")
    return value


def source_drive(text):
    try:
        drive = float(text)
    except ValueError:
        raise measure.MeasureError(f"drive {text!r} is not a number of volts")
    if not math.isfinite(drive) or drive < 0:
        raise measure.MeasureError(f"drive {text!r} is negative or not finite")
    return drive


def fail(message):
    print(" ".join(message.split()), file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    options = parse(argv)
    try:
        drive = source_drive(options.drive) if options.bench == "twotone" else 0
        figures = run(options)
    except measure.MeasureError as error:
        fail(f"{options.bench}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # A run off the target level is void, because every IM3 row is held at that level.
    # A sweep that sets the drive leaves the calibration out, and so the target.
    if options.bench == "twotone" and drive == 0:
        miss = figures["pout_dbm"] - options.target_dbm
        if abs(miss) > options.tolerance_db:
            fail(f"twotone: pout_dbm {figures['pout_dbm']:.4f} is {miss:+.4f} dB off the "
                 f"{options.target_dbm:g} dBm target, beyond {options.tolerance_db:g} dB")


if __name__ == "__main__":
    main()
