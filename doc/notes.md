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
- **C1 time constant at the limit.** C1 of 9.6 pF with R1 and B gave 100.5 ns, over the 100 ns that the settling budget allows. C1 became 9.1 pF (96 ns), which moved the lead by less than 1 degree. R1 later went to 15 kohm with the delta-VBE half of the detector's bias, which makes C1 about 141 ns; by then the revised architecture bounded settling by the row settle (1 us), not by a 100 ns time constant.
- **Two-tone level off by 0.16 dB at ss_hot.** The one-tone run that sets the input level assumed that two tones compress like one. At ss_hot, where the gain is lowest, the two-tone output landed at -10.16 dBm and the bench voided the run. Two tones compress each tone three times as much as one tone of the same amplitude, so the one-tone run now drives sqrt(3) times the amplitude per tone and aims at sqrt(3) times 0.1 V, in two passes.
- **VCAS held by the current source, not by the replica.** The replica's VGS at 5 uA/um plus 0.75 V across its rppd asks for about 1.56 V at tt, which the 100 uA pMOS source cannot reach from 1.5 V. It runs in triode, and VCAS sits 0.13 to 0.24 V below VDD at every corner (1.366 V at tt, 1.324 V at ss_cold, 1.361 V at ff_cold; operating point, schematic). QA's VCE is then 0.38 V at ss_cold, below the 0.45 V of the tables, and past compression it reaches 1.31 V at ff_cold against the specification's 1.2 V (p1db). The replica's source at VSS also missed xmc's 0.1 V of body effect. The generator was rebuilt (see Cascode bias and stability below).
- **A branch current read as a constant.** `@r...[i]` of a resistor inside the coil subcircuit printed a constant in transient. QA's current is now taken from the voltage across the loss resistor of Le.
- **Calibration value lost.** The one-tone level run stored its result in a vector, which `destroy all` removed before the two-tone run. The value is now copied into a shell variable first.

- **ENV_EN dumped C1's charge into B.** The steering pair in jt_lead moved the lead mirror's whole output, 40 uA of it standing current, between R1 and its dummy. When ENV_EN fell, R1's DC went from 0.357 V to 0 and C1 pushed its charge through B. In the toggle bench (two tones near -10 dBm out per tone, ENV_EN low for 150 ns, then TEST high for 150 ns) QA's 200 ns mean moved by 16.9 % at tt, and its 5 ns mean went from 7.7 mA to 4.75 mA and to 10.8 mA.
- **First fix, a low-passed copy in jt_lead.** A copy of the output device with its gate behind 200 kohm and 2 pF took R1 over while ENV_EN was low. The toggle figure fell to 0.24 to 0.72 % over the corners, but the copy's gate started at VDD at power-up and took microseconds to settle, so every two-tone run at env 0 missed its output level by 0.14 to 0.15 dB and was void. Its gate branch also cost 4.6 % of envelope amplitude.
- **Second fix, a dark replica.** IDET's mirror device took its gate from an undriven replica of QS while ENV_EN was low. Power-up was fast and the off state clean, but R1 lost the envelope's mean rise (6.6 mV at tt, 9.3 mV at ss_cold) at each change, and the toggle figure was 0.85 % at tt and 1.30 % at ss_cold.
- **Fix kept, a held gate referred to the dark replica.** IDET's mirror device now takes its gate from CS with ENV_EN high and from a held gate with it low. The held gate is CS through two RC sections (130 ns each) whose capacitors return to the dark replica's diode node CZ, not to a rail. It keeps CS's DC with the mean rise, and since CS and CZ move together it follows CS at power-up. With a replica at a quarter of QS's current CZ was too soft and the filter current leaked 16 % of the envelope into the off state (envphase at env 0, tt); at QS's full current the leak is 2.6 % (0.0166 against 0.651 mV/uA). The lead mirror now feeds R1 in both states, and the test copy keeps the signal. Toggle figures with K = 2 and R1 10 kohm (schematic, about 2 CPU minutes a run): tt 0.18 %, ss_cold 0.33 %, ss_hot 0.10 %, ff_cold 0.42 %, ff_hot 0.16 %. The figures of the final netlist are with the diagnosis below.
- **Toggle bench read its reference too early.** With the first edge at 250 ns, QA's mean was still settling from the tones' start (the envelope's DC rise through C1), and a run with no edges at ss_cold moved by 0.57 % on its own. The first edge is now at 450 ns.

## IM3 phasor diagnosis

The two-tone post-processing prints each IM3 sideband's phase against the tones' own third-order product (2 phi1 - phi2 for the lower, 2 phi2 - phi1 for the upper), beside its level in dBc. One run with injection on and one with it off at a corner give the injected term, phasor(on) - phasor(off), and the cancelling term, -phasor(off). In the tables below the ratio is |injected| / |cancelling| for each sideband, and the error is the injected term's angle from the cancelling one. An envelope phase error theta turns the lower sideband's injected term by -theta and the upper's by +theta, so half the difference of the two errors is the envelope's phase error (theta), and their mean (gamma) is a turn of the fixed term against the injected one that no envelope phase can remove. Every figure is from twotone on schematic transistors, trap at 16 ps, about 3 CPU minutes a run.

Before the change (injection select at the detector, K = 2, R1 10 kohm, C1 9.1 pF, detector bias a copy of IREF):

| corner | IMR3 on (dBc) | asym on (dB) | IMR3 off (dBc) | ratio L | error L (deg) | ratio U | error U (deg) | ratio (dB) | theta (deg) | gamma (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.28 | 0.06 | 49.10 | 0.659 | -3.8 | 0.662 | 5.7 | -3.60 | 4.7 | 1.0 |
| ss_cold | 60.36 | 0.10 | 46.89 | 0.788 | 1.1 | 0.794 | 2.4 | -2.04 | 0.7 | 1.7 |
| ss_hot | 43.97 | 0.09 | 42.33 | 0.176 | -11.2 | 0.179 | -13.0 | -15.01 | -0.9 | -12.1 |
| ff_cold | 52.04 | 3.43 | 51.74 | 1.422 | 24.0 | 1.553 | 42.1 | 3.44 | 9.1 | 33.0 |
| ff_hot | 58.93 | 1.29 | 51.55 | 0.621 | -14.5 | 0.629 | 1.5 | -4.08 | 8.0 | -6.5 |

The ss_hot pair mixes two netlists: the off run lacks the 200 kohm keeper on the injection-select gate, which moves the on state's amplitude by about 1.5 %.

What the table shows:
- The envelope leads the optimum by 4.7 degrees at tt and by 8 to 9 degrees at the fast corners. The spread (ss_hot -0.9 to ff_cold 9.1) follows the RC corner of C1 (R1 + B) and the speed of the mirrors, all faster at the fast corners.
- The injected term follows temperature, about +4 dB at -40 C and -3.5 dB at 85 C against tt, which is the detector's 1/VT^2. The fixed term follows process and supply instead: IMR3 off is 46.9 and 42.3 dBc at the slow corners (1.4 V) and 51.7 and 51.6 dBc at the fast ones (1.6 V). The cancelling amplitude thus moves by about 9 dB between ss_hot and ff_hot, and the ratio spans 18 dB over the corners (ss_hot -11.4 dB, ff_cold +7 dB against tt).
- At ff_cold the fixed term also turns by gamma = 33 degrees. There the injected term cannot cancel more than sin 33 degrees leaves (about 5 dB), and any theta splits the sidebands. Over-injection (ratio 1.5) with theta = 9 degrees gives the 3.4 dB split.

Changes made from this table, in two steps:
- **First step.** The detector's bias became half a copy of IREF and half a delta-VBE peaking current (QT2, eight times QT1's area, over 5.4 kohm of rppd, driven from IREF so it needs no start-up). By operating point it gives Ic(QS) about 0.95 of its tt value at ff_cold and 1.03 at ss_hot, about -0.45 and +0.25 dB on the injected term. The lead mirror went to K = 1.75 and R1 to 13 kohm, which lowered the lead by 4.9 degrees at tt (envphase -0.64 degrees against 4.22). Result: tt ratio 0.575 with theta -0.4 degrees, but ff_cold still split by 1.83 dB (ratio 1.21 and 1.31, theta 3.9, gamma 33).
- **Second step.** R1 went to 15 kohm, 1.9 degrees less lead (envphase tt -2.51 degrees). Table below.
- The zero-supply operating point of the two-tone bench failed at ss_cold once the injection-select gate was added (both of its switches are off with every rail at 0 V, so the gate floated) and at ff_cold once the peaking cell was added. A 200 kohm keeper from the gate to CZ, and selft=0 on QT1 and QT2 (under 10 uW each), cured both. With selft=0 the peaking cell's emitter voltage moves by 0.1 % at tt (53.68 against 53.62 mV, operating point).

After the change (K = 1.75, R1 15 kohm, C1 9.1 pF, half of the detector's bias from the peaking cell; on runs of this netlist against the off runs of the first step, since the off state carries no lead-path signal):

| corner | IMR3 on (dBc) | asym on (dB) | IMR3 off (dBc) | ratio L | error L (deg) | ratio U | error U (deg) | ratio (dB) | theta (deg) | gamma (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 56.57 | 0.08 | 49.07 | 0.580 | 3.1 | 0.583 | -1.5 | -4.71 | -2.3 | 0.8 |
| ss_cold | 56.69 | 0.42 | 46.80 | 0.693 | 6.4 | 0.699 | -3.3 | -3.15 | -4.9 | 1.6 |
| ss_hot | 43.92 | 0.02 | 42.26 | 0.176 | -3.4 | 0.180 | -20.9 | -14.99 | -8.7 | -12.2 |
| ff_cold | 54.88 | 0.85 | 51.90 | 1.224 | 31.6 | 1.332 | 35.0 | 2.12 | 1.7 | 33.3 |
| ff_hot | 59.10 | 0.23 | 51.59 | 0.590 | -7.0 | 0.596 | -6.3 | -4.54 | 0.4 | -6.7 |

Injection gain at tt is 7.51 dB (49.07 to 56.57 dBc), the sidebands stay within 0.85 dB at every corner, and the worst IMR3 is 43.9 dBc at ss_hot. Eight mismatch samples at tt split the sidebands by 0.03 to 0.45 dB at IMR3 55.5 to 56.8 dBc (about 3 CPU minutes a run). The toggle bench on this netlist gives tt 0.34 %, ss_cold 0.51 %, ss_hot 0.26 %, ff_cold 0.54 % and ff_hot 0.24 % (2 to 3.5 CPU minutes a run, on a loaded machine). Two design goals stay unmet:
- Phase. Theta spans -8.7 (ss_hot) to +1.7 degrees (ff_cold), 10.4 degrees, against the goal of 4 degrees either side of the optimum. We placed the spread so that the fast corners, where the ratio is near or above 1, sit closest to the optimum. At ss_hot the ratio is 0.18, so theta there hardly moves the split. The spread follows the RC corner of the lead (about 7 degrees of it) and the mirrors' speed.
- Amplitude. The ratio against its tt value is +1.6 dB at ss_cold, -10.3 dB at ss_hot, +6.8 dB at ff_cold and +0.2 dB at ff_hot, against the goal of 1.5 dB. The peaking cell moves the cold and hot corners by under 1 dB and cannot do more while it supplies at most half of Ic(QS). The rest is the fixed term, which follows QA's process and supply (VCE headroom at 1.4 V), not temperature, so no temperature law of the detector can follow it. It has to be measured again once VCAS sits where the amplifier's headroom plan puts it.

With the cascode bias of the next section in place (QA's VCE 0.43 V at tt instead of 0.48 V), the same K, R1 and C1 give the table below (twotone at every corner with env 1 and env 0, schematic, trap at 16 ps, 2.5 to 3 CPU minutes a run with ten runs on the machine).

| corner | IMR3 on (dBc) | asym on (dB) | IMR3 off (dBc) | ratio L | error L (deg) | ratio U | error U (deg) | ratio (dB) | theta (deg) | gamma (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 54.69 | 0.04 | 48.24 | 0.531 | -5.2 | 0.539 | -10.3 | -5.43 | -2.5 | -7.7 |
| ss_cold | 56.63 | 0.30 | 46.65 | 0.695 | 6.5 | 0.697 | -3.2 | -3.14 | -4.8 | 1.7 |
| ss_hot | 43.75 | 0.06 | 42.12 | 0.178 | -5.2 | 0.181 | -21.6 | -14.92 | -8.2 | -13.4 |
| ff_cold | 59.25 | 1.30 | 51.93 | 1.241 | 14.5 | 1.317 | 16.3 | 2.14 | 0.9 | 15.4 |
| ff_hot | 51.66 | 0.05 | 48.31 | 0.407 | -30.9 | 0.407 | -30.3 | -7.81 | 0.3 | -30.6 |

Every corner now keeps its sidebands within 1.5 dB, and the injection gain at tt is 6.45 dB (48.24 to 54.69 dBc), close to the goal of 6 dB. The lower VCE turned the fixed term at ff_cold from 33 to 15 degrees, which is what closed that corner. The phase and amplitude goals are still missed: theta spans -8.2 to +0.9 degrees and the ratio -9.5 to +7.6 dB against tt.

- **Zero-supply operating point at ff_cold.** The merged netlist's two-tone run at ff_cold failed its operating point with every supply at 0 V (timestep too small at QA, after gmin and source stepping). Every source of that run is zero at t = 0, so the all-zero state is the operating point, and the run now starts from it with uic. At tt the figures agree with the solved start to 0.0004 dB.

## Test-pin sense node

Peak swing of candidate sense nodes for a -15 dBm tone at 1.95 GHz, from envphase at 27 C (schematic, a few CPU seconds a run), and the swing squared against tt:

| node | tt (mV) | ss, 1.4 V (mV) | ff, 1.6 V (mV) | ss squared | ff squared |
|---|---|---|---|---|---|
| B | 74.39 | 68.09 | 79.02 | 0.838 | 1.128 |
| QA's vbe | 41.18 | 38.67 | 42.77 | 0.882 | 1.079 |
| RFIN pad | 44.70 | 42.99 | 48.31 | 0.925 | 1.168 |
| IN1 (between Cin and Lb) | 55.95 | 59.93 | 53.25 | 1.147 | 0.906 |
| DB (QS's base, tap on B) | 19.84 | 18.09 | 21.16 | 0.831 | 1.137 |

IN1 moves against B, and leads it by 99.5 degrees at tt (107.7 at ss, 91.3 at ff). A tap that adds B and IN1 with weights 1 and k gives, from these phasors, 0.998 and 1.054 at k = 3, and 1.067 and 0.990 at k = 5, so a tap with about four times as much capacitance from IN1 as from B holds the swing squared within 5 %. A mix of RFIN and B does no better than 0.74 and 1.26. On the netlist kept (B's tap, uncascoded copy, half of Ic(QS) from the peaking cell) the rise at 27 C with typical devices is 2.768 uA at tt, 2.086 uA at ss_cold (0.754) and 3.424 uA at ff_hot (1.237), about 1 CPU minute a run; no mismatch samples were run. The peaking cell adds the rppd corner to the spread of the first circuit, which the sense node and the copy must now win back.

A first attempt built that tap and a cascoded copy; both were taken out again, because the two-tone runs failed with them:
- **Tap.** 50 fF from B and 200 fF from IN1 into QS's base, with 240 fF to ground, so DB swings about 20 mV at tt as before, and IN1 as a new port of jt_det and jt_core. DB's swing came out at 20.46, 20.67 and 20.76 mV at tt, ss and ff (27 C, envphase), a swing squared of 1.021 and 1.029 against tt. S11 at ss_hot improved from -10.4 to -13.1 dB and gain from 13.75 to 14.00 dB (gain bench). The rise at 27 C (testpin, typical process, no mismatch, copy not yet cascoded) was 2.69 uA at tt, 0.938 of it at ss_cold and 1.121 at ff_hot, so half of Ic(QS) from the peaking cell (the rppd corner) and the copy's VDD dependence still left ff at +12 %.
- **Cascoded copy.** A cascode under xmpc, biased by a long diode (1 um by 4 um) on one undriven QS-density device, leaves xmpc about 0.37 V. A first bias diode (1 um by 3 um on 10 um of cascode) left it 0.21 V and cut the copy by 30 %. With TESTOUT held at 0.3, 0.6 and 1.0 V the rise at tt read 2.5738, 2.5722 and 2.5639 uA (+0.06 and -0.32 %), and VDD at 1.4 and 1.6 V moved it by -2.0 and +1.8 % (testpin at 27 C, about 1 CPU minute a run).
- **Why it was taken out.** With both in, the two-tone power-up operating point failed at tt and ff_cold (the cascode node between xmpc and its cascode floats with every rail at 0 V, as the injection-select gate did), and ss_cold split its sidebands by 2.44 dB at 60.6 dBc. The tap raises the envelope at the slow corners, so ss_cold moved towards full cancellation, where its theta of -4.9 degrees splits the sidebands. ff_hot gave 0.28 dB. The next attempt needs a keeper on the cascode node, the envelope amplitude and phase set again with the tap in, and the twotone and testpin corners run again.

## Test pin, second attempt

The tap that weights IN1 four times B and the cascoded copy are back in jt_det, now with the keeper xrkc on the cascode node. Every figure below is from the testpin bench on the schematic (jt_core, jt_bias and jt_tmux), at 27 C unless a temperature is named. A typical run takes about 52 s of ngspice analysis time at tt, 62 to 66 s at 1.4 and 1.6 V and 78 s at -40 C. The last paragraph of this section gives the figures of the extracted core as built.

Rise with typical devices:

| netlist | tt (uA) | ss_cold (uA) | ff_hot (uA) | ss_cold / tt | ff_hot / tt |
|---|---|---|---|---|---|
| tap and cascoded copy, IBD from P | 2.7572 | 2.7283 | 2.8594 | 0.990 | 1.037 |
| IBD from its own cascoded leg (kept) | 2.7366 | 2.7619 | 2.7885 | 1.009 | 1.019 |
| as kept, with the larger output mirror (not kept) | 2.7767 | 2.8008 | 2.8299 | 1.009 | 1.019 |

Rise at tt against TESTOUT and VDD:

| condition | IBD from P (uA) | change | own leg (uA) | change |
|---|---|---|---|---|
| TESTOUT 0.6 V, VDD 1.5 V | 2.7572 | | 2.7366 | |
| TESTOUT 0.3 V | 2.7591 | +0.07 % | 2.7385 | +0.07 % |
| TESTOUT 1.0 V | 2.7470 | -0.37 % | 2.7266 | -0.37 % |
| VDD 1.4 V | 2.7090 | -1.75 % | 2.7194 | -0.63 % |
| VDD 1.6 V | 2.7961 | +1.41 % | 2.7474 | +0.39 % |

- **Supply moved the rise by 1.75 %.** The cascode holds the copy against TESTOUT, but IBD itself followed VDD. An operating point at 1.4, 1.5 and 1.6 V gave IBD 19.13, 19.40 and 19.63 uA, and xmnp's current 95.3, 96.5 and 97.5 uA. xmnp's drain is P, which sits a fixed VSG below VDD, so its output conductance (gds/Id 0.12 /V) moved every copy of P by about 1.2 % per 0.1 V. xmnp feeds the amplifier's bias as well, so we left it alone and gave IBD its own leg in jt_bias. xmnd mirrors xmnr, a wide cascode xmnk (gate VK from the long diode xmnw) holds its drain near 0.33 V, and a long pMOS pair (xmpe, xmpd, l = 2 um) turns the leg into IBD. IBD now reads 19.18, 19.23 and 19.27 uA, and the rise moves by -0.63 and +0.39 %. The leg costs 92 uA and 2.5 uA of supply.
- **Headroom at ss_cold.** At ss_cold (-40 C, 1.4 V) the leg keeps xmnd 0.29 V of drain against 0.20 V of saturation and xmnk 0.14 V. CS sits at 0.33 V, which is QS's VCE, and xmpc keeps 0.31 V against 0.22 V of saturation (operating point of the kept netlist, schematic).
- **A sample without an operating point.** In the QS-only mismatch run, sample 3 failed. Gmin and source stepping both failed, and the transient operating point stopped with a timestep too small. No run with all devices sampled failed, and we left the bench as it is.

### Mismatch ranking

Each row samples one group alone. Every other kit device (npn13G2, sg13_hv_nmos and pmos, rppd) carries mm_ok=0 in a scratch copy of the netlists, and the MIM capacitors keep their draws (0.1 to 0.2 % on the tap, too small to matter). Each row has twelve samples at tt and 27 C, against the typical rise of 2.7572 uA. The IBD row is on the first version of the own leg (xmnd half of xmnr), the other rows on the netlist with IBD from P, whose devices they do not sample. Share is the group's variance over the all-device variance, which we give with and without sample 8 (see below). The test mux's group was not run.

| group | devices | sigma (uA) | sigma / typical | share | share without sample 8 |
|---|---|---|---|---|---|
| all devices | | 0.1230 | 4.46 % | 1 | |
| all devices, sample 8 left out | | 0.0735 | 2.67 % | | 1 |
| QD | xqd1 to xqd16 | 0.0433 | 1.57 % | 0.12 | 0.35 |
| IBD's leg | xmnr, xmnd, xmnk, xmpk, xmnw, xmpe, xmpd in jt_bias | 0.0436 | 1.58 % | 0.13 | 0.35 |
| QS | xqs1 to xqs16 (11 samples) | 0.0346 | 1.25 % | 0.08 | 0.22 |
| copy cascode and its bias | xmcc, xmcb, xqcb | 0.0266 | 0.96 % | 0.05 | 0.13 |
| output mirror | xmpd, xmpc | 0.0192 | 0.70 % | 0.02 | 0.07 |
| everything else | amplifier, lead, the rest of jt_bias and jt_det | 0.0173 | 0.63 % | 0.02 | 0.06 |
| replicas | xqrd1 to 8, xqrc1 to 8, xqz1 to 16, xmpz | 0.0044 | 0.16 % | under 0.01 | under 0.01 |
| xrs and xrr | xrs, xrr | 0.0023 | 0.08 % | under 0.01 | under 0.01 |
| test mux | jt_tmux | not run | | | |

- **Cascode bias on one device.** The cascode group holds more variance than the output mirror. CB comes from a single npn13G2 (xqcb) through the long diode xmcb, so its area draw moves CB and with it xmpc's VSD, which is 0.36 V against 0.25 V of saturation at tt. We have not changed it. Four devices for xqcb, or a longer xmpc, are the next candidates.
- **Sample 8.** With every device sampled, sample 8 gives 2.41 uA at tt (-12.5 %), and it recurs on the final netlist at all three corners (2.40, 2.44 and 2.42 uA). Its operating point shows the sum of QS's collector currents at 0.876 of QD's, while the output mirror is 2.8 % low. The sixteen QS areas average 12 % below the sixteen QD areas, a 3.5 sigma draw for 16 against 16 instances. The QS and QD runs did not show this draw in their sample 8, so gating the other devices seems to change which numbers each device gets. Without it, the group variances add up to the all-device variance within the scatter of twelve samples.
- **Larger output mirror, not kept.** xmpd, xmpc, xmpo and xmpz at w 20 um and l 2 um (four times the gate area) raised each gate's capacitance from 31 to 127 fF, and the transfer from CS to QA's vbe at 5 MHz went from 0.719 mV/uA at -1.2 degrees to 0.719 mV/uA at -7.8 degrees (AC on the testpin netlist at tt). The mirror holds 7 % of the variance, so we kept the envelope's phase and the 10 um by 1 um devices.
- **IBD's nMOS copy.** The first own leg drew xmnd at half of xmnr, and IBD's leg then held as much variance as QD. xmnd is now drawn as xmnr (w 32 um, with xmnk and xmpe doubled), which changes no operating point and lowers the nMOS pair's offset from about 2.1 to 1.8 mV by the kit's area law. We did not rank the group again.

### Final figures

The kept netlist, testpin on the schematic, twelve mismatch samples at each corner, 27 C, against the typical rise at tt of 2.7366 uA:

| corner | typical (uA) | mean (uA) | sigma (uA) | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| tt | 2.7366 | 2.6917 | 0.1298 | 2.3023 (0.841) | 3.0812 (1.126) |
| ss_cold | 2.7619 | 2.7195 | 0.1338 | 2.3180 (0.847) | 3.1210 (1.140) |
| ff_hot | 2.7885 | 2.7372 | 0.1309 | 2.3444 (0.857) | 3.1299 (1.144) |

The goal test_rise_spread_low reads 0.841 (tt) and test_rise_spread_high 1.144 (ff_hot), both within the 20 % of the specification. The means lie between 0.984 and 1.000 of the typical rise at tt, and 3 sigma is 14 to 15 % of it, most of it from sample 8. At tt the rise is 4.818 uA at -40 C and 1.881 uA at 85 C (1.761 and 0.687 of 27 C), a drift we report and do not bound.

On the extracted core (netlist as built, K = 2.1 in the lead, typical devices, testpin at 27 C) the rise is 2.2673, 2.2513 and 2.3060 uA at tt, ss_cold and ff_hot (0.993 and 1.017 of tt). TESTOUT at 0.3 and 1.0 V moves it by +0.07 and -0.35 %, and VDD at 1.4 and 1.6 V by -0.73 and +0.56 %. The CI run's twelve samples give means of 2.235, 2.217 and 2.275 uA with 3 sigma of 0.256, 0.246 and 0.270 uA at the three corners, so test_rise_spread_low reads 0.869 (ss_cold) and test_rise_spread_high 1.123 (ff_hot). At tt the rise is 3.9695 uA at -40 C and 1.5498 uA at 85 C.

## Depth over the corners

The depth r is the injected IM3 term over the term that cancels the fixed one, from on and off two-tone runs at a corner (the phasor diagnosis above). With the IN1 tap and the detector's bias from IREF alone, the detector's rise follows 1/VT^2 in full, so the cold corners inject far more than tt while the fixed term follows process. The lead path now carries a gain cell whose gain rises with temperature, after the test copy, so the test pin keeps its own law.

| netlist | K | tt | ss_cold | ss_hot | ff_cold | ff_hot | runs |
|---|---|---|---|---|---|---|---|
| drawn core as landed (half the detector's bias from the delta-VBE cell) | 2.25 | 0.583 | 0.752 | 0.211 | 1.241 | 0.488 | twotone, extracted core |
| same netlist | 2.25 | 0.661 | 0.914 | 0.218 | 1.759 | 0.489 | twotone, schematic |
| IN1 tap, bias from IREF alone, no law | 2.25 | 0.833 | 1.577 | 0.368 | 2.114 | 0.494 | twotone, schematic |
| gain cell added | 3.33 after the cell | 0.887 | 1.357 | 0.449 | 1.899 | 0.621 | twotone, schematic |
| gain cell added | 3.33 after the cell | 0.910 | 1.223 | 0.463 | 1.568 | 0.765 | twotone, extracted core |
| gain cell, K lowered | 2 | 0.534 | 0.718 | 0.267 | 0.935 | 0.449 | twotone, extracted core |
| with the trim (C1 3.4 pF, R1 two fifths rhigh, searched code) | 2.7 | 0.584 | 0.837 | 0.299 | 0.994 | 0.457 | twotone, extracted core |

The netlist before the trim (K = 2.1) is in the depth and phase budget (doc/depth_budget.md, written by `make depth-table`), with every corner and the eight samples at tt.

- **The tap and the bias raised the depth everywhere.** On the schematic r at tt rose from 0.661 to 0.833, and ss_cold went from 2.8 to 5.6 dB above tt. On the extracted core tt rose from 0.583 to 0.910 with the gain cell in. The delta-VBE half had held the cold corners down, and the tap adds about 0.9 dB at ss. K after the cell came down from 3.33 to 2.1.
- **The depth spans about 12.7 dB between the cold and hot corners of one process.** Without a law, ss_cold sits 5.6 dB and ff_cold 8.1 dB above tt, and ss_hot 7.1 dB and ff_hot 4.5 dB below it (schematic). The detector's 1/VT^2 accounts for 7.5 dB of that span and the fixed term's own temperature dependence (IMR3 off 44.9 dBc at ss_cold, 40.1 at ss_hot) for the rest. A law that levelled it fully would go as about T^3.4.
- **The gain cell levels about 2.6 dB of it.** QL1 takes IDET, QL2 the same DC from ILB, and the pair QG1/QG2 at eight times their area splits a tail that is its own delta-VBE across RT. Its gain is 0.564, 0.675 and 0.765 at -40, 27 and 85 C (a unit deck of the cell at tt), about T^0.7, since the tail's VT ln(8 S/IT) compresses as IT falls. With it ss_cold came down from 5.6 to 3.7 dB above tt and ff_cold from 8.1 to 6.6 dB (schematic). The cell is driven from IDET and ILB and needs no start-up circuit, and the start-up bench now checks its tail across RT (startup_tail_mv) with the other cells.
- **The fast corners' excess follows the HBT and the passives.** With the single cell and K = 3.33, fast MOS with slow passives and HBT at -40 C (fmos_spass_cold) gives r = 1.259, close to ss_cold (1.223), and slow MOS with fast passives and HBT (smos_fpass_cold) gives 1.593, close to ff_cold (1.568) (extracted core). tt at 1.4 and 1.6 V gives 0.867 and 0.892 (schematic), so neither the MOS nor the supply sets it. The fast HBT's fixed term is about 4.3 dB smaller than at ss_cold (IMR3 off 52.2 against 47.9 dBc), and the cell's delta-VBE over rppd adds about 0.6 dB at the fast resistor corner.
- **K set by the injection gain.** K = 2 gave r = 0.534 and 6.24 dB of injection gain at tt (56.26 against 50.02 dBc, extracted core), too close to the 6 dB goal. K = 2.1 is built.
- **Not built.** A law free of the rppd corner (delta-VBE over rppd against VBE over rppd) or a second cell would take ff_cold about 1.5 to 2.5 dB lower. The first needs the cell's DC from a VBE over rppd source in place of IDET's and ILB's, which means a self-biased reference and a replica that cancels IDET's DC, and the second about five more npn13G2 and five more MOS in every run, about 10 % more CPU in the long benches. Neither was tried. The depth and phase budget says what the trim must hold instead.

## Envelope-phase trim

The trim is a lag pole on G1, the lead mirror's gate node, which carries only the 5 MHz envelope. xmp1's gm works against a binary bank of unit MIMs (1, 2, 4 and 8 units of 10.1 um), and each bit's bottom plate is switched to VSS by an nMOS whose gate takes its TRIM pin straight from VDDD. Each free plate is held at VSS by an rhigh keeper, so a code change moves no DC. The keepers go as 1/C (450 kohm for one unit), so every bit sees the same keeper against its reactance and the bits stay binary weighted. The switched-off bits' keepers load G1 a little, which offsets the pole's cos loss, so the amplitude moves by 0.3 to 0.7 dB over the codes. The trim's half range lags by about 13 degrees at code 1000, so C1 went from 9.1 to 3.4 pF and C1 (R1 + B) now leads by about 32 degrees at 5 MHz. K went from 2.1 to 2.75 for the depth that the lead and the bank cost.

- **rppd keepers shunted the low bits.** With rppd keepers scaled as 1/C (600 kohm for the unit, 1170 um long) the step from 0111 to 1000 was 2.46 degrees and the next one 1.15 (schematic, tt). The keeper's own capacitance to the substrate grows with its length, so the unit's keeper loaded the unit's plate to ground and bit 0 lost about 30 % of its weight. rhigh gives five times the resistance per length, and its keepers leave bit 0 about 6 % light (steps 1.27 to 1.64 degrees at tt, 1.44 to 1.97 at ss).
- **The mirror's fingers cost CPU.** xmp1 at l = 0.5 um, for a gm close to weak inversion, was first drawn as 10 and 27 fingers. The extraction writes each finger as a MOS instance, and 22 more instances would have made every transient about 15 % slower. The mirror is now 2 fingers of 20 um and 6 of 18 um (K = 2.7), the widest that the latch-up rule LU.a allows between the well taps on each side (22 um fingers failed it). With the trim in, a two-tone run at tt took 6 % more CPU than on the netlist before it, run side by side (twotone at 20 ps, 250 and 237 s against 230 and 228 s).
- **Largest step at ss.** The step goes as the unit MIM over xmp1's gm, and gm as the cell's current, which is a delta-VBE over rppd. MIM and rppd both sit high at ss and low at ff, so the step spans 1.5 to 1 over the process. With 10.4 um units the largest step was 2.07 degrees at ss (trim bench, extracted core, 27 C). 10.1 um units give 1.95 to 1.97 at ss and 0.91 to 1.31 at ff.
- **The process spread doubled, so ff uses the top code.** The path's phase at code 1000 spans -10.7 to +7.1 degrees over the process at 27 C, against -10.8 to -3.0 untrimmed, because the bank's centre lag follows the RC corner and the larger fixed lead is more sensitive to it. ss picks code 3, and ff picks 15, about 0.8 degrees short of its target. DR23's two spare codes at each end hold at ss and not at ff, where a sample that lags less than the nominal ff part would stay at 15.
- **Drift from 27 C.** With R1 all rppd the path's phase at the trimmed code moved by +1.43 and +1.59 degrees at ss_cold and ff_cold and by -2.00 and -2.16 degrees at ss_hot and ff_hot (trim bench, extracted core), and ss_cold split by 1.32 dB at a depth of 0.82 (theta +1.75 degrees). Two fifths of R1 are now rhigh, whose resistance falls by about 2300 ppm/K, so the lead turns against the rest of the path. The drift is now -0.06 and -0.07 degrees at ss_cold and ff_cold and -0.73 and -0.77 degrees at ss_hot and ff_hot, and ss_cold splits by 0.21 dB (trim and twotone, extracted core). rhigh's 25 % process corner widens the lead's spread by about 1.5 degrees, which is part of why ff reaches code 15.
- **Target.** The phase at QA's vbe at which theta is zero is -1.58, -1.93 and -1.14 degrees at tt, ss and ff at 27 C and nominal supplies (two-tone runs at code 1000 with injection on and off, and the trim bench, extracted core). It moves by 0.79 degrees over the process, more than half of ff's 1.2 degree step, so the search takes it from the phase at code 1000, which its first AC run measures: target = -1.55 + 0.046 (phase at 1000 + 2.26) degrees, within 0.03 degrees of all three. doc/trim_study.md has the runs and the search's own check.

## Test mux

- **Switches nearly off at ss_cold.** With the nMOS bodies on VSS, both devices of the TESTOUT gate were nearly off around 0.6 V at VDD 1.4 V, and even 640 um dropped 126 mV at 100 uA. Each switch now takes its body from its source side, the nMOS in isolated p-wells, and 560 um drops at most 37 mV.
- **Leakage with every body on ICOPY.** Tying all switch bodies to ICOPY drew 14 uA at ff_hot through junctions that TESTOUT forward-biased while open. The TESTOUT pair now has body switches that tie its bodies to the rails when it is off.
- **Body switch in the wrong well.** A first body switch sat in the wrong well type and drew 5 uA. It was replaced by the pair of xbn and xbp switches now in the netlist.

## Trim register

The register is eight flip-flops with asynchronous reset: four in the shift chain and four in the output register. The load edge also shifts, so after a write SDO shows the code's bit 2 and the code leaves on SDO during the next write, which the testbench checks.

- **Bench cases.** The testbench drives SCLK at 50 MHz and changes its inputs a quarter period after the falling edge, so that the same bench serves the routed netlist with delays. It makes 1185 checks against its own reference model: reset with SCLK idle, the first write after such a reset for all sixteen codes (DR26), every code read back through SDO, writes with SLE low, resets in mid-write after 0 to 4 bits with SCLK running and stopped, and 600 random cycles from a fixed seed with 18 reset pulses. Nine variants of the RTL were run through it once outside CI (a two-flop synchronizer on the reset's release, a synchronous reset of the shift register or of TRIM, SDO from the wrong stage, LSB first, TRIM reset to 0000, SLE ignored, the load taking the value after the edge, no shift at the load edge), and each was caught. The synchronous TRIM reset is kept as the planted fault trim_sync_reset.
- **Zero-delay race in the cell models.** Every path delay in the kit's sg13g2_stdcell.v is 0.0. With one to eight buffers ahead of the flops' clocks in a synthesised netlist, the bench failed 671 and 736 checks under -gspecify, because a flop took its neighbour's new value at the same edge. Without -gspecify it passed only by event order. The bench's runner now always uses -gspecify and a run-time copy of the cell models in which every flop's output path has 0.1 ns, which the SDF then replaces.
- **SDF in Icarus.** OpenSTA writes min::max triples with no typical value, which Icarus rejects unless run with -ginterconnect -Tmax. Icarus applies the IOPATH and interconnect delays and skips the TIMINGCHECK entries with a warning, so setup and hold stay OpenSTA's. A 6 ns clock-to-output delay failed the bench and 3 ns passed, which shows that the delays take effect.
- **Power grid on a small core.** The stock grid stopped with PDN-0185 on cores under about 54 um each way, so the core is 15 rows high (56 um) inside a 20 um ring margin, on a 96 x 102 um die.
- **Synthesis read a period of 0.** The platform takes the clock period from the SDC by a pattern, and `-period $period` gave ABC a delay target of 0. The SDC now sets `clk_period` on a line of its own.
- **Tracks.** With the platform's tracks and layer adjustment, global and detailed routing took 34 CPU seconds; on the cells' grid (0.48 and 0.42 um) with an adjustment of 0.3 they take 10, and the flow to route 49 in all. The finish step would add 18 CPU seconds and is not run.
- **Hold.** The 0 ns early input delay, which allows SDI from a chained part's SDO, brings six hold buffers on the three inputs. The fast corner's hold slack is the smallest figure, from the shift chain to TRIM[3].
- **Not checked.** The route's violation count is the router's own, before the fill cells are placed (their LEF has only the Metal1 rails). KLayout's DRC and LVS of the block's GDS are not run. A chain of several parts has not been timed.

## Simulation cost

- **Two-tone run far over its budget.** A 1.4 us two-tone run at a 4 ps step takes about 22 minutes on one thread, against the 3 minutes budgeted. The netlist has 1098 equations (72 npn13G2 instances with self-heating and 49 sg13_hv instances), and each Newton iteration costs about 1 ms. No step was rejected, so the time is in device evaluation, not in step control.
- **The trim over the CI budget.** The clean-clone CI run of the trimmed netlist took 210.8 CPU minutes and 30.4 minutes on 8 cores, against 194.6 and 27.9 before. The two-tone bench went from trap 16 ps to 20 ps after a step study (design review) and fell from 55.9 to 47.4 CPU minutes, but the trim's four nMOS switches and five rhigh resistors cost about as much as MOS each (the kit's resistors are R3 models with their own internal nodes), so every transient point is dearer. p1db at tt on the schematic, run side by side, took 505 s before the trim, 569 s with it and 539 s with the bank's plates tied to VSS and no switches or keepers, at 193,543 to 194,923 time points. p1db rose from 60.0 to 72.2, testpin from 55.0 to 60.4 and toggle from 13.4 to 16.1 CPU minutes in CI (the toggle run is 100 ns longer for the code step). KLU as the solver would have saved about 7 %, but the toggle bench then failed its first time point (timestep too small at QA). The overrun stood on the pending list as ci_cost until the record study of the design review cut testpin's time points by 17 % and p1db's by 8 %. The CI runs of a2fff29 and 7c4177a then took 182.8 and 192.1 CPU minutes, and 26.5 and 27.8 minutes on 8 cores, with the same figures.
- **Fewer runs at once did not pay.** With testpin at tt (three temperatures in a row) run once alone, as four copies and as eight copies at once on the 8-core machine, each copy took 309, 304 to 324 and 462 to 481 CPU seconds, but two other jobs were running beside the eight, so the machine was oversubscribed. signoff was then run on four cores for the whole configuration (`signoff run -j 4 signoff/joltra.toml --release`, commit 2001b6c): 203.8 CPU minutes and 53.4 minutes of real time for the joltra configuration alone. Against the CI runs of 83b6144 and 67eccb4 on eight cores, p1db fell from 14.45 and 14.1 CPU minutes a run to 11.9, testpin from 1.55 and 1.59 to 1.49, and twotone rose from 3.39 and 4.05 to 4.07. The whole saving is smaller than the spread of the two identical eight-core CI runs (210.8 and 224.1 CPU minutes with the core's configuration and the tests), while the real time went from about 30 to 53 minutes, so CI keeps all the cores.

## Drawn core

The core is drawn by layout/jt_core.py from the kit's PCells (`make gds`). Devices sit in rows, each pin leaves on a vertical stub (Metal2, or Metal5 and TopMetal1 for the MIMs) into the channel above or below its row, every net has one Metal3 track per channel, and nets that reach more than one channel meet on Metal4 spines at the left edge. The lead's own nets (G0, G1, R1T, T and the trim bank's plates S0 to S3) meet on spines at the lead block's left edge instead, above the caps row. From the bottom up the rows are the detector's rppd resistors (RS, RR, the bent held-gate resistors and the two bent keepers), the injection select's nMOS, the detector's pMOS (dark replica diode, mirror, the test copy's cascode and its bias diode, and the select's pMOS), four detector rows, QA (8 x Nx=8), the cascode (8 x 200 um) with a substrate tie on each side of every device and its gate resistor at the row end, QA again mirrored, the MIMs with the lead's RS among them, and the lead's rows placed above C2 and the detector's MIMs, right of the VCAS bypass: the trim switches and rhigh keepers, the trim bank (three rows of five 9 um units, each bit centred on the middle unit), the mirror's pMOS, the gain cell and the rppd resistors RT and RZ. QA is split into two rows of eight on either side of the cascode, which halves the emitter, base and collector runs against one row of sixteen. QS, the dark replica QZ, the base-voltage device, the replicas and the cascode bias device QCB are interleaved evenly across the four detector rows (17 devices in each of the first three rows and 14 in the last), with a dummy at each row end. The gain cell's npn sit in one row: QL1 and QL2, then QG2, QG1 and QG3, so that QG1 (Nx=8) is centred between the two Nx=4 devices of its complement. Its emitters are two nets in one row, so T's strip leaves for its spine on a Metal3 link 2 um above the row centre, clear of the VSS strip of QL1 and QL2. Cd is drawn with its top plate down onto B's track, and Ci with its top plate down onto IN1's. The lead's RS sits in the caps row beside Cd, so its B end reaches B's track on an 8 um stub; its R1T end rises 81 um past the MIMs to the lead's channel. QA's emitters are joined by Metal4 and Metal5 planes, 2 um wide over the emitter strips of both QA rows so that they stay off the base and collector strips, and by a 12 um bridge across the cascode. E is labelled on the bridge. LVS compares against the three block netlists with their estimated wire loads taken out (build/gds/jt_core.spice, made by `make gds`).

Strap estimates, from the drawn geometry with the partial inductance of a flat strap, L = 0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) nH with l in mm:

| strap | geometry | estimate |
|---|---|---|
| emitter, QA to the E label | four row halves of 77.6 x 2 um fed evenly (L/3 each, in parallel), and two bridge halves of 30.6 x 12 um | 0.012 nH |
| ground, VSS label to the VCAS bypass | 37.7 um of 2 um spine and 49.7 um of 2 um track | 0.070 nH |

Mutual inductance is ignored. Both straps are in series with Le, as xstrap (0.082 nH) in jt's top netlist and lstrap in the core bench. With RS in C1's place, B carries 729 um2 of drawn wiring and the extraction gives about 105 fF on B in all (62 fF to VSS, 31 fF to E and 6 fF to C), and 34 fF on R1T (17 fF to VSS). With C1's two halves, top plates on B, it was 138 fF on B and 109 fF on R1T; with the one-MIM C1 135 fF on B, against 170 fF with the bottom plate on B. The wiring from the core's B pin to Lb and jt_bias lies outside the extraction, so the top netlist puts 15 fF (about 100 um of 1 um track) on B.

- **Shared npn rings.** npn13G2 cells placed at a 5.8 um pitch, so that their p+ rings overlap, failed npnG2.c (pSD enclosure inside the substrate tie). At 7.0 um the pSD gap of 0.3 um failed pSD.b. The cells now abut at 6.7 um, where their pSD layers touch.
- **ptap1 on the npn ring.** A ptap1 laid over the ring failed npnG2.e (contact 0.2 um from TRANS against 0.27 um) and npnG2.c. The substrate tie is now a row of contacts on the ring's top and bottom sides with a Metal1 rail to VSS, and LVS finds the npn bulk on VSS.
- **Gate via against the source strip.** The gate strap's via pad sat 0.17 um above the end of the first source strip (M1.b). The poly bar, strap and via moved up by 0.05 um.
- **Merged vias of one net.** QA's collector stubs and the cascode's source stubs meet on the C track, and two stubs 0.16 um apart merged their Via2 (V2.a, V2.b, M2.b). QA's eight stubs per terminal are now spares that give way to any stub closer than 0.8 um, with at least one kept per device, and the cascode's source strips alternate between the two QA rows.
- **ntap1 at the well edge.** ntap1 close to the pMOS row's NWell edge failed NW.e1, TGO.a and NBL.a, and a 46 um row with taps at its ends failed LU.a. Each pMOS row now gets one NWell and ThickGateOx 1.3 um beyond its taps, with a tap between device groups.
- **Mirrored rows.** In mirrored rows the tap vias were placed unmirrored, so the lead's NWell floated (LVS: a well net with five pMOS bodies and no VDD), and the well boxes were drawn on the wrong side, over the next row. Both now follow the row's sign.
- **MIMs over 5625 um2.** xcvcas (80 x 80 um) and C1 (78 x 78 um) were each drawn as two halves (MIM.g); LVS merges the parallel halves. With the trim C1 became one 47.4 um MIM, and with the cell's output into R1T two 58 um halves again. Since the envelope goes into B through RS, C1 is not drawn, and the cell is 225 x 503 um instead of 346 x 508 um.
- **Output stability with the drawn core.** With jt_core extracted and jt_bias and jt_tmux still schematic, the IP's gain bench gives mu_min 0.970 at tt, 0.975 at ss_hot and 0.965 at ff_cold, against 1.0003 with the schematic core. |S22| exceeds 1 from about 6 to 15 GHz (1.029 at 7.9 GHz, tt). The cause is the 88 fF that the extraction finds between C and OUT, nearly all of it the sidewall coupling of the cascode's own source and drain Metal1 strips, which the PCell draws the full 10 um of every finger. Removing that capacitor from the extracted netlist restores 1.0003 at tt, and halving it is enough at ff_cold (0.985 at three quarters). Wider fingers do not help, since the coupled length is the total width. A resistor in series with the cascode's gates, between VCAS's bypass and the gate strap, cures it in the extracted netlist: at ff_cold 10 ohm gives 0.995, 30 ohm gives 1.0002 (minimum at 50 MHz, 1.022 from 0.5 to 10 GHz) and leaves the gain at 17.27 dB. On a copy with that resistor written into jt_amp (rppd w=10u l=1u, about 33 ohm, between VCAS and a new gate net) and drawn at the end of the cascode row, DRC and LVS were clean and the IP's gain bench gave mu_min 1.0002 to 1.0003 at all five corners (the 50 MHz floor, as with the schematic) and 1.025 to 1.036 from 0.5 to 10 GHz. The gain at ss_hot fell to 14.05 dB in the IP and 13.20 dB on the core bench with 0.082 nH of strap (13.64 dB without the resistor), because part of the gain had been regeneration. It is now in jt_amp (see below).
- **Extraction cost of the cascode.** The extracted netlist writes xmc as its 160 fingers, 160 sg13_hv_nmos instances where the schematic has one. A 20 ns one-tone transient of the core bench took about 8 s of CPU on the extracted core, 2.5 s on the schematic, and 3.3 s with the cascode drawn as 40 fingers of 40 um (8 devices with ng = 5, LVS matched, gain at ss_hot 13.80 against 13.72 dB, QA at 7.5 mA and 0.082 nH of strap). The drawing keeps the schematic's 10 um fingers.
- **Replica groups merged by the extraction.** The extracted netlist that signoff writes has QRD's eight instances as one npn13g2 with nx=8, and likewise QRC and the eight dummies, while QS, the base-voltage device and QA keep their separate instances (Magic's own netlist still has all 72). A mismatch run on the extracted core therefore draws one area for each replica group instead of eight. We sign off on that netlist as signoff writes it, so the mismatch rows on the drawn core (imr3_mm, im3_asym_mm and the test-pin 3 sigma rows) see the replica groups with one draw each. QS, its base-voltage device and QA, which set the test-pin rise and the envelope, keep their own draws.

- **Bent resistors longer than drawn.** The rppd PCell takes l as the length of one stripe, and the extraction counts 1.18 um more for every bend, so xrh1 came out at 265.6 um against 255 um (LVS size mismatch). Each bent resistor now gets l = (L - 1.18 b) / (b + 1) with an odd b, which brings both ends to the bottom and avoids the PCell's fault for an even b: xrh1 24.44 um with 9 bends, xrh2 24.38 um with 19, xrk 23.27 um with 15. LVS matches. At 1 um width a bend counts 2.18 um, the stripe space and twice the width: the first draw of RZ (42.47 um) came out at 43.47 um, so RZ takes l = (L - 2.18 b) / (b + 1), as R1 and RV did.
- **Tap cell name.** The ptap1 PCell variant and the script's own cell were both called ptap1, so the written cell came back as ptap1$1 and the build stopped. Cells without parameters are now named with a suffix.
- **Output stability with the drawn core, again.** With the loss resistors across Lb and at RFOUT but no gate resistor, the IP's gain bench on the extracted core gave mu_min 0.9975 and mu' down to -0.76 from 7.6 to 10.3 GHz at tt (gain, about 7 s of CPU), since |S22| exceeds 1 there. The fix is xrg in jt_amp, an rppd of w 10 um and l 1 um (about 33 ohm) between VCAS and the cascode's gates, drawn at the end of the cascode row. With it the gain bench on the extracted core gives:

| corner | gain (dB) | mu_min | mu_min 0.5 to 10 GHz | mu' min 0.5 to 10 GHz | S11 max (dB) |
|---|---|---|---|---|---|
| tt | 14.94 | 1.064 | 1.079 | 1.060 | -19.2 |
| ss_cold | 14.96 | 1.059 | 1.077 | 1.056 | -16.8 |
| ss_hot | 13.34 | 1.058 | 1.077 | 1.055 | -14.0 |
| ff_cold | 16.12 | 1.072 | 1.083 | 1.067 | -17.2 |
| ff_hot | 14.83 | 1.071 | 1.082 | 1.066 | -17.9 |

  test_shift stays under 0.0001 dB. Each run took 6 to 9 s of CPU, the extraction included.
- **Wider cascode fingers cost gain.** To cut the extracted netlist's 160 cascode fingers, Mc was drawn and written with fewer, wider fingers (gate resistor in place, strap 0.063 nH in both cases so that only the fingers differ). The gain bench on the extracted core:

| fingers | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 160 of 10 um (kept) | 14.95 | 14.97 | 13.34 | 16.13 | 14.84 |
| 80 of 20 um (8 x ng 10) | 14.86 | 14.83 | 13.26 | 16.01 | 14.78 |
| 40 of 40 um (8 x ng 5) | 14.83 | 14.75 | 13.21 | 15.98 | 14.78 |

  Both lose more than 0.1 dB at some corner (0.22 dB at ss_cold with 40 fingers, 0.15 dB with 80), and the taller cascode row lengthens the emitter bridge (strap estimate 0.082 nH with 40 fingers, 0.070 nH with 80). Stability was unchanged. The drawing keeps 160 fingers of 10 um, so transients on the extracted core stay about three times slower than on the schematic.
- **Substrate ties in the cascode row.** Each cascode device's fingers are 40 um tall, and without ties in the row the nearest are QA's rings above and below it, which leaves the middles of the fingers 27.5 um from a tie against the 20 um of LU.b. The kit's deck grows the ties by 20 um and flags only an N+ region that no grown tie touches, so it passes such a row. A ptap1 as tall as the fingers stands on each side of every cascode device, joined on Metal1 to QA's rings above and below the row. The script's tie_reach, which `make gds` runs on the written GDS, grows the ties in 0.5 um steps as the deck does but asks that each part of the N+ active be reached: every part lies within 5.5 um, and the build stops past 20 um. The planted fault cascode_ties_removed (signoff/core.toml) draws the row without its ties and must stop the build. The ties lie between the neighbouring devices' drain and source strips, so the extraction gives C 87.3 fF to VSS, OUT 15.6 fF to VSS and C to OUT 83.2 fF, where the row without ties gave 79.3, 8.8 and 88.5 fF (`signoff extract signoff/core.toml`); the schematic's estimated loads follow (95 fF on C, 15 fF on OUT, 85 fF between them). The cell's outline did not change. The two-tone bench at tt, injection on and off, gives 56.94 / 50.19 dBc on the extracted core (6.75 dB of injection gain; 56.93 / 50.19 without the ties) and 55.79 / 49.37 dBc on the schematic core with these loads (6.42 dB; 55.83 / 49.39 before), code 1010 on both (twotone, tt, commit 4b5fd1b, 424 to 427 s of analysis a run on the extracted core and 336 to 343 s on the schematic, four runs on the machine at once).
- **Probes by hierarchical name.** envphase and loop named nodes inside jt_det and jt_lead (xcore.xdet.cs, xcore.xdet.db, xcore.xlead.r1t). The extracted core is flat, so those names became new, unconnected nodes and the runs gave no value. The probes now use the extracted names (xcore.xdet_cs, xcore.xdet_db, xcore.xlead_r1t).
- **No zero-supply operating point at the cold corners.** On the extracted core, idle failed at ss_cold and ff_cold (singular matrix, gmin and source stepping failed) and so did startup at ss_cold, while tt, ss_hot and ff_hot converged. The netlist that signoff writes holds QRD, QRC and the dummies as one npn13g2 with nx=8 each; written back as eight devices each, the same deck converged, and more gmin and source steps or rshunt did not help. Every bench that powers up from 0 V (twotone, idle, startup) now starts its transient from all nodes at 0 V with uic, which is the state the rails start from, so no zero-supply operating point is solved. With it idle converges at ss_cold and ff_cold (7.68 and 8.00 mA) and startup at ss_cold (settled in 607 ns) on signoff's own netlist.

- **Two tones on the extracted core.** twotone at tt on the extracted core (jt_bias and jt_tmux schematic, gate resistor in, strap 0.064 nH) gives IMR3 55.50 dBc with 0.23 dB of asymmetry and 504 ns of settling, and 50.13 dBc with injection off (0.02 dB). The schematic gave 56.01 and 48.18 dBc. The fixed term is about 2 dB lower on the extracted core, so the injection gain falls from 7.8 to 5.4 dB, below the 6 dB goal, and the envelope's amplitude and phase must be set again on this netlist. The two runs took 408 and 424 s of ngspice analysis time (883 s of CPU in all), against about 3 minutes a run on the schematic.
- **Cascode fingers.** The extracted core wrote Mc as 160 separate 10 um fingers, which made every transient on it about three times slower than on the schematic. Mc is now 40 fingers of 40 um in both the schematic and the drawing, which costs 0.2 dB of gain at ss_cold (gain bench on the extracted core: 14.59 dB at ss_cold and 13.08 dB at ss_hot, mu_min_band 1.077 and mup_min_band 1.055 at ss_hot). A two-tone run on the extracted core then takes about 4.3 CPU minutes with four runs on the machine.
- **Envelope set again on the drawn core.** With the 40 um fingers and K = 2, twotone on the extracted core gave 55.63 dBc on and 49.57 dBc off at tt, an injection gain of only 6.06 dB, and 1.62 dB of asymmetry at ff_cold. The on-off phasors at tt gave a ratio of 0.52 with theta -7.1 degrees. Two changes were tried, each on tt and ff_cold with injection on (extracted core):

| change | tt IMR3 (dBc) | tt asym (dB) | injection gain (dB) | ff_cold IMR3 (dBc) | ff_cold asym (dB) |
|---|---|---|---|---|---|
| K = 2, C1 9.1 pF | 55.63 | 0.27 | 6.06 | 58.64 | 1.62 |
| K = 2, C1 5.8 pF (more lead) | 55.63 | 0.09 | 6.06 | 57.84 | 4.00 |
| K = 2.25, C1 9.1 pF (built) | 56.76 | 0.37 | 7.19 | 57.49 | 1.21 |

The smaller C1 centres tt but turns ff_cold past its optimum, so we kept C1 and raised K to 2.25.

- **Stubs crossing in a shared channel.** With the copy cascode added, the script's own spacing check found Metal2 of ICOPY touching IDET in the channel between the detector's pMOS row and the first detector row. The cascode's four drain stubs rose to the ICOPY track, which lay above the IDET track, past the point where a replica's collector stub came down to IDET. Shared nets in a channel are now ordered by how many of their stubs come from below rather than above, so ICOPY takes the lower track. The next signoff run was clean (no DRC violation, LVS matched) and the planted xmpc fault still failed LVS.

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
- **mu' at 10 GHz after the IN1 tap.** With the tap on IN1, mup_min_band fell to 1.043 at ss_hot and below 1.05 at three corners (gain, extracted core), at 10 GHz where Lb's reactance sets the input. The loss resistor across Lb went from 2.7 to about 1.8 kohm (xrlb l 6.5 um), which gives 1.060 at ss_hot and costs 0.1 dB of gain there (13.15 against 13.25 dB). With l 8 um it gave 1.0507.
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

The detector and lead benches at the same seven corners, on the merged netlist (envphase and toggle, schematic, `BENCHES="envphase toggle" review/crossings.sh`, about 2 CPU minutes a toggle run):

| corner | vbe_phase_deg | vbe_mv_per_ua | zb_phase_deg | drive_ratio | iqa_excursion_pct |
|---|---|---|---|---|---|
| fmos_spass_cold | -4.50 | 0.603 | -2.84 | 0.2655 | 0.577 |
| fmos_spass_hot | -6.19 | 0.561 | -3.12 | 0.2668 | 0.298 |
| smos_fpass_cold | 1.69 | 0.511 | -2.78 | 0.2665 | 0.440 |
| smos_fpass_hot | -0.20 | 0.506 | -3.14 | 0.2677 | 0.196 |
| ff_hot_low | 0.41 | 0.540 | -3.02 | 0.2680 | 0.216 |
| sf_cold_vddd_low | -1.94 | 0.571 | -2.81 | 0.2664 | 0.511 |
| fs_hot_vddd_high | -3.51 | 0.551 | -3.21 | 0.2668 | 0.245 |

Every corner holds env_phase, b_pole and env_toggle. The two-tone bench was not run at the crossings.

The test-pin bench at the same seven corners, on the netlist as built (testpin, extracted core, typical devices, about 1.3 CPU minutes a run), at each corner's own temperature and at 27 C. The spread goals are judged at 27 C against the tt rise of 2.2673 uA, and the tt rise is 3.9695 uA at -40 C and 1.5498 uA at 85 C (CI run).

| corner | rise at its temperature (uA) | against tt there | rise at 27 C (uA) | against tt at 27 C |
|---|---|---|---|---|
| fmos_spass_cold | 3.9796 | 1.003 | 2.2748 | 1.003 |
| fmos_spass_hot | 1.5611 | 1.007 | 2.2748 | 1.003 |
| smos_fpass_cold | 3.9481 | 0.995 | 2.2442 | 0.990 |
| smos_fpass_hot | 1.5220 | 0.982 | 2.2442 | 0.990 |
| ff_hot_low | 1.5459 | 0.997 | 2.2771 | 1.004 |
| sf_cold_vddd_low | 4.0277 | 1.015 | 2.3005 | 1.015 |
| fs_hot_vddd_high | 1.5264 | 0.985 | 2.2310 | 0.984 |

Every crossing stays within 1.6 % of tt at 27 C and within 1.8 % of tt at its own temperature, so nothing is listed.

## IMD model

Every figure is from the model command bench at tt on the extracted core (about 10 s a run), against the two-tone runs of the CI run of the netlist built then, before the IN1 tap and the lead's gain cell (IMR3 56.76 dBc on, 49.58 dBc off).

- **Collector delay read as C-mu.** The first cut took Cpi as the base's input capacitance less the capacitance read at the collector. That collector term (411 fF at tt) is mostly a 1.65 ps delay of Ic and grows with it, so K2C came out at -1.6 pF/V and the model gave 62.03 dBc on and 54.24 dBc off (5.3 and 4.7 dB off). C is at AC ground behind the cascode, so the base's whole input charge follows vbe. The base charge is now the whole input capacitance (K2C +1.10 pF/V), and the collector's charge rides with the collector current. The model then gives 59.83 and 53.47 dBc (3.1 and 3.9 dB off).
- **Cascode as a one-dimensional nonlinearity.** We added Mc's drain current as a series in C's voltage with gate and drain held, and its source charge at C. The model gave 15 to 26 dBc, which is no answer. Mc's source admittance lags by about 47 ps (its imaginary part is negative at 100 MHz), so a charge fit at 100 MHz cannot be used at 1.95 GHz, and at 5 MHz VCAS is no AC ground, so C's voltage alone does not control Mc. We took the cascode out again.
- **Fixed term low with QA alone.** With QA as the only nonlinear device, the on-off phasors gave an injected-over-cancelling ratio of 0.590 and 0.586 against 0.580 and 0.586 on the transistors, and theta -8.8 against -7.3 degrees, so the detector and the envelope path were right in proportion. The fixed term was 3.9 dB too small and turned by about 36 degrees (132 and 135 against 168 and 169 degrees). A VCE scan of QA's fixture (0.30 to 0.54 V at tt) moved Ic by 0.03 % and the input capacitance by 5 %, so QA's VCE could not explain it. The cascode could, since its source swings about 58 mV per tone, its gate 37 mV (through the 33 ohm gate resistor) and its drain 114 mV.
- **Cascode with three controls, kept.** Mc's drain current is now a series in its gate, source and drain voltages, fitted to DC sweeps of its 40 extracted fingers over the two-tone peak swings, and Mc's gate and OUT are probed and OUT is injected in the AC runs. The model gives 58.06 dBc on and 50.52 dBc off (1.30 and 0.94 dB from the transistors), and the off-state IM3 phases 175.6 and 174.3 degrees, within 7 degrees of the transistors. Halved or 1.5 times wider sweep spans move IMR3 by at most 0.16 dB. The rows model_error_on_db and model_error_off_db are met at tt. The on state still splits the sidebands by 1.74 dB against 0.37 dB on the transistors.
- **Ideal current into B.** Two two-tone runs at tt on the extracted core with injection off and 0.5 uA at 5 MHz into B (copies of the two-tone deck with a SIN source added, about 3.7 CPU minutes each) gave an injected term within 0.4 dB of the model's at both phases tried, turned about 15 degrees behind it on both sidebands (Check with an ideal current into B, in the IMD model note).

## Envelope band

The two-tone bench takes the tone spacing and the record as parameters (tones at 1.95 GHz -/+ half the spacing, 1 us of settling, then the record), and the post takes its bins from both. Tones 2.5 MHz apart need an 800 ns record on a 1.25 MHz grid, while 10 and 20 MHz keep the 400 ns record. The first table is the lead as it stood before the redesign below (a lag-pole trim on G1 and C1 = 3.4 pF against R1 = 15 kohm), from twotone or envphase at tt on the extracted core (commits 9924856 and 9febd68), with the code that the search chose at 5 MHz (1000).

| spacing (MHz) | IM3 low / high, on (dBc) | IM3 asymmetry, on (dB) | IMR3 off (dBc) | injection gain (dB) | vbe phase (deg) | vbe amplitude (mV/uA) |
|---|---|---|---|---|---|---|
| 2.5 | -54.02 / -53.16 | 0.86 | 49.91 | 3.25 | +30.1 | 0.402 |
| 5 | -57.32 / -57.48 | 0.17 | | | -2.3 | 0.495 |
| 10 | -52.52 / -53.60 | 1.08 | 49.90 | 2.62 | -42.7 | 0.466 |
| 20 | -49.41 / -49.81 | 0.39 | 49.90 | -0.49 | -90.3 | 0.295 |

- Injection off is flat over the spacing, so the fixed term has no memory there. The envelope path's phase at QA's vbe turns by 120 degrees from 2.5 to 20 MHz, and its amplitude peaks near 5 MHz and falls to 0.6 of it at 20 MHz. The injection gain is 6 dB or more only at 5 MHz.
- IMR3 and the asymmetry meet 35 dBc and 1.5 dB at every spacing with injection on, since the injected term stays shallow (r near 0.6). The goals on the injection gain at 2.5, 10 and 20 MHz are not met and stand on the pending list.

### Record study at 2.5 and 20 MHz

Each spacing was run at the bench's setting (trap at a fixed 20 ps) and against gear at a fixed 4 ps, at tt with injection on, one run folder each. CPU is the analysis time that ngspice's rusage prints, with up to three of these runs and other work beside them on an 8-core machine.

| spacing | IM3 low / high, gear 4 ps (dBc) | asymmetry, gear 4 ps (dB) | trap 20 ps change, low / high / asymmetry (dB) | CPU, gear 4 ps and trap 20 ps (s) |
|---|---|---|---|---|
| 2.5 MHz, 800 ns record | -53.996 / -53.166 | 0.830 | -0.025 / +0.006 / +0.031 | 1392 and 320 |
| 20 MHz, 400 ns record | -49.467 / -49.853 | 0.387 | +0.053 / +0.046 / +0.007 | 1127 and 238 |

Both stay well within the 0.3 dB and 0.2 dB tolerances, so the new spacings keep trap at 20 ps. The 800 ns record costs about 30 % more than the 400 ns one.

### Settle from the IM3 phasors

settle_ns is now the earliest start of a record-long window, on a 10 ns grid from the start of the run to the record's start, from which every later window's IM3 phasors stay within 0.2 dB and 2 degrees of the record's own, on both sidebands. If the last window before the record misses, the figure is the end of the run, so that the row fails. Qa's 200 ns mean current within 1 % is still printed as settle_iqa_ns.

| corner | settle_ns, phasors | settle_iqa_ns | injection gain at 5 MHz (dB) |
|---|---|---|---|
| tt | 470 | 438 | |
| ss_cold | 880 | 459 | 12.92 |
| ss_hot | 460 | 424 | 3.07 |
| ff_cold | 440 | 465 | 6.31 |
| ff_hot | 440 | 436 | 5.08 |

The corner figures are from commit f6c2599. ss_cold settles last because it cancels deepest (IM3 near -60.6 dBc), so a small residue of the envelope's start-up is a larger share of its IM3. One code below the chosen one (code 2 against 3) at ss_cold splits the sidebands by 1.54 dB and settles in 960 ns, and one code above splits them by 1.42 dB. At ff_cold the chosen code is 1111, so the code above runs 1111 again.

### Redesign of the lead

The old lead was a high-pass (C1 against R1 and B near 3 MHz) followed by a lag pole on G1 for the trim, so its phase fell by 120 degrees from 2.5 to 20 MHz. An AC sweep of the envelope path (as envphase, 0.5 to 200 MHz, schematic, tt) put most of the lag after the detector in three places at 20 MHz: the detector's diode node CS (about 20 degrees), G1 with the trim bank (about 45 degrees at code 1000) and B's own pole (about 18 degrees). The failures and fixes below are from AC sweeps and two-tone runs of scratch copies of jt_lead on the schematic at tt, unless an extracted run is named.

- **A lag trim cannot be flat.** With the bank on G1, code 1000 adds about 4 ns of delay, which at 20 MHz is 30 degrees on its own. A single zero can take up a delay only up to about 0.8 radian at 20 MHz. We now take xmp1's gate from G1 through RZ and put the bank on that gate (G0), so the bank's MIMs make a zero at RZ C against xmp1's pole at C over gm. Each code now leads, and the zero that the typical code carries takes up the path's lags. The search and the trim bench follow the new direction.
- **The quiescent current had to leave R1 for C1 to fall.** With the mirror's 27 uA through R1 (0.41 V), a corner below 1 MHz needs C1 near 20 pF, and C1's charge then moved QA's current for microseconds after power-up (QA's 200 ns mean 6.6 mA at 200 ns rising to 7.6 mA at 1.2 us). QG2 now sinks half of the complement straight from R1T while xmp2 sources half of QG1's current there, so the quiescent halves cancel and the envelope adds.
- **A low corner settles slowly.** With R1 returned to a VBE node and C1 = 10 pF (0.2 MHz), QA's current still drifted by 1.4 % from 300 to 1200 ns, and the IM3 phasors of windows 200 ns apart differed by up to 0.9 dB and 7 degrees to the end of the run, so the phasor settle rule read 1000 ns. Two things were behind it. ILB came up about 50 ns before IDET at power-up, so QG2 sank current that xmp2 did not source and left 0.14 V on C1. We now take ILB from the detector's own bias leg (PD in jt_bias), and that offset fell to 0.02 V. The envelope's average, which steps when the tones start, then had to leave through R1 with the same 0.6 us time constant, and no choice of corner between 0.2 and 1 MHz gave both a flat band and the settle.
- **DC coupling.** The envelope now goes into B DC-coupled through RS, its average included, and the quiescent halves cancel at R1T. On the schematic at tt the IM3 phasors settled by 460 ns with injection on and off, as the old lead's did (470 ns), and the injection gain at 5 MHz was 7.4 dB. The average raises QA's bias with the input power. On the extracted core op1db at ss_hot rose from 2.17 to 2.58 dBm and vce_max at ff_cold stayed at 0.889 V (p1db, commit 6df63ab). The mismatch between the two halves now reaches B as a DC offset.
- **Shorter detector mirror, not kept.** xmpd, xmpo, xmpc and xmpz at w 20 um and l 0.5 um (the same gate area) were meant to raise CS's pole. The envelope's gain fell by 26 % and its lag at 20 MHz grew, so the 10 um by 1 um devices stay.
- **Depth and centre.** On the extracted core with RT at 1.9 um, tt gave r = 0.71 at 5 MHz (injection gain 9.9 dB) and split the sidebands by 3.66 dB at 10 MHz and 4.85 dB at 20 MHz, where r rose to 0.79 and 0.95 with theta -6.6 and -29 degrees (twotone and envphase at tt, lead of commit 6df63ab with RT 1.9 um). RT went to 3.2 um for r near 0.57, and a fixed 14 um MIM on G0 brings the typical code back to 1010.
- **Drift with temperature.** The old lead's R1 was two fifths rhigh, whose falling resistance turned its high-pass lead against the path's drift. The new lead has no such term, and the phase at the chosen code moves by -1.78 degrees at ss_hot and +1.05 at ff_cold (trim, extracted core, commit c57ab6e), so trim_drift is on the pending list. A gain-cell current that grows faster than T would raise xmp1's gm at hot and turn the lead the right way.

### Temperature law, attempts

The depth r spans 0.30 (ss_hot) to 0.99 (ff_cold) on the old lead, and a law of about T^2.4 on top of the cell's would level it. Each attempt below is an AC sweep of the envelope path at 5 MHz on the schematic at tt, at -40, 27 and 85 C, with the cell in a scratch copy of jt_lead. The figure is the path's gain at 85 C over -40 C; about 3.5 is needed.

| attempt | hot over cold |
|---|---|
| the cell as built, its tail its own delta-VBE across RT | 1.23 to 1.25 |
| a VBE over rppd current added into both QL diodes, so that the cell divides by a falling current | 1.23 to 1.24 |
| an explicit delta-VBE over rppd tail (npn 1:8 loop) in place of RT | 1.36 |
| the same with the VBE over rppd current into both diodes | 1.38 |

None comes near. The VBE over rppd current of the second and fourth rows changed the gain but not its temperature law, and we have not found why. A squared-PTAT tail from a translinear squarer, which the plan names, was not built. The injection-gain goals at the hot corners and the depth window stay on the pending list.

## Injection gain on the schematic core

The specification judges the injection gain on schematic transistors, while every two-tone row ran on the extracted core. Run on the schematic core as it stood (the blocks without wire loads), the two-tone bench at tt gave IMR3 51.70 dBc with injection and 46.32 dBc without, 5.38 dB against the 6 dB that the specification asks, at code 0111 (twotone, schematic, commit 3a8bcf4 with the probe fix below, 168 s of analysis time a run).

- **Probes by the extraction's names.** The benches drove and read CS, DB, R1T and T by the names that the extraction writes (xdet_cs and so on). On the schematic the search's current then went into a floating node, its phase read 0 and it chose 0000. Each bench now joins the schematic's name to the extraction's with a 0 V source, so the same deck runs on either netlist.
- **One cascode instance against eight.** The schematic wrote xmc as one 1600 um device with ng = 40, and the drawing has eight 200 um devices with ng = 5. LVS merges both alike, but the kit's PSP card gives the single instance 38.5 ohm of gate resistance and each of the eight 7.9 ohm, about 1 ohm together (operating point of the device alone at tt, VGS 0.87 V); gm, the capacitances and the current are the same. The extra resistance in the cascode's gate cost 0.7 dB of gain at 1.95 GHz and raised the fixed IM3 term by about 3.8 dB, so the injected term covered less of it. xmc is now written as the eight drawn devices.
- **Wire loads.** The blocks had lost their estimated wire loads when the core was drawn. They are back, each net's total from the drawn core's extraction rounded to 5 fF, with the couplings between QA's and the cascode's nets (C to OUT 90 fF, C to E 40 fF, C to CG 35 fF, OUT to CG 30 fF, B to E 30 fF) written between those nets. These are the loads of the runs in this section; with the cascode's substrate ties C carries 95 fF, OUT 15 fF and C to OUT 85 fF (see Drawn core). LVS takes the blocks without them. With the loads, the envelope's phase at QA's vbe at code 1000 moves from -0.24 to -2.96 degrees (the extracted core: -3.54, envphase at tt), and the search takes 1010 as on the extracted core.

| jt_core netlist | gain at 1.95 GHz (dB) | IMR3 on / off (dBc) | injection gain (dB) | code |
|---|---|---|---|---|
| schematic as it stood: one xmc instance, no wire loads | 14.04 | 51.70 / 46.32 | 5.38 | 0111 |
| one xmc instance, with wire loads | 13.71 | 48.13 / 44.58 | 3.55 | 1010 |
| xmc as drawn, no wire loads | 14.75 | 62.04 / 50.15 | 11.89 | 0111 |
| xmc as drawn, with wire loads (kept) | 14.52 | 55.83 / 49.39 | 6.44 | 1010 |
| extracted core | 14.70 | 56.93 / 50.19 | 6.73 | 1010 |

Gain from the gain bench and IMR3 from the two-tone bench, both at tt with jt_bias and jt_tmux schematic. The extracted figures are from the CI run of 8b93826, and the kept schematic's two-tone figures from `signoff run signoff/schematic.toml` at commit 348039d. The extracted netlist is unchanged, since the drawing already had the eight devices. Without wire loads the schematic cancels far deeper than the drawn core, and its loads on the detector and lead nodes set the envelope's depth and phase, so the depth was not moved: both netlists now sit between 6.4 and 6.8 dB at tt.

Every row of signoff/joltra.toml was then run once on the kept schematic core (a copy of the configuration with jt_core from its blocks and their wire loads, the faults left out, commit 348039d; jt_bias and jt_tmux schematic as always). It fails where the extracted core fails and the pending list says so: env_dc_shift_mm (1.59 % at sample 6), trim_drift (-1.85 degrees at ss_hot), im3_asym_20m (1.81 dB) and the injection-gain goals at 20 MHz (3.87 dB), ss_hot (2.72 dB) and ff_hot (4.62 dB). The model bench cannot run there, because its decks read the extraction's names. Every other row holds:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IMR3, worse sideband (dBc) | 55.83 | 57.32 | 46.62 | 58.31 | 55.58 |
| split (dB) | 0.14 | 0.51 | 0.03 | 0.06 | 0.14 |
| IMR3 with injection off (dBc) | 49.39 | 47.19 | 43.90 | 51.88 | 50.96 |
| settle (ns) | 450 | 640 | 370 | 400 | 430 |
| trim code | 1010 | 1001 | 1001 | 1011 | 1011 |
| gain at 1.95 GHz (dB) | 14.52 | 14.38 | 12.91 | 15.63 | 14.52 |
| vce_max (V) | 0.925 | 0.840 | 0.757 | 0.967 | 0.882 |
| op1db (dBm) | 4.62 | 3.24 | 1.85 | 5.26 | 4.16 |

Over the eight samples at tt IMR3 is 55.08 to 56.95 dBc and the split at most 0.26 dB. One code either side of the chosen one splits 0.13 and 0.96 dB at ss_cold and 0.43 dB at ff_cold. Quiescent current is 8.217 mA, the test-pin spread goals read 0.834 and 1.156, and the band at tt gives 6.10 and 7.30 dB of injection gain at 2.5 and 10 MHz. The stretch row op1db reads 1.85 dBm at ss_hot on the schematic against 2.50 dBm on the extracted core, which the specification names for it. p1db took 574 to 662 s of analysis time a run and twotone about 165 s, with eight runs on the machine.
