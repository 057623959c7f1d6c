Joltra cascode bias at the operating point
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1 vcas_force=0

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg

* LOGIC INPUTS
vtest test 0 0
venv envin 0 {env*vddd}
renv envin env_en 1k

* PORTS
rs rfin 0 50
rl rfout 0 50
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

* SAMPLE OF THE REPLICA'S SOURCE RESISTOR, for its current
vrs rsp 0 0.4
xrs rsp 0 0 rppd w=1u l=17u

* FORCED VCAS: as in the forced runs of the floor study, when vcas_force is set
vforce fsrc 0 {vcas_force}
rforce fsrc xdut.vcas {vcas_force > 0 ? 200 : 1e12}

.control
set num_threads=1
op
let vcas = v(xdut.vcas)
let vce = v(xdut.c) - v(xdut.e)
let vgs_mc = v(xdut.vcas) - v(xdut.c)
let vsd_src = v(vdd) - v(xdut.vcas)
let vrep_s = v(xdut.xbias.vr)
let iqa_ma = v(xdut.xle.m)/(2*pi*1.95e9*0.45e-9/10)*1000
let vb = v(xdut.b)
let vp = v(vdd) - v(xdut.xbias.p)
let irep_ua = v(xdut.xbias.vr)/(0.4/-i(vrs))*1e6
print irep_ua vcas vce vgs_mc vsd_src vrep_s iqa_ma vb vp
.endc
.end
