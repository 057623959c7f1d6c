Joltra bias and envelope loop gains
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

* PORTS
rs rfin 0 50
rl rfout 0 50
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

* PROBES
* Each loop is cut where one two-terminal element meets a node: xrx at NB for
* the bias loop, RS at R1T for the envelope loop. No series source can reach
* inside the IP, so the bench takes the node pair's 2x2 admittance from two
* shunt current injections, removes the cut element (xrx from its own low
* frequency transfer, RS from the reverse transfer, which only RS carries), and
* solves the series voltage and shunt current injections at the cut
* (Middlebrook's double injection). The probes carry no DC.
iinb 0 xdut.xbias.nb dc 0 ac 0
iin 0 xdut.xbias.n dc 0 ac 0
iir1 0 xdut.xcore.xlead_r1t dc 0 ac 0
iib 0 xdut.b dc 0 ac 0

* NAMES: the extraction writes xlead/r1t as xlead_r1t, so a 0 V source joins
* the schematic's name to it and the probes reach either netlist
valias_r1t xdut.xcore.xlead.r1t xdut.xcore.xlead_r1t 0

.control
set num_threads=1

* BIAS LOOP: node 1 is NB, node 2 is N
alter iinb acmag=1
ac dec 20 1e5 20e9
let z11 = v(xdut.xbias.nb)
let z21 = v(xdut.xbias.n)
alter iinb acmag=0
alter iin acmag=1
ac dec 20 1e5 20e9
let z12 = v(xdut.xbias.nb)
let z22 = v(xdut.xbias.n)
let z11 = ac1.z11
let z21 = ac1.z21
alter iin acmag=0
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
* xrx alone couples NB to N at low frequency, as a conductance
let gx = -real(y12[0])
let r11 = y11 - gx
let r12 = y12 + gx
let r21 = y21 + gx
let r22 = y22 - gx
* voltage injection: NB (bases) forward, xrx's end returning
let v2 = -(r11 + r21)/(r22 + r12)
let vret = v2 - (r11 + r12*v2)/gx
let tv = -vret
* current injection
let v2 = (gx - r21)/(r22 + gx)
let tin = (r11 + r12*v2)
let tret = gx*(1 - v2)
let ti = tret/tin
let tbias = (tv*ti - 1)/(tv + ti + 2)
let tbias_mag = mag(tbias)
let tbias_deg = cph(tbias)*180/pi
meas ac bias_fc_hz when tbias_mag=1 fall=1
meas ac bias_phase_deg find tbias_deg at=bias_fc_hz
* The phase may never reach -180 degrees below 20 GHz, so the gain margin is
* the least -db(T) where it does, or -db(T) at 20 GHz if that is less
let last = length(tbias_mag) - 1
let margin = -db(tbias_mag) + 1000*(tbias_deg gt -180)
let margin[last] = -db(tbias_mag[last])
let bias_gm_db = minimum(margin)
let bias_dc_gain = tbias_mag[0]
let bias_pm_deg = 180 + bias_phase_deg
print bias_dc_gain bias_pm_deg bias_gm_db
set wr_singlescale
set wr_vecnames
wrdata loop_bias.dat tbias_mag tbias_deg

* ENVELOPE LOOP: node 1 is R1T, node 2 is B
alter iir1 acmag=1
ac dec 20 1e5 20e9
let z11 = v(xdut.xcore.xlead_r1t)
let z21 = v(xdut.b)
alter iir1 acmag=0
alter iib acmag=1
ac dec 20 1e5 20e9
let z12 = v(xdut.xcore.xlead_r1t)
let z22 = v(xdut.b)
let z11 = ac3.z11
let z21 = ac3.z21
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
* only RS carries R1T's voltage into B
let yc = -y21
let r11 = y11 - yc
let r12 = y12 + yc
let r22 = y22 - yc
* voltage injection: RS forward, R1T returning
let v2 = -(r11)/(r22 + r12)
let vret = v2 + (-r11 - r12*v2)/yc
let tv = -1/vret
* current injection
let v2 = yc/(r22 + yc)
let tret = r11 + r12*v2
let tin = yc*(1 - v2)
let ti = tret/tin
let tenv = (tv*ti - 1)/(tv + ti + 2)
let tenv_mag = mag(tenv)
let tenv_deg = cph(tenv)*180/pi
meas ac env_loop_max max tenv_mag from=1e5 to=1e9
meas ac env_loop_5mhz find tenv_mag at=5e6
wrdata loop_env.dat tenv_mag tenv_deg
rusage time
.endc
.end
