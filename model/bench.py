import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import model
from model import decks, device, tables
from model.tables import TableError

CAP_FREQUENCY = 100e6
CASCODE_GRID = ((0.06, 7), (0.12, 9), (0.3, 9))   # half span (V) and points of gate, source and drain


class BenchError(Exception):
    pass


# NETLIST

def instance_count(netlist, pattern, unit):
    total = 0
    for match in re.finditer(pattern, netlist, re.IGNORECASE | re.MULTILINE):
        total += int(match.group(1))
    if total == 0 or total % unit:
        raise BenchError(f"found {total} unit emitters where a multiple of {unit} was expected")
    return total // unit


def cascode_devices(netlist_path):
    """Mc's fingers as the netlist writes them, with their nodes left as {d}, {g} and {s}, and the gate net's name."""
    pattern = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_nmos\b.*)$", re.IGNORECASE)
    devices, gates = [], set()
    for line in Path(netlist_path).read_text().splitlines():
        match = pattern.match(line)
        if not match or {match.group(2).lower(), match.group(4).lower()} != {"out", "c"}:
            continue
        name, drain, gate, source, _, rest = match.groups()
        role = {"out": "{d}", "c": "{s}"}
        devices.append(f"{name}_{{d}} {role[drain.lower()]} {{g}} {role[source.lower()]} 0 {rest}")
        gates.add(gate.lower())
    if not devices or len(gates) != 1:
        raise BenchError(f"found {len(devices)} cascode devices on {len(gates)} gate nets between OUT and C")
    gate = gates.pop()
    return devices, ("xdut.xcore." + gate if gate.startswith("xamp_") else "xdut.xcore.xamp." + gate)


def counts(netlist_path):
    text = Path(netlist_path).read_text()
    qa = instance_count(text, r"^\s*x\S*\s+c\s+b\s+e\s+\S+\s+npn13g2\b.*?\bnx\s*=\s*(\d+)", 8)
    qs = instance_count(text, r"^\s*x\S*\s+(?:xdet_)?cs\s+(?:xdet_)?db\s+\S+\s+\S+\s+npn13g2\b.*?\bnx\s*=\s*(\d+)", 1)
    return qa, qs


# SIMULATION

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + log.name}")
    seconds = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", output)
    return float(seconds[-1]) if seconds else float("nan")


def band_table(folder, stem, band, names):
    frequencies = decks.band_frequencies(band)
    scale, columns = tables.read_table(folder / f"{stem}.dat", names, complex_values=True, rows=len(frequencies))
    if not np.allclose(scale, frequencies, rtol=1e-6):
        raise TableError(f"{stem}.dat is at {scale}, expected {frequencies}")
    return {name: np.array([column[k] for column in columns])
            for k, name in enumerate(decks.BANDS[band])}


def network_state(folder, env, gate):
    probes = list(decks.probes(gate))
    z = {}
    responses = {node: {} for node in decks.NODES}
    for node in decks.NODES:
        for band in decks.BANDS:
            responses[node].update(band_table(folder, f"i{node}_{band}_env{env}", band, probes))
    for name in responses["b"]:
        z[name] = np.column_stack([responses[node][name] for node in decks.NODES])

    source = band_table(folder, f"source_rf_env{env}", "rf", probes)
    envelope = band_table(folder, f"ienv_envelope_env{env}", "envelope", probes)["fd"]
    return {"z": z, "source": {name: source[name] for name in ("f1", "f2")}, "envelope": envelope}


def operating_point(folder, env, gate):
    names = ["v(xdut.b)", "v(xdut.c)", "v(xdut.e)", "v(xdut.xcore.xdet_db)", "v(xdut.xcore.xdet_cs)",
             "v(xdut.out)", f"v({gate})"]
    _, (b, c, e, db, cs, out, g) = tables.read_table(folder / f"op_env{env}.dat", names, rows=1)
    return {"qa": (b[0] - e[0], c[0] - e[0]), "qs": (db[0], cs[0]), "cascode": (c[0], out[0], g[0])}


def device_admittance(folder, state, count):
    probes = [f"i(vb{state})", f"i(vc{state})", f"i(ve{state})"]
    columns = {node: {} for node in decks.NODES}
    for node in decks.NODES[:3]:
        for band in decks.BANDS:
            columns[node].update(band_table(folder, f"y{node}_{band}_{state}", band, probes))
    # A source's current flows out of the device terminal, so the terminal current is its negative
    return {name: -count * np.column_stack([columns[node][name] for node in decks.NODES[:3]])
            for name in columns["b"]}


def impedances(network, admittance):
    """Source, load and emitter impedances that the network alone presents to QA's B, C and E."""
    result = {}
    for name, full in network["z"].items():
        z = full[:3, :3]
        external = np.linalg.inv(np.linalg.inv(z) - admittance[name])
        result[name] = {"zs": external[0, 0], "zl": external[1, 1], "ze": external[2, 2],
                        "coupling": float(np.max(np.abs(external - np.diag(np.diag(external))))
                                          / np.min(np.abs(np.diag(external))))}
    return result


def coefficients(folder, state, vbe0, count):
    vbe, (ic, ib) = tables.read_table(folder / f"qa_dc_{state}.dat", [f"i(vc{state})", f"i(vb{state})"])
    gm, k2gm, k3gm = device.transconductance(vbe, -ic, vbe0, count)
    gpi, k2gpi, k3gpi = device.transconductance(vbe, -ib, vbe0, count)

    # Charge seen from B and from C while vce is held, since C is nearly at AC ground
    points, inputs, collectors = [], [], []
    for k in range(int(round(2 * 0.03 / 5e-3)) + 1):
        points.append(vbe0 - 0.03 + k * 5e-3)
        _, (yb, yc) = tables.read_table(folder / f"qa_cap_{state}_{k}.dat",
                                        [f"i(vb{state})", f"i(vc{state})"], complex_values=True, rows=1)
        inputs.append(np.imag(-yb[0]) / (2 * np.pi * CAP_FREQUENCY))
        collectors.append(np.imag(-yc[0]) / (2 * np.pi * CAP_FREQUENCY))
    cpi, k2c, k3c = device.capacitance(points, inputs, vbe0, count)
    ccc, k2cc, k3cc = device.capacitance(points, collectors, vbe0, count)
    return {"gm": gm, "k2gm": k2gm, "k3gm": k3gm, "gpi": gpi, "k2gpi": k2gpi, "k3gpi": k3gpi,
            "cpi": cpi, "k2c": k2c, "k3c": k3c, "cmu": -ccc, "k2cc": k2cc, "k3cc": k3cc}


def cascode_coefficients(folder, state, point):
    (gate_span, gate_count), (source_span, source_count), (drain_span, drain_count) = CASCODE_GRID
    source0, drain0, gate0 = point
    samples, currents = [], []
    for k in range(gate_count):
        gate = -gate_span + 2 * gate_span * k / (gate_count - 1)
        drain, (current,) = tables.read_table(folder / f"mc_dc_{state}_{k}.dat", [f"i(vd{state})"],
                                              rows=source_count * drain_count, monotonic=False)
        source = np.repeat(np.linspace(-source_span, source_span, source_count), drain_count)
        if not np.allclose(drain - drain0, np.tile(np.linspace(-drain_span, drain_span, drain_count), source_count),
                           atol=1e-6):
            raise TableError(f"mc_dc_{state}_{k}.dat does not hold the drain sweep that the deck asked for")
        samples.append(np.column_stack([np.full(source.size, gate), source, drain - drain0]))
        currents.append(-current)
    first, second, third = device.taylor_tensors(np.vstack(samples), np.concatenate(currents))
    return {"gate": gate0, "source": source0, "drain": drain0,
            "g": first.tolist(), "k2": second.tolist(), "k3": third.tolist()}


# BENCH

def build(folder, header, netlist):
    qa_count, qs_count = counts(netlist)
    devices, gate = cascode_devices(netlist)
    seconds = simulate(folder, "ip", decks.ip_deck(header, netlist, gate))
    networks = {state: network_state(folder, env, gate) for env, state in model.STATES.items()}
    points = {state: operating_point(folder, env, gate) for env, state in model.STATES.items()}

    seconds += simulate(folder, "heated", decks.heated_deck(
        header, {state: points[state]["qa"] for state in networks}, points["on"]["qs"]))
    heated_names = [name for state in networks for name in (f"v(xqa{state}.t)", f"i(vc{state})", f"i(vb{state})")]
    _, heated = tables.read_table(folder / "heated_op.dat", heated_names + ["v(xqs.t)", "i(vcs)", "i(vbs)"], rows=1)
    heated = [column[0] for column in heated]
    rise = {state: heated[3 * k] for k, state in enumerate(networks)}
    ic_heated = {state: -heated[3 * k + 1] * qa_count for k, state in enumerate(networks)}

    seconds += simulate(folder, "isothermal", decks.isothermal_deck(
        header, {state: (*points[state]["qa"], rise[state]) for state in networks},
        (*points["on"]["qs"], heated[-3]),
        {"devices": devices, "grid": CASCODE_GRID, "points": {state: points[state]["cascode"] for state in networks}}))

    qa = {}
    for state in networks:
        vbe, vce = points[state]["qa"]
        qa[state] = {"vbe": vbe, "vce": vce, "dtemp_k": rise[state], "ic_ma": ic_heated[state] * 1e3,
                     "count": qa_count, **coefficients(folder, state, vbe, qa_count)}
    cascode = {state: cascode_coefficients(folder, state, points[state]["cascode"]) for state in networks}
    vbe_qs, (ic_qs,) = tables.read_table(folder / "qs_dc.dat", ["i(vcs)"])
    admittance = {state: device_admittance(folder, state, qa_count) for state in networks}

    def plain(network):
        return {"z": {k: model.from_complex(v) for k, v in network["z"].items()},
                "source": {k: model.from_complex(v) for k, v in network["source"].items()},
                "envelope": model.from_complex(network["envelope"])}

    raw = {
        "generated": "written by python3 -m model.bench from ngspice runs in this folder",
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vdd_v": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "netlist": str(netlist),
        "analysis_seconds": seconds,
        "qa": qa,
        "cascode": cascode,
        "qs": {**{state: {"vbe": points[state]["qs"][0], "vce": points[state]["qs"][1]} for state in networks},
               "count": qs_count, "dtemp_k": heated[-3],
               "table": {"vbe": vbe_qs.tolist(), "ic": (-ic_qs * qs_count).tolist()}},
        "network": {state: plain(network) for state, network in networks.items()},
        "impedances": {state: {name: {key: (model.from_complex(value) if key != "coupling" else value)
                                      for key, value in entry.items()}
                               for name, entry in impedances(networks[state], admittance[state]).items()}
                       for state in networks},
    }
    path = folder / "model.json"
    path.write_text(json.dumps(raw, indent=1))
    return path


def report(path):
    params = model.load(path)
    raw = params["raw"]
    figures = {}
    for env, state in model.STATES.items():
        result = model.predict(params, -10.0, env=env)
        figures[f"imr3_{state}_dbc"] = result["imr3_dbc"]
        for side in ("im3l", "im3u"):
            figures[f"{side}_{state}_dbc"] = result[f"{side}_dbc"]
            figures[f"{side}_{state}_phase_deg"] = result[f"{side}_phase_deg"]

    figures["injection_gain_db"] = figures["imr3_on_dbc"] - figures["imr3_off_dbc"]

    for env, state in model.STATES.items():
        figures[f"imr3_{state}_qa_only_dbc"] = model.predict(params, -10.0, env=env, cascode=False)["imr3_dbc"]

    diagnosis = model.diagnose(params, -10.0)
    optimum, best = model.optimum_phase(params, -10.0)
    figures["env_depth"] = (diagnosis["ratio_l"] + diagnosis["ratio_u"]) / 2
    figures["env_phase_error_deg"] = -optimum
    figures["env_theta_deg"] = diagnosis["theta_deg"]
    figures["env_gamma_deg"] = diagnosis["gamma_deg"]
    figures["imr3_best_phase_dbc"] = best

    qa = raw["qa"]["on"]
    figures.update({
        "qa_ic_ma": qa["ic_ma"], "qa_dtemp_k": qa["dtemp_k"],
        "gm_ms": qa["gm"] * 1e3, "k2gm_a_per_v2": qa["k2gm"], "k3gm_a_per_v3": qa["k3gm"],
        "gpi_ms": qa["gpi"] * 1e3, "k2gpi_ma_per_v2": qa["k2gpi"] * 1e3, "k3gpi_ma_per_v3": qa["k3gpi"] * 1e3,
        "cpi_ff": qa["cpi"] * 1e15, "k2c_ff_per_v": qa["k2c"] * 1e15, "k3c_ff_per_v2": qa["k3c"] * 1e15,
        "cmu_ff": qa["cmu"] * 1e15,
    })
    gate, source, drain = raw["cascode"]["on"]["g"]
    figures.update({"mc_gate_ms": gate * 1e3, "mc_source_ms": source * 1e3, "mc_drain_ms": drain * 1e3})
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set, so there is no netlist to simulate")
    try:
        path = build(folder, header, netlist)
        figures = report(path)
    except (BenchError, TableError, model.ParameterError, ValueError) as error:
        sys.exit(f"model: {error}")

    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        sys.exit(f"model: {', '.join(bad)} not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
