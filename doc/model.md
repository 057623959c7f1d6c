# IMD model

The model predicts both IM3 sidebands of Joltra by the method of nonlinear currents, as section II of "Analysis of Envelope Signal Injection for Improvement of RF Amplifier Intermodulation Distortion" applies it (the paper takes the method from Wambacq and Sansen, "Distortion Analysis of Analog Integrated Circuits"). QA is the paper's nonlinear device, and the cascode's input is its load. Unlike the paper's network, the cascode Mc is a second nonlinear element, because at -10 dBm output its source swings about 58 mV per tone and its distortion is as large as QA's (see Figures at tt). Every parameter comes from ngspice runs of the IP netlist and of device fixtures at the corner, made by the command bench `model` (`python3 -m model.bench`), which writes them to model.json in its run folder.

## Equations as implemented

QA's collector current, base current and base charge are each written as a power series in the terminal vbe = v(B) - v(E):

- collector, C to E: i = gm v + K2gm v^2 + K3gm v^3, plus the collector's own charge (below)
- base, B to E: i = gpi v + K2gpi v^2 + K3gpi v^3 + d/dt (Cpi v + K2C v^2 + K3C v^3), which is (2) of the paper with the base current added
- cascode drain current, OUT to C: i = g x + x K2 x + K3 x x x, with x = (v(G), v(C), v(OUT)) the gate, source and drain voltages, and K2 and K3 symmetric tensors that hold the cross terms

Phasors are peak phasors. A product va vb gives (1/2) Va Vb at the sum frequency and (1/2) Va Vb* at the difference, so the second-order currents are (7) and (8) and the third-order currents at 2w1-w2 are (10), K2 times the sum of products (1) to (4) of (11) plus (3/4) K3 V1^2 V2*. The same holds at 2w2-w1 with (12). For the cascode each product becomes a contraction of its tensor, for example X(2w1) K2 X2* and (3/4) K3 X1 X1 X2*. Products (2) and (6), which hold the envelope squared, are dropped. The difference-frequency vbe is the sum of QA's own second-order term and the injected envelope, so products (3) and (4) are computed together.

The linear part is not the closed form of (4) to (6), (9) and (13). It is taken from AC runs of the IP itself with QA in place (ngspice linearizes it):

| run | injected | read |
|---|---|---|
| node impedances | 1 A into B, C, E and OUT in turn | v(B), v(C), v(E), v(OUT), Mc's gate and v(RFOUT) at 2f1-f2, f1, f2, 2f2-f1, 2f1, f1+f2, 2f2 and 5 MHz |
| source | 1 V EMF behind 50 ohm at RFIN | the same nodes and QS's base (xdet_db) at the four RF lines |
| envelope | 1 A out of QS's collector node (a rise of Ic(QS)) | the same nodes at 5 MHz |

A nonlinear current from C to E is the injection vector (0, -1, +1, 0) on (B, C, E, OUT), one from B to E is (-1, 0, +1, 0) and the cascode's is (0, +1, 0, -1), so every control voltage and v(RFOUT) follow from the node impedances by superposition. Every run is repeated with injection on and off.

The detector is QS's isothermal Ic(VBE) table (16 instances) averaged over the two-tone cycle, driven by the source's transfer to QS's base at f1 and f2. For a pure exponential this is the Bessel form, 2 Ic0 I1(x1) I1(x2) at the difference frequency and a DC rise of Ic0 (I0(x1) I0(x2) - 1). The 5 MHz current then goes through the envelope run's transfer to every node.

## Parameters

| parameter | source |
|---|---|
| QA's operating point | .op of the IP: VBE and VCE of QA, and QS's base and collector voltages |
| QA's temperature | one Nx=8 fixture with self-heating at that VBE and VCE, thermal node |
| gm, K2gm, K3gm, gpi, K2gpi, K3gpi | DC sweep of one Nx=8 fixture with selft=0 at its operating temperature, VBE +/- 40 mV in 0.5 mV steps, degree-6 fit, times 16 |
| Cpi, K2C, K3C | Im(Y) of the base at 100 MHz of the same fixture, 13 points over +/- 30 mV, C(v) = Cpi + 2 K2C v + 3 K3C v^2 |
| collector charge | Im(Y) of the collector at 100 MHz, fitted in the same way |
| cascode series | DC sweeps of Mc's 40 extracted fingers, copied from the netlist, over gate +/- 60 mV, source +/- 120 mV and drain +/- 300 mV about the IP's operating point (7 x 9 x 9 points), total degree-4 fit |
| detector curve | DC sweep of one Nx=1 QS fixture with selft=0, from 150 mV below to 120 mV above its VBE |
| transfers | AC runs of the IP above |

The cascode's spans are about the two-tone peak swings at -10 dBm output (gate 74 mV, source 117 mV, drain 229 mV). Halving them or making them 1.5 times wider moves IMR3 by at most 0.16 dB.

Cpi is the whole input capacitance with C held, not the base-emitter part alone. C sits at AC ground behind the cascode, so QA's base charge follows vbe whichever junction holds it. The charge read at the collector is mostly a transit delay of the collector current (about 1.65 ps at tt), which grows with Ic, so subtracting it from the input capacitance gives a wrong K2C (see the design notes).

ZS, ZE and ZL are reported for reading against the paper's network. The node impedance matrix at B, C and E is inverted, QA's own admittance (16 times the fixture's three-terminal Y, with self-heating, at the same frequencies) is subtracted, and the result is inverted again. The diagonal gives ZS, ZL and ZE. They do not enter the prediction separately, since the AC transfers already hold them. At tt with injection on:

| frequency | ZS (ohm) | ZL (ohm) | ZE (ohm) |
|---|---|---|---|
| 5 MHz | 552 - j20 | 12.9 + j0.7 | 0.65 + j0.02 |
| f1 | 73.8 + j20.5 | 18.6 + j6.5 | 0.67 + j6.6 |
| 2f1 | 144 - j86 | 27.2 - j6.3 | 0.73 + j13.6 |

The off-diagonal terms are 6 % of the diagonal at 5 MHz, 3 % at f1 and 13 % at 2f1 (extracted coupling between B, C and E).

## Interface

```python
import model
params = model.load("build/signoff/joltra.sim.model/spec/model/tt/model.json")
model.predict(params, pout_dbm=-10, env_scale=1, env_phase_deg=0, env=1)
model.predict(params, pin_dbm=-25, env=0)
model.predict_b_current(params, pout_dbm=-10, amp_ua=1.0, phase_deg=0)
model.diagnose(params, pout_dbm=-10)
model.optimum_phase(params, pout_dbm=-10)
```

Every function takes cascode=False to leave out the cascode's nonlinearity, as the paper's network does. `predict` returns im3l_dbc, im3u_dbc, imr3_dbc, im3_asym_db, pout_dbm, pin_dbm and the complex phasors im3l and im3u, whose phase is taken against the tones' own third-order products as the two-tone bench prints it. Power is per tone, output at RFOUT into 50 ohm or available at the source. env_scale and env_phase_deg scale and turn the detector's injected envelope. `predict_b_current` uses the netlist with injection off and adds an ideal current amp_ua cos((w2 - w1) t + phase_deg + phi2 - phi1) into B, where phi1 and phi2 are the tones' phases written as cosines. With the two-tone bench's SIN sources, which start at zero phase, that is a SIN source at 5 MHz with phase phase_deg + 90. `diagnose` splits the on state into the fixed and injected terms as the on-off phasor diagnosis does (ratio, error per sideband, theta and gamma).

## What the model leaves out

- QA's collector-emitter voltage. The fixture holds VCE. A scan of VCE from 0.30 to 0.54 V at tt moved Ic by 0.03 % and the input capacitance by 5 %, so the terms it would add are small.
- The cascode's charges. Mc's source admittance lags by about 47 ps at 100 MHz, so a quasi-static charge series fitted there does not hold at 1.95 GHz. Its linear part is in the AC runs, and only its drain current is nonlinear in the model.
- Every device but QA, Mc and QS.
- Electrothermal terms at 5 MHz. QA's thermal time constant is about 5 ns (the kit's rth and cth for Nx=8), so its temperature follows the 5 MHz dissipation. The AC runs hold the linear part of that, but the nonlinear currents are injected beside QA and do not heat it, and the product of the RF collector current and VCE is not modelled. A hand estimate gives 0.1 to 0.4 mW at 5 MHz, 10 to 40 mK and 3 to 13 uA of collector current, against QA's own difference term of about 130 uA (0.51 mV of vbe times gm).
- Orders above three, so the model holds well below compression. The transistors' QA current rises from 7.15 mA idle to 7.54 mA under two tones at -10 dBm.
- The envelope's own square (products (2) and (6)).

## Figures at tt

Bench model, tt, extracted jt_core with jt_bias and jt_tmux as schematics, run on 2026-12-22. These figures are of the netlist before the IN1 tap and the lead's gain cell. The README's results table gives the model rows of the current netlist from its CI run. ngspice took 5.1 s of analysis time (10.5 s of CPU for the three runs), and the bench about 13 s in all.

| figure | model | model, QA alone | two-tone bench (extracted core, CI run of commit 863b513) |
|---|---|---|---|
| IMR3, injection on (dBc) | 58.06 | 59.83 | 56.76 |
| IM3 lower / upper, on (dBc) | -58.06 / -59.80 | -60.98 / -59.83 | -56.76 / -57.13 |
| IM3 phase lower / upper, on (deg) | 146.2 / 164.6 | 130.4 / 156.1 | 155.9 / 176.4 |
| IMR3, injection off (dBc) | 50.52 | 53.47 | 49.58 |
| IM3 phase lower / upper, off (deg) | 175.6 / 174.3 | 132.1 / 135.4 | 168.4 / 169.1 |
| injected over cancelling amplitude, lower / upper | 0.676 / 0.675 | 0.590 / 0.586 | 0.580 / 0.586 |
| theta, gamma (deg) | -6.3, +11.2 | -8.8, -7.8 | -7.3, +2.1 |
| QA current (mA) | 7.14 (operating point) | | 7.54 (under two tones) |

The model agrees with the transistors within 1.30 dB with injection on and 0.94 dB with it off, inside the specification's 2 dB. The circuit's envelope lags the model's best phase by 6 degrees (env_phase_error_deg = -6, the circuit's phase less the optimum), and at the optimum the model gives 59.09 dBc.

The coefficients at tt: gm 249.2 mS, K2gm 4.02 A/V^2, K3gm 36.4 A/V^3, gpi 0.307 mS, K2gpi 4.94 mA/V^2, K3gpi 47.2 mA/V^3, Cpi 671 fF, K2C 1.10 pF/V, K3C 8.6 pF/V^2, QA 0.33 K above ambient. Mc's drain current moves by 71.4 mS per volt at its gate, -86.8 mS at its source and 1.8 mS at its drain.

The model still puts the sidebands 1.74 dB apart with injection on, where the transistors give 0.37 dB, and its gamma is 9 degrees from theirs. The off-state phases agree within 7 degrees.

## Check with an ideal current into B

To check `predict_b_current` and its phase convention, we ran two copies of the two-tone deck outside the project's benches, at tt on the extracted core with injection off, each with a 0.5 uA SIN current source into B at 5 MHz (phase 95 and 185 degrees in the SIN source, so phase_deg 5 and 95). They took 224 and 221 s of analysis time. The injected term is the run's IM3 phasor less the off run of the CI.

| phase_deg | IM3 lower / upper, transistors (dBc) | model (dBc) | injected term, transistors (dBc, deg) | model (dBc, deg) |
|---|---|---|---|---|
| 5 | -54.71 / -54.79 | -56.72 / -56.47 | -56.59 at -9.6, -56.52 at -8.4 | -56.19 at 5.7, -56.15 at 7.3 |
| 95 | -48.91 / -48.66 | -50.20 / -48.73 | -56.51 at -99.4, -56.44 at 81.3 | -56.19 at -84.3, -56.15 at 97.3 |

The injected term agrees within 0.4 dB, and it turns with phase_deg in the same sense on both sidebands, so the convention holds. The model's injected term leads the transistors' by about 15 degrees on both sidebands alike, which no envelope phase can undo, and its fixed term is 0.94 dB small, as above.

