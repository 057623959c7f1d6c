Joltra quiescent current
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})
iref 0 iref pwl(0 0 10n 100u)
rref iref 0 1meg

.param env=1

* LOGIC INPUTS
vtest test 0 0
venv envin 0 pwl(0 0 10n {env*vddd})
renv envin env_en 1k

* TRIM CODE, TRIM3 the MSB: 1000, the centre, unless a run sets trim
.param trim=8
vtrim3 trim3 0 pwl(0 0 10n {floor(trim/8)*vddd})
vtrim2 trim2 0 pwl(0 0 10n {(floor(trim/4) - 2*floor(trim/8))*vddd})
vtrim1 trim1 0 pwl(0 0 10n {(floor(trim/2) - 2*floor(trim/4))*vddd})
vtrim0 trim0 0 pwl(0 0 10n {(trim - 2*floor(trim/2))*vddd})

* PORTS
vto tbias 0 0.6
rto tbias testout 1k
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

.control
set num_threads=1
save i(vdd) i(vddd) v(iref) v(xdut.xle.m)

* AS THE ROW SETS ENV
* Every node starts at 0 V (uic), as it does with the rails at 0 V, because a
* zero-supply operating point fails at the cold corners on the extracted core.
* Only the test-pin bias is up at t = 0, and it charges TESTOUT through 1 kohm.
tran 1n 2u uic
meas tran ivdd avg i(vdd) from=1.5u to=2u
meas tran ivddd avg i(vddd) from=1.5u to=2u
meas tran vref avg v(iref) from=1.5u to=2u
meas tran vle avg v(xdut.xle.m) from=1.5u to=2u
* IREF's pin current is the bench's 100 uA less what its 1 Mohm takes
let idd_ma = (-ivdd - ivddd + 100u - vref/1meg)*1000
* QA current from the loss resistor of Le (0.45 nH, Q 10)
let iqa_ma = vle/(2*pi*1.95e9*0.45e-9/10)*1000
print idd_ma iqa_ma
set iqa_as_set = $&iqa_ma
destroy all

* INJECTION OFF
alterparam env=0
reset
tran 1n 2u uic
meas tran vle avg v(xdut.xle.m) from=1.5u to=2u
let iqa_env0_ma = vle/(2*pi*1.95e9*0.45e-9/10)*1000
* MAGNITUDE: the row bounds the size of the shift, either way
let iqa_env_shift_pct = abs($iqa_as_set/iqa_env0_ma - 1)*100
print iqa_env0_ma iqa_env_shift_pct

* COST: CPU seconds of the last analysis
rusage time
.endc
.end
