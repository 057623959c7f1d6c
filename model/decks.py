from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

TONES = (1947.5e6, 1952.5e6)

# Frequency bands of one AC run each, in the order the run lists them
BANDS = {
    "rf": ("im3l", "f1", "f2", "im3u"),
    "second": ("2f1", "f1+f2", "2f2"),
    "envelope": ("fd",),
}

# Injected nodes, in the order of the impedance matrix
NODES = ("b", "c", "e", "out")


def probes(gate):
    return ("v(xdut.b)", "v(xdut.c)", "v(xdut.e)", "v(xdut.out)", f"v({gate})", "v(rfout)",
            "v(xdut.xcore.xdet_db)")


def band_frequencies(band):
    f1, f2 = TONES
    table = {"im3l": 2 * f1 - f2, "f1": f1, "f2": f2, "im3u": 2 * f2 - f1,
             "2f1": 2 * f1, "f1+f2": f1 + f2, "2f2": 2 * f2, "fd": f2 - f1}
    return [table[name] for name in BANDS[band]]


def ac_line(band):
    frequencies = band_frequencies(band)
    return f"ac lin {len(frequencies)} {frequencies[0]:.6g} {frequencies[-1]:.6g}"


def includes(header, netlist):
    return (f".include {header}\n.include {netlist}\n"
            f".include {ROOT / 'spice' / 'coil.spice'}\n.include {ROOT / 'spice' / 'joltra.spice'}\n")


def ip_deck(header, netlist, gate):
    """IP around QA: operating point and AC transfers, injection on and off."""
    lines = ["Joltra IMD model, AC transfers of the IP around QA", includes(header, netlist), """\
.param env=1

* SUPPLIES AND INPUTS, as in the envelope-phase bench
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg
vtest test 0 0
venv envin 0 {env*vddd}
renv envin env_en 1k

* TRIM CODE 1010, the one that the two-tone search takes for the typical part
vtrim3 trim3 0 {vddd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vddd}
vtrim0 trim0 0 0

* PORTS
vp1 rfs 0 dc 0 ac 0
rs rfs rfin 50
rl rfout 0 50
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

* INJECTIONS: into B, C, E and OUT, and a rise of Ic(QS) out of its collector node
ib 0 xdut.b dc 0 ac 0
ic 0 xdut.c dc 0 ac 0
ie 0 xdut.e dc 0 ac 0
iout 0 xdut.out dc 0 ac 0
ienv xdut.xcore.xdet_cs 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""]
    probe_list = " ".join(probes(gate))
    for env in (1, 0):
        lines.append(f"\n* ENV {env}\nalterparam env={env}\nreset\nop\n"
                     f"wrdata op_env{env}.dat v(xdut.b) v(xdut.c) v(xdut.e) "
                     f"v(xdut.xcore.xdet_db) v(xdut.xcore.xdet_cs) v(xdut.out) v({gate})\ndestroy all\n")
        for node in NODES:
            lines.append(f"alter i{node} acmag=1")
            for band in BANDS:
                lines.append(f"{ac_line(band)}\nwrdata i{node}_{band}_env{env}.dat {probe_list}\ndestroy all")
            lines.append(f"alter i{node} acmag=0")
        lines.append(f"alter vp1 acmag=1\n{ac_line('rf')}\nwrdata source_rf_env{env}.dat {probe_list}\n"
                     "destroy all\nalter vp1 acmag=0")
        lines.append(f"alter ienv acmag=1\n{ac_line('envelope')}\nwrdata ienv_envelope_env{env}.dat {probe_list}\n"
                     "destroy all\nalter ienv acmag=0")
    lines.append("\nrusage time\n.endc\n.end\n")
    return "\n".join(lines)


def heated_deck(header, qa, qs):
    """QA and QS fixtures with self-heating at their IP voltages: temperature, current and QA's Y."""
    text = [f"Joltra IMD model, heated fixtures\n.include {header}\n"]
    for state, (vbe, vce) in qa.items():
        text.append(f"* QA, {state}\n"
                    f"vb{state} b{state} 0 dc {vbe:.6f} ac 0\nvc{state} c{state} 0 dc {vce:.6f} ac 0\n"
                    f"ve{state} e{state} 0 dc 0 ac 0\n"
                    f"xqa{state} c{state} b{state} e{state} 0 npn13G2 Nx=8\n")
    vbe, vce = qs
    text.append(f"* QS\nvbs bs 0 dc {vbe:.6f}\nvcs cs 0 dc {vce:.6f}\nxqs cs bs 0 0 npn13G2 Nx=1\n")
    text.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\n")
    currents = " ".join(f"v(xqa{state}.t) i(vc{state}) i(vb{state})" for state in qa)
    text.append(f"wrdata heated_op.dat {currents} v(xqs.t) i(vcs) i(vbs)\ndestroy all\n")
    for state in qa:
        terminals = f"i(vb{state}) i(vc{state}) i(ve{state})"
        for node in NODES[:3]:
            text.append(f"alter v{node}{state} acmag=1")
            for band in BANDS:
                text.append(f"{ac_line(band)}\nwrdata y{node}_{band}_{state}.dat {terminals}\ndestroy all")
            text.append(f"alter v{node}{state} acmag=0")
    text.append("rusage time\n.endc\n.end\n")
    return "\n".join(text)


def isothermal_deck(header, qa, qs, cascode, qa_span=0.04, qa_step=0.5e-3, cap_span=0.03, cap_step=5e-3,
                    qs_low=0.15, qs_high=0.12, qs_step=0.5e-3, cap_frequency=100e6):
    """QA and QS without self-heating at their own operating temperature: DC sweeps and C(vbe)."""
    text = [f"Joltra IMD model, isothermal sweeps\n.include {header}\n"]
    for state, (vbe, vce, rise) in qa.items():
        text.append(f"* QA, {state}\nvb{state} b{state} 0 dc {vbe:.6f} ac 1\nvc{state} c{state} 0 dc {vce:.6f}\n"
                    f"xqa{state} c{state} b{state} 0 0 npn13G2 Nx=8 selft=0 dtemp={rise:.6g}\n")
    vbe, vce, rise = qs
    text.append(f"* QS\nvbs bs 0 dc {vbe:.6f}\nvcs cs 0 dc {vce:.6f}\n"
                f"xqs cs bs 0 0 npn13G2 Nx=1 selft=0 dtemp={rise:.6g}\n")
    devices, grid = cascode["devices"], cascode["grid"]
    for state, (source, drain, gate) in cascode["points"].items():
        text.append(f"* MC, {state}\nvs{state} s{state} 0 dc {source:.6f}\nvd{state} d{state} 0 dc {drain:.6f}\n"
                    f"vg{state} g{state} 0 dc {gate:.6f}")
        text += [line.format(d=f"d{state}", g=f"g{state}", s=f"s{state}") for line in devices]
    text.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n")
    for state, (source, drain, gate) in cascode["points"].items():
        (gate_span, gate_count), (source_span, source_count), (drain_span, drain_count) = grid
        for k in range(gate_count):
            point = gate - gate_span + 2 * gate_span * k / (gate_count - 1)
            text.append(f"alter vg{state} dc={point:.6f}\n"
                        f"dc vd{state} {drain - drain_span:.6f} {drain + drain_span:.6f} "
                        f"{2 * drain_span / (drain_count - 1):.6g} vs{state} {source - source_span:.6f} "
                        f"{source + source_span:.6f} {2 * source_span / (source_count - 1):.6g}\n"
                        f"wrdata mc_dc_{state}_{k}.dat i(vd{state})\ndestroy all")
        text.append(f"alter vg{state} dc={gate:.6f}")
    for state, (vbe, vce, rise) in qa.items():
        text.append(f"dc vb{state} {vbe - qa_span:.6f} {vbe + qa_span:.6f} {qa_step:g}\n"
                    f"wrdata qa_dc_{state}.dat i(vc{state}) i(vb{state})\ndestroy all")
        count = int(round(2 * cap_span / cap_step))
        for k in range(count + 1):
            point = vbe - cap_span + k * cap_step
            text.append(f"alter vb{state} dc={point:.6f}\n"
                        f"ac lin 1 {cap_frequency:g} {cap_frequency:g}\n"
                        f"wrdata qa_cap_{state}_{k}.dat i(vb{state}) i(vc{state})\ndestroy all")
        text.append(f"alter vb{state} dc={vbe:.6f}")
    text.append(f"dc vbs {vbe - qs_low:.6f} {vbe + qs_high:.6f} {qs_step:g}\n"
                "wrdata qs_dc.dat i(vcs)\ndestroy all")
    text.append("rusage time\n.endc\n.end\n")
    return "\n".join(text)
