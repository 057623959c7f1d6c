# Joltra datasheet

Joltra is a 1.95 GHz driver amplifier for the transmitter of an IHP SG13G2 handset radio. It gives about 15 dB of gain between 50 ohm ports and lowers its own third-order intermodulation by envelope injection. An npn13G2 common-emitter stage with inductive emitter degeneration and an sg13_hv nMOS cascode carry the RF. A detector, tapped from the amplifier's base and from the node ahead of Lb, turns the input power into a baseband current, and a mirror whose rppd/cap_cmim zero leads the envelope feeds it, DC-coupled, back into the base, at the phase where the envelope-driven products cancel the fixed products at 2f1-f2 and 2f2-f1 alike. The coils are lumped models with Q = 10 at 1.95 GHz and sit outside the drawn core.

```
 RFIN -|Cin|- IN1 - Lb -+- B ---- QA (16 x npn13G2) -- C -- MC (sg13_hv_nmos) -- OUT -- Ld to VDD -|Cout|- RFOUT
               |        |  |           | E                    | gate on VCAS
               |        |  |           Le to VSS              |
               |        |  +-- Rb ---- BIAS <-- IREF ---------+   (also detector and lead bias)
               |        |
               +-|4C|-+-|C|-+   MIM tap, IN1 weighted four times B
                      |
                     DET (QS sense, QR replica) -- rise --> LEAD (gain cell, lead mirror, trim bank, RS) -- i_env, DC --> B
                      +-- copy, cascoded --> TMUX (sg13_hv TG) --> TESTOUT       ^
 TEST, ENV_EN (VDDD logic) --> TMUX level shifters --> TEST_H, ENV_H (VDD logic)  |
 SCLK, SDI, SLE, RST_N --> TRIM REG (VDDD) -- TRIM0..TRIM3 -------------------- trim switches
                              +-- SDO
```

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| RFIN | input | VDD | RF input, 50 ohm, AC-coupled, matched from 1.92 to 1.98 GHz |
| RFOUT | output | VDD | RF output into a 50 ohm load, AC-coupled |
| TESTOUT | output | VDD | detector copy as a current when TEST is high, 0.3 V to VDD - 0.5 V; it is read at small rises such as that of the -15 dBm test tone, since the copy compresses far below 100 uA and falls again under strong input |
| IREF | input | VDD | bias reference, 100 uA sunk by the IP at about 0.86 V |
| TEST | input | VDDD | CMOS logic, high routes the detector copy to TESTOUT |
| ENV_EN | input | VDDD | CMOS logic, high turns envelope injection on; it may toggle while the amplifier runs |
| TRIM0..TRIM3 | input | VDDD | CMOS logic, the envelope-phase trim code, TRIM3 the MSB; each step leads the envelope at 5 MHz by 0.5 to 1.3 degrees; the typical part takes about 1010, a code chosen in simulation by the rule of the Envelope-phase trim section; the code may change while the amplifier runs |
| VDD | supply | VDD | amplifier, bias, detector and level-shifter supply |
| VDDD | supply | VDDD | the digital core's rail, used for the logic inputs only |
| VSS | ground | | one ground, tied to the substrate once |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.4 | 1.5 | 1.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| IREF, from the system | | 100 | | uA |
| source and load impedance | | 50 | | ohm |
| carrier frequency | 1.92 | 1.95 | 1.98 | GHz |

Every figure is judged at five corners.

| corner | MOS | rppd, cap_cmim, npn13G2 | VDD (V) | VDDD (V) | temperature (C) |
|---|---|---|---|---|---|
| tt | typical | typical | 1.5 | 1.2 | 27 |
| ss_cold | slow | worst-case speed | 1.4 | 1.08 | -40 |
| ss_hot | slow | worst-case speed | 1.4 | 1.08 | 85 |
| ff_cold | fast | best-case speed | 1.6 | 1.32 | -40 |
| ff_hot | fast | best-case speed | 1.6 | 1.32 | 85 |

The two-tone rows drive tones at 1947.5 and 1952.5 MHz from 50 ohm and hold the output at -10 dBm per tone. Injection is on unless a row sets env = 0.

## Electrical characteristics

The table holds every row of the specification, the project's own rows and the drawn core's row, with the limit that signoff judges. Min and max span every run of the row, and typ is the run at tt. For a row judged on mean and 3 sigma, min and max are the lowest mean less 3 sigma and the highest mean plus 3 sigma, and the mean and 3 sigma columns give the corner that sets the row's figure. The 3 sigma of a mismatch row is taken from its samples with the sample standard deviation.

The source column says where each figure comes from:
- "extracted core" is jt_core (amplifier, cascode, detector and lead network) from its extracted layout, with capacitance only and the strap estimate beside Le, and jt_bias and jt_tmux as schematic transistors. These runs are labelled "schematic" in signoff's own tables.
- "schematic" is jt_core from the SPICE of its blocks, with the junction areas that the kit's MOS cards compute and the wire loads estimated from the drawn core's extraction, and jt_bias and jt_tmux as schematic transistors (signoff/schematic.toml). The specification judges the injection gain on this netlist, so its rows (the names ending in _schematic) run the two-tone bench at tt with injection on and off.
- "extracted layout" is the drawn core alone, simulated from its extraction.
- "model" is the IMD model by the method of nonlinear currents.

A row whose figure is missing is printed as not run. The run column names the bench and the commit of the checkout that holds the run folder.

<!-- run begin -->
<!-- generated by doc/results_table.py; do not edit -->
These figures come from the signoff run folders build/signoff/joltra (commit a6bed1f, SIGNOFF OPEN, 2026-12-25), build/signoff/core (commit a6bed1f, SIGNOFF PASS, 2026-12-25) and build/signoff/schematic (commit a6bed1f, SIGNOFF PASS, 2026-12-25).
No bench, circuit, layout, measurement or configuration has changed since commit a6bed1f.
<!-- run end -->

<!-- figures begin -->
<!-- generated by doc/results_table.py; do not edit -->
| row | parameter | conditions | limit | min | typ | max | mean | 3 sigma | unit | source | run | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| imr3_typ | IMR3, worse sideband, -10 dBm out per tone, typical | tt | at least 35 |  | 56.941 |  |  |  | dBc | extracted core | twotone, a6bed1f | met |
| imr3 | IMR3, worse sideband, -10 dBm out per tone | every corner | at least 35 | 47.588 | 56.941 | 58.329 |  |  | dBc | extracted core | twotone, a6bed1f | met |
| im3_asym | Upper against lower IM3 at -10 dBm out per tone | every corner | at most 1.5 | 0.0091 | 0.2345 | 1.0435 |  |  | dB | extracted core | twotone, a6bed1f | met |
| imr3_mm | IMR3, worse sideband, under mismatch at the typical corner | tt, 8 samples | at least 35 | 54.953 |  | 57.203 | 55.925 | 2.39 | dBc | extracted core | twotone, a6bed1f | met |
| im3_asym_mm | Upper against lower IM3 under mismatch at the typical corner | tt, 8 samples | at most 1.5 | 0.0842 |  | 0.4004 | 0.21915 | 0.3 | dB | extracted core | twotone, a6bed1f | met |
| settle | Bias and envelope paths settled after power-up with tones applied | every corner | at most 1000 | 380 | 450 | 640 |  |  | ns | extracted core | twotone, a6bed1f | met |
| imr3_off_typ | IMR3, worse sideband, injection off, typical | tt, env = 0 | stretch |  | 50.188 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| gain | Transducer gain at 1.95 GHz, 50 ohm to 50 ohm | every corner | at least 12 | 13.197 | 14.703 | 15.738 |  |  | dB | extracted core | gain, a6bed1f | met |
| test_shift | Gain change between TEST low and TEST high | every corner | at most 0.3 | 0 | 1e-05 | 2e-05 |  |  | dB | extracted core | gain, a6bed1f | met |
| stability | Least Edwards-Sinsky mu from 50 MHz to 20 GHz | every corner | at least 1 | 1.058 | 1.0642 | 1.0716 |  |  |  | extracted core | gain, a6bed1f | met |
| s11 | Worst S11 from 1.92 to 1.98 GHz | every corner | at most -9, stretch | -25.089 | -23.412 | -15.55 |  |  | dB | extracted core | gain, a6bed1f | met |
| idle | Quiescent current from VDD and the reference, no RF | tt | at most 12 |  | 8.2166 |  |  |  | mA | extracted core | idle, a6bed1f | met |
| test_rise_typ | Test-pin DC rise at -15 dBm in, typical | tt | stretch |  | 2.4878 |  |  |  | uA | extracted core | testpin, a6bed1f | printed |
| test_rise_low | Test-pin DC rise, lowest mean - 3 sigma at 27 C | tt, ss_cold, ff_hot, 27 C, 12 samples each | at least 0 | 2.1789 | 2.481 | 2.8174 | 2.4014 (ss_cold) | 0.223 | uA | extracted core | testpin, a6bed1f | met |
| test_rise_high | Test-pin DC rise, highest mean + 3 sigma at 27 C | tt, ss_cold, ff_hot, 27 C, 12 samples each | at most 100 | 2.1789 | 2.481 | 2.8174 | 2.5716 (ff_hot) | 0.246 | uA | extracted core | testpin, a6bed1f | met |
| test_rise_cold | Test-pin DC rise at -40 C, typical process | tt, -40 C | stretch |  | 4.3946 |  |  |  | uA | extracted core | testpin, a6bed1f | printed |
| test_rise_hot | Test-pin DC rise at 85 C, typical process | tt, 85 C | stretch |  | 1.6844 |  |  |  | uA | extracted core | testpin, a6bed1f | printed |
| vce_max | Peak collector-emitter voltage of the amplifier npn over the sweep | every corner | at most 1.2 | 0.7415 | 0.897 | 0.9332 |  |  | V | extracted core | p1db, a6bed1f | met |
| op1db | Output 1 dB compression point | every corner | at least 2, stretch | 2.5057 | 5.3898 | 6.1142 |  |  | dBm | extracted core | p1db, a6bed1f | met |
| model_imr3_on | Model IMR3, worse sideband, -10 dBm out per tone, injection on | tt | stretch |  | 56.565 |  |  |  | dBc | model | model, a6bed1f | printed |
| model_imr3_off | Model IMR3, worse sideband, -10 dBm out per tone, injection off | tt | stretch |  | 50.693 |  |  |  | dBc | model | model, a6bed1f | printed |
| trim_failures | Mismatches between the trim register's RTL and the bench's reference model | tt | at most 0 |  | 0 |  |  |  |  | RTL | trim_rtl, a6bed1f | met |
| trim_checks | Comparisons that the register's bench makes, so that it cannot pass empty | tt | at least 100 |  | 1185 |  |  |  |  | RTL | trim_rtl, a6bed1f | met |
| trim_unknowns | X or Z on TRIM or SDO at any check after reset is released (reset test) | tt | at most 0 |  | 0 |  |  |  |  | RTL | trim_rtl, a6bed1f | met |
| trim_route | Violations left after the trim register's detailed route | tt | at most 0 |  | 0 |  |  |  |  | routed netlist | trim_flow, a6bed1f | met |
| trim_setup_slow | Worst setup slack, slow Liberty, 5 % derate | tt | at least 0 |  | 6.694 |  |  |  | ns | routed netlist | trim_flow, a6bed1f | met |
| trim_hold_slow | Worst hold slack, slow Liberty, 5 % derate | tt | at least 0 |  | 0.3544 |  |  |  | ns | routed netlist | trim_flow, a6bed1f | met |
| trim_setup_fast | Worst setup slack, fast Liberty, 5 % derate | tt | at least 0 |  | 7.3381 |  |  |  | ns | routed netlist | trim_flow, a6bed1f | met |
| trim_hold_fast | Worst hold slack, fast Liberty, 5 % derate | tt | at least 0 |  | 0.12 |  |  |  | ns | routed netlist | trim_flow, a6bed1f | met |
| env_phase | Phase at QA's vbe of a 5 MHz rise of Ic(QS), injection on | every corner | at least -30, at most 30 | -4.9077 | -3.537 | -2.3459 |  |  | deg | extracted core | envphase, a6bed1f | met |
| b_pole | Phase of B's impedance at 5 MHz, a pole at 60 MHz or above | every corner | at least -4.76 | -2.9848 | -2.6949 | -2.2708 |  |  | deg | extracted core | envphase, a6bed1f | met |
| env_dc_shift | Change of QA's quiescent current between ENV_EN high and low | every corner | at most 1 | 0.077401 | 0.18884 | 0.33471 |  |  | % | extracted core | idle, a6bed1f | met |
| env_dc_shift_mm | Change of QA's quiescent current between ENV_EN high and low, under mismatch | tt, 8 samples | at most 1 | 0.13341 |  | 1.1159 | 0.54119 | 1.08 | % | extracted core | idle, a6bed1f | missed, pending |
| env_toggle | Largest move of QA's current, 200 ns mean, while ENV_EN and TEST toggle under two tones | every corner | at most 1 | 0.1515 | 0.2653 | 0.4144 |  |  | % | extracted core | toggle, a6bed1f | met |
| stability_band | Least mu from 0.5 to 10 GHz | every corner | at least 1.05 | 1.0767 | 1.0789 | 1.0826 |  |  |  | extracted core | gain, a6bed1f | met |
| stability_band_prime | Least mu' from 0.5 to 10 GHz | every corner | at least 1.05 | 1.0627 | 1.0716 | 1.0822 |  |  |  | extracted core | gain, a6bed1f | met |
| bias_pm | Phase margin of the bias loop (N through xrx into NB), broken at NB | every corner | at least 45 | 68.765 | 72.983 | 79.587 |  |  | deg | extracted core | loop, a6bed1f | met |
| bias_gm | Gain margin of the bias loop, broken at NB | every corner | at least 10 | 52.293 | 57.715 | 62.377 |  |  | dB | extracted core | loop, a6bed1f | met |
| env_loop | Peak envelope loop gain from 100 kHz to 1 GHz, broken at C1 on R1's side | every corner | at most 0.3 | 0.090696 | 0.11314 | 0.13488 |  |  |  | extracted core | loop, a6bed1f | met |
| startup | Reference, VCAS replica and both level shifters in their working state after power-up | every corner | at least 1 | 1 | 1 | 1 |  |  |  | extracted core | startup, a6bed1f | met |
| startup_swapped | As startup, with TEST high and ENV_EN low, so each level shifter resolves the other way | every corner, test = 1, env = 0 | at least 1 | 1 |  | 1 |  |  |  | extracted core | startup, a6bed1f | met |
| startup_settle | Last time QA's current (1 %), VCAS or N (5 mV) leaves its settled value after power-up | every corner | at most 1000 | 342.72 | 451.24 | 451.24 |  |  | ns | extracted core | startup, a6bed1f | met |
| trim_step | Largest phase step at QA's vbe between neighbouring trim codes, 5 MHz | every corner | at most 2 | 0.76241 | 1.0397 | 1.306 |  |  | deg | extracted core | trim, a6bed1f | met |
| trim_monotonic | Smallest phase step between neighbouring trim codes, each one a lead | every corner | at least 0.5 | 0.54323 | 0.6568 | 0.68137 |  |  | deg | extracted core | trim, a6bed1f | met |
| trim_amplitude | Span of the envelope's amplitude at QA's vbe over the sixteen codes | every corner | at most 1 | 0.0822 | 0.4199 | 0.903 |  |  | dB | extracted core | trim, a6bed1f | met |
| trim_drift | Envelope phase at the corner, at the code chosen at 27 C and nominal supplies, less its phase there | every corner | at least -1.5, at most 1.5 | -1.7828 | 9.7323e-07 | 1.0492 |  |  | deg | extracted core | trim, a6bed1f | missed, pending |
| trim_gain_shift | Largest move of the gain at 1.95 GHz at codes 0000 and 1111 against 1000 | every corner | at most 0.1 | 2e-05 | 3e-05 | 7e-05 |  |  | dB | extracted core | gain, a6bed1f | met |
| trim_s11_shift | Largest move of S11's worst value in the band at codes 0000 and 1111 against 1000 | every corner | at most 0.1 | 4.6271e-05 | 0.00014941 | 0.00028631 |  |  | dB | extracted core | gain, a6bed1f | met |
| trim_code | Trim code that the two-tone run's search chose at 27 C and nominal supplies, TRIM3 the MSB | every corner | stretch | 10 | 10 | 12 |  |  |  | extracted core | twotone, a6bed1f | printed |
| trim_code_mm | Trim code that the search chose, under mismatch | tt, 8 samples | stretch | 9 |  | 14 | 11.5 | 4.54 |  | extracted core | twotone, a6bed1f | printed |
| gate_failures | Mismatches of the routed trim register against the bench's reference model, slow and fast delays | tt | at most 0 |  | 0 |  |  |  |  | routed netlist | trim_flow, a6bed1f | met |
| gate_checks | Comparisons of the gate-level runs, so that they cannot pass empty | tt | at least 200 |  | 2370 |  |  |  |  | routed netlist | trim_flow, a6bed1f | met |
| gate_unknowns | X or Z on TRIM or SDO of the routed netlist at any check after reset is released | tt | at most 0 |  | 0 |  |  |  |  | routed netlist | trim_flow, a6bed1f | met |
| model_injection_gain | Worse-sideband IMR3 with injection on less off, from the IMD model at -10 dBm out per tone | tt | at least 6 |  | 5.8728 |  |  |  | dB | model | model, a6bed1f | missed, pending |
| imr3_2m5 | IMR3, worse sideband, -10 dBm out per tone, tones 2.5 MHz apart | tt, spacing = 2500000.0, record = 8e-07 | at least 35 |  | 56.567 |  |  |  | dBc | extracted core | twotone, a6bed1f | met |
| im3_asym_2m5 | Upper against lower IM3, tones 2.5 MHz apart | tt, spacing = 2500000.0, record = 8e-07 | at most 1.5 |  | 0.107 |  |  |  | dB | extracted core | twotone, a6bed1f | met |
| imr3_off_2m5 | IMR3, worse sideband, injection off, tones 2.5 MHz apart | tt, spacing = 2500000.0, record = 8e-07, env = 0 | stretch |  | 50.074 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_10m | IMR3, worse sideband, -10 dBm out per tone, tones 10 MHz apart | tt, spacing = 10000000.0 | at least 35 |  | 57.553 |  |  |  | dBc | extracted core | twotone, a6bed1f | met |
| im3_asym_10m | Upper against lower IM3, tones 10 MHz apart | tt, spacing = 10000000.0 | at most 1.5 |  | 1.379 |  |  |  | dB | extracted core | twotone, a6bed1f | met |
| imr3_off_10m | IMR3, worse sideband, injection off, tones 10 MHz apart | tt, spacing = 10000000.0, env = 0 | stretch |  | 50.313 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_20m | IMR3, worse sideband, -10 dBm out per tone, tones 20 MHz apart | tt, spacing = 20000000.0 | at least 35 |  | 54.101 |  |  |  | dBc | extracted core | twotone, a6bed1f | met |
| im3_asym_20m | Upper against lower IM3, tones 20 MHz apart | tt, spacing = 20000000.0 | at most 1.5 |  | 3.341 |  |  |  | dB | extracted core | twotone, a6bed1f | missed, pending |
| imr3_off_20m | IMR3, worse sideband, injection off, tones 20 MHz apart | tt, spacing = 20000000.0, env = 0 | stretch |  | 50.409 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_on_ss_cold | IMR3, worse sideband, injection on, ss_cold | ss_cold | stretch |  | 58.329 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_off_ss_cold | IMR3, worse sideband, injection off, ss_cold | ss_cold, env = 0 | stretch |  | 48.019 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_on_ss_hot | IMR3, worse sideband, injection on, ss_hot | ss_hot | stretch |  | 47.588 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_off_ss_hot | IMR3, worse sideband, injection off, ss_hot | ss_hot, env = 0 | stretch |  | 44.707 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_on_ff_cold | IMR3, worse sideband, injection on, ff_cold | ff_cold | stretch |  | 57.526 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_off_ff_cold | IMR3, worse sideband, injection off, ff_cold | ff_cold, env = 0 | stretch |  | 52.296 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_on_ff_hot | IMR3, worse sideband, injection on, ff_hot | ff_hot | stretch |  | 57.114 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| imr3_off_ff_hot | IMR3, worse sideband, injection off, ff_hot | ff_hot, env = 0 | stretch |  | 51.861 |  |  |  | dBc | extracted core | twotone, a6bed1f | printed |
| im3_asym_code_step | Upper against lower IM3 at the chosen trim code less one and plus one | ss_cold, ff_cold, trim_offset = [-1, 1] | at most 1.5 | 0.3522 |  | 1.6159 |  |  | dB | extracted core | twotone, a6bed1f | missed, pending |
| imr3_schematic | IMR3, worse sideband, -10 dBm out per tone, schematic core | tt | at least 35 |  | 55.793 |  |  |  | dBc | schematic | twotone, a6bed1f | met |
| im3_asym_schematic | Upper against lower IM3 at -10 dBm out per tone, schematic core | tt | at most 1.5 |  | 0.1488 |  |  |  | dB | schematic | twotone, a6bed1f | met |
| settle_schematic | Bias and envelope paths settled after power-up with tones applied, schematic core | tt | at most 1000 |  | 450 |  |  |  | ns | schematic | twotone, a6bed1f | met |
| imr3_off_schematic | IMR3, worse sideband, injection off, schematic core | tt, env = 0 | stretch |  | 49.368 |  |  |  | dBc | schematic | twotone, a6bed1f | printed |
| trim_code_schematic | Trim code that the search chose on the schematic core, TRIM3 the MSB | tt | stretch |  | 10 |  |  |  |  | schematic | twotone, a6bed1f | printed |
| core_gain | Gain of the extracted core at 1.95 GHz, 50 ohm to 50 ohm | every corner | at least 12 | 13.278 | 15.014 | 16.326 |  |  | dB | extracted layout | core, a6bed1f | met |
<!-- figures end -->

## Goals

Goals are figures computed from the rows above. The source and run columns are those of the rows that each goal uses. The injection gain is given twice at tt, on the extracted core (injection_gain_db) and on the schematic core (injection_gain_schematic_db), and the specification's 6 dB holds for the second.

<!-- goal-figures begin -->
<!-- generated by doc/results_table.py; do not edit -->
| goal | from | limit | figure | source | run | status |
|---|---|---|---|---|---|---|
| injection_gain_db | imr3_typ - imr3_off_typ | at least 6 | 6.753 | extracted core | twotone, a6bed1f | met |
| test_rise_spread_low | test_rise_low / test_rise_typ | at least 0.8 | 0.87583 | extracted core | testpin, a6bed1f | met |
| test_rise_spread_high | test_rise_high / test_rise_typ | at most 1.2 | 1.1325 | extracted core | testpin, a6bed1f | met |
| test_rise_drift_pct | (test_rise_hot - test_rise_cold) / test_rise_typ * 100 | printed | -108.94 | extracted core | testpin, a6bed1f | printed |
| model_error_on_db | abs(model_imr3_on - imr3_typ) | at most 2 | 0.3752 | model, extracted core | model and twotone, a6bed1f | met |
| model_error_off_db | abs(model_imr3_off - imr3_off_typ) | at most 2 | 0.5051 | model, extracted core | model and twotone, a6bed1f | met |
| injection_gain_2m5_db | imr3_2m5 - imr3_off_2m5 | at least 6 | 6.4925 | extracted core | twotone, a6bed1f | met |
| injection_gain_10m_db | imr3_10m - imr3_off_10m | at least 6 | 7.2406 | extracted core | twotone, a6bed1f | met |
| injection_gain_20m_db | imr3_20m - imr3_off_20m | at least 6 | 3.6922 | extracted core | twotone, a6bed1f | missed, pending |
| injection_gain_ss_cold_db | imr3_on_ss_cold - imr3_off_ss_cold | at least 6 | 10.31 | extracted core | twotone, a6bed1f | met |
| injection_gain_ss_hot_db | imr3_on_ss_hot - imr3_off_ss_hot | at least 6 | 2.8807 | extracted core | twotone, a6bed1f | missed, pending |
| injection_gain_ff_cold_db | imr3_on_ff_cold - imr3_off_ff_cold | at least 6 | 5.2296 | extracted core | twotone, a6bed1f | missed, pending |
| injection_gain_ff_hot_db | imr3_on_ff_hot - imr3_off_ff_hot | at least 6 | 5.2527 | extracted core | twotone, a6bed1f | missed, pending |
| injection_gain_schematic_db | imr3_schematic - imr3_off_schematic | at least 6 | 6.4244 | schematic | twotone, a6bed1f | met |
<!-- goal-figures end -->

## Figures by corner

Each row's figure at every corner of the same run. Runs at other conditions, mismatch samples and the mean and 3 sigma of sampled rows are under other runs.

<!-- by-corner begin -->
<!-- generated by doc/results_table.py; do not edit -->
| row | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | other runs |
|---|---|---|---|---|---|---|---|
| imr3_typ | dBc | 56.941 |  |  |  |  |  |
| imr3 | dBc | 56.941 | 58.329 | 47.588 | 57.526 | 57.114 |  |
| im3_asym | dB | 0.2345 | 1.0435 | 0.0112 | 0.0212 | 0.0091 |  |
| imr3_mm | dBc |  |  |  |  |  | tt: 55.925 +/- 2.39 |
| im3_asym_mm | dB |  |  |  |  |  | tt: 0.21915 +/- 0.3 |
| settle | ns | 450 | 640 | 380 | 400 | 440 |  |
| imr3_off_typ | dBc |  |  |  |  |  | 50.188 (tt env=0) |
| gain | dB | 14.703 | 14.649 | 13.197 | 15.738 | 14.624 |  |
| test_shift | dB | 1e-05 | 0 | 2e-05 | 1e-05 | 2e-05 |  |
| stability |  | 1.0642 | 1.0589 | 1.058 | 1.0716 | 1.0706 |  |
| s11 | dB | -23.412 | -25.089 | -19.91 | -15.55 | -17.797 |  |
| idle | mA | 8.2166 |  |  |  |  |  |
| test_rise_typ | uA | 2.4878 |  |  |  |  |  |
| test_rise_low | uA |  |  |  |  |  | tt temp=27: 2.481 +/- 0.232; ss_cold temp=27: 2.4014 +/- 0.223; ff_hot temp=27: 2.5716 +/- 0.246 |
| test_rise_high | uA |  |  |  |  |  | tt temp=27: 2.481 +/- 0.232; ss_cold temp=27: 2.4014 +/- 0.223; ff_hot temp=27: 2.5716 +/- 0.246 |
| test_rise_cold | uA |  |  |  |  |  | 4.3946 (tt temp=-40) |
| test_rise_hot | uA |  |  |  |  |  | 1.6844 (tt temp=85) |
| vce_max | V | 0.897 | 0.8207 | 0.7415 | 0.9332 | 0.8527 |  |
| op1db | dBm | 5.3898 | 4.0202 | 2.5057 | 6.1142 | 4.9169 |  |
| model_imr3_on | dBc | 56.565 |  |  |  |  |  |
| model_imr3_off | dBc | 50.693 |  |  |  |  |  |
| trim_failures |  | 0 |  |  |  |  |  |
| trim_checks |  | 1185 |  |  |  |  |  |
| trim_unknowns |  | 0 |  |  |  |  |  |
| trim_route |  | 0 |  |  |  |  |  |
| trim_setup_slow | ns | 6.694 |  |  |  |  |  |
| trim_hold_slow | ns | 0.3544 |  |  |  |  |  |
| trim_setup_fast | ns | 7.3381 |  |  |  |  |  |
| trim_hold_fast | ns | 0.12 |  |  |  |  |  |
| env_phase | deg | -3.537 | -2.3459 | -4.6745 | -2.9759 | -4.9077 |  |
| b_pole | deg | -2.6949 | -2.8118 | -2.9848 | -2.2708 | -2.5385 |  |
| env_dc_shift | % | 0.18884 | 0.2701 | 0.33471 | 0.077401 | 0.10478 |  |
| env_dc_shift_mm | % |  |  |  |  |  | tt: 0.54119 +/- 1.08 |
| env_toggle | % | 0.2653 | 0.305 | 0.1515 | 0.4144 | 0.2514 |  |
| stability_band |  | 1.0789 | 1.0774 | 1.0767 | 1.0826 | 1.0818 |  |
| stability_band_prime |  | 1.0716 | 1.0644 | 1.0627 | 1.0822 | 1.0805 |  |
| bias_pm | deg | 72.983 | 70.763 | 79.587 | 68.765 | 74.768 |  |
| bias_gm | dB | 57.715 | 58.622 | 62.377 | 52.293 | 56.019 |  |
| env_loop |  | 0.11314 | 0.13488 | 0.090696 | 0.13038 | 0.09398 |  |
| startup |  | 1 | 1 | 1 | 1 | 1 |  |
| startup_swapped |  |  |  |  |  |  | 1 to 1 (5 runs) |
| startup_settle | ns | 451.24 | 342.72 | 343.27 | 384.09 | 398.79 |  |
| trim_step | deg | 1.0397 | 1.306 | 1.1664 | 0.85556 | 0.76241 |  |
| trim_monotonic | deg | 0.6568 | 0.68137 | 0.64688 | 0.58659 | 0.54323 |  |
| trim_amplitude | dB | 0.4199 | 0.903 | 0.8741 | 0.1154 | 0.0822 |  |
| trim_drift | deg | 9.7323e-07 | 0.70929 | -1.7828 | 1.0492 | -1.1315 |  |
| trim_gain_shift | dB | 3e-05 | 2e-05 | 2e-05 | 7e-05 | 4e-05 |  |
| trim_s11_shift | dB | 0.00014941 | 0.0002113 | 4.6271e-05 | 0.00028631 | 0.00015085 |  |
| trim_code |  | 10 | 10 | 10 | 12 | 12 |  |
| trim_code_mm |  |  |  |  |  |  | tt: 11.5 +/- 4.54 |
| gate_failures |  | 0 |  |  |  |  |  |
| gate_checks |  | 2370 |  |  |  |  |  |
| gate_unknowns |  | 0 |  |  |  |  |  |
| model_injection_gain | dB | 5.8728 |  |  |  |  |  |
| imr3_2m5 | dBc |  |  |  |  |  | 56.567 (tt record=8e-07 spacing=2500000.0) |
| im3_asym_2m5 | dB |  |  |  |  |  | 0.107 (tt record=8e-07 spacing=2500000.0) |
| imr3_off_2m5 | dBc |  |  |  |  |  | 50.074 (tt env=0 record=8e-07 spacing=2500000.0) |
| imr3_10m | dBc |  |  |  |  |  | 57.553 (tt spacing=10000000.0) |
| im3_asym_10m | dB |  |  |  |  |  | 1.379 (tt spacing=10000000.0) |
| imr3_off_10m | dBc |  |  |  |  |  | 50.313 (tt env=0 spacing=10000000.0) |
| imr3_20m | dBc |  |  |  |  |  | 54.101 (tt spacing=20000000.0) |
| im3_asym_20m | dB |  |  |  |  |  | 3.341 (tt spacing=20000000.0) |
| imr3_off_20m | dBc |  |  |  |  |  | 50.409 (tt env=0 spacing=20000000.0) |
| imr3_on_ss_cold | dBc |  | 58.329 |  |  |  |  |
| imr3_off_ss_cold | dBc |  |  |  |  |  | 48.019 (ss_cold env=0) |
| imr3_on_ss_hot | dBc |  |  | 47.588 |  |  |  |
| imr3_off_ss_hot | dBc |  |  |  |  |  | 44.707 (ss_hot env=0) |
| imr3_on_ff_cold | dBc |  |  |  | 57.526 |  |  |
| imr3_off_ff_cold | dBc |  |  |  |  |  | 52.296 (ff_cold env=0) |
| imr3_on_ff_hot | dBc |  |  |  |  | 57.114 |  |
| imr3_off_ff_hot | dBc |  |  |  |  |  | 51.861 (ff_hot env=0) |
| im3_asym_code_step | dB |  |  |  |  |  | 0.3522 to 1.6159 (4 runs) |
<!-- by-corner end -->

## Envelope-phase trim

The envelope reaches QA's base DC-coupled, through a lead mirror whose gate sits behind an 11 kohm resistor. The MIMs on that gate make a zero that leads the envelope against the lags of the detector, the mirrors and B, and the code adds unit MIMs from a binary bank, so every step leads the envelope at 5 MHz, by 0.7 to 1.0 degree at tt, up to 1.3 degrees at ss and down to 0.5 degrees at ff. The envelope's amplitude moves by less than 1 dB over the sixteen codes (rows trim_step, trim_monotonic and trim_amplitude). The typical part takes a code near 1010.

The code is set once, at 27 C with VDD at 1.5 V and VDDD at 1.2 V, and kept over temperature and supply. The code is the one whose envelope phase at QA's vbe, for a 5 MHz rise of the detector's current, lies nearest the target -1.55 + 0.046 (p + 2.26) degrees, where p is the phase at code 1000. No pin shows this phase, so a part cannot yet be trimmed from its pins. The two IM3 sidebands at 27 C hardly move with the code, and a code chosen by balancing them fails the im3_asym limit at -40 C. The target is the phase at which both IM3 sidebands come out alike, measured with two-tone runs on each process at 27 C (doc/trim_study.md). The two-tone bench searches the code in this way in every run and then runs the tones at the corner's own temperature and supply. The target was measured on the previous lead, whose trim lagged, and has not been measured again on this one (see Known limits). The phase then moves from its value at 27 C by up to 1.8 degrees at the hot corners (row trim_drift, on the pending list).

The codes that the search chose in the run named above, with the sidebands that each run gave:

<!-- trim-codes begin -->
<!-- generated by doc/results_table.py; do not edit -->
| run | code | TRIM3..TRIM0 | im3_asym (dB) | IMR3 (dBc) |
|---|---|---|---|---|
| tt | 10 | 1010 | 0.234 | 56.94 |
| ss_cold | 10 | 1010 | 1.044 | 58.33 |
| ss_hot | 10 | 1010 | 0.011 | 47.59 |
| ff_cold | 12 | 1100 | 0.021 | 57.53 |
| ff_hot | 12 | 1100 | 0.009 | 57.11 |
| tt sample 1 | 12 | 1100 | 0.223 | 56.16 |
| tt sample 2 | 11 | 1011 | 0.400 | 57.20 |
| tt sample 3 | 9 | 1001 | 0.093 | 56.25 |
| tt sample 4 | 13 | 1101 | 0.238 | 55.25 |
| tt sample 5 | 14 | 1110 | 0.208 | 55.30 |
| tt sample 6 | 11 | 1011 | 0.246 | 55.52 |
| tt sample 7 | 11 | 1011 | 0.084 | 54.95 |
| tt sample 8 | 11 | 1011 | 0.260 | 56.76 |
<!-- trim-codes end -->

Before the trim (CI run of commit 54cb1c2, twotone, extracted core, one fixed phase for every part), the sidebands split by 0.67 dB at tt, 4.22 dB at ss_cold, 0.12 dB at ss_hot, 1.11 dB at ff_cold and 0.35 dB at ff_hot, and by up to 1.06 dB over the eight samples. IMR3 was 56.92 dBc at tt and 47.55 dBc at ss_hot, and the injection gain at tt 7.03 dB.

## Trim register

The code is held by jt_trim_reg (rtl/jt_trim_reg.sv), a small block of standard cells in the VDDD domain beside the IP. A 4-bit shift register takes SDI at each rising SCLK, MSB first, and SDO is its last stage, so that parts can be chained and a code read back. A rising SCLK with SLE high copies the shift register, as it stood before that edge, into the output register TRIM[3:0] in one edge, so the lead never sees the codes that pass through while shifting. RST_N low sets TRIM to 1000 and the shift register to 0000 at once, and its release is asynchronous too. The host releases RST_N with SCLK idle and runs SCLK only while it writes a code.

| pin | direction | description |
|---|---|---|
| SCLK | input | serial clock, up to 50 MHz |
| RST_N | input | asynchronous reset, low active |
| SDI | input | serial data, MSB first |
| SLE | input | load strobe, sampled at a rising SCLK |
| TRIM[3:0] | output | to the IP's TRIM3..TRIM0 |
| SDO | output | the shift register's last stage |

A write takes five rising edges:

| edge | SLE | SDI | effect |
|---|---|---|---|
| 1 to 4 | low | code bit 3, 2, 1, 0 | shifted in; the previous code leaves on SDO |
| 5 | high | any | TRIM takes the four bits; the shift register shifts once more |

Timing is closed at SCLK = 50 MHz with the constraints below, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, with a 5 % derate (0.95 early, 1.05 late, on cells and nets) and parasitics extracted from the routed design with the platform's RC rules.

| constraint | value | reason |
|---|---|---|
| SCLK period | 20 ns | 50 MHz |
| SDI, SLE, RST_N input delay | 12 ns late, 0 ns early | the host changes them within 2 ns after SCLK's falling edge; SDI may come from a chained part's SDO |
| TRIM[3:0], SDO output delay | 10 ns late, 0 ns early | TRIM is static between writes and drives the IP's pins directly, so it gets half a period |
| port drive and load | sg13g2_buf_4, 10 fF | |
| RST_N recovery and removal | timed | its release must be clean against SCLK if the host runs SCLK during reset |

The stock OpenROAD flow places and routes the block (`flow/run.sh`, `make trim-flow`) on a 96 x 102 um die, and the register's testbench runs again on the routed netlist, once with the slow and once with the fast delays that OpenSTA writes. The figures of the run named above:

<!-- trim-flow begin -->
<!-- generated by doc/results_table.py; do not edit -->
| figure | value | unit |
|---|---|---|
| violations left after detailed route | 0 |  |
| setup slack, slow (recovery included) | 6.694 | ns |
| hold slack, slow (removal included) | 0.3544 | ns |
| RST_N recovery slack, slow | 6.7797 | ns |
| RST_N removal slack, slow | 0.7462 | ns |
| setup slack, fast (recovery included) | 7.3381 | ns |
| hold slack, fast (removal included) | 0.12 | ns |
| RST_N recovery slack, fast | 7.3701 | ns |
| RST_N removal slack, fast | 0.271 | ns |
| gate-level bench mismatches, slow and fast delays | 0 |  |
| gate-level bench comparisons, slow and fast delays | 2370 |  |
| gate-level X or Z after reset, slow and fast delays | 0 |  |
<!-- trim-flow end -->

## Curves

The foot of each plot names its run: bench, corner, netlist, commit and date. `make plots` draws them from a run folder (`doc/plot_datasheet.py`).

With injection on, the lower and upper IM3 products at 1942.5 and 1957.5 MHz fall together at tt. The envelope is set to about 0.6 of the one that cancels the fixed term, because deeper cancellation splits the two sidebands.

![two-tone spectrum at tt, injection on and off](twotone_tt.png)

Gain and S11 are shown at the five corners from 50 MHz to 6 GHz, with the 1.92 to 1.98 GHz band shaded and the gain and S11 limits dashed.

![gain and S11 against frequency at five corners](gain_corners.png)

IMD against output power comes from the two-tone bench on the transistors, stepped in input level from -30 dBm out per tone to about 5 dB of input past compression, with injection on and off (`make imd-sweep`, extracted core, tt). The level and phase sweeps were run on the netlist before the IN1 tap and the lead's gain cell (their records name the commit) and have not been run again on this revision. IMD near compression is read from these runs and never extrapolated. The model's lines sit beside the points. Being third order, the model holds only well below compression. The table of every level, with its run and CPU time, is in the level sweep record (doc/imd_sweep.md).

![IM3 against output power, transistors and model](imd_sweep.png)

IM3 against the envelope phase is drawn for a 5 MHz bench current into B in place of the circuit's own injection, from the model at three amplitudes and from six transistor runs at the circuit's amplitude (`make phase-sweep`, extracted core, tt). It shows where the optimum lies and why the lead network brings the envelope back close to the detected envelope's own phase. The phase sweep record (doc/phase_sweep.md) gives the figures and runs.

![IM3 against envelope phase, model and transistors](phase_sweep.png)

## Layout

jt_core as drawn by `layout/jt_core.py`, rendered by `layout/render.py` (`make layout-png`) from the drawing of the run's commit.

![layout of jt_core](layout.png)

## Known limits of this revision

- The envelope's phase and amplitude at QA's vbe are flat within a few degrees from 2.5 to 10 MHz, but lag by about 30 degrees at 20 MHz against 5 MHz, where the sidebands split by more than 1.5 dB. The goals and rows of the envelope band that are not met stand on the pending list with their figures.
- The injected envelope is DC-coupled into B, so its average raises QA's bias with the input power, and the mismatch between the gain cell's two quiescent halves reaches B as a DC offset.
- The depth of the injection follows the gain cell's law of about T^0.5, so it is deep at the cold corners and shallow at the hot ones; the trim's phase drifts by up to 1.8 degrees from 27 C at ss_hot.
- The trim's target is the one measured on the previous lead; `make trim-study` has not been run again on this netlist.
- The trim rule reads the envelope's phase at QA's vbe, which no pin shows, so a part cannot yet be trimmed from its pins. The sidebands at 27 C hardly move with the code, and a code chosen by balancing them fails the im3_asym limit at -40 C.
- The IMD model is third order and compared with the transistors at tt only. It leaves out the cascode's charges and the electrothermal terms at 5 MHz (the model note gives its omissions).
- The two-tone bench runs at a fixed 20 ps step, which moves IM3 by up to 0.28 dB at ff_cold against a 4 ps reference (step study in the design review).
- The trim register's route is judged by the router's own violation count, taken before the fill cells are placed. KLayout's DRC and LVS of its GDS are not run, and the flow's `make lvs` fails as installed.
- The register's parasitics come from one nominal RC set at both Liberty corners, with the 5 % derate on nets as well. Icarus applies the SDF delays in the gate-level runs but not its timing checks, so setup and hold are OpenSTA's alone.
- Mismatch samples on the extracted core draw one area for each merged replica group (QR and the dummies), because the extracted netlist writes each group as one device.
