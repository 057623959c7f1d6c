Joltra test-pin detector copy under one -15 dBm tone
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1

* INTEGRATION: trap at a fixed 32 ps (step study in the design review table)
.param step=32p trap=1
.csparam step={step}
.csparam trap={trap}

* RECORD: dark from 10 to 20 ns, lit from lit_start to lit_stop, where the run
* ends (record study in the design review)
.param lit_start=250n lit_stop=350n
.csparam lit_start={lit_start}
.csparam lit_stop={lit_stop}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg

* LOGIC INPUTS
vtest testin 0 {vddd}
rtest testin test 1k
venv envin 0 {env*vddd}
renv envin env_en 1k

* TRIM CODE, TRIM3 the MSB: 1000, the centre, unless a run sets trim
.param trim=8
vtrim3 trim3 0 {floor(trim/8)*vddd}
vtrim2 trim2 0 {(floor(trim/4) - 2*floor(trim/8))*vddd}
vtrim1 trim1 0 {(floor(trim/2) - 2*floor(trim/4))*vddd}
vtrim0 trim0 0 {(trim - 2*floor(trim/2))*vddd}

* RF: -15 dBm available from 50 ohm, switched on at 20 ns
* The operating point is the dark state, so 10 ns of DC after it is enough.
vs s1 0 sin(0 {sqrt(8*50*1e-3*10^(-1.5))} 1.95e9 20n)
rs s1 rfin 50
rl rfout 0 50

* TEST PIN: held at tout through 1 kohm
.param tout=0.6
vto tbias 0 {tout}
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

.control
set num_threads=1
save v(testout) v(tbias)
if trap > 0
  option method=trap
end
tran $&step $&lit_stop 0 $&step
let itest = (v(testout) - v(tbias))/1k
meas tran idark avg itest from=10n to=20n
meas tran ilit avg itest from=$&lit_start to=$&lit_stop
let rise_ua = (ilit - idark)*1e6
let dark_ua = idark*1e6
print dark_ua rise_ua

* COST: CPU seconds and time points of the last transient
rusage time trantpts
.endc
.end
