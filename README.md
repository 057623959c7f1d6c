# Joltra

Joltra is a 1.95 GHz driver-amplifier IP for the transmitter of an IHP SG13G2 handset radio. An npn13G2 common-emitter stage with inductive emitter degeneration and an sg13_hv nMOS cascode gives about 15 dB of gain into 50 ohm. It is linearised by envelope injection. A small detector on the amplifier's base turns the input power into a baseband current, and a mirror and an rppd/cap_cmim lead network feed that current back into the base, with the phase at which the envelope-driven products cancel the fixed third-order products at 2f1-f2 and 2f2-f1 alike.

```
 RFIN -|Cin|- Lb -+- B ---- QA (16 x npn13G2) -- C -- MC (sg13_hv_nmos) -- OUT -- Ld to VDD -|Cout|- RFOUT
                  |  |           | E                    | gate on VCAS
                  |  |           Le to VSS              |
                  |  +-- Rb ---- BIAS <-- IREF ---------+   (also detector and lead-mirror bias)
                  |
                  +-|Cd|- DET (QS sense, QR replica) -- rise --> LEAD (mirror K, R1, C1 last) -- i_env --> B
                                   +-- copy --> TMUX (sg13_hv TG) --> TESTOUT
 TEST, ENV_EN (VDDD logic) --> TMUX level shifters --> TEST_H, ENV_H (VDD logic)
```

Every block is a hand-written SPICE subcircuit in `spice/`, sized from the device tables in `tables/`. The coils are lumped models with Q = 10 at 1.95 GHz and sit outside the core. The core (jt_core) is drawn by `layout/jt_core.py` and signed off from its extracted netlist.

| block | file | contents |
|---|---|---|
| jt_amp | spice/amp.spice | QA, 16 x npn13G2 Nx=8 at 0.5 mA each; cascode MC with its gate on VCAS |
| jt_det | spice/det.spice | QS and its base-voltage device, 16 instances each; replica QR and dark replica QZ; mirror to IDET and ICOPY; injection select (ENV_H) between CS and a held, low-passed gate |
| jt_lead | spice/lead.spice | input mirror, gain K = 1.75, R1 = 15 kohm, C1 = 9.1 pF last, its top plate on B |
| jt_bias | spice/bias.spice | reference npn at 0.5 mA, Rb = 500 ohm into B; VCAS from a replica whose source sits at QA's VCE; detector bias half a copy of IREF and half a delta-VBE current |
| jt_tmux | spice/tmux.spice | two VDDD to VDD level shifters, TESTOUT gate and its dummy |
| jt_core | spice/core.spice | jt_amp, jt_det and jt_lead; drawn in layout/jt_core.py |
| joltra | spice/joltra.spice | the IP: core, bias, test mux, coils, matching MIMs, the drawn strap estimate in series with Le, and the loss resistors across Lb and at RFOUT |

![layout of jt_core](doc/layout.png)

## Pins

| pin | kind | notes |
|---|---|---|
| RFIN | RF input | 50 ohm, AC-coupled |
| RFOUT | RF output | 50 ohm, AC-coupled |
| TESTOUT | current output | detector copy when TEST is high, 0.3 V to VDD - 0.5 V |
| IREF | current input | 100 uA sunk, about 0.86 V |
| TEST, ENV_EN | logic inputs | VDDD CMOS |
| VDD | supply | 1.4 to 1.6 V |
| VDDD | supply | 1.08 to 1.32 V |
| VSS | ground | |

## Results

Figures from `signoff run` in the clean-clone CI run named above the table, made by `doc/results_table.py` from that run's spec/values.csv (`make results RUN=build/signoff/joltra`). Each row gives its limit, the tt figure, the worst place over the corners and mismatch samples that the row names, the margin to the limit at that place, and whether the netlist was the schematic or the extracted core.

<!-- results begin -->
<!-- results end -->

Goals of the same run:

<!-- goals begin -->
<!-- goals end -->

The drawn core alone (`signoff run signoff/core.toml`, extracted):

<!-- core-results begin -->
<!-- core-results end -->

## Simulation cost

<!-- cost begin -->
<!-- cost end -->

## Commands

```
make twotone    # two tones at tt: both IM3 sidebands and IMR3
make gds        # draws jt_core into build/gds (never committed)
make test       # pytest, the GDS, then signoff run on every configuration in signoff/, then the pending list
make results RUN=build/signoff/joltra   # README and datasheet tables from a run
make tables     # the npn13G2 and sg13_hv device tables and their plots
```

`make test` is what CI runs (`.ci/run`), from a clone with an empty HOME. It needs ngspice, KLayout, Magic and netgen, Python 3 with NumPy, pytest, matplotlib and gdstk (installed on first use), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool the project needs and does not contain. `signoff run signoff/joltra.toml` simulates every bench at every corner and mismatch sample that the locked limits name and judges each figure; `signoff run signoff/core.toml` runs KLayout DRC, LVS and extraction on the drawn core and judges its gain alone. The last line of each run is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` is a failure. The limits files `signoff/joltra.limits.toml` and `signoff/core.limits.toml` are exact copies of the locked specification limits and are never edited here.

The project adds rows of its own in `signoff/joltra.toml`: the envelope phase at QA's vbe (env_phase), B's 5 MHz pole (b_pole), the change of QA's current with ENV_EN at rest (env_dc_shift, and under mismatch) and while it toggles under two tones (env_toggle), stability from 0.5 to 10 GHz (stability_band, stability_band_prime), the bias loop's margins (bias_pm, bias_gm), the envelope loop's gain (env_loop) and start-up from power-up (startup, startup_swapped, startup_settle). Planted faults in `tests/faults/` are applied to copies by signoff's faults check.

## Pending

`signoff/pending` lists every row, goal or part that is not met or not built yet, with its reason, and CI prints it after the verdicts. Each row gives its figure and reason in the file.

## Documents

- `doc/design_review.rst`: the faults found in reviews, with the fix as built and the run that covers each, and the step study of the long benches.
- `doc/notes.md`: design failures met on the way, with cause and fix, and the diagnosis tables.
- `doc/datasheet.md`: figures by corner, with the run and netlist behind each.
