import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trim_reg_tb.sv"
RTL = ROOT / "rtl" / "jt_trim_reg.sv"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
FIGURES = ("failures", "checks", "unknown_outputs")
CLOCK_TO_OUTPUT_NS = 0.1


class RunError(Exception):
    pass


# CELL MODELS

def cell_models(folder):
    """The kit's primitives and a copy of its cells with a small delay from each flop to its outputs."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    source = Path(pdk) / CELL_MODELS
    primitives, cells = source / "sg13g2_udp.v", source / "sg13g2_stdcell.v"
    for path in (primitives, cells):
        if not path.is_file():
            raise RunError(f"cell models not found: {path}")

    # Every path delay in the kit's models is zero. With specify blocks on, a
    # flop behind a zero-delay clock buffer can then take its neighbour's new
    # output at the same edge, so each flop's output paths get 0.1 ns. An SDF
    # file replaces these values.
    modules = re.split(r"(?=^module\s)", cells.read_text(), flags=re.MULTILINE)
    delayed = 0
    for index, text in enumerate(modules):
        if not re.search(r"^\s*ihp_dff", text, re.MULTILINE):
            continue
        text, count = re.subn(r"(=>[^;]*=\s*)\(\s*0\.0\s*,\s*0\.0\s*\)\s*;",
                              rf"\g<1>({CLOCK_TO_OUTPUT_NS},{CLOCK_TO_OUTPUT_NS});", text)
        if count == 0:
            raise RunError(f"no path delay found in flop model {text.split()[1]}")
        modules[index] = text
        delayed += 1
    if delayed == 0:
        raise RunError(f"no flop model found in {cells}")
    copy = folder / "sg13g2_stdcell_flop_delay.v"
    copy.write_text("".join(modules))
    return [primitives, copy]


# SIMULATION

def run_tool(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise RunError(f"{command[0]} not found")
    log = folder / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise RunError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{tail}")
    return text


def simulate(folder, netlist, sdf):
    if netlist is None:
        sources, options = [RTL], []
    else:
        # specify blocks hold the flop delays, and SDF needs interconnect and
        # the maximum values, since OpenSTA writes min::max triples only
        sources = cell_models(folder) + [netlist]
        options = ["-gspecify"] + (["-ginterconnect", "-Tmax"] if sdf else [])
    for path in sources + [BENCH] + ([sdf] if sdf else []):
        if not Path(path).is_file():
            raise RunError(f"file not found: {path}")

    compile_command = ["iverilog", "-g2012", *options, "-o", "trim_reg_tb.vvp", *map(str, sources), str(BENCH)]
    run_tool(compile_command, folder, "compile.log")
    run_command = ["vvp", "-n", "trim_reg_tb.vvp"] + ([f"+sdf={sdf}"] if sdf else [])
    return run_tool(run_command, folder, "sim.log")


# RESULTS

def figures(output):
    values = {}
    for line in output.splitlines():
        line = line.strip()
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in values:
                raise RunError(f"{match.group(1)} printed twice")
            values[match.group(1)] = int(match.group(2))
        elif line.startswith("failure at ") or line == "further failures are counted only":
            print(line, file=sys.stderr)
        elif re.fullmatch(r"SDF WARNING: .*: TIMINGCHECK not supported\.", line):
            continue
        elif line and "$finish called at" not in line:
            raise RunError(f"unexpected line from the bench: {line}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RunError(f"the bench printed no {', '.join(missing)}")
    return values


def main():
    parser = argparse.ArgumentParser(description="Runs the trim register's bench on the RTL or on a netlist.")
    parser.add_argument("--netlist", type=Path, help="gate-level netlist of jt_trim_reg, simulated with the kit's cell models")
    parser.add_argument("--sdf", type=Path, help="SDF file of that netlist")
    parser.add_argument("--out", type=Path, help="working folder, SIGNOFF_DIR by default")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args()

    try:
        if args.sdf and not args.netlist:
            raise RunError("--sdf needs --netlist")
        folder = args.out
        if folder is None and os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        if folder is None:
            raise RunError("no working folder: set SIGNOFF_DIR or give --out")
        folder.mkdir(parents=True, exist_ok=True)
        netlist = args.netlist.resolve() if args.netlist else None
        sdf = args.sdf.resolve() if args.sdf else None
        values = figures(simulate(folder.resolve(), netlist, sdf))
    except RunError as error:
        print(f"trim_rtl: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{args.prefix}{name} = {values[name]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# icarus CPU {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
