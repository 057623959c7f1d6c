Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan and the specification followed. Each fault came with a failing case worked out from the plan, without simulation. The table gives the fix as it is built in the first circuit, the test or run that covers it, and what that run shows now. Figures are from schematic transistors; the run that made each one is named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
     - passes now
   * - DR1
     - blocker
     - ff_hot, 3 dB past compression: with Mc's gate at VDD, Mc's VGS collapses in each trough and VCE of QA exceeds 1.2 V
     - Mc's gate on VCAS from an sg13_hv replica at Mc's density plus 0.75 V across a 7.5 kohm rppd, clamped by VDD, with 9.6 pF to VSS (jt_bias, jt_amp)
     - rows vce_max and op1db at every corner (p1db bench)
     - in the first circuit, no: vce_max 1.309 V at ff_cold, because the replica's source ran in triode and VCAS sat at 1.32 to 1.37 V. The generator was rebuilt under DR12, and vce_max now holds at every corner (see DR12)
   * - DR2
     - blocker
     - ENV_EN toggled, and mismatch: a standing mirror current into B moves QA's current by several percent
     - C1 is the last element of the envelope path, and ENV_EN steers only the mirror's output, into a dummy of R1 (jt_lead)
     - rows env_dc_shift (every corner) and env_dc_shift_mm (8 samples at tt), idle bench at env 1 and env 0
     - yes. QA's current at env 1 and env 0 is 7.2997 mA at tt, 6.8445 at ss_cold, 7.2403 at ss_hot, 7.1419 at ff_cold and 7.6488 at ff_hot, equal in both states to 0.0001 % or better; the 8 samples give 6.888 to 7.696 mA and at most 0.00007 % (idle, schematic, CI run)
   * - DR3
     - blocker
     - tt, injection gain: a large Cin and slow poles left the envelope at QA's vbe too far from the phase that cancels
     - Rb of 500 ohm sets B's 5 MHz pole near 90 MHz; Cin is 3 pF behind Lb; the phase at vbe is held by a row (see SR1)
     - rows b_pole and env_phase at every corner (envphase bench, an AC run from Ic(QS) to QA's vbe at 5 MHz); twotone at env 1 and env 0
     - yes. Phase at vbe +5.2 deg at tt, +0.9 at ss_cold, -0.3 at ss_hot, +11.2 at ff_cold, +9.7 at ff_hot; amplitude 0.606 to 0.688 mV per uA of Ic(QS) (13 % spread); B's impedance lags 2.8 to 3.5 deg, a pole at 83 to 103 MHz (envphase, schematic, CI run). The phase spread of 11.5 deg is over the plan's 8 deg and inside the row's 30 deg
   * - DR4
     - blocker
     - tt, imr3_typ: an envelope sized for an injection-off IMR3 of 32 dBc would overshoot the real fixed term by about 27 dB
     - the fixed term was found with an ideal 5 MHz current into B (0.9 uA in phase cancels it); K was then set from the sweep below, at 2, about 0.7 of the deepest cancellation, so that the sidebands stay together
     - twotone at tt with env 1 and env 0; an amplitude sweep of K at tt (below)
     - yes. IMR3 58.89 dBc with injection and 48.98 dBc without at tt, an injection gain of 9.91 dB (twotone, schematic, CI run); the sweep below puts the deepest point near K = 3
   * - DR5
     - major
     - test-pin spread at 27 C: few QS instances and a drive that follows the MIM and cje corners
     - QS and its base-voltage device 16 separate instances each, QR 8 and 8, QS driven at 0.27 of B's swing from a 150 fF and 340 fF MIM tap (jt_det)
     - rows test_rise_low, test_rise_high and the spread goals; envphase prints drive_ratio at every corner
     - no. QS's drive against B moves by 1.3 % over the corners (drive_ratio 0.2652 to 0.2686, envphase), and mismatch gives 3 sigma of 12 % at tt, as budgeted. But B's own swing for a -15 dBm tone moves with process, which the plan did not count: at 27 C the mean rise is 2.15 uA at ss_cold and 3.37 uA at ff_hot against 2.81 uA typical (testpin, 12 samples each, schematic). Both spread goals are on the pending list
   * - DR6
     - major
     - model against twotone with injection on: nothing in the planned model converts RF to the 5 MHz envelope
     - the IMD model (model/) takes QS's Ic(VBE) averaged over the two-tone cycle (its Bessel form), driven by the AC transfer to QS's base, and the envelope path's AC transfer from a rise of Ic(QS) to QA's vbe with B's network attached. QA's coefficients come from isothermal sweeps of one QA instance at its own temperature, and every linear transfer from AC runs of the IP. The cascode's own distortion, which the plan left out, is a second nonlinear device in the model, because with QA alone the model read 3.1 and 3.9 dB high
     - goals model_error_on_db and model_error_off_db (model bench against twotone at tt); row model_injection_gain with the planted fault ibd_decimal; model tests on an exponential detector, a polynomial device and garbled data; ``make phase-sweep`` and ``make imd-sweep``
     - yes. The model gives 58.06 dBc with injection and 50.52 dBc without, against 56.76 and 49.58 dBc on the transistors, errors of 1.30 and 0.94 dB (model at tt on the extracted core; twotone, extracted core, CI run named in the README)
   * - DR7
     - major
     - p1db with a slow power ramp: the lead network differentiates the rising detector current into B
     - stepped powers, each held and read over its last 50 ns (p1db bench; 150 ns since the step study); the measurement fails a sweep that does not span 10 dB below to 3 dB past compression
     - p1db at tt with the dwell doubled
     - yes. On the sweep as built (a -24 dBm reference step, then 1 dB steps from -14 dBm) at tt with the dwell doubled to 300 ns (``make dwell-check``), op1db is 4.979 dBm against 5.043 dBm and vce_max 0.8616 V against 0.8610 V with 150 ns, a change of 0.064 dB and 0.6 mV, within the step study's 0.1 dB and 5 mV (p1db, extracted core, 1181 s alone). On the first circuit, 400 ns against 200 ns moved them by 0.024 dB and 0.9 mV (p1db, schematic)
   * - DR8
     - major
     - vce_max after extraction: QA's collector was internal to jt_amp
     - port C on jt_amp and jt_core; p1db probes v(xdut.c) - v(xdut.e)
     - p1db on the extracted core
     - yes. C is labelled on metal in the drawn core, LVS matches, and p1db reads v(xdut.c) on the extracted core in every CI run (results table of the README)
   * - DR9
     - major
     - a whole CI run at about 210 CPU minutes
     - one-tone level run before the two-tone run, testpin at a 16 ps step, stepped p1db
     - each bench's real time in the full run (README)
     - superseded by DR18 and DR22: the first full CI run took 95 minutes on 8 cores (606 CPU minutes), and the step study below set the long benches again
   * - DR10
     - minor
     - 8 mA from a 100 uA reference needs a ratio the planned counts cannot give
     - npn reference of 8 instances at 0.5 mA, QA at 16 times its area
     - idle row at tt
     - yes, 8.237 mA at tt (idle, schematic, CI run)
   * - DR11
     - minor
     - gain: capacitance at B to lower the gain would pull B's pole down
     - the gain is set by the load at the drain (Ld 2.5 nH with Cout 3 pF); B carries only Lb, Cin and the wire load
     - gain row at every corner; b_pole row
     - yes. Gain is 15.66 dB at tt, 15.57 at ss_cold, 13.75 at ss_hot, 16.98 at ff_cold and 15.66 at ff_hot (gain, schematic, CI run), and B's pole stays above 60 MHz (DR3)
   * - SR1
     - blocker
     - the envelope placed near +90 degrees at QA's vbe adds to both IM3 sidebands at once; in a run with an ideal 5 MHz current into B at tt, injection at 90 deg gave 39.5 dBc against 48.9 dBc with injection off
     - the injected vbe follows the envelope in phase, which the ideal-current runs showed to cancel (0.9 uA in phase gave 61.3 dBc). B's 5 MHz impedance is nearly real, so the lead network only cancels the path's lags
     - row env_phase (within 30 deg at every corner, envphase bench); twotone at env 1 and env 0
     - yes, see DR3 for the phases; twotone at tt gives 58.89 dBc with injection and 48.98 dBc without (schematic, CI run)

Review of the first circuit and of the revised plan
---------------------------------------------------

A reading of the first circuit's netlists and run records, with short runs of its own, and a hand review of the revised plan found the faults below. The fix column gives what is built now. Figures are from the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
     - passes now
   * - DR12
     - blocker
     - vce_max 1.31 V at ff_cold: the peak VCE follows VCAS less a threshold, and the replica lacked Mc's body effect
     - the replica xmrep sits with its source on 4.4 kohm of rppd at QA's target VCE, fed by a 100 uA pMOS source biased near weak inversion so that it stays saturated (jt_bias). VCAS is 1.311 V at tt and 1.20 to 1.21 V at the fast corners (operating point, review/vcas_op.sp)
     - row vce_max at every corner (p1db, peak over every step); the crossings
     - yes. vce_max 0.718 to 0.888 V over the corners on the extracted core (p1db, CI run); 1.043 V at tt and 1.106 V at ff_cold on the schematic before the core was drawn, and 1.160 V at the crossing of fast MOS with slow rppd at 1.6 V and -40 C (schematic)
   * - DR13
     - major
     - ENV_EN toggled with no RF moved QA from 7.30 to 4.40 and 11.6 mA through C1's charge
     - ENV_EN now selects the gate of IDET's mirror device between CS and a held, low-passed copy of CS referred to a dark replica, so R1 keeps its DC in both states (jt_det); jt_lead feeds R1 in both states
     - row env_toggle at every corner (toggle bench, tones running, ENV_EN then TEST toggled through 1 kohm)
     - yes. 0.20 to 0.47 % over the corners on the extracted core (toggle, CI run), against 16.9 % before (schematic)
   * - DR14
     - blocker
     - im3_asym 3.46 dB at ff_cold and 1.78 dB at ff_hot, one sample 1.96 dB
     - phasor diagnosis from on and off runs at each corner (design notes); R1 15 kohm; the lower VCE of DR12 turned the fixed term at ff_cold from 33 to 15 degrees. The detector's delta-VBE half has since left the detector (DR20), and a gain cell in the lead path carries the temperature law with K = 2.1 after it (DR23)
     - rows im3_asym (every corner) and im3_asym_mm (8 samples), twotone; the phasor tables in the design notes
     - yes, with the envelope-phase trim. Untrimmed, ss_cold split the sidebands by 4.22 dB (theta -8.1 degrees at a depth of 0.785) and ff_cold by 1.11 dB, and the eight samples by at most 1.06 dB (twotone, extracted core, CI run of 54cb1c2); no fixed phase holds theta over process, temperature and mismatch at once. Trimmed at 27 C, every corner splits by 0.29 dB or less and the samples by 0.16 dB or less (DR23 to DR25; the README's CI run)
   * - DR15
     - major
     - test-pin spread 0.67 and 1.33 of typical: B's swing follows the HBT corner, and the uncascoded copy moves with VDD
     - a MIM tap weights IN1 four times B into QS's base (50 fF from B, 200 fF from IN1, 240 fF to VSS), IN1 a port of jt_det and jt_core; the copy xmpc is cascoded (xmcc, biased by the long diode xmcb on an undriven QS-density device) with a 200 kohm keeper on its cascode node; IBD takes its own cascoded copy of IREF in jt_bias (jt_det, jt_bias)
     - goals test_rise_spread_low and test_rise_spread_high (testpin, 12 samples at tt, ss_cold and ff_hot at 27 C); the sense-node table and the TESTOUT and VDD runs in the design notes
     - yes. test_rise_spread_low 0.891 (ss_cold) and test_rise_spread_high 1.141 (ff_hot): at 27 C the means of twelve samples are 2.290, 2.267 and 2.336 uA at tt, ss_cold and ff_hot with 3 sigma of 0.247, 0.249 and 0.248 uA, against 2.265 uA typical (testpin, extracted core, CI run of a2fff29). TESTOUT at 0.3 and 1.0 V moves the rise by +0.07 and -0.35 %, VDD at 1.4 and 1.6 V by -0.73 and +0.56 % (testpin, extracted core, tt)
   * - DR16
     - major
     - gain on the extracted core: the emitter strap's inductance is invisible to extraction, and B's 20 fF wire load was optimistic
     - short, wide emitter strap; 0.082 nH of strap estimate (flat-strap partial inductance of the drawn emitter and ground straps, printed by the layout script) in series with Le in every bench of the IP and the core; B's load comes with the extraction, plus 15 fF in the IP for the wiring from the core's B pin to Lb and jt_bias
     - row core_gain (signoff/core.toml) and every row of signoff/joltra.toml on the extracted core
     - yes. core_gain 13.04 dB at ss_hot on the core alone, and gain 13.07 dB at ss_hot in the IP (extracted core, CI run)
   * - DR17
     - minor
     - mu_min 1.0002 at 50 MHz shows nothing; the envelope and bias loops had no stability check
     - 1.8 kohm from RFOUT to VSS and 2.8 kohm across Lb (no DC, no baseband load on B); a loop bench that removes the cut element and solves Middlebrook's injections from the nodes' admittances
     - rows stability_band, stability_band_prime (0.5 to 10 GHz, at least 1.05), env_loop (at most 0.3), every corner
     - yes. mu 1.077 to 1.083 and mu' 1.055 to 1.067 from 0.5 to 10 GHz; envelope loop 0.051 to 0.080 (gain and loop, extracted core, CI run). The drawn cascode needed 33 ohm in series with its gates, without which mu' fell below 1 near 9 GHz
   * - DR18
     - major
     - CI took 95 of its 120 minutes
     - the step study above: trap at 16 ps for twotone, testpin's tone from 20 ns, p1db at trap 10 ps with 150 ns dwell; on the drawn core, testpin at trap 32 ps and p1db with one small-signal reference step and nine 1 dB steps in place of 19; with the trim, twotone at trap 20 ps; with the trim register, testpin's lit state read from 250 to 350 ns and p1db's steps from -13 dBm
     - the step study; the CI run's CPU minutes in the README
     - yes. The clean-clone CI run named in the README, with the trim register's benches and flow, took 27.8 minutes on 8 cores and 192.1 CPU minutes (p1db 60.2, twotone 54.2, testpin 48.6, toggle 15.0, the flow 0.7); the run of a2fff29 before it, with the same figures in every row, took 26.5 and 182.8. Two earlier runs of one commit on this machine differed by 6 %. Before the last record study the trimmed netlist's CI run took 30.4 minutes and 210.8 CPU minutes, and before the trim 27.9 minutes and 194.6 CPU minutes. The two-tone runs fell from 55.9 to 47.4 CPU minutes at trap 20 ps, but p1db rose from 60.0 to 72.2, testpin from 55.0 to 60.4 and toggle from 13.4 to 16.1. The trim adds four nMOS switches and five rhigh resistors, whose R3 model costs about as much as a MOS, so every transient point costs about 6 to 13 % more (p1db at tt on the schematic side by side: 505 s before the trim, 569 s with it, 539 s without the switches and keepers, at equal time points); the toggle run is also 100 ns longer for the code step
   * - DR19
     - major
     - ss_cold at 1.4 V: a saturated source caps VCAS, leaving QA little VCE
     - the clamp sets VCAS 70 mV below VDD there, which leaves QA 0.379 V of VCE at rest, more than the 0.25 V the plan expected; the floor is bounded by forced-VCAS runs (review/dr19_floor.sh, table in the design notes)
     - gain, p1db and twotone at ss_cold with VCAS forced to 1.33, 1.28, 1.24, 1.19 and 1.14 V
     - yes. From 0.379 to 0.219 V of VCE the gain falls by 0.4 dB, IMR3 stays at 54.4 dBc at 0.259 V, and op1db falls by about 0.9 dB per 30 mV (schematic)
   * - DR20
     - blocker
     - a delta-VBE detector bias carries the rppd corner into the rise, and the plan's ports left the detector sensing B
     - Ic(QS) is a copy of IREF by ratios alone, and the delta-VBE cell left jt_bias; the sense node and the cascoded copy are those of DR15
     - the test-pin goals; the test pin at the crossings (design notes)
     - yes, see DR15. At 27 C the rise with typical devices is 2.240, 2.232 and 2.273 uA at tt, ss_cold and ff_hot, and the seven crossing corners lie within 1.6 % of tt (testpin, extracted core)
   * - DR21
     - major
     - the bias loop's gain near 60 makes a "below 0.3" check meaningless; start-up not shown
     - the bias loop broken at NB is held by its margins; a start-up bench ramps VDD, VDDD and IREF from 0 over 50 ns with TEST and ENV_EN in both orders
     - rows bias_pm, bias_gm, startup, startup_swapped, startup_settle at every corner; the crossings
     - yes. Phase margin 68.7 to 79.5 degrees, gain margin 52.3 dB or more, every cell started in both orders of TEST and ENV_EN, last node settled within 451 ns (loop and startup, extracted core, CI run)
   * - DR22
     - major
     - the revised plan's settings still gave about 300 CPU minutes
     - as DR18
     - as DR18
     - as DR18

Review of the trim, the test pin's sense node and the trim register
-------------------------------------------------------------------

After the drawn core landed, a hand review of the plan for the envelope-phase trim, the test pin's new sense node and bias, and the trim register found the faults below. DR23 to DR25 came with the envelope-phase trim, and DR26 with the trim register.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
     - passes now
   * - DR23
     - blocker
     - ss_cold and ff_cold with the trim: near full cancellation half a trim step, the drift from 27 C and the target's error split the sidebands by more than 1 dB
     - a translinear gain cell in jt_lead, after the test copy, whose tail is its own delta-VBE across RT, so that its gain goes as about T^0.7; the trim in steps of at most 2 degrees (DR24); two fifths of R1 in rhigh, whose resistance falls with temperature, so that the lead turns against the rest of the path and the phase at the trimmed code stays within 0.8 degrees of its value at 27 C; the target taken from the phase at code 1000 (DR25)
     - rows im3_asym and im3_asym_mm (twotone with the search at every corner and in eight samples); row trim_drift (trim bench at every corner); ``make depth-table`` for the phasor table on the trimmed netlist; the startup rows for the cell
     - yes. The sidebands split by 0.17 dB at tt, 0.21 at ss_cold, 0.01 at ss_hot, 0.29 at ff_cold and 0.04 at ff_hot, and by 0.03 to 0.16 dB over the eight samples; the phase at the trimmed code moves by -0.06 and -0.07 degrees at the cold corners and -0.73 and -0.77 at the hot ones (twotone and trim, extracted core, runs of commit ac2eb63; the README's CI run repeats them). Before R1's rhigh part the drift was +1.43 and +1.59 degrees at ss_cold and ff_cold and ss_cold split by 1.32 dB at a depth of 0.82. The phasor table of the trimmed netlist is in the depth and phase budget: theta is -1.6 to +0.8 degrees at every corner and sample, and with half a 2 degree step, 0.1 degree of target error and each corner's drift the formula keeps every case under 1.0 dB except ss_cold, at 1.03 dB (r 0.84, 1.19 degrees allowed against 1.23), where the measured split is 0.21 dB. Not met: DR23's two spare codes at each end, since ff takes code 1111 (notes, envelope-phase trim)
   * - DR24
     - blocker
     - a single switched lag pole over 45 degrees loses up to 3.7 dB of envelope amplitude across the codes
     - a narrow lag near zero: a binary bank of 15 unit MIMs (10.1 um) on G1, the lead mirror's baseband gate node, each bit's plate switched to VSS by an nMOS gated from its TRIM pin, rhigh keepers scaled as 1/C; C1 down to 3.4 pF so that the larger fixed lead puts code 1000 on the typical optimum; the switched-off bits' keepers offset the pole's cos loss
     - rows trim_step, trim_monotonic and trim_amplitude (trim bench, AC at all sixteen codes at every corner); rows trim_gain_shift and trim_s11_shift (gain bench at codes 0000, 1000 and 1111 at every corner); planted fault trim_reversed (the trim pins wired into the core in reverse bit order), caught by trim_step; the toggle bench's code step from 0111 to 1000 (row env_toggle)
     - yes. Steps of 1.28 to 1.65 degrees at tt, 1.43 to 1.96 at ss and 0.92 to 1.31 at ff, the amplitude within 0.30 to 0.70 dB over the codes, about 24 degrees in all at tt; the code step moves QA's current by at most 0.27 % (ff_cold); over the codes the gain moves by at most 0.002 dB and S11 by 0.011 dB at tt and ss_hot, and mu and mu' not at all to 0.0001 (trim, toggle and gain, extracted core, runs of commit ac2eb63 and after)
   * - DR25
     - major
     - a single tt target for the code search misplaces ff_cold by 1.6 degrees, and "within one code" passes a part that splits by 2 dB
     - the target measured at tt, ss and ff at 27 C: -1.58, -1.93 and -1.14 degrees, a spread of 0.79 degrees, more than half of ff's step; so the search reads the phase at code 1000 in its first AC run and takes the target as -1.55 + 0.046 (phase + 2.26) degrees, within 0.03 degrees of all three; the search judged by the two-tone split of the chosen code
     - ``make trim-study``: two-tone runs at code 1000 with injection on and off at 27 C and nominal supplies on each process, then runs at the chosen code and both neighbours on each process and in the two samples that split the most (doc/trim_study.md)
     - see the trim study. The chosen code splits by 0.17 dB at tt, 0.07 dB at ss and 0.27 dB at ff at 27 C, against the 0.75 dB bound (twotone, extracted core, runs of commit ac2eb63)
   * - DR26
     - major
     - a reset released through a synchronizer while SCLK is idle loses the first two bits of the first write
     - reset asynchronous in both directions, no synchronizer; the host releases RST_N with SCLK idle, and RST_N's recovery and removal against SCLK are timed
     - rows trim_failures and trim_unknowns (trim_rtl: the first write after a reset with SCLK idle, for all sixteen codes and 1000 first, and resets in mid-write with SCLK running and stopped); rows gate_failures and gate_unknowns (the same bench on the routed netlist, slow and fast delays); planted fault trim_sync_reset (TRIM's reset written as synchronous), caught by trim_failures
     - yes. No mismatch in 1185 checks and no unknown output on the RTL, none in 2370 checks on the routed netlist (trim_rtl and trim_flow, release run of commit 2001b6c). A two-flop synchronizer on the reset's release, run once through the bench outside CI, loaded 0000 for a written 1000 and was caught
   * - DR27
     - minor
     - test-pin mismatch: Qs against its base-voltage device at 16 instances each gives 3.5 % sigma, and more instances cost CPU
     - Qs and its base-voltage device kept at 16 instances each; the device groups ranked by their share of the rise's variance with mm_ok = 0 (design notes): QD, IBD's leg and QS lead, the copy cascode holds 5 to 13 %, the output mirror 2 to 7 %. IBD's leg was given an nMOS copy drawn as xmnr and a long pMOS pair (l 2 um). A larger output mirror was tried and not kept, because it cost 6.6 degrees of envelope phase for 7 % of the variance
     - rows test_rise_low and test_rise_high (12 samples at tt, ss_cold and ff_hot at 27 C) and the spread goals; the ranking table in the design notes
     - yes, see DR15. Without the 3.5 sigma draw of sample 8 the all-device sigma at tt is 2.7 % (schematic ranking)

Review of the landed IP and of the plan beyond the specification
-----------------------------------------------------------------

With every row of the specification met on the extracted core, a reading of the netlists, benches, trim search, register and flow, with two-tone runs at other spacings and at held codes, found DR28 to DR34. A hand review of the plan beyond the specification then found DR35 to DR39. DR28, DR33, DR36 and DR39 belong to the production trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
     - passes now
   * - DR28
     - blocker
     - a real part cannot be trimmed as the bench trims it, since the search reads internal nodes, and the RF split at 27 C cannot tell neighbouring codes apart
     - not built: the trim mode (TMODE) and the pin procedure come with the production trim
     - not built
     - no, not built
   * - DR29
     - major
     - ss_cold one code off the chosen one split the sidebands by 1.544 and 1.423 dB
     - steps of 0.5 to 1.3 degrees in the new lead (DR31), about two thirds of the old ones; the temperature law that would lower r at the cold corners is not built (DR32)
     - row im3_asym_code_step (twotone at ss_cold and ff_cold with trim_offset -1 and +1)
     - no. One code above the chosen one ss_cold splits by 1.66 dB and one below by 0.38; ff_cold by 0.34 and 0.41 dB (twotone, extracted core, commit c57ab6e); on the pending list
   * - DR30
     - major
     - the settle row read QA's 200 ns mean current, which cannot see the envelope path
     - settle_ns is the earliest start of a record-long window, on a 10 ns grid, from which every later window's IM3 phasors stay within 0.2 dB and 2 degrees of the record's on both sidebands; a run whose last window misses reads the end of the data; QA's current settle is still printed as settle_iqa_ns
     - row settle (twotone at every corner); tests/test_measure.py (steps and a decay with known settle times, a miss just before the record)
     - yes. 380 to 640 ns over the corners (ss_cold the longest) and 440 to 470 ns over the eight samples (twotone, extracted core, commit c57ab6e)
   * - DR31
     - major
     - the injection worked near 5 MHz only: 7.45, 2.6 and -0.5 dB of injection gain at 5, 10 and 20 MHz spacing at tt
     - the envelope DC-coupled into B through RS, the gain cell's two quiescent halves cancelling at R1T; a lead mirror whose MIMs on xmp1's gate make a zero against the path's lags; the trim's bank on that gate, so that each code leads (design notes, Redesign of the lead)
     - rows imr3, im3_asym and imr3_off at 2.5, 10 and 20 MHz spacing and their injection-gain goals (twotone at tt); envphase's phase and amplitude at 2.5, 10 and 20 MHz
     - partly. Injection gain at tt 6.46, 6.73, 7.19 and 3.65 dB at 2.5, 5, 10 and 20 MHz, against 3.25, 7.45, 2.62 and -0.49 on the old lead; the sidebands split by 0.14, 0.25, 1.42 and 3.37 dB (twotone, extracted core, commit c57ab6e). The 20 MHz goal and split are on the pending list
   * - DR32
     - major
     - the depth r spans 0.30 to 0.99 over the corners, so the injection gain is 3.1 dB at ss_hot and 5.1 dB at ff_hot
     - not built. Four cells were tried on the schematic (design notes, Temperature law, attempts), and none raised the law beyond about T^0.7
     - injection-off rows and injection-gain goals at every corner (twotone)
     - no. Injection gain 10.22 dB at ss_cold, 2.87 at ss_hot, 5.14 at ff_cold and 5.23 at ff_hot (twotone, extracted core, commit c57ab6e); on the pending list
   * - DR33
     - major
     - the trim's range ended at ff, which took code 1111
     - the new lead's fixed zero puts the typical part near 1010, and every corner's search took a code between 1010 and 1100 at 27 C (trim, extracted core, commit c57ab6e); the row on trim_code at every corner comes with the production trim
     - row trim_code (twotone, printed)
     - not judged yet; see the trim codes in the datasheet
   * - DR34
     - minor
     - the level and phase sweeps and the depth budget were of an older netlist, and the budget named its runs by paths outside the repository
     - not run again on this netlist
     - ``make imd-sweep``, ``make phase-sweep``, ``make depth-table``
     - no, not run
   * - DR35
     - blocker
     - a DC block near 0.3 MHz cannot settle the envelope's average within 1 us; a discharged C1 starves QA at wake-up
     - no DC block: the envelope, its average included, goes into B DC-coupled, so nothing at the band's low edge settles; ILB comes from the detector's own bias leg, so the two halves come up together
     - row settle (phasor rule) at every corner; the p1db rows, which now carry the average's bias shift
     - yes. The phasors settle by 640 ns at the latest (ss_cold); op1db at ss_hot is 2.58 dBm and vce_max at ff_cold 0.889 V (p1db, extracted core, lead of commit 6df63ab)
   * - DR36
     - major
     - a trim mode that scales xmp2 moves R1's DC and the loop gain
     - not built (production trim)
     - not built
     - no, not built
   * - DR37
     - major
     - a T^2 depth law through G1 would move the trim's pole with temperature
     - no law was added; the trim's phase still drifts by up to 1.8 degrees, now from the path's own lags (DR32)
     - row trim_drift (trim bench at every corner)
     - no. -1.78 degrees at ss_hot (trim, extracted core, commit c57ab6e); on the pending list
   * - DR38
     - major
     - r between 0.5 and 0.8 does not give 6 dB of injection gain with a split under 1.5 dB one code off
     - r set near 0.57 at tt by the cell's tail; the window 0.55 to 0.7 at every corner waits for the law (DR32)
     - the injection-gain goals at every corner; row im3_asym_20m
     - no. r is 0.71 at tt on the first DC-coupled netlist and about 0.57 after RT was lengthened; the 20 MHz split is 3.37 dB; on the pending list
   * - DR39
     - major
     - the trim-mode V is flat where r in trim mode is far from 1
     - not built (production trim)
     - not built
     - no, not built
   * - DR40
     - blocker
     - tt, schematic core: injection gain 5.4 dB against 6
     - xmc written as its eight drawn devices, not one instance with 38.5 ohm of gate resistance; wire loads estimated from the extraction
     - goal injection_gain_schematic_db (signoff/schematic.toml)
     - yes, 6.42 dB (twotone, schematic, tt, CI run of a6bed1f)
   * - DR41
     - minor
     - datasheet: TESTOUT given a 100 uA full scale that the copy never reaches; a trim rule that no pin can run
     - the pin row and the trim section say what holds
     - reading of the datasheet
     - yes
   * - DR42
     - major
     - drawn core, LU.b: the cascode fingers' middles 27.5 um from a substrate tie; the kit's deck passes them
     - a ptap1 as tall as the fingers beside every cascode device, on Metal1 to QA's rings
     - tie_reach in ``make gds``; fault cascode_ties_removed (signoff/core.toml)
     - yes, every part within 5.5 um (make gds, commit 4b5fd1b)

Envelope amplitude at tt
------------------------

The two-tone bench at tt was run with the lead mirror's gain K changed by the finger count of xmp2 (``make amplitude-sweep``, which runs ``review/dr4_amplitude.sh``). K = 0 is the injection-off run. All runs are schematic, at -10 dBm out per tone, with C1 = 9.6 pF and the one-tone level calibration of the first bench, before C1 was trimmed to 9.1 pF and the calibration was corrected for two-tone compression.

.. list-table::
   :header-rows: 1

   * - K
     - IM3 lower (dBc)
     - IM3 upper (dBc)
     - IMR3 (dBc)
     - asymmetry (dB)
   * - 0 (env 0)
     - -49.13
     - -49.10
     - 49.10
     - 0.02
   * - 1.0
     - -52.81
     - -52.79
     - 52.79
     - 0.02
   * - 1.5
     - -55.44
     - -55.42
     - 55.42
     - 0.02
   * - 2.0
     - -59.16
     - -59.11
     - 59.11
     - 0.05
   * - 2.5
     - -65.38
     - -65.06
     - 65.06
     - 0.32
   * - 3.0
     - -71.69
     - -69.85
     - 69.85
     - 1.84
   * - 3.5
     - -62.82
     - -62.48
     - 62.48
     - 0.34
   * - 4.0
     - -57.87
     - -57.88
     - 57.87
     - 0.01

Both sidebands fall and rise together, which shows that the injected term and the fixed term are aligned in phase. K = 3 cancels deepest but leaves the sidebands 1.84 dB apart, because the residual there is small in both. K = 2.5 was built first. Its corner and mismatch runs split the sidebands by up to 3.9 dB, so K = 2 was built next, about 0.7 of the deepest point. The drawn core carries K = 2.25 (the design notes give the runs).

On the drawn core the phase sweep (``make phase-sweep``, twotone at tt on the extracted core with a 5 MHz bench current into B in place of the circuit's injection) puts the best phase of that current at +7 degrees against the detected envelope. The circuit's own injection is equivalent to 0.63 uA at -3 degrees, 0.57 of the amplitude that cancels the fixed term, and its 10 degrees of lag cost 0.4 dB of IMR3. The level sweep (``make imd-sweep``) puts two-tone compression near -0.1 dBm out per tone. Both records are generated into doc/ with their runs.

.. image:: amplitude_tt.png


Notes
-----

- The specification asks the lead network for a phase close to +90 degrees. The current fed into B leads the detector current by about 17 degrees in this design, because a larger lead raises both sidebands (SR1). This wording of the specification is not followed, and the row env_phase holds the phase that cancels.
- The first plan allowed no time constant above 100 ns: C1 (R1 + B) was 100.5 ns with C1 = 9.6 pF and 96 ns with 9.1 pF. The revised architecture bounds settling by the row settle instead. With R1 at 15 kohm C1 is now about 141 ns, and settle is met at every corner (the results table gives the figure and its run).

Step study of the long benches
------------------------------

Each long bench was run once at its candidate settings and once against a reference at a fixed 4 ps step with gear, on the first circuit as it landed (schematic, tt unless named, one run folder each). The tolerances are IM3 of each sideband 0.3 dB, asymmetry 0.2 dB, op1db 0.1 dB, vce_max 5 mV and the test-pin rise 2 %. CPU is the user time of the whole ``signoff sim`` run, measured with up to eight runs at once on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - bench and case
     - reference (gear 4 ps)
     - candidate
     - change
     - CPU, reference and candidate
   * - twotone tt, env 1
     - IM3 -58.956 / -58.889 dBc, asymmetry 0.067 dB
     - trap 16 ps: -59.064 / -58.954 dBc, 0.110 dB
     - -0.108 / -0.065 dB, +0.043 dB
     - 526 s, 130 s
   * - twotone tt, env 0
     - -49.005 / -48.982 dBc, 0.024 dB
     - trap 16 ps: -48.999 / -48.981 dBc, 0.019 dB
     - +0.006 / +0.001 dB, -0.005 dB
     - 530 s, 129 s
   * - twotone ff_cold, env 1
     - -55.036 / -51.579 dBc, 3.458 dB
     - trap 16 ps: -54.860 / -51.448 dBc, 3.413 dB
     - +0.176 / +0.131 dB, -0.045 dB
     - 524 s, 128 s
   * - testpin tt at 27, -40 and 85 C
     - rise 2.8616, 5.1879, 1.8436 uA
     - trap 16 ps, tone from 20 ns, 420 ns: 2.8522, 5.1723, 1.8366 uA
     - -0.33, -0.30, -0.38 %
     - 160 s, 56 s a run
   * - p1db tt
     - op1db 4.580 dBm, vce_max 1.1182 V (200 ns dwell)
     - trap 10 ps, 150 ns dwell: 4.669 dBm, 1.1226 V
     - +0.090 dB, +4.4 mV
     - 1622 s, 605 s

Trap at a fixed 16 ps is kept for the two-tone and test-pin benches, and the test-pin tone starts at 20 ns with the dark state read from 10 to 20 ns and the lit state from 320 to 420 ns. The p1db bench took more tries, all against the same reference:

.. list-table::
   :header-rows: 1

   * - p1db setting
     - op1db (dBm)
     - vce_max (V)
     - CPU
   * - gear 4 ps, 200 ns dwell (reference)
     - 4.580
     - 1.1182
     - 1622 s
   * - trap 20 ps, 150 ns
     - 4.684 (+0.104)
     - 1.1229
     - 501 s
   * - trap 16 ps, 150 ns
     - 4.683 (+0.104)
     - 1.1233
     - 544 s
   * - trap 14 ps, 150 ns
     - 4.683 (+0.104)
     - 1.1233
     - 522 s
   * - trap 20 ps, 200 ns
     - 4.660 (+0.081)
     - 1.1236 (+5.4 mV)
     - 726 s
   * - trap 10 ps, 150 ns (built)
     - 4.669 (+0.090)
     - 1.1226 (+4.4 mV)
     - 605 s
   * - trap 4 ps, 200 ns
     - 4.521 (-0.059)
     - 1.1157 (-2.5 mV)
     - 1580 s
   * - gear 2 ps, 200 ns
     - 4.420 (-0.160)
     - 1.1103 (-7.9 mV)
     - 2887 s

Above about -17 dBm in, the truncation error and not the step limit sets the step, so trap at 14 to 20 ps costs about the same. A 2 ns ramp between power steps changed nothing (4.684 dBm, 1.1234 V at trap 20 ps), so it was not kept. Note that the reference itself moves: trap at 4 ps lands 0.06 dB below it and gear at 2 ps 0.16 dB below it, so op1db has not converged at 4 ps. Against the 2 ps run the built setting reads op1db 0.25 dB high and vce_max 12 mV high. The p1db rows should be read with that in mind, and the stretch row op1db in particular, whose worst corner (ss_hot) has 0.15 dB of margin on the extracted core (p1db, CI run named in the README).

The clean-clone CI run on the drawn core took 232.4 CPU minutes, over the 200 aimed at; the five p1db runs (about 17 CPU minutes each) and the 39 test-pin runs (about 1.6 each) made most of it. Further settings were then run at tt on the extracted core, one run folder each, with up to four runs at once on an 8-core machine. CPU is the analysis time that each run's log prints.

.. list-table::
   :header-rows: 1

   * - bench and case
     - reference
     - candidate
     - change
     - CPU, reference and candidate
   * - testpin tt at 27, -40 and 85 C
     - gear 4 ps: rise 1.7345, 2.8666, 1.1922 uA
     - trap 32 ps: 1.7148, 2.8339, 1.1774 uA (trap 16 ps in the CI run: 1.7286, 2.8579, 1.1876 uA, -0.34, -0.30, -0.39 %)
     - -1.14, -1.14, -1.24 %
     - 287, 294, 289 s; 75, 90, 71 s with 19017, 20982 and 18076 time points (at 16 ps the CI run's 39 runs took 1.65 CPU minutes each on average, with up to eight at once)
   * - p1db tt, trap 10 ps, 150 ns dwell
     - 19 steps of 1 dB from -24 dBm (the CI run): op1db 5.0428 dBm, vce_max 0.8618 V
     - a small-signal reference step at -24 dBm, then nine 1 dB steps from -14 to -6 dBm: 5.0430 dBm, 0.8610 V
     - +0.0002 dB, -0.8 mV
     - 917 to 1035 s a run in the CI run; 611 s with 183,722 time points
   * - toggle tt
     - gear 4 ps: QA's largest excursion 0.2997 %
     - trap 32 ps: 0.2954 % (trap 16 ps, the setting before: 0.2986 %)
     - -0.0043 percentage points, against a tolerance of 0.05 (a twentieth of the row's 1 %)
     - 640 s with 262,535 time points; 157 s with 40,034 (trap 16 ps: 182 s with 65,655), three runs at once

Trap at a fixed 32 ps is now kept for the test-pin and toggle benches. In the toggle bench the truncation error sets most steps above 16 ps, so 39 % fewer points save only 13 % of the CPU. Its step limit sets 13,125 of the 19,017 points at 27 C, and the truncation error the rest. The p1db sweep keeps its first level as the small-signal reference, 14 dB or more below compression at every corner (ip1db -9.9 to -8.6 dBm in the CI run), and runs 1 dB steps only from 4 dB below compression; the steps between showed only the flat gain. The measurement interpolates between two 1 dB steps only and fails a sweep whose first 1 dB step is already compressed. Both figures moved by less than a tenth of their tolerance. In the CI run with both settings the five p1db corners moved against the CI run before it by at most 0.003 dB in op1db and 2.4 mV in vce_max (ss_cold, 0.7842 to 0.7866 V), and the test-pin spread goals by 0.002 and 0.003. The doubled-dwell run of DR7 was repeated on this sweep: 300 ns moves op1db by -0.064 dB and vce_max by +0.6 mV, more than on the first circuit (whose lead's time constant was 96 ns, against about 141 ns now).

The envelope-phase trim added a code search to every two-tone run and a code step to the toggle run, and the CI run was already at 195 to 197 CPU minutes. The two-tone bench was therefore run once more against a reference at a fixed 4 ps step with gear, on the drawn core before the trim (commit 3c177b3, extracted core, one run folder each, up to eight runs at once). The tolerances are those above.

.. list-table::
   :header-rows: 1

   * - bench and case
     - reference (gear 4 ps)
     - candidate
     - change
     - CPU, reference and candidate
   * - twotone tt, env 1
     - IM3 -56.898 / -57.545 dBc, asymmetry 0.647 dB
     - trap 20 ps: -57.000 / -57.674 dBc, 0.674 dB (trap 16 ps in the CI run: -56.919 / -57.594 dBc, 0.675 dB)
     - -0.102 / -0.129 dB, +0.027 dB
     - 949 s, 204 s with 71,219 time points (trap 16 ps: 291 s with 87,960 in the CI run)
   * - twotone tt, env 0
     - -49.935 / -49.975 dBc, 0.041 dB
     - trap 20 ps: -49.904 / -49.941 dBc, 0.038 dB
     - +0.031 / +0.034 dB, -0.003 dB
     - 937 s, 208 s
   * - twotone ff_cold, env 1
     - -58.369 / -59.490 dBc, 1.121 dB
     - trap 20 ps: -58.132 / -59.211 dBc, 1.079 dB (trap 16 ps in the CI run: -58.278 / -59.384 dBc, 1.106 dB)
     - +0.237 / +0.279 dB, -0.042 dB
     - 928 s, 213 s
   * - twotone ff_cold, env 0
     - -52.199 / -52.724 dBc, 0.525 dB
     - trap 20 ps: -52.145 / -52.691 dBc, 0.545 dB
     - +0.054 / +0.034 dB, +0.020 dB
     - 930 s, 214 s

Trap at a fixed 20 ps is now kept for the two-tone bench: 19 % fewer time points, every figure within its tolerance, and the asymmetry, by which the trim is judged, within 0.05 dB of the reference. IM3 at ff_cold moves by up to 0.28 dB, close to the 0.3 dB tolerance, so the imr3 rows at the fast corners carry that much of their margin as step error.

With the trim register's flow added, the CI run still stood over 200 CPU minutes, so the records of the test-pin and p1db benches were cut once more on the netlist as built (commit 2001b6c, extracted core). Their step stays as above. The test-pin windows were read from one run's own waveform at each case (testpin at tt, ss_cold and ff_hot at their own temperatures and at -40 and 85 C, nine runs, trap 32 ps, 420 ns), since the record's end changes nothing before it (the runs wrote itest with wrdata, which the bench no longer does). A run that ends at 370 ns read its rise to within 0.00003 uA of that prediction at tt and -40 C. The p1db bench was run at every corner with the first 1 dB step at -13 dBm, in place of -14, against the release run of the same commit.

.. list-table::
   :header-rows: 1

   * - bench and case
     - built
     - candidate
     - change
     - time points
   * - testpin, nine cases
     - lit from 320 to 420 ns: rise 1.5553 to 4.0787 uA
     - lit from 250 to 350 ns
     - -0.36 to -0.47 % (-0.42 % at tt); with the -1.14 to -1.24 % of trap 32 ps against gear 4 ps in the table above, about -1.6 to -1.7 % in all
     - 17 % fewer
   * - testpin, nine cases
     - as above
     - lit from 270 to 370 ns
     - -0.24 to -0.30 %
     - 12 % fewer
   * - p1db, five corners
     - a reference step at -24 dBm, then nine 1 dB steps from -14 dBm: op1db 2.1657 to 5.7312 dBm, vce_max 0.7212 to 0.8893 V
     - then eight steps from -13 dBm
     - op1db within 0.0006 dB, vce_max within 0.9 mV (ss_hot 0.7212 to 0.7203 V)
     - 8.2 to 8.4 % fewer (185,161 to 169,950 at tt)

The rise is still creeping up by about 0.1 % in 20 ns at 320 ns, so both windows read an unsettled figure. The lit window from 250 to 350 ns is kept: every rise reads 0.4 % lower, a fifth of the 2 % tolerance, and the spread goals divide two such figures. The first p1db step lies 3.1 dB or more below compression at every corner (ip1db -9.95 to -8.60 dBm), and the measurement still fails a sweep whose first step is already 1 dB compressed. The p1db steps near compression set most of its time points, so the saving is smaller than the one step in ten. The two-tone record was also read from 600 to 1000 ns in the release run's waveforms: every case but one moved by 0.02 dB or less from 700 ns on, while ss_cold, whose sidebands cancel to -60.6 dBc, moved its asymmetry by -0.18 to +0.53 dB between records starting at 700, 800 and 900 ns. The specification sets the 1 us settling time before the record, so the two-tone record was not moved.
