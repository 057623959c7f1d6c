Joltra mode changes under two tones: ENV_EN and TEST toggled while the amplifier runs
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1
.param amp=0.03 edges=1

* INTEGRATION: trap at a fixed 32 ps (step study in the design review)
.param step=32p trap=1
.csparam step={step}
.csparam trap={trap}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg

* LOGIC INPUTS
* ENV_EN low 450 to 600 ns, then TEST high 750 to 900 ns, then the trim code
* steps, with 1 ns edges. The first edge waits for the envelope's DC rise after
* the tones start to settle.
venv envin 0 pwl(0 {vddd} 450n {vddd} 451n {(1-edges)*vddd} 600n {(1-edges)*vddd} 601n {vddd})
renv envin env_en 1k
vtest testin 0 pwl(0 0 750n 0 751n {edges*vddd} 900n {edges*vddd} 901n 0)
rtest testin test 1k

* TRIM CODE 0111, stepped to 1000 at 950 ns, every bit flipping
vtrim3 trim3 0 pwl(0 0 950n 0 951n {edges*vddd})
vtrim2 trim2 0 pwl(0 {vddd} 950n {vddd} 951n {(1-edges)*vddd})
vtrim1 trim1 0 pwl(0 {vddd} 950n {vddd} 951n {(1-edges)*vddd})
vtrim0 trim0 0 pwl(0 {vddd} 950n {vddd} 951n {(1-edges)*vddd})

* RF: two tones near -10 dBm out each at tt, from the operating point
vs1 s1 0 sin(0 {amp} 1947.5e6)
vs2 s2 s1 sin(0 {amp} 1952.5e6)
rs s2 rfin 50
rl rfout 0 50

* TEST PIN
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

.control
set num_threads=1
save v(xdut.xle.m)
if trap > 0
  option method=trap
end
tran $&step 1150n 0 $&step
* QA current from the loss resistor of Le (0.45 nH, Q 10)
let iqa = v(xdut.xle.m)/(2*pi*1.95e9*0.45e-9/10)
set wr_singlescale
set wr_vecnames
wrdata toggle.dat iqa

* COST: CPU seconds of the last analysis
rusage time
.endc
.end
