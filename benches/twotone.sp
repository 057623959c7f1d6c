Joltra two-tone intermodulation at -10 dBm per tone
.include spice/coil.spice
.include spice/core.spice
.include spice/joltra.spice

.param env=1
.param amp=0.03 flat=0 tone2=1

* TONES: 1.95 GHz -/+ spacing/2, 1 us of settling, then the record
* The post reads the same spacing and record from the environment, and the
* record must hold whole periods of the spacing and of 1.95 GHz on its grid.
.param spacing=5e6 record=400n
.csparam transient_end={record + 1u}

* SWEEP STIMULI, off by default
* drive is the source amplitude per tone in V, and 0 keeps the calibration.
* inj_ua and inj_deg set a current into B at the tone spacing,
* cos(2 pi spacing t + inj_deg), whose zero phase is the peak of the tones'
* detected envelope at t = 0.
.param drive=0 inj_ua=0 inj_deg=0
.csparam source_drive={drive}

* INTEGRATION: trap at a fixed 20 ps (step study in the design review)
.param step=20p trap=1
.csparam step={step}
.csparam trap={trap}

* SUPPLIES
vdd vdd 0 pwl(0 {flat*vdd} 10n {vdd})
vddd vddd 0 pwl(0 {flat*vddd} 10n {vddd})
iref 0 iref pwl(0 {flat*100u} 10n 100u)
rref iref 0 1meg

* LOGIC INPUTS
vtest test 0 0
venv envin 0 pwl(0 {flat*env*vddd} 10n {env*vddd})
renv envin env_en 1k

* TRIM CODE, TRIM3 the MSB: 1000, the centre, unless a run sets trim
.param trim=8
vtrim3 trim3 0 pwl(0 {flat*floor(trim/8)*vddd} 10n {floor(trim/8)*vddd})
vtrim2 trim2 0 pwl(0 {flat*(floor(trim/4) - 2*floor(trim/8))*vddd} 10n {(floor(trim/4) - 2*floor(trim/8))*vddd})
vtrim1 trim1 0 pwl(0 {flat*(floor(trim/2) - 2*floor(trim/4))*vddd} 10n {(floor(trim/2) - 2*floor(trim/4))*vddd})
vtrim0 trim0 0 pwl(0 {flat*(trim - 2*floor(trim/2))*vddd} 10n {(trim - 2*floor(trim/2))*vddd})

* RF SOURCE AND LOAD
* The one-tone calibration drives 1.95 GHz alone: 20 ns hold exactly 39 periods.
vs1 s1 0 sin(0 {amp} {tone2 ? 1.95e9 - spacing/2 : 1.95e9})
vs2 s2 s1 sin(0 {tone2*amp} {1.95e9 + spacing/2})
rs s2 rfin 50
rl rfout 0 50

* BENCH CURRENT INTO B, two-tone run only
iinj 0 xdut.b sin(0 {tone2*inj_ua*1u} {spacing} 0 0 {inj_deg + 90})

* TEST PIN
vto tbias 0 0.6
rto tbias testout 1k

xdut rfin rfout testout iref test env_en trim0 trim1 trim2 trim3 vdd vddd 0 joltra

* TRIM SEARCH PROBE: a 5 MHz rise of Ic(QS), AC only
* The target is the phase at QA's vbe where theta is zero: -1.55 degrees at tt,
* moving by 0.046 degrees per degree of the phase at code 1000 (-2.26 at tt) over
* process at 27 C (two-tone and trim runs in the trim study).
.param target_typ=-1.55 target_slope=0.046 target_phase=-2.26
ienv xdut.xcore.xdet_cs 0 dc 0 ac 1

* NAMES: the extraction writes xdet/cs as xdet_cs, so a 0 V source joins
* the schematic's name to it and the probes reach either netlist
valias_cs xdut.xcore.xdet.cs xdut.xcore.xdet_cs 0

.param search=1 trim_offset=0
.csparam offset={trim_offset}
.csparam target_typ={target_typ}
.csparam target_slope={target_slope}
.csparam target_phase={target_phase}
.csparam searching={search*env}
.csparam trim_fixed={trim}
.csparam vdd_corner={vdd}
.csparam vddd_corner={vddd}

.control
set num_threads=1
save v(rfout) v(xdut.xle.m)
* The method is set after each reset, which drops an option given in .control

* TRIM SEARCH
* A part is trimmed once, at 27 C and nominal supplies, and keeps its code. The
* envelope path's phase at QA's vbe rises as the code rises, so the search
* bisects on it and takes the code nearest the target. The target follows the
* phase at code 1000, which moves with process as the optimum does. Every reset
* restores the corner's temperature, so 27 C is set again after each one. With
* search = 0, or with injection off, the run keeps the code that trim gives.
* trim_offset then moves the code that runs, clamped to 0 to 15, so that a row
* can hold the neighbours of the chosen code; trim_code stays the chosen one.
if searching > 0
  set corner_vdd = $&vdd_corner
  set corner_vddd = $&vddd_corner
  alterparam vdd=1.5
  alterparam vddd=1.2
  alterparam flat=1
  alterparam tone2=0
  alterparam trim=8
  reset
  option temp=27
  ac lin 1 5e6 5e6
  let phase = cph(v(xdut.b) - v(xdut.e))*180/pi
  let goal = target_typ + target_slope*(phase - target_phase)
  set target = $&goal
  echo "trim_phase_1000_deg = $&phase"
  echo "trim_target_deg = $target"
  if phase > $target
    set low = 0
    set high = 8
    set phase_high = $&phase
    set end = 0
  else
    set low = 8
    set phase_low = $&phase
    set high = 15
    set end = 15
  end
  alterparam trim=$end
  reset
  option temp=27
  ac lin 1 5e6 5e6
  let phase = cph(v(xdut.b) - v(xdut.e))*180/pi
  set code = -1
  if $end > 0
    set phase_high = $&phase
    if phase <= $target
      set code = 15
    end
  else
    set phase_low = $&phase
    if phase >= $target
      set code = 0
    end
  end
  if $code < 0
    repeat 3
      let width = $high - $low
      if width > 1
        let middle = floor(($low + $high)/2)
        set middle = $&middle
        alterparam trim=$middle
        reset
        option temp=27
        ac lin 1 5e6 5e6
        let phase = cph(v(xdut.b) - v(xdut.e))*180/pi
        if phase < $target
          set low = $middle
          set phase_low = $&phase
        else
          set high = $middle
          set phase_high = $&phase
        end
      end
    end
    let above = $phase_high - $target
    let below = $target - $phase_low
    if below < above
      set code = $low
    else
      set code = $high
    end
  end
  echo "trim_code = $code"
  alterparam vdd=$corner_vdd
  alterparam vddd=$corner_vddd
  let applied = $code + offset
else
  echo "trim_code = $&trim_fixed"
  let applied = trim_fixed + offset
end

* OFFSET CODE
if applied < 0
  let applied = 0
end
if applied > 15
  let applied = 15
end
set applied = $&applied
alterparam trim=$applied
echo "trim_applied = $applied"

* LEVEL
* Two tones compress each other three times as much as one tone of the same
* amplitude does, so the one-tone run is held at sqrt(3) times the amplitude
* per tone and its output at sqrt(3) times 0.1 V. Two passes take up the
* compression at the first guess.
set level = 0.03
if source_drive > 0
  set level = $&source_drive
else
  repeat 2
    let drive = sqrt(3)*$level
    set drive = $&drive
    alterparam amp=$drive
    alterparam flat=1
    alterparam tone2=0
    reset
    if trap > 0
      option method=trap
    end
    tran $&step 40n 20n $&step
    linearize v(rfout)
    let vc = 2*mean(v(rfout)*cos(2*pi*1.95e9*time))
    let vq = 2*mean(v(rfout)*sin(2*pi*1.95e9*time))
    let next = $level*sqrt(3)*0.1/sqrt(vc^2 + vq^2)
    set level = $&next
    destroy all
  end
end
echo "input amplitude per tone $level V"

* TWO TONES FROM POWER-UP
alterparam amp=$level
alterparam flat=0
alterparam tone2=1
reset
if trap > 0
  option method=trap
end
* Every node starts at 0 V (uic), as it does with the rails at 0 V, because a
* zero-supply operating point fails at ff_cold.
tran $&step $&transient_end 0 $&step uic
let vout = v(rfout)
* QA current from the loss resistor of Le (0.45 nH, Q 10)
let iqa = v(xdut.xle.m)/(2*pi*1.95e9*0.45e-9/10)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vout iqa

* COST: CPU seconds and time points of the last transient
rusage time trantpts
.endc
.end
