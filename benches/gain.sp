Joltra small-signal gain, match and stability
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1 test=0

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg

* LOGIC INPUTS
vtest testin 0 {test*vddd}
rtest testin test 1k
venv envin 0 {env*vddd}
renv envin env_en 1k

* TRIM CODE, TRIM3 the MSB: 1000, the centre, unless a run sets trim
.param trim=8
vtrim3 trim3 0 {floor(trim/8)*vddd}
vtrim2 trim2 0 {(floor(trim/4) - 2*floor(trim/8))*vddd}
vtrim1 trim1 0 {(floor(trim/2) - 2*floor(trim/4))*vddd}
vtrim0 trim0 0 {(trim - 2*floor(trim/2))*vddd}

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

.control
set num_threads=1

* TEST LOW
sp lin 400 50e6 20e9
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let det = s11*s22 - s12*s21
let mu = (1 - abs(s11)^2)/(abs(s22 - det*conj(s11)) + abs(s12*s21))
let mup = (1 - abs(s22)^2)/(abs(s11 - det*conj(s22)) + abs(s12*s21))
let mu_min = minimum(mu)
print mu_min

* AMPLIFIER BAND
* Near 50 MHz and 20 GHz both ports see a nearly lossless coupling network, so
* mu sits at 1 there whatever the amplifier does; 0.5 to 10 GHz is where it can
* oscillate.
meas sp mu_min_band min mu from=0.5e9 to=10e9
meas sp mup_min_band min mup from=0.5e9 to=10e9
set wr_singlescale
set wr_vecnames
wrdata gain_mu.dat mu mup
let s21_db = db(s21)
let s11_db = db(s11)
wrdata gain_sweep.dat s21_db s11_db
destroy all

* MU TABLE
sp dec 4 50e6 20e9
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let det = s11*s22 - s12*s21
let mu_f = (1 - abs(s11)^2)/(abs(s22 - det*conj(s11)) + abs(s12*s21))
let mup_f = (1 - abs(s22)^2)/(abs(s11 - det*conj(s22)) + abs(s12*s21))
print mu_f mup_f
destroy all
sp lin 61 1.92e9 1.98e9
let s11db = db(s_1_1)
let s11_max_db = maximum(s11db)
print s11_max_db
meas sp gain_db find vdb(s_2_1) at=1.95e9
set glow = $&gain_db
set slow = $&s11_max_db
destroy all

* TEST HIGH
alterparam test=1
reset
sp lin 61 1.92e9 1.98e9
meas sp gain_high_db find vdb(s_2_1) at=1.95e9
let test_shift_db = abs(gain_high_db - $glow)
print test_shift_db
destroy all

* TRIM CODES 0000 AND 1111, against 1000 above
alterparam test=0
set gain_shift = 0
set s11_shift = 0
foreach code 0 15
  alterparam trim=$code
  reset
  sp lin 61 1.92e9 1.98e9
  meas sp gain_code_db find vdb(s_2_1) at=1.95e9
  let s11db = db(s_1_1)
  let gain_move = abs(gain_code_db - $glow)
  let s11_move = abs(maximum(s11db) - $slow)
  if gain_move > $gain_shift
    set gain_shift = $&gain_move
  end
  if s11_move > $s11_shift
    set s11_shift = $&s11_move
  end
  destroy all
end
echo "trim_gain_shift_db = $gain_shift"
echo "trim_s11_shift_db = $s11_shift"
rusage time
.endc
.end
