Joltra envelope path from 2.5 to 20 MHz and detector drive at 1.95 GHz, small signal
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg

* LOGIC INPUTS
vtest test 0 0
venv envin 0 {env*vddd}
renv envin env_en 1k

* TRIM CODE, TRIM3 the MSB: 1000, the centre, unless a run sets trim
.param trim=8
vtrim3 trim3 0 {floor(trim/8)*vddd}
vtrim2 trim2 0 {(floor(trim/4) - 2*floor(trim/8))*vddd}
vtrim1 trim1 0 {(floor(trim/2) - 2*floor(trim/4))*vddd}
vtrim0 trim0 0 {(trim - 2*floor(trim/2))*vddd}

* PORTS: the 50 ohm source and load stay attached, as in the two-tone bench
vp1 rfs 0 dc 0 ac 0
rs rfs rfin 50
rl rfout 0 50
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

* PROBES: a rise of Ic(QS) pulls current out of its collector node; the second
* source feeds B alone, for B's own impedance
ienv xdut.xcore.xdet_cs 0 dc 0 ac 1
ib 0 xdut.b dc 0 ac 0

* NAMES: the extraction writes xdet/cs as xdet_cs, so a 0 V source joins
* the schematic's name to it and the probes reach either netlist
valias_cs xdut.xcore.xdet.cs xdut.xcore.xdet_cs 0
valias_db xdut.xcore.xdet.db xdut.xcore.xdet_db 0

.control
set num_threads=1

* ENVELOPE TRANSFER: Ic(QS) to QA's vbe at 5 MHz
ac lin 1 5e6 5e6
let t = (v(xdut.b) - v(xdut.e))/1
let vbe_mv_per_ua = abs(t)*1e-3
let vbe_phase_deg = cph(t)*180/pi
print vbe_mv_per_ua vbe_phase_deg
destroy all

* ENVELOPE BAND: the same transfer at 2.5, 10 and 20 MHz
ac lin 1 2.5e6 2.5e6
let t = v(xdut.b) - v(xdut.e)
let vbe_mv_per_ua_2m5 = abs(t)*1e-3
let vbe_phase_2m5_deg = cph(t)*180/pi
print vbe_mv_per_ua_2m5 vbe_phase_2m5_deg
destroy all
ac lin 1 10e6 10e6
let t = v(xdut.b) - v(xdut.e)
let vbe_mv_per_ua_10m = abs(t)*1e-3
let vbe_phase_10m_deg = cph(t)*180/pi
print vbe_mv_per_ua_10m vbe_phase_10m_deg
destroy all
ac lin 1 20e6 20e6
let t = v(xdut.b) - v(xdut.e)
let vbe_mv_per_ua_20m = abs(t)*1e-3
let vbe_phase_20m_deg = cph(t)*180/pi
print vbe_mv_per_ua_20m vbe_phase_20m_deg
destroy all

* B'S IMPEDANCE AT 5 MHZ, the source that QA's own baseband current sees
alter ienv acmag=0
alter ib acmag=1
ac lin 1 5e6 5e6
let zb_ohm = abs(v(xdut.b))
let zb_phase_deg = cph(v(xdut.b))*180/pi
print zb_ohm zb_phase_deg
destroy all

* DETECTOR DRIVE: QS's base over B at 1.95 GHz, from the RF port
* 0.11247 V from 50 ohm is -15 dBm available, the test pin's tone, so the
* swings below are the candidate sense nodes' peak voltages for that tone.
alter ib acmag=0
alter vp1 acmag=0.11247
ac lin 1 1.95e9 1.95e9
let drive_ratio = abs(v(xdut.xcore.xdet_db)/v(xdut.b))
let b_mv = abs(v(xdut.b))*1e3
let vbe_mv = abs(v(xdut.b) - v(xdut.e))*1e3
let rfin_mv = abs(v(rfin))*1e3
let db_mv = abs(v(xdut.xcore.xdet_db))*1e3
let in1_mv = abs(v(xdut.in1))*1e3
let in1_b_deg = cph(v(xdut.in1)/v(xdut.b))*180/pi
let rfin_b_deg = cph(v(rfin)/v(xdut.b))*180/pi
print drive_ratio b_mv vbe_mv rfin_mv in1_mv db_mv in1_b_deg rfin_b_deg

* COST: CPU seconds of the last analysis
rusage time
.endc
.end
