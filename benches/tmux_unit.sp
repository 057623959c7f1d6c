jt_tmux unit bench: mux, level shifters and static current
.include ../spice/tmux.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ

.param vdd=1.5 vddd=1.2
.temp 27
.options method=gear reltol=1e-4

* SUPPLIES
vsup vdd 0 {vdd}
vsupd vddd 0 {vddd}
vmeas vdd vdd_pin 0
vmeasd vddd vddd_pin 0

* LOGIC INPUTS
* TEST high from 1 us to 3 us, ENV_EN high from 1.5 us to 3.5 us
vtest test_source 0 pulse(0 {vddd} 1u 100p 100p 2u 10u)
rtest test_source test 1k
venv env_source 0 pulse(0 {vddd} 1.5u 100p 100p 2u 10u)
renv env_source env_en 1k

* DETECTOR COPY AND TEST PIN
icopy vdd icopy 50u
vpin pin_bias 0 0.6
rpin pin_bias testout 1k
cenv env_h 0 20f

x1 icopy testout test env_en env_h vdd_pin vddd_pin 0 jt_tmux

.control
set num_threads=1
save v(vdd) v(vddd) v(test) v(env_en) v(env_h) v(icopy) v(testout) v(x1.test_h) i(vpin) i(vmeas) i(vmeasd)
tran 100p 4.5u

* STATES
meas tran itestout_high avg i(vpin) from=2.5u to=3.0u
meas tran itestout_low avg i(vpin) from=0.5u to=1.0u
meas tran vicopy_high avg v(icopy) from=2.5u to=3.0u
meas tran vicopy_low avg v(icopy) from=0.5u to=1.0u
meas tran vtestout_high avg v(testout) from=2.5u to=3.0u
meas tran env_h_high avg v(env_h) from=2.5u to=3.0u
meas tran env_h_low avg v(env_h) from=0.5u to=1.0u
meas tran idd_high avg i(vmeas) from=2.5u to=3.0u
meas tran idd_low avg i(vmeas) from=0.5u to=1.0u
meas tran iddd_high avg i(vmeasd) from=2.5u to=3.0u
meas tran iddd_low avg i(vmeasd) from=0.5u to=1.0u

* SHIFTER DELAYS
let half_vddd = v(vddd)[0]/2
let half_vdd = v(vdd)[0]/2
meas tran test_rise_delay trig v(test) val=$&half_vddd rise=1 targ v(x1.test_h) val=$&half_vdd rise=1
meas tran test_fall_delay trig v(test) val=$&half_vddd fall=1 targ v(x1.test_h) val=$&half_vdd fall=1
meas tran env_rise_delay trig v(env_en) val=$&half_vddd rise=1 targ v(env_h) val=$&half_vdd rise=1
meas tran env_fall_delay trig v(env_en) val=$&half_vddd fall=1 targ v(env_h) val=$&half_vdd fall=1

let itestout_high_ua = itestout_high*1e6
let itestout_low_ua = itestout_low*1e6
let vicopy_shift_v = vicopy_high-vicopy_low
let switch_drop_mv = (vicopy_high-vtestout_high)*1e3
let test_rise_delay_ns = test_rise_delay*1e9
let test_fall_delay_ns = test_fall_delay*1e9
let env_rise_delay_ns = env_rise_delay*1e9
let env_fall_delay_ns = env_fall_delay*1e9
let idd_test_high_ua = idd_high*1e6
let idd_test_low_ua = idd_low*1e6
let iddd_test_high_ua = iddd_high*1e6
let iddd_test_low_ua = iddd_low*1e6

echo "itestout_high_ua = $&itestout_high_ua"
echo "itestout_low_ua = $&itestout_low_ua"
echo "vicopy_high_v = $&vicopy_high"
echo "vicopy_low_v = $&vicopy_low"
echo "vicopy_shift_v = $&vicopy_shift_v"
echo "switch_drop_mv = $&switch_drop_mv"
echo "env_h_high_v = $&env_h_high"
echo "env_h_low_v = $&env_h_low"
echo "test_rise_delay_ns = $&test_rise_delay_ns"
echo "test_fall_delay_ns = $&test_fall_delay_ns"
echo "env_rise_delay_ns = $&env_rise_delay_ns"
echo "env_fall_delay_ns = $&env_fall_delay_ns"
echo "idd_test_high_ua = $&idd_test_high_ua"
echo "idd_test_low_ua = $&idd_test_low_ua"
echo "iddd_test_high_ua = $&iddd_test_high_ua"
echo "iddd_test_low_ua = $&iddd_test_low_ua"
.endc

.end
