Joltra envelope-phase trim: the envelope path at every code, and its drift from the trim at 27 C
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1
* Target as in the two-tone bench's search
.param target_typ=-1.55 target_slope=0.046 target_phase=-2.26
.csparam target_typ={target_typ}
.csparam target_slope={target_slope}
.csparam target_phase={target_phase}
.csparam vdd_corner={vdd}
.csparam vddd_corner={vddd}

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 100u
rref iref 0 1meg

* LOGIC INPUTS
vtest test 0 0
venv envin 0 {env*vddd}
renv envin env_en 1k
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* PORTS, as in the two-tone bench
rs rfin 0 50
rl rfout 0 50
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

* PROBE: a 5 MHz rise of Ic(QS)
ienv xdut.xcore.xdet_cs 0 dc 0 ac 1

* NAMES: the extraction writes xdet/cs as xdet_cs, so a 0 V source joins
* the schematic's name to it and the probes reach either netlist
valias_cs xdut.xcore.xdet.cs xdut.xcore.xdet_cs 0

.control
set num_threads=1
set corner_vdd = $&vdd_corner
set corner_vddd = $&vddd_corner

* TRIM AT 27 C AND NOMINAL SUPPLIES
* The part keeps the code chosen here, as in the two-tone bench. The trim pins
* are altered in place, so each AC run takes a new operating point.
alterparam vdd=1.5
alterparam vddd=1.2
reset
option temp=27
alter vtrim3 dc = 1.2
ac lin 1 5e6 5e6
let phase = cph(v(xdut.b) - v(xdut.e))*180/pi
let goal = target_typ + target_slope*(phase - target_phase)
set target = $&goal
set code = 0
set distance = 1000
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($trial/8)
  let bit2 = floor($trial/4) - 2*floor($trial/8)
  let bit1 = floor($trial/2) - 2*floor($trial/4)
  let bit0 = $trial - 2*floor($trial/2)
  alter vtrim3 dc = bit3*1.2
  alter vtrim2 dc = bit2*1.2
  alter vtrim1 dc = bit1*1.2
  alter vtrim0 dc = bit0*1.2
  ac lin 1 5e6 5e6
  let phase = cph(v(xdut.b) - v(xdut.e))*180/pi
  let away = abs(phase - $target)
  if away < $distance
    set distance = $&away
    set code = $trial
    set trimmed_phase = $&phase
  end
end
echo "trim_code = $code"
echo "trim_target_deg = $target"

* EVERY CODE AT THE CORNER
* Each step is a lead. The drift is the chosen code's phase here less its phase
* at 27 C.
alterparam vdd=$corner_vdd
alterparam vddd=$corner_vddd
reset
set step_max = -1000
set step_min = 1000
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($trial/8)
  let bit2 = floor($trial/4) - 2*floor($trial/8)
  let bit1 = floor($trial/2) - 2*floor($trial/4)
  let bit0 = $trial - 2*floor($trial/2)
  alter vtrim3 dc = bit3*$corner_vddd
  alter vtrim2 dc = bit2*$corner_vddd
  alter vtrim1 dc = bit1*$corner_vddd
  alter vtrim0 dc = bit0*$corner_vddd
  ac lin 1 5e6 5e6
  let t = v(xdut.b) - v(xdut.e)
  let phase = cph(t)*180/pi
  let level = 20*log10(abs(t))
  if $trial > 0
    let step = phase - $previous
    if step > $step_max
      set step_max = $&step
    end
    if step < $step_min
      set step_min = $&step
    end
    if level > $level_max
      set level_max = $&level
    end
    if level < $level_min
      set level_min = $&level
    end
  else
    set level_max = $&level
    set level_min = $&level
    echo "trim_phase_0000_deg = $&phase"
  end
  if abs($trial - 8) < 0.5
    echo "trim_phase_1000_deg = $&phase"
  end
  if abs($trial - $code) < 0.5
    let drift = phase - $trimmed_phase
    echo "trim_drift_deg = $&drift"
  end
  set previous = $&phase
end
let span = $level_max - $level_min
echo "trim_phase_1111_deg = $previous"
echo "trim_step_max_deg = $step_max"
echo "trim_step_min_deg = $step_min"
echo "trim_amp_span_db = $&span"

* COST: CPU seconds of the last analysis
rusage time
.endc
.end
