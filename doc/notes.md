# Design notes

Failures met while building the first circuit, each with its cause and the fix we made. Figures are from schematic runs at tt unless a corner is named.

## Device tables

- **fT too low at small currents.** Reading |h21| at one fixed frequency gave an fT that fell away at low IC, because the fixed frequency sat below the -20 dB/decade region there. We now extrapolate from the point where |h21| = 10, and the table prints the slope at that point (close to -20 dB/decade) as a check.
- **DC gm below the small-signal gm.** The kit's npn13G2 has self-heating, so gm taken from a DC sweep is 4.5 to 9 % below the AC value at our currents. The tables take gm from the AC run, and the IMD model must take its RF coefficients from AC or isothermal runs, not from DC derivatives.
- **Operating-point gm is internal.** The model's own gm output refers to the internal base-emitter junction and reads about 45 % above the terminal gm at 62.5 uA per Nx. The tables use the terminal figure.
- **MOS capacitances without overlap.** The first MOS table took Cgs from the intrinsic charge only, which put fT far too high. The table now adds the overlap capacitances.
- **Library names lowercased.** ngspice lowercases the section name of a `.lib` call read line by line, so a mixed-case section is not found. The table decks use the kit's lowercase names.

## Amplifier and envelope path

- **Quadrature injection raises both sidebands.** The plan placed the injected envelope at QA's vbe about 84 degrees ahead of the detected envelope. With an ideal 5 MHz current fed into B (QA alone at tt, 50 ohm source), injection off gave IMR3 48.9 dBc. Injection at 90 degrees lowered it to 39.5 dBc and at 180 degrees to 37.7 dBc. In phase, 0.9 uA gave 61.3 dBc. The fixed term at vbe is QA's own baseband base current through B's 5 MHz impedance, which is nearly real, so it can only be cancelled by a term in phase with the envelope. We kept the lead network to cancel the lags of the detector, mirror and B, and set the mirror polarity so that the injected vbe follows the envelope. The row env_phase now holds that phase within 30 degrees at every corner.
- **A branch current read as a constant.** `@r...[i]` of a resistor inside the coil subcircuit printed a constant in transient. QA's current is now taken from the voltage across the loss resistor of Le.
- **Calibration value lost.** The one-tone level run stored its result in a vector, which `destroy all` removed before the two-tone run. The value is now copied into a shell variable first.

## Test mux

- **Switches nearly off at ss_cold.** With the nMOS bodies on VSS, both devices of the TESTOUT gate were nearly off around 0.6 V at VDD 1.4 V, and even 640 um dropped 126 mV at 100 uA. Each switch now takes its body from its source side, the nMOS in isolated p-wells, and 560 um drops at most 37 mV.
- **Leakage with every body on ICOPY.** Tying all switch bodies to ICOPY drew 14 uA at ff_hot through junctions that TESTOUT forward-biased while open. The TESTOUT pair now has body switches that tie its bodies to the rails when it is off.
- **Body switch in the wrong well.** A first body switch sat in the wrong well type and drew 5 uA. It was replaced by the pair of xbn and xbp switches now in the netlist.

## Simulation cost

- **Two-tone run far over its budget.** A 1.4 us two-tone run at a 4 ps step takes about 22 minutes on one thread, against the 3 minutes budgeted. The netlist has 1098 equations (72 HICUM instances with self-heating and 49 PSP instances), and each Newton iteration costs about 1 ms. No step was rejected, so the time is in device evaluation, not in step control.
