# Joltra

Joltra is a 1.95 GHz driver-amplifier IP for the transmitter of an IHP SG13G2 handset radio. An npn13G2 common-emitter stage with inductive emitter degeneration and an sg13_hv nMOS cascode gives about 15 dB of gain into 50 ohm. It is linearised by envelope injection. A small detector, tapped from the amplifier's base and from the node ahead of Lb, turns the input power into a baseband current, and a mirror whose rppd/cap_cmim zero leads the envelope feeds that current, DC-coupled, back into the base, with the phase at which the envelope-driven products cancel the fixed third-order products at 2f1-f2 and 2f2-f1 alike.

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

Every analog block is a hand-written SPICE subcircuit in `spice/`, sized from the device tables in `tables/`, and the trim register is synthesisable SystemVerilog in `rtl/`. The coils are lumped models with Q = 10 at 1.95 GHz and sit outside the core. The core (jt_core) is drawn by `layout/jt_core.py` and signed off from its extracted netlist.

| block | file | contents |
|---|---|---|
| jt_amp | spice/amp.spice | QA, 16 x npn13G2 Nx=8 at 0.5 mA each; cascode MC with its gate on VCAS |
| jt_det | spice/det.spice | QS and its base-voltage device, 16 instances each; a MIM tap that weights IN1 four times B into QS's base; replica QR and dark replica QZ; mirror to IDET and, cascoded, to ICOPY; injection select (ENV_H) between CS and a held, low-passed gate |
| jt_lead | spice/lead.spice | translinear gain cell whose delta-VBE tail makes its gain rise with temperature; its two outputs meet at R1T, half of QG1's current through the lead mirror and half of the complement straight from QG2, so the quiescent halves cancel and the envelope adds; the lead mirror takes xmp1's gate behind RZ = 11 kohm, and the MIMs on that gate make a zero near 15 MHz against the path's lags; the envelope-phase trim, a binary bank of 15 unit MIMs on that gate switched to VSS by nMOS from TRIM0..TRIM3, with rhigh keepers, each code a lead; RS = 1 kohm from R1T into B, DC-coupled |
| jt_bias | spice/bias.spice | reference npn at 0.5 mA, Rb = 500 ohm into B; VCAS from a replica whose source sits at QA's VCE; the detector's bias, a copy of IREF by ratios on its own cascoded leg |
| jt_tmux | spice/tmux.spice | two VDDD to VDD level shifters, TESTOUT gate and its dummy |
| jt_core | spice/core.spice | jt_amp, jt_det and jt_lead; drawn in layout/jt_core.py, TRIM0..TRIM3 among its ports |
| joltra | spice/joltra.spice | the IP: core, bias, test mux, coils, matching MIMs, the drawn strap estimate in series with Le, and the loss resistors across Lb and at RFOUT |
| jt_trim_reg | rtl/jt_trim_reg.sv | the trim register in the VDDD domain: a 4-bit shift register on SCLK with SDO its last stage, and the output register TRIM[3:0] that SLE loads; placed and routed by the stock OpenROAD flow (flow/) |

![layout of jt_core](doc/layout.png)

## Pins

| pin | kind | notes |
|---|---|---|
| RFIN | RF input | 50 ohm, AC-coupled |
| RFOUT | RF output | 50 ohm, AC-coupled |
| TESTOUT | current output | detector copy when TEST is high, 0.3 V to VDD - 0.5 V |
| IREF | current input | 100 uA sunk, about 0.86 V |
| TEST, ENV_EN | logic inputs | VDDD CMOS |
| TRIM0..TRIM3 | logic inputs | VDDD CMOS, envelope-phase trim code, TRIM3 the MSB; each step leads the envelope; the typical part takes about 1010, a code chosen in simulation by the rule of the datasheet's Envelope-phase trim section; may change while the amplifier runs |
| VDD | supply | 1.4 to 1.6 V |
| VDDD | supply | 1.08 to 1.32 V |
| VSS | ground | |

The trim register sits beside the IP in the VDDD domain, and its TRIM[3:0] drive TRIM3..TRIM0.

| pin | direction | notes |
|---|---|---|
| SCLK | in | serial clock, up to 50 MHz, running only while a code is written |
| RST_N | in | asynchronous reset, low active: TRIM to 1000, shift register to 0000; released with SCLK idle |
| SDI | in | serial data, MSB first, taken at each rising SCLK |
| SLE | in | load strobe: high at a rising SCLK copies the shift register, as it stood before that edge, into TRIM |
| TRIM[3:0] | out | to TRIM3..TRIM0 of the IP |
| SDO | out | the shift register's last stage, for chaining and read-back |

A write is four rising SCLK edges with SLE low, MSB first, then a fifth with SLE high. The load edge shifts as well, and the code in the shift register leaves on SDO while the next one is shifted in.

## Results

The tables below are written by `make results` (`doc/results_table.py` and `doc/cost_table.py`) from the folders of one CI run, which the block below names with the commit of its checkout and its verdicts. Each row gives its limit, the tt figure, the worst place over the corners and mismatch samples that the row names, the margin to the limit there, and the netlist. "extracted core" means jt_core from its extraction (capacitance only, with the strap estimate beside Le) and jt_bias and jt_tmux as schematic transistors; signoff labels these runs "schematic" in its own tables. In the schematic core's table below, "schematic" means jt_core from its blocks' SPICE with their estimated wire loads. "RTL" and "routed netlist" mark the trim register's rows: its RTL in Icarus, and the netlist that the stock flow routed, in Icarus with OpenSTA's delays and in OpenSTA itself. The datasheet gives the same rows with their spread, source and run.

<!-- run begin -->
<!-- generated by doc/results_table.py; do not edit -->
These figures come from the signoff run folders build/signoff/joltra (commit a6bed1f, SIGNOFF OPEN, 2026-12-25), build/signoff/core (commit a6bed1f, SIGNOFF PASS, 2026-12-25) and build/signoff/schematic (commit a6bed1f, SIGNOFF PASS, 2026-12-25).
No bench, circuit, layout, measurement or configuration has changed since commit a6bed1f.
<!-- run end -->

<!-- results begin -->
<!-- generated by doc/results_table.py; do not edit -->
| row | bench.figure | limit | tt | worst | where | margin | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| imr3_typ | twotone.imr3_dbc | at least 35 | 56.941 | 56.941 | tt | 21.94 | dBc | extracted core | met |
| imr3 | twotone.imr3_dbc | at least 35 | 56.941 | 47.588 | ss_hot (worst of 5) | 12.59 | dBc | extracted core | met |
| im3_asym | twotone.im3_asym_db | at most 1.5 | 0.2345 | 1.0435 | ss_cold (worst of 5) | 0.4565 | dB | extracted core | met |
| imr3_mm | twotone.imr3_dbc | at least 35 |  | 54.953 | tt sample 7 (worst of 8) | 19.95 | dBc | extracted core | met |
| im3_asym_mm | twotone.im3_asym_db | at most 1.5 |  | 0.4004 | tt sample 2 (worst of 8) | 1.1 | dB | extracted core | met |
| settle | twotone.settle_ns | at most 1000 | 450 | 640 | ss_cold (worst of 5) | 360 | ns | extracted core | met |
| imr3_off_typ | twotone.imr3_dbc | stretch |  | 50.188 | tt env=0 |  | dBc | extracted core | printed |
| gain | gain.gain_db | at least 12 | 14.703 | 13.197 | ss_hot (worst of 5) | 1.197 | dB | extracted core | met |
| test_shift | gain.test_shift_db | at most 0.3 | 1e-05 | 2e-05 | ff_hot (worst of 5) | 0.3 | dB | extracted core | met |
| stability | gain.mu_min | at least 1 | 1.0642 | 1.058 | ss_hot (worst of 5) | 0.05798 |  | extracted core | met |
| s11 | gain.s11_max_db | at most -9, stretch | -23.412 | -15.55 | ff_cold (worst of 5) | 6.55 | dB | extracted core | met |
| idle | idle.idd_ma | at most 12 | 8.2166 | 8.2166 | tt | 3.783 | mA | extracted core | met |
| test_rise_typ | testpin.rise_ua | stretch | 2.4878 | 2.4878 | tt |  | uA | extracted core | printed |
| test_rise_low | testpin.rise_ua | at least 0 |  | 2.1789 | ss_cold temp=27, 3sigma of 12 samples (worst of 6) | 2.179 | uA | extracted core | met |
| test_rise_high | testpin.rise_ua | at most 100 |  | 2.8174 | ff_hot temp=27, 3sigma of 12 samples (worst of 6) | 97.18 | uA | extracted core | met |
| test_rise_cold | testpin.rise_ua | stretch |  | 4.3946 | tt temp=-40 |  | uA | extracted core | printed |
| test_rise_hot | testpin.rise_ua | stretch |  | 1.6844 | tt temp=85 |  | uA | extracted core | printed |
| vce_max | p1db.vce_max_v | at most 1.2 | 0.897 | 0.9332 | ff_cold (worst of 5) | 0.2668 | V | extracted core | met |
| op1db | p1db.op1db_dbm | at least 2, stretch | 5.3898 | 2.5057 | ss_hot (worst of 5) | 0.5057 | dBm | extracted core | met |
| model_imr3_on | model.imr3_on_dbc | stretch | 56.565 | 56.565 | tt |  | dBc | extracted core | printed |
| model_imr3_off | model.imr3_off_dbc | stretch | 50.693 | 50.693 | tt |  | dBc | extracted core | printed |
| trim_failures | trim_rtl.failures | at most 0 | 0 | 0 | tt | 0 |  | RTL | met |
| trim_checks | trim_rtl.checks | at least 100 | 1185 | 1185 | tt | 1085 |  | RTL | met |
| trim_unknowns | trim_rtl.unknown_outputs | at most 0 | 0 | 0 | tt | 0 |  | RTL | met |
| trim_route | trim_flow.drc_violations | at most 0 | 0 | 0 | tt | 0 |  | routed netlist | met |
| trim_setup_slow | trim_flow.setup_slack_slow_ns | at least 0 | 6.694 | 6.694 | tt | 6.694 | ns | routed netlist | met |
| trim_hold_slow | trim_flow.hold_slack_slow_ns | at least 0 | 0.3544 | 0.3544 | tt | 0.3544 | ns | routed netlist | met |
| trim_setup_fast | trim_flow.setup_slack_fast_ns | at least 0 | 7.3381 | 7.3381 | tt | 7.338 | ns | routed netlist | met |
| trim_hold_fast | trim_flow.hold_slack_fast_ns | at least 0 | 0.12 | 0.12 | tt | 0.12 | ns | routed netlist | met |
| env_phase | envphase.vbe_phase_deg | at least -30, at most 30 | -3.537 | -4.9077 | ff_hot (worst of 5) | 25.09 | deg | extracted core | met |
| b_pole | envphase.zb_phase_deg | at least -4.76 | -2.6949 | -2.9848 | ss_hot (worst of 5) | 1.775 | deg | extracted core | met |
| env_dc_shift | idle.iqa_env_shift_pct | at most 1 | 0.18884 | 0.33471 | ss_hot (worst of 5) | 0.6653 | % | extracted core | met |
| env_dc_shift_mm | idle.iqa_env_shift_pct | at most 1 |  | 1.1159 | tt sample 4 (worst of 8) | -0.1159 | % | extracted core | missed, pending |
| env_toggle | toggle.iqa_excursion_pct | at most 1 | 0.2653 | 0.4144 | ff_cold (worst of 5) | 0.5856 | % | extracted core | met |
| stability_band | gain.mu_min_band | at least 1.05 | 1.0789 | 1.0767 | ss_hot (worst of 5) | 0.02669 |  | extracted core | met |
| stability_band_prime | gain.mup_min_band | at least 1.05 | 1.0716 | 1.0627 | ss_hot (worst of 5) | 0.01275 |  | extracted core | met |
| bias_pm | loop.bias_pm_deg | at least 45 | 72.983 | 68.765 | ff_cold (worst of 5) | 23.76 | deg | extracted core | met |
| bias_gm | loop.bias_gm_db | at least 10 | 57.715 | 52.293 | ff_cold (worst of 5) | 42.29 | dB | extracted core | met |
| env_loop | loop.env_loop_max | at most 0.3 | 0.11314 | 0.13488 | ss_cold (worst of 5) | 0.1651 |  | extracted core | met |
| startup | startup.startup_ok | at least 1 | 1 | 1 | tt (worst of 5) | 0 |  | extracted core | met |
| startup_swapped | startup.startup_ok | at least 1 |  | 1 | tt env=0 test=1 (worst of 5) | 0 |  | extracted core | met |
| startup_settle | startup.startup_settle_ns | at most 1000 | 451.24 | 451.24 | tt (worst of 5) | 548.8 | ns | extracted core | met |
| trim_step | trim.trim_step_max_deg | at most 2 | 1.0397 | 1.306 | ss_cold (worst of 5) | 0.694 | deg | extracted core | met |
| trim_monotonic | trim.trim_step_min_deg | at least 0.5 | 0.6568 | 0.54323 | ff_hot (worst of 5) | 0.04323 | deg | extracted core | met |
| trim_amplitude | trim.trim_amp_span_db | at most 1 | 0.4199 | 0.903 | ss_cold (worst of 5) | 0.097 | dB | extracted core | met |
| trim_drift | trim.trim_drift_deg | at least -1.5, at most 1.5 | 9.7323e-07 | -1.7828 | ss_hot (worst of 5) | -0.2828 | deg | extracted core | missed, pending |
| trim_gain_shift | gain.trim_gain_shift_db | at most 0.1 | 3e-05 | 7e-05 | ff_cold (worst of 5) | 0.09993 | dB | extracted core | met |
| trim_s11_shift | gain.trim_s11_shift_db | at most 0.1 | 0.00014941 | 0.00028631 | ff_cold (worst of 5) | 0.09971 | dB | extracted core | met |
| trim_code | twotone.trim_code | stretch | 10 | 10 | tt (worst of 5) |  |  | extracted core | printed |
| trim_code_mm | twotone.trim_code | stretch |  | 12 | tt sample 1 (worst of 8) |  |  | extracted core | printed |
| gate_failures | trim_flow.gate_failures | at most 0 | 0 | 0 | tt | 0 |  | routed netlist | met |
| gate_checks | trim_flow.gate_checks | at least 200 | 2370 | 2370 | tt | 2170 |  | routed netlist | met |
| gate_unknowns | trim_flow.gate_unknown_outputs | at most 0 | 0 | 0 | tt | 0 |  | routed netlist | met |
| model_injection_gain | model.injection_gain_db | at least 6 | 5.8728 | 5.8728 | tt | -0.1272 | dB | extracted core | missed, pending |
| imr3_2m5 | twotone.imr3_dbc | at least 35 |  | 56.567 | tt record=8e-07 spacing=2500000.0 | 21.57 | dBc | extracted core | met |
| im3_asym_2m5 | twotone.im3_asym_db | at most 1.5 |  | 0.107 | tt record=8e-07 spacing=2500000.0 | 1.393 | dB | extracted core | met |
| imr3_off_2m5 | twotone.imr3_dbc | stretch |  | 50.074 | tt env=0 record=8e-07 spacing=2500000.0 |  | dBc | extracted core | printed |
| imr3_10m | twotone.imr3_dbc | at least 35 |  | 57.553 | tt spacing=10000000.0 | 22.55 | dBc | extracted core | met |
| im3_asym_10m | twotone.im3_asym_db | at most 1.5 |  | 1.379 | tt spacing=10000000.0 | 0.121 | dB | extracted core | met |
| imr3_off_10m | twotone.imr3_dbc | stretch |  | 50.313 | tt env=0 spacing=10000000.0 |  | dBc | extracted core | printed |
| imr3_20m | twotone.imr3_dbc | at least 35 |  | 54.101 | tt spacing=20000000.0 | 19.1 | dBc | extracted core | met |
| im3_asym_20m | twotone.im3_asym_db | at most 1.5 |  | 3.341 | tt spacing=20000000.0 | -1.841 | dB | extracted core | missed, pending |
| imr3_off_20m | twotone.imr3_dbc | stretch |  | 50.409 | tt env=0 spacing=20000000.0 |  | dBc | extracted core | printed |
| imr3_on_ss_cold | twotone.imr3_dbc | stretch |  | 58.329 | ss_cold |  | dBc | extracted core | printed |
| imr3_off_ss_cold | twotone.imr3_dbc | stretch |  | 48.019 | ss_cold env=0 |  | dBc | extracted core | printed |
| imr3_on_ss_hot | twotone.imr3_dbc | stretch |  | 47.588 | ss_hot |  | dBc | extracted core | printed |
| imr3_off_ss_hot | twotone.imr3_dbc | stretch |  | 44.707 | ss_hot env=0 |  | dBc | extracted core | printed |
| imr3_on_ff_cold | twotone.imr3_dbc | stretch |  | 57.526 | ff_cold |  | dBc | extracted core | printed |
| imr3_off_ff_cold | twotone.imr3_dbc | stretch |  | 52.296 | ff_cold env=0 |  | dBc | extracted core | printed |
| imr3_on_ff_hot | twotone.imr3_dbc | stretch |  | 57.114 | ff_hot |  | dBc | extracted core | printed |
| imr3_off_ff_hot | twotone.imr3_dbc | stretch |  | 51.861 | ff_hot env=0 |  | dBc | extracted core | printed |
| im3_asym_code_step | twotone.im3_asym_db | at most 1.5 |  | 1.6159 | ss_cold trim_offset=1 (worst of 4) | -0.1159 | dB | extracted core | missed, pending |
<!-- results end -->

Goals of the same run:

<!-- goals begin -->
<!-- generated by doc/results_table.py; do not edit -->
| goal | figure and bound | status |
|---|---|---|
| injection_gain_db | 6.753 (at least 6) | pass |
| test_rise_spread_low | 0.87583 (at least 0.8) | pass |
| test_rise_spread_high | 1.1325 (at most 1.2) | pass |
| model_error_on_db | 0.3752 (at most 2) | pass |
| model_error_off_db | 0.5051 (at most 2) | pass |
| injection_gain_2m5_db | 6.4925 (at least 6) | pass |
| injection_gain_10m_db | 7.2406 (at least 6) | pass |
| injection_gain_20m_db | 3.6922 (at least 6) | missed, pending |
| injection_gain_ss_cold_db | 10.31 (at least 6) | pass |
| injection_gain_ss_hot_db | 2.8807 (at least 6) | missed, pending |
| injection_gain_ff_cold_db | 5.2296 (at least 6) | missed, pending |
| injection_gain_ff_hot_db | 5.2527 (at least 6) | missed, pending |
<!-- goals end -->

The schematic core (`signoff run signoff/schematic.toml`): jt_core from its blocks' SPICE with their estimated wire loads, jt_bias and jt_tmux schematic, two tones at tt with injection on and off. The specification judges the injection gain on this netlist.

<!-- schematic-results begin -->
<!-- generated by doc/results_table.py; do not edit -->
| row | bench.figure | limit | tt | worst | where | margin | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| imr3_schematic | twotone.imr3_dbc | at least 35 | 55.793 | 55.793 | tt | 20.79 | dBc | schematic | met |
| im3_asym_schematic | twotone.im3_asym_db | at most 1.5 | 0.1488 | 0.1488 | tt | 1.351 | dB | schematic | met |
| settle_schematic | twotone.settle_ns | at most 1000 | 450 | 450 | tt | 550 | ns | schematic | met |
| imr3_off_schematic | twotone.imr3_dbc | stretch |  | 49.368 | tt env=0 |  | dBc | schematic | printed |
| trim_code_schematic | twotone.trim_code | stretch | 10 | 10 | tt |  |  | schematic | printed |
<!-- schematic-results end -->

<!-- schematic-goals begin -->
<!-- generated by doc/results_table.py; do not edit -->
| goal | figure and bound | status |
|---|---|---|
| injection_gain_schematic_db | 6.4244 (at least 6) | pass |
<!-- schematic-goals end -->

The drawn core alone (`signoff run signoff/core.toml`, extracted):

<!-- core-results begin -->
<!-- generated by doc/results_table.py; do not edit -->
| row | bench.figure | limit | tt | worst | where | margin | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| core_gain | core.gain_db | at least 12 | 15.014 | 13.278 | ss_hot (worst of 5) | 1.278 | dB | layout | met |
<!-- core-results end -->

## Simulation cost

The block below is written by `make results` from the CI run named above, made on an 8-core machine: the whole run's real and CPU time from GNU time around `.ci/run`, and each bench's CPU time from the analysis time that its logs print, with up to eight runs at once, so each run is slower than it would be alone. For twotone, gain and idle the log's figure covers the last analysis only (the two-tone run after its level runs, the TEST-high sweep, the injection-off transient). The model bench prints the CPU time of all its ngspice runs, trim_rtl that of Icarus, and trim_flow that of every tool it starts (the flow, extraction, OpenSTA and the gate-level runs). The step, method, dwell and record of the long benches come from the step study in the design review, which also gives their CPU time at tt and how many runs shared the machine.

<!-- cost begin -->
<!-- generated by doc/cost_table.py; do not edit -->
The whole CI run took 84.4 minutes of real time and 575.8 CPU minutes (user and system time of `.ci/run` under GNU time, every run of every configuration, the faults and the tests); spread over 2 cores, that CPU time is 288 minutes of real time.

| bench | runs | CPU minutes a run, mean | most | total CPU minutes |
|---|---|---|---|---|
| envphase | 5 | 0.11 | 0.20 | 0.6 |
| gain | 5 | 0.02 | 0.03 | 0.1 |
| idle | 13 | 0.22 | 0.33 | 2.8 |
| loop | 5 | 0.06 | 0.10 | 0.3 |
| model | 1 | 0.56 | 0.56 | 0.6 |
| p1db | 5 | 30.37 | 33.87 | 151.8 |
| startup | 10 | 0.22 | 0.63 | 2.2 |
| testpin | 39 | 2.51 | 3.13 | 97.7 |
| toggle | 5 | 6.25 | 7.39 | 31.3 |
| trim | 5 | 0.27 | 0.42 | 1.4 |
| trim_flow | 1 | 1.15 | 1.15 | 1.1 |
| trim_rtl | 1 | 0.00 | 0.00 | 0.0 |
| twotone | 28 | 8.58 | 11.15 | 240.1 |
| twotone (schematic) | 2 | 6.44 | 6.44 | 12.9 |
| core | 5 | 0.06 | 0.12 | 0.3 |
| all | | | | 543.1 |
<!-- cost end -->

## IMD model and sweeps

The IMD model in `model/` follows the method of nonlinear currents of "Analysis of Envelope Signal Injection for Improvement of RF Amplifier Intermodulation Distortion" (section II). It takes QA's coefficients from isothermal sweeps of one QA instance at its operating point, every linear transfer from AC runs of the IP at the corner, QS's Ic(VBE) averaged over the two-tone cycle, and the cascode's distortion as a second nonlinear device. The command bench `model` runs it through signoff at the corner that signoff gives and prints both sidebands with injection on and off. Its rows and the goals that hold it within 2 dB of the two-tone bench at tt are in the tables above. doc/model.md gives its equations, parameters and omissions.

Sweeps run outside CI and are recorded in doc/ with their date, corner, netlist and runs, failures included. The records in doc/ are of the lead before the DC-coupled redesign and have not been run again (pending list):
- `make imd-sweep` steps the two-tone bench at tt from -30 dBm out per tone to past compression, injection on and off, with the model's lines beside it (doc/imd_sweep.md).
- `make phase-sweep` replaces the circuit's injection by a 5 MHz bench current into B and sweeps its phase, in the model at three amplitudes and on the transistors at six phases (doc/phase_sweep.md).
- `make trim-study` measures the trim's target, the phase at QA's vbe where theta is zero, with two-tone runs at code 1000 and injection on and off at 27 C and nominal supplies on each process, and then checks the search: two-tone runs at the chosen code and both neighbours at 27 C on each process and in the two samples that split the most (doc/trim_study.md).
- `make depth-table` runs the two-tone bench with injection on and off at every corner and in the eight samples at tt, and the envelope path's phase at each corner and at 27 C. `sweeps/depth.py` turns them into the depth and phase budget (doc/depth_budget.md): the depth r, theta and gamma of each case, and the split that the trim's remaining phase error would leave by the split formula that the record gives.

## Commands

```
make twotone    # two tones at tt: both IM3 sidebands and IMR3
make gds        # draws jt_core into build/gds (never committed)
make schematic  # jt_core's blocks with their estimated wire loads, into build/sch, for signoff/schematic.toml
make test       # pytest, the GDS, then signoff run on every configuration in signoff/, then the pending list
make results RUN=build/signoff/joltra   # README and datasheet tables from a run
make plots RUN=build/signoff/joltra     # the datasheet's plots from the same run
make tables     # the npn13G2 and sg13_hv device tables and their plots
make model-run  # the IMD model at tt (signoff sim ... model)
make imd-sweep  # two-tone level sweep to past compression, about 22 runs of 3 to 11 CPU minutes
make phase-sweep  # envelope-phase sweep, model and 6 to 9 two-tone runs
make depth-table  # depth and phase budget, 26 two-tone runs and 10 envphase runs
make trim-study   # the trim's target and the search's own check, about 40 two-tone runs
make trim-rtl   # the trim register's testbench in Icarus, into build/trim_rtl (NETLIST=, SDF= for a gate-level run)
make trim-flow  # the register through the stock flow, OpenSTA and the gate-level bench, into build/trim_flow
```

`make test` is what CI runs (`.ci/run`), from a clone with an empty HOME. It needs ngspice, KLayout, Magic and netgen, Icarus Verilog, Yosys, OpenROAD and OpenSTA with the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with NumPy, pytest, matplotlib and gdstk (installed on first use), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool the project needs and does not contain. `signoff run signoff/joltra.toml` simulates every bench at every corner and mismatch sample that the locked limits name and judges each figure, and runs the trim register's two command benches once: trim_rtl (the register's testbench in Icarus) and trim_flow (the stock OpenROAD flow through detailed route, OpenSTA at the slow and fast Liberty, and the testbench again on the routed netlist); `signoff run signoff/core.toml` runs KLayout DRC, LVS and extraction on the drawn core and judges its gain alone (the kit's deck flags N+ active under LU.b only where no part of it lies within 20 um of a substrate tie, so `make gds` asks it of each part and stops the build otherwise); `signoff run signoff/schematic.toml` runs the two-tone bench at tt, injection on and off, with jt_core from its blocks' SPICE and their estimated wire loads, for the injection gain that the specification judges on schematic transistors. The last line of each run is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` is a failure. The limits files `signoff/joltra.limits.toml` and `signoff/core.limits.toml` are exact copies of the locked specification limits and are never edited here.

The project adds rows of its own in `signoff/joltra.toml`: the envelope phase at QA's vbe (env_phase), the two-tone rows at 2.5, 10 and 20 MHz spacing with injection on and off and their injection-gain goals (imr3_2m5, im3_asym_2m5, imr3_off_2m5 and the same at 10m and 20m), injection on and off at each corner with an injection-gain goal at each (imr3_on_ss_cold, imr3_off_ss_cold and so on), the split one code either side of the chosen one at ss_cold and ff_cold (im3_asym_code_step), B's 5 MHz pole (b_pole), the change of QA's current with ENV_EN at rest (env_dc_shift, and under mismatch) and while it toggles under two tones (env_toggle), stability from 0.5 to 10 GHz (stability_band, stability_band_prime), the bias loop's margins (bias_pm, bias_gm), the envelope loop's gain (env_loop), start-up from power-up (startup, startup_swapped, startup_settle), the envelope-phase trim at every corner (trim_step, trim_monotonic, trim_amplitude and trim_drift, from the trim bench's AC runs at all sixteen codes, and trim_gain_shift and trim_s11_shift from the gain bench at codes 0000 and 1111), the code that the two-tone search chose (trim_code and trim_code_mm, printed), the trim register's bench on the routed netlist with the slow and the fast delays (gate_failures, gate_checks, gate_unknowns), and the IMD model's own injection gain at tt (model_injection_gain). Planted faults in `tests/faults/` are applied to copies by signoff's faults check: Rb ten times too long (rb_decimal, caught by b_pole), the detector's bias ten times too large (ibd_decimal, caught by model_injection_gain), the trim pins wired into the core in reverse bit order (trim_reversed, caught by trim_step), the trim register's output register reset written as synchronous (trim_sync_reset, caught by trim_failures) and, on the drawn core, a detector mirror device drawn with its gate on the wrong net (mpc_gate_on_go, caught by LVS) and the cascode row drawn without its substrate ties (cascode_ties_removed, caught by the layout script's tie check, which `make gds` runs).

## Pending

`signoff/pending` lists every row, goal or part that is not met or not built yet, with its reason, and CI prints it after the verdicts. Each row gives its figure and reason in the file. At this revision it holds the envelope band's 20 MHz split and goal, the injection-gain goals at ss_hot, ff_hot and ff_cold and the temperature law behind them, the split one code above the chosen one at ss_cold, the trim's drift at ss_hot, the DC shift of QA's bias between ENV_EN states under mismatch, the model's own injection gain and the fault ibd_decimal that it carries, jt_bias's missing wire loads, the CI's cost, and the sweeps and the trim study, which have not been run on the DC-coupled lead. In the clean-clone CI run of a6bed1f named above the drawn core and the schematic core signed off (SIGNOFF PASS), and the IP ended SIGNOFF OPEN, with every failing row, goal and fault on the list. The release run has not been made on this revision.

## Documents

- `doc/design_review.rst`: the faults found in reviews, with the fix as built and the run that covers each, and the step study of the long benches.
- `doc/notes.md`: design failures met on the way, with cause and fix, and the diagnosis tables.
- `doc/model.md`: the IMD model's equations, where each parameter comes from, and what it leaves out.
- `doc/imd_sweep.md` and `doc/phase_sweep.md`: the level and phase sweep records (generated by `sweeps/`).
- `doc/depth_budget.md` and `doc/trim_study.md`: the depth and phase budget and the trim's target and search check (generated by `sweeps/`).
- `doc/datasheet.md`: pins, operating conditions, every figure with its spread, source and run, and the main curves.
