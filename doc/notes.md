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
- **VCAS held by the current source, not by the replica.** The replica's VGS at 5 uA/um plus 0.75 V across its rppd asks for about 1.56 V at tt, which the 100 uA pMOS source cannot reach from 1.5 V. It runs in triode, and VCAS sits 0.13 to 0.24 V below VDD at every corner (1.366 V at tt, 1.324 V at ss_cold, 1.361 V at ff_cold; operating point, schematic). QA's VCE is then 0.38 V at ss_cold, below the 0.45 V of the tables, and past compression it reaches 1.31 V at ff_cold against the specification's 1.2 V (p1db). Not fixed yet: the offset resistor must shrink, or the replica must run from its own headroom, and vce_max stays on the pending list.
- **A branch current read as a constant.** `@r...[i]` of a resistor inside the coil subcircuit printed a constant in transient. QA's current is now taken from the voltage across the loss resistor of Le.
- **Calibration value lost.** The one-tone level run stored its result in a vector, which `destroy all` removed before the two-tone run. The value is now copied into a shell variable first.

## Test mux

- **Switches nearly off at ss_cold.** With the nMOS bodies on VSS, both devices of the TESTOUT gate were nearly off around 0.6 V at VDD 1.4 V, and even 640 um dropped 126 mV at 100 uA. Each switch now takes its body from its source side, the nMOS in isolated p-wells, and 560 um drops at most 37 mV.
- **Leakage with every body on ICOPY.** Tying all switch bodies to ICOPY drew 14 uA at ff_hot through junctions that TESTOUT forward-biased while open. The TESTOUT pair now has body switches that tie its bodies to the rails when it is off.
- **Body switch in the wrong well.** A first body switch sat in the wrong well type and drew 5 uA. It was replaced by the pair of xbn and xbp switches now in the netlist.

## Simulation cost

- **Two-tone run far over its budget.** A 1.4 us two-tone run at a 4 ps step takes about 22 minutes on one thread, against the 3 minutes budgeted. The netlist has 1098 equations (72 npn13G2 instances with self-heating and 49 sg13_hv instances), and each Newton iteration costs about 1 ms. No step was rejected, so the time is in device evaluation, not in step control.

## Drawn core

The core is drawn by layout/jt_core.py from the kit's PCells (`make gds`). Devices sit in rows, each pin leaves on a vertical stub (Metal2, or Metal5 and TopMetal1 for the MIMs) into the channel above or below its row, every net has one Metal3 track per channel, and nets that reach more than one channel meet on Metal4 spines at the left edge. From the bottom up the rows are the detector's rppd pair and pMOS mirror, four detector rows, QA (8 x Nx=8), the cascode (8 x 200 um), QA again mirrored, the MIMs, and the lead network's pMOS, nMOS and rppd rows placed above C1. QA is split into two rows of eight on either side of the cascode, which halves the emitter, base and collector runs against one row of sixteen. QS, its base-voltage device and the replica are interleaved evenly across the four detector rows, with a dummy at each row end. QA's emitters are joined by Metal4 and Metal5 planes, 2 um wide over the emitter strips of both QA rows so that they stay off the base and collector strips, and by a 12 um bridge across the cascode. E is labelled on the bridge. LVS compares against the three block netlists without their estimated wire loads (build/gds/jt_core.spice, made by `make gds`), since signoff refuses the cparasitic instances.

Strap estimates, from the drawn geometry with the partial inductance of a flat strap, L = 0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) nH with l in mm:

| strap | geometry | estimate |
|---|---|---|
| emitter, QA to the E label | four row halves of 77.6 x 2 um fed evenly (L/3 each, in parallel), and two bridge halves of 14.75 x 12 um | 0.008 nH |
| ground, VSS label to the VCAS bypass | 21.9 um of 2 um spine and 50 um of 2 um track | 0.056 nH |

Mutual inductance is ignored. The core bench puts both in series with Le (lstrap = 0.063 nH), which costs 0.4 dB at ss_hot (14.15 dB without, 13.76 dB with). B carries 730 um2 of drawn wiring, and the extraction gives 170 fF on B in all (31 fF of it to E and 11 fF to R1T), against the 20 fF estimated in jt_amp. About 42 fF of it is C1's bottom plate: with C1's top plate on B, as the architecture asks, B falls to about 135 fF (tried on a copy of the schematic with xc1's terminals swapped, LVS matched).

- **Shared npn rings.** npn13G2 cells placed at a 5.8 um pitch, so that their p+ rings overlap, failed npnG2.c (pSD enclosure inside the substrate tie). At 7.0 um the pSD gap of 0.3 um failed pSD.b. The cells now abut at 6.7 um, where their pSD layers touch.
- **ptap1 on the npn ring.** A ptap1 laid over the ring failed npnG2.e (contact 0.2 um from TRANS against 0.27 um) and npnG2.c. The substrate tie is now a row of contacts on the ring's top and bottom sides with a Metal1 rail to VSS, and LVS finds the npn bulk on VSS.
- **Gate via against the source strip.** The gate strap's via pad sat 0.17 um above the end of the first source strip (M1.b). The poly bar, strap and via moved up by 0.05 um.
- **Merged vias of one net.** QA's collector stubs and the cascode's source stubs meet on the C track, and two stubs 0.16 um apart merged their Via2 (V2.a, V2.b, M2.b). QA's eight stubs per terminal are now spares that give way to any stub closer than 0.8 um, with at least one kept per device, and the cascode's source strips alternate between the two QA rows.
- **ntap1 at the well edge.** ntap1 close to the pMOS row's NWell edge failed NW.e1, TGO.a and NBL.a, and a 46 um row with taps at its ends failed LU.a. Each pMOS row now gets one NWell and ThickGateOx 1.3 um beyond its taps, with a tap between device groups.
- **Mirrored rows.** In mirrored rows the tap vias were placed unmirrored, so the lead's NWell floated (LVS: a well net with five pMOS bodies and no VDD), and the well boxes were drawn on the wrong side, over the next row. Both now follow the row's sign.
- **MIMs over 5625 um2.** xcvcas (80 x 80 um) and C1 (78 x 78 um) are each drawn as two halves (MIM.g); LVS merges the parallel halves.
- **Output stability with the drawn core.** With jt_core extracted and jt_bias and jt_tmux still schematic, the IP's gain bench gives mu_min 0.970 at tt, 0.975 at ss_hot and 0.965 at ff_cold, against 1.0003 with the schematic core. |S22| exceeds 1 from about 6 to 15 GHz (1.029 at 7.9 GHz, tt). The cause is the 88 fF that the extraction finds between C and OUT, nearly all of it the sidewall coupling of the cascode's own source and drain Metal1 strips, which the PCell draws the full 10 um of every finger. Removing that capacitor from the extracted netlist restores 1.0003 at tt, and halving it is enough at ff_cold (0.985 at three quarters). Wider fingers do not help, since the coupled length is the total width. A resistor in series with the cascode's gates, between VCAS's bypass and the gate strap, cures it in the extracted netlist: at ff_cold 10 ohm gives 0.995, 30 ohm gives 1.0002 (minimum at 50 MHz, 1.022 from 0.5 to 10 GHz) and leaves the gain at 17.27 dB. On a copy with that resistor written into jt_amp (rppd w=10u l=1u, about 33 ohm, between VCAS and a new gate net) and drawn at the end of the cascode row, DRC and LVS were clean and the IP's gain bench gave mu_min 1.0002 to 1.0003 at all five corners (the 50 MHz floor, as with the schematic) and 1.025 to 1.036 from 0.5 to 10 GHz. The gain at ss_hot fell to 14.05 dB in the IP and 13.20 dB on the core bench with 0.082 nH of strap (13.64 dB without the resistor), because part of the gain had been regeneration. Not fixed in this drawing, since the resistor has to enter jt_amp first.
- **Extraction cost of the cascode.** The extracted netlist writes xmc as its 160 fingers, 160 sg13_hv_nmos instances where the schematic has one. A 20 ns one-tone transient of the core bench took about 8 s of CPU on the extracted core, 2.5 s on the schematic, and 3.3 s with the cascode drawn as 40 fingers of 40 um (8 devices with ng = 5, LVS matched, gain at ss_hot 13.80 against 13.72 dB, QA at 7.5 mA and 0.082 nH of strap). The drawing keeps the schematic's 10 um fingers.
- **Replica groups merged by the extraction.** The extracted netlist that signoff writes has QRD's eight instances as one npn13g2 with nx=8, and likewise QRC and the eight dummies, while QS, the base-voltage device and QA keep their separate instances (Magic's own netlist still has all 72). A mismatch run on the extracted core therefore draws one area for each replica group instead of eight.
