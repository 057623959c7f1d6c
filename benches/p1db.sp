Joltra output compression, one tone stepped in power
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1 reference=-24 first=-13 count=9 dwell=150n

* INTEGRATION: trap at a fixed 10 ps (step study in the design review table)
.param step=10p trap=1
.csparam step={step}
.csparam trap={trap}
.csparam span={(count + 1)*dwell}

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

* RF: available power from 50 ohm, each level held one dwell: first the
* small-signal reference, 10 dB and more below compression at every corner,
* then count 1 dB steps from first, which start 3 dB or more below compression
* and end 3 dB past it to half a step (ip1db up to -8.0 dBm at tt, where the
* envelope's average raises QA's bias),
* so the low steps that only showed the flat gain are not run; the transient
* length is count + 1 dwells
bsrc s1 0 v = sqrt(8*50*1e-3)*pow(10, (time < dwell ? reference : first + min(floor(time/dwell) - 1, count - 1))/20)*sin(2*pi*1.95e9*time)
rs s1 rfin 50
rl rfout 0 50

* TEST PIN
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

.control
set num_threads=1
save v(rfout) v(xdut.c) v(xdut.e)

if trap > 0
  option method=trap
end
tran $&step $&span 0 $&step
let vout = v(rfout)
let vce = v(xdut.c) - v(xdut.e)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat vout vce

* COST: CPU seconds and time points of the last transient
rusage time trantpts
.endc
.end
