Joltra start-up from power-up
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1 test=0
.csparam env={env}
.csparam test={test}
.csparam vdd_set={vdd}

* SUPPLIES: VDD, VDDD and IREF rise together over 50 ns
vdd vdd 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})
iref 0 iref pwl(0 0 50n 100u)
rref iref 0 1meg

* LOGIC INPUTS
vtest testin 0 pwl(0 0 50n {test*vddd})
rtest testin test 1k
venv envin 0 pwl(0 0 50n {env*vddd})
renv envin env_en 1k

* TRIM CODE, TRIM3 the MSB: 1000, the centre, unless a run sets trim
.param trim=8
vtrim3 trim3 0 pwl(0 0 50n {floor(trim/8)*vddd})
vtrim2 trim2 0 pwl(0 0 50n {(floor(trim/4) - 2*floor(trim/8))*vddd})
vtrim1 trim1 0 pwl(0 0 50n {(floor(trim/2) - 2*floor(trim/4))*vddd})
vtrim0 trim0 0 pwl(0 0 50n {(trim - 2*floor(trim/2))*vddd})

* PORTS
rs rfin 0 50
rl rfout 0 50
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

* NAMES: the extraction writes xlead/t as xlead_t, so a 0 V source joins
* the schematic's name to it and the probes reach either netlist
valias_t xdut.xcore.xlead.t xdut.xcore.xlead_t 0

.control
set num_threads=1
save v(vdd) v(xdut.xle.m) v(xdut.vcas) v(xdut.c) v(xdut.e) v(xdut.xbias.n) v(xdut.xbias.nb)
+ v(xdut.xbias.vr) v(xdut.env_h) v(xdut.xtmux.test_h) v(xdut.xtmux.test_hb) v(xdut.xcore.xlead_t)
* Every node starts at 0 V (uic), as it does with the rails at 0 V, because a
* zero-supply operating point fails at the cold corners on the extracted core.
tran 1n 1.2u uic
let iqa_ma = v(xdut.xle.m)/(2*pi*1.95e9*0.45e-9/10)*1000
let vcas = v(xdut.vcas)
let vce = v(xdut.c) - v(xdut.e)
let vn = v(xdut.xbias.n)
let vnb = v(xdut.xbias.nb)
let vtail = v(xdut.xcore.xlead_t)
let envh = v(xdut.env_h)/vdd_set
let testh = v(xdut.xtmux.test_h)/vdd_set
let testhb = v(xdut.xtmux.test_hb)/vdd_set

* SETTLED STATE, last 100 ns
meas tran startup_iqa_ma avg iqa_ma from=1.1u to=1.2u
meas tran startup_vcas_v avg vcas from=1.1u to=1.2u
meas tran startup_vce_v avg vce from=1.1u to=1.2u
meas tran startup_vnb_v avg vnb from=1.1u to=1.2u
meas tran vn_end avg vn from=1.1u to=1.2u
meas tran tail_end avg vtail from=1.1u to=1.2u
meas tran vr_end avg v(xdut.xbias.vr) from=1.1u to=1.2u
meas tran envh_end avg envh from=1.1u to=1.2u
meas tran testh_end avg testh from=1.1u to=1.2u
meas tran testhb_end avg testhb from=1.1u to=1.2u

* SETTLING: the last time each node is outside its band
let out_iqa = time*(abs(iqa_ma - startup_iqa_ma) gt 0.01*startup_iqa_ma)
let out_vcas = time*(abs(vcas - startup_vcas_v) gt 0.005)
let out_vn = time*(abs(vn - vn_end) gt 0.005)
let out_tail = time*(abs(vtail - tail_end) gt 0.05*tail_end)
let iqa_settle_ns = maximum(out_iqa)*1e9
let vcas_settle_ns = maximum(out_vcas)*1e9
let n_settle_ns = maximum(out_vn)*1e9
let tail_settle_ns = maximum(out_tail)*1e9
let settle = vector(4)
let settle[0] = iqa_settle_ns
let settle[1] = vcas_settle_ns
let settle[2] = n_settle_ns
let settle[3] = tail_settle_ns
let startup_settle_ns = maximum(settle)
let startup_tail_mv = tail_end*1000
print iqa_settle_ns vcas_settle_ns n_settle_ns tail_settle_ns startup_settle_ns startup_tail_mv

* WORKING STATE: reference and amplifier on, the VCAS replica conducting and
* QA out of saturation, the lead's gain cell carrying its tail (about 29 mV
* across RT at tt and 24 mV at ff_cold, none in a dead cell), both level
* shifters resolved to their inputs
let want_env = env
let want_test = test
let ok_bias = (startup_iqa_ma gt 4) * (startup_vnb_v gt 0.5)
let ok_vcas = (startup_vce_v gt 0.15) * (vr_end gt 0.15)
let ok_lead = startup_tail_mv gt 12
let ok_env = want_env*(envh_end gt 0.9) + (1 - want_env)*(envh_end lt 0.1)
let ok_test = want_test*(testh_end gt 0.9)*(testhb_end lt 0.1) + (1 - want_test)*(testh_end lt 0.1)*(testhb_end gt 0.9)
let ok_time = startup_settle_ns lt 1000
let startup_ok = ok_bias*ok_vcas*ok_lead*ok_env*ok_test*ok_time
print startup_ok
rusage time
.endc
.end
