# Design notes

Failures met while building the first circuit, each with its cause and the fix we made. Figures are from schematic runs at tt unless a corner is named.

## Device tables

- **fT too low at small currents.** Reading |h21| at one fixed frequency gave an fT that fell away at low IC, because the fixed frequency sat below the -20 dB/decade region there. We now extrapolate from the point where |h21| = 10, and the table prints the slope at that point (close to -20 dB/decade) as a check.
- **DC gm below the small-signal gm.** The kit's npn13G2 has self-heating, so gm taken from a DC sweep is 4.5 to 9 % below the AC value at our currents. The tables take gm from the AC run, and the IMD model must take its RF coefficients from AC or isothermal runs, not from DC derivatives.
- **Operating-point gm is internal.** The model's own gm output refers to the internal base-emitter junction and reads about 45 % above the terminal gm at 62.5 uA per Nx. The tables use the terminal figure.
- **MOS capacitances without overlap.** The first MOS table took Cgs from the intrinsic charge only, which put fT far too high. The table now adds the overlap capacitances.
- **Library names lowercased.** ngspice lowercases the section name of a `.lib` call read line by line, so a mixed-case section is not found. The table decks use the kit's lowercase names.

## Amplifier and envelope path

- **Quadrature injection raises both sidebands.** The plan placed the injected envelope at QA's vbe about 84 degrees ahead of the detected envelope. With an ideal 5 MHz current fed into B (QA alone at tt, 50 ohm source), injection off gave IMR3 48.9 dBc. Injection at 90 degrees lowered it to 39.5 dBc and at 180 degrees to 37.7 dBc. In phase, 0.9 uA gave 61.3 dBc. So the term that cancels the fixed IM3 is a vbe in phase with the envelope, and since B's 5 MHz impedance is nearly real (under 4 degrees of lag), the current into B must be close to in phase as well. We kept the lead network to cancel the lags of the detector, mirror and B, and set the mirror polarity so that the injected vbe follows the envelope. The row env_phase now holds that phase within 30 degrees at every corner.
- **Sidebands split where the cancellation is deepest.** With K = 2.5 the two-tone bench gave IMR3 65.06 dBc and 0.32 dB of asymmetry at tt, but ss_cold gave 1.58 dB (at 69.8 dBc), ff_cold 2.13 dB (at 49.3 dBc), and three mismatch samples at tt 3.88, 0.70 and 3.06 dB (twotone, schematic). Near full cancellation the residual is small, so a few degrees between the fixed term and the injected term split the sidebands by more than the specification's 1.5 dB. The detector's rise also grows 1.8 times from 27 C to -40 C (testpin at tt), which pushes the cold corners towards full cancellation. We lowered K to 2, about 0.7 of the deepest point of the amplitude sweep at tt, so that the residual stays mostly the symmetric fixed term. With K = 2 (and C1 9.1 pF) tt gives 58.93 dBc and 0.06 dB, ss_cold 0.03 dB, ss_hot 0.10 dB and seven of the eight mismatch samples 0.03 to 0.84 dB. The fast corners got no better: ff_cold 3.45 dB (at 51.5 dBc) and ff_hot 1.78 dB (at 59.2 dBc), and sample 5 gives 1.94 dB. At ff_cold both sidebands improved as K fell, so the fast corners need less envelope than tt, while ss_hot (44.4 dBc) needs more. A fixed K cannot follow that spread, and the rows im3_asym and im3_asym_mm stay on the pending list after these two attempts.
- **C1 time constant at the limit.** C1 of 9.6 pF with R1 and B gave 100.5 ns, over the 100 ns that the settling budget allows. C1 is now 9.1 pF (96 ns), which moves the lead by less than 1 degree.
- **Two-tone level off by 0.16 dB at ss_hot.** The one-tone run that sets the input level assumed that two tones compress like one. At ss_hot, where the gain is lowest, the two-tone output landed at -10.16 dBm and the bench voided the run. Two tones compress each tone three times as much as one tone of the same amplitude, so the one-tone run now drives sqrt(3) times the amplitude per tone and aims at sqrt(3) times 0.1 V, in two passes.
- **VCAS held by the current source, not by the replica.** The replica's VGS at 5 uA/um plus 0.75 V across its rppd asks for about 1.56 V at tt, which the 100 uA pMOS source cannot reach from 1.5 V. It runs in triode, and VCAS sits 0.13 to 0.24 V below VDD at every corner (1.366 V at tt, 1.324 V at ss_cold, 1.361 V at ff_cold; operating point, schematic). QA's VCE is then 0.38 V at ss_cold, below the 0.45 V of the tables, and past compression it reaches 1.31 V at ff_cold against the specification's 1.2 V (p1db). The replica's source at VSS also missed xmc's 0.1 V of body effect. The generator was rebuilt (see Cascode bias and stability below).
- **A branch current read as a constant.** `@r...[i]` of a resistor inside the coil subcircuit printed a constant in transient. QA's current is now taken from the voltage across the loss resistor of Le.
- **Calibration value lost.** The one-tone level run stored its result in a vector, which `destroy all` removed before the two-tone run. The value is now copied into a shell variable first.

## Test mux

- **Switches nearly off at ss_cold.** With the nMOS bodies on VSS, both devices of the TESTOUT gate were nearly off around 0.6 V at VDD 1.4 V, and even 640 um dropped 126 mV at 100 uA. Each switch now takes its body from its source side, the nMOS in isolated p-wells, and 560 um drops at most 37 mV.
- **Leakage with every body on ICOPY.** Tying all switch bodies to ICOPY drew 14 uA at ff_hot through junctions that TESTOUT forward-biased while open. The TESTOUT pair now has body switches that tie its bodies to the rails when it is off.
- **Body switch in the wrong well.** A first body switch sat in the wrong well type and drew 5 uA. It was replaced by the pair of xbn and xbp switches now in the netlist.

## Simulation cost

- **Two-tone run far over its budget.** A 1.4 us two-tone run at a 4 ps step takes about 22 minutes on one thread, against the 3 minutes budgeted. The netlist has 1098 equations (72 npn13G2 instances with self-heating and 49 sg13_hv instances), and each Newton iteration costs about 1 ms. No step was rejected, so the time is in device evaluation, not in step control.

## Cascode bias and stability

The cascode gate now comes from an sg13_hv replica (xmrep, xmc's density and finger) whose source sits on 4.4 kohm of rppd, so that its source carries the target VCE and its VGS carries xmc's body effect. A 100 uA pMOS source biased near weak inversion (0.25 uA/um) feeds it and stays saturated up to about VDD - 0.15 V. At 1.4 V and the slow corners it drops to 80 uA and clamps VCAS 70 to 90 mV below VDD. Operating points (review/vcas_op.sp, schematic):

| corner | VCAS (V) | VCE of QA (V) | VGS of xmc (V) | replica current (uA) |
|---|---|---|---|---|
| tt | 1.311 | 0.431 | 0.875 | 96 |
| ss_cold | 1.333 | 0.379 | 0.951 | 80 |
| ss_hot | 1.314 | 0.385 | 0.926 | 81 |
| ff_cold | 1.212 | 0.403 | 0.805 | 99 |
| ff_hot | 1.202 | 0.414 | 0.784 | 100 |

- **Replica source too low.** With the replica's source at 0.28 to 0.32 V (rppd l = 24 um at 50 uA), VCAS was 1.06 to 1.08 V at the fast corners and VCE 0.29 to 0.33 V everywhere. QA then compressed early: at ff_cold the p1db sweep started only 9.3 dB below compression and the measurement refused the run, and ss_cold gave op1db 1.17 dBm against 2.63 dBm before (p1db, schematic, about 13 CPU minutes each, read from ps). We raised the source to about 0.37 V (VCAS 1.16 V at ff_cold). That gave vce_max 1.027 V and op1db 3.09 dBm at ff_cold (10.1 CPU minutes), but ff_hot fell to op1db 1.56 dBm with a peak VCE of only 0.92 V (9.3 CPU minutes). The source now sits at 0.43 V at tt, which leaves VCAS 1.21 V at ff_cold and the peak VCE 94 mV under the limit.
- **VCAS slow at power-up.** At 50 uA the replica's source slewed xcvcas (9.6 pF) for 240 ns and VCAS settled to 5 mV only after 682 ns at tt (startup). The source now carries 100 uA with a 25 uA bias branch, and VCAS settles in 448 ns at tt.
- **Start-up check too strict.** The first start-up bench asked for VCAS below VDD - 0.1 V, which the clamp at ss_cold misses by design (1.333 V at 1.4 V). The bench now checks that the replica conducts (its source above 0.15 V) and that QA's VCE is above 0.15 V.
- **mu at the band edges.** With the first circuit's ports, mu was 1.022 to 1.032 at 0.5 GHz and mu' 1.027 to 1.030 at 10 GHz over the corners (gain). Both are band-edge effects of lossless port networks: |S22| is 0.972 at 0.5 GHz, where Cout and Ld form the output, and |S11| is 0.967 at 10 GHz, where Lb's reactance dominates the input. A series rppd in the Cout branch fixed mu but cost 0.6 dB of gain at ff_cold. We placed 1.8 kohm of rppd from RFOUT to VSS instead (mu_min_band 1.076 to 1.082, 0.2 dB of gain) and 2.8 kohm across Lb (mup_min_band 1.066 to 1.080 at 10 GHz, under 0.1 dB of gain). Neither carries DC, and the one across Lb is shorted by Lb at baseband, so B's 5 MHz impedance does not move.
- **An rppd is never negligible at 10 GHz.** A 1000 um rppd (about 235 kohm) across Lb raised mu' from 1.030 to 1.093 at ff_cold through its own substrate capacitance, so the resistor values above were chosen with the real device in place.

## Loops and start-up

The loop bench (benches/loop.sp) cannot put a series source inside the IP. It takes the 2x2 admittance of the two nodes at each cut from two shunt current injections, removes the cut element (xrx at NB for the bias loop, C1 at R1T for the envelope loop) and solves Middlebrook's voltage and current injections at the cut. The same equations, checked in a scratch Python script on a transconductor with a resistor in its feedback path and on a mirror with a capacitor, gave the directly computed loop gain exactly for both directions of the cut. The bench's own ngspice code has no test in the project yet.

- **Bias loop.** Its DC gain is 22 (ss_hot) to 238 (ff_cold). It crosses unity at 0.32 to 0.66 GHz with 68.7 to 79.5 degrees of phase margin, so the MIM across xrx is not needed. Its phase does not reach -180 degrees below 20 GHz, so the bench takes the gain margin at 20 GHz (52 dB or more).
- **Envelope loop.** It is positive feedback and peaks near 28 MHz, where Cd and C1 both pass, at 0.054 (ss_hot) to 0.100 (ff_cold).
- **Start-up.** VDD, VDDD and IREF ramp from 0 over 50 ns, and the bench runs 1.2 us and takes the settled values from its last 100 ns. The npn reference, the VCAS replica and both level shifters reach their working state at every corner, with TEST low and ENV_EN high and the other way round. The last node settles 382 to 609 ns after the ramp starts, and QA's current sets the time at the slow corners.
- **Settling read at the end of the run.** The first start-up bench ran 800 ns and took its settled values from the last 50 ns, so a settle time could never exceed 800 ns and the 1 us check could not fail. It now runs 1.2 us.

Figures by corner with the circuit as built (schematic). CPU time is the analysis time that each log reports.

| corner | mu_min_band | mup_min_band | gain (dB) | bias_pm_deg | bias_gm_db | env_loop_max | startup_settle_ns (worse state) | vce_max (V) | op1db (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.079 | 1.073 | 15.33 | 72.9 | 57.7 | 0.077 | 489 | 1.043 | 3.66 |
| ss_cold | 1.077 | 1.068 | 15.32 | 70.7 | 58.6 | 0.091 | 609 | 0.960 | 2.73 |
| ss_hot | 1.076 | 1.066 | 13.54 | 79.5 | 62.4 | 0.054 | 545 | 0.859 | 0.78 |
| ff_cold | 1.082 | 1.080 | 16.60 | 68.7 | 52.3 | 0.100 | 430 | 1.106 | 4.34 |
| ff_hot | 1.081 | 1.079 | 15.21 | 74.7 | 56.0 | 0.066 | 398 | 1.004 | 2.75 |

The loop and start-up runs take 0.5 to 1.5 and 1.8 to 3.5 CPU seconds by their logs, and a whole gain run under 2 seconds. Each p1db run took 8.3 to 10.4 CPU minutes and each two-tone run 4.6 to 5.0, by the shell's time.

- **Lower VCE moves the IM3 balance.** With VCE at 0.43 V instead of 0.48 V at tt, the two-tone bench gives IMR3 56.01 dBc and 1.14 dB of asymmetry, against 58.89 dBc and 0.07 dB in the first circuit (4.7 CPU minutes). Injection off gives 48.18 dBc. The same netlist with VCAS forced back to 1.366 V gives 59.03 dBc and 0.02 dB, and forced to its own 1.311 V gives 56.26 dBc and 1.01 dB, so the DC VCE, not the VCAS generator's baseband impedance, moves the fixed IM3 term against the injected one. At the fast corners the split shrank (ff_cold 3.12 dB at 54.06 dBc, ff_hot 1.46 dB at 51.31 dBc), and ss_cold gives 0.42 dB at 63.18 dBc. The envelope's amplitude and phase must be set again for the new VCE.

## Headroom floor at ss_cold

At ss_cold and 1.4 V the clamp, not the replica, sets VCAS (1.333 V), and QA keeps 0.379 V of VCE at rest. We bounded that floor by forcing VCAS at ss_cold (review/dr19_floor.sh, which drives VCAS from a bench source through 200 ohm and 1 uH, so that xcvcas still grounds the gate at RF; VCAS read from review/vcas_op.sp). Every run is schematic at ss_cold. The gain column is from the gain bench, the others from p1db and twotone, whose forced sweep starts at -27 dBm because the lower VCAS compresses QA sooner.

| VCAS (V) | VCE at rest (V) | gain (dB) | op1db (dBm) | vce_max (V) | IMR3 (dBc) | asymmetry (dB) |
|---|---|---|---|---|---|---|
| 1.333, not forced | 0.379 | 15.32 | 2.73 | 0.960 | 63.18 | 0.42 |
| 1.330 | 0.376 | 15.32 | | | | |
| 1.284 | 0.338 | 15.25 | | | | |
| 1.235 | 0.298 | 15.17 | 0.46 | 0.821 | | |
| 1.187 | 0.259 | 15.06 | -0.89 | 0.739 | 54.43 | 0.11 |
| 1.138 | 0.219 | 14.95 | | | | |

Gain falls by only 0.4 dB from 0.38 to 0.22 V of VCE, and IMR3 stays far above 35 dBc at 0.26 V. op1db is what the floor costs: about 0.9 dB for every 30 mV of VCE below the built point, so the stretch row's 2 dBm at ss_cold needs about 0.35 V of VCE there.

## Crossings

Run once outside CI from a copy of the configuration with seven more corners, each bench at one corner at a time (schematic). The fast-MOS corners use fast MOS with worst-case-speed rppd, cap_cmim and npn13G2, and the slow-MOS corners the reverse. sf and fs keep typical passives and bipolars. Start-up is run with TEST low and ENV_EN high and the other way round, and the settle time is the longer of the two. These start-up runs used the first, 800 ns version of the bench.

| corner | MOS | passives, HBT | VDD (V) | VDDD (V) | temp (C) | VCAS (V) | VCE (V) | gain (dB) | mu_min_band | mup_min_band | bias_pm_deg | env_loop_max | startup_ok | settle (ns) | idd_ma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fmos_spass_cold | ff | wcs | 1.6 | 1.32 | -40 | 1.310 | 0.483 | 15.85 | 1.077 | 1.068 | 70.4 | 0.112 | 1 | 581 | 8.23 |
| fmos_spass_hot | ff | wcs | 1.6 | 1.32 | 85 | 1.304 | 0.498 | 14.25 | 1.076 | 1.067 | 79.1 | 0.068 | 1 | 526 | 8.58 |
| smos_fpass_cold | ss | bcs | 1.4 | 1.08 | -40 | 1.302 | 0.354 | 16.18 | 1.082 | 1.080 | 69.2 | 0.081 | 1 | 435 | 7.70 |
| smos_fpass_hot | ss | bcs | 1.4 | 1.08 | 85 | 1.282 | 0.358 | 14.68 | 1.081 | 1.079 | 75.3 | 0.052 | 1 | 398 | 8.25 |
| ff_hot_low | ff | bcs | 1.4 | 1.08 | 85 | 1.186 | 0.398 | 15.06 | 1.081 | 1.079 | 75.0 | 0.061 | 1 | 394 | 8.46 |
| sf_cold_vddd_low | sf | typical | 1.6 | 1.08 | -40 | 1.361 | 0.434 | 16.07 | 1.079 | 1.074 | 69.1 | 0.105 | 1 | 511 | 8.08 |
| fs_hot_vddd_high | fs | typical | 1.4 | 1.32 | 85 | 1.251 | 0.422 | 14.48 | 1.078 | 1.072 | 76.3 | 0.058 | 1 | 467 | 8.33 |

Every short bench holds its rows there. The bias loop's gain margin is 52.7 dB or more. VCAS is highest where the replica's rppd is slow and the supply is 1.6 V, which raises QA's peak VCE, so p1db was also run at two of these corners:

| corner | vce_max (V) | op1db (dBm) | CPU minutes |
|---|---|---|---|
| fmos_spass_cold | 1.160 | 5.75 | 8.7 |
| sf_cold_vddd_low | 1.110 | 4.87 | 9.2 |
| ff_hot_low | 0.967 | 2.19 | 7.8 |

- **Peak VCE follows the replica's rppd.** The replica's source voltage is its current from IREF times an rppd, so it carries the resistor corner. With fast MOS and slow rppd at 1.6 V and -40 C the peak VCE is 1.160 V, 54 mV above ff_cold, and the margin to 1.2 V is 40 mV. A source voltage made from a ratio of two rppd would remove that term. This crossing is not a row yet.
