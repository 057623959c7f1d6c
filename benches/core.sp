Joltra core gain between 50 ohm ports
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param lstrap=0.082n iqa=7.3m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
viqa iqa_set 0 {iqa}               ; QA's emitter current in the IP at tt (idle), read by the bias loop
riqa iqa_set 0 1meg
vb vbias 0 0.8
rb vbias b 500                     ; Rb of jt_bias
vvcas vcsrc 0 1.2
rvcas vcsrc vcas 1k
ibd vdd ibd 20u
rbd vdd ibd 200k
ilb vdd ilb 10u
rlb vdd ilb 400k
venv envh_src 0 {vdd}
renv envh_src env_h 1k
vcopy copy_src 0 0.6
rcopy copy_src icopy 1k

* TRIM CODE, TRIM3 the MSB: 1000, the centre, unless a run sets trim
.param trim=8
vtrim3 trim3 0 {floor(trim/8)*vddd}
vtrim2 trim2 0 {(floor(trim/4) - 2*floor(trim/8))*vddd}
vtrim1 trim1 0 {(floor(trim/2) - 2*floor(trim/4))*vddd}
vtrim0 trim0 0 {(trim - 2*floor(trim/2))*vddd}

* MATCHING NETWORKS AND COILS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xcin rfin in1 cap_cmim w=45u l=45u
xlb in1 b jt_coil l=6n
lst e e1 {lstrap}                  ; drawn emitter and ground straps, in series with Le
xle e1 0 jt_coil l=0.45n
xld vdd out jt_coil l=2.5n
xcout out rfout cap_cmim w=45u l=45u
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut b in1 c e out vcas ibd ilb env_h icopy trim0 trim1 trim2 trim3 vdd 0 jt_core

.control
set num_threads=1

* BIAS POINT: B's source is set for QA's current, as jt_bias would
let vbias = 0.8
let step = 0
while step < 10
  alter vb dc = vbias
  op
  let target = v(iqa_set)
  let iqa_now = abs(lst#branch)
  let vbias = vbias + 0.03*ln(target/iqa_now)
  let step = step + 1
end
let iqa_ma = iqa_now*1000
print iqa_ma vbias
destroy all

* GAIN
sp lin 61 1.92e9 1.98e9
meas sp gain_db find vdb(s_2_1) at=1.95e9
let s11db = db(s_1_1)
let s11_max_db = maximum(s11db)
print s11_max_db

* COST: CPU seconds of the last analysis
rusage time
.endc
.end
