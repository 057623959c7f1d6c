Joltra output compression, one tone stepped in power
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1 first=-24 count=19 dwell=150n

* INTEGRATION: trap at a fixed 10 ps (step study in the design review table)
.param step=10p trap=1
.csparam step={step}
.csparam trap={trap}
.csparam span={count*dwell}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg

* LOGIC INPUTS
vtest test 0 0
venv envin 0 {env*vddd}
renv envin env_en 1k

* RF: 1 dB steps of available power from 50 ohm, each held one dwell;
* the transient length is count times dwell
bsrc s1 0 v = sqrt(8*50*1e-3)*pow(10, (first + min(floor(time/dwell), count - 1))/20)*sin(2*pi*1.95e9*time)
rs s1 rfin 50
rl rfout 0 50

* TEST PIN
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en vdd vddd 0 joltra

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
