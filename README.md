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

Every block is a hand-written SPICE subcircuit in `spice/`, sized from the device tables in `tables/`. The coils are lumped models with Q = 10 at 1.95 GHz and sit outside the core.

| block | file | contents |
|---|---|---|
| jt_amp | spice/amp.spice | QA, 16 x npn13G2 Nx=8 at 0.5 mA each; cascode MC with its gate on VCAS |
| jt_det | spice/det.spice | QS and its base-voltage device, 16 instances each; replica QR; mirror to IDET and ICOPY |
| jt_lead | spice/lead.spice | input mirror, gain K = 2.5, ENV_EN steering, R1 = 10 kohm, C1 = 9.6 pF last |
| jt_bias | spice/bias.spice | reference npn at 0.5 mA, Rb = 500 ohm into B, VCAS replica, bias copies |
| jt_tmux | spice/tmux.spice | two VDDD to VDD level shifters, TESTOUT gate and its dummy |
| jt_core | spice/core.spice | jt_amp, jt_det and jt_lead |
| joltra | spice/joltra.spice | the IP: core, bias, test mux, coils and matching MIMs |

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

@RESULTS@

## Commands

```
make twotone    # two tones at tt, injection on and off: both IM3 sidebands and IMR3
make test       # pytest, then signoff run on signoff/joltra.toml, then the pending list
make tables     # the npn13G2 and sg13_hv device tables and their plots
```

`make test` is what CI runs (`.ci/run`), from a clone with an empty HOME. It needs ngspice, Python 3 with NumPy, pytest and matplotlib (installed on first use), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool the project needs and does not contain. `signoff run signoff/joltra.toml` simulates every bench at every corner and mismatch sample that the locked limits name, and judges each figure. Its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list below, and `SIGNOFF FAIL` is a failure. The limits file `signoff/joltra.limits.toml` is an exact copy of the locked specification limits and is never edited here.

The project adds rows of its own in `signoff/joltra.toml`: the envelope phase at QA's vbe (env_phase), B's 5 MHz pole (b_pole), and the change of QA's current with ENV_EN (env_dc_shift, and under mismatch).

## Pending

`signoff/pending` lists every row, goal or part that is not met or not built yet, with its reason. CI prints it after the verdict.

At this revision the list holds:

- the sideband split at the fast corners and in one mismatch sample (im3_asym, im3_asym_mm),
- the test-pin spread over process (test_rise_spread_low and test_rise_spread_high),
- QA's peak VCE at ff_cold (vce_max) and the missed stretch P1dB at ss_hot,
- the IMD model with its rows and goals, the drawn core, the planted faults, the crossing runs and the envelope-phase trim, which are not built yet.

Each row gives its figure and reason in the file.

## Documents

- `doc/design_review.rst`: the faults found in reviews of the plan, with the fix as built and the run that covers each.
- `doc/notes.md`: design failures met on the way, with cause and fix.
- `doc/datasheet.md`: figures by corner, with the run and netlist behind each.
