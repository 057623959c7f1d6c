sg13_hv_nmos and sg13_hv_pmos VGS, gm/ID, gm/gds and fT against ID/W at tt

.lib cornerMOShv.lib mos_tt

* NMOS, W/L = 10u/0.45u (minimum L)
vg1 g1 0 dc 0.5 ac 1
vd1 d1 0 dc 0.5
xm1 d1 g1 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

vg2 g2 0 dc 0.5 ac 1
vd2 d2 0 dc 1.0
xm2 d2 g2 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

* NMOS WITH BODY EFFECT, SOURCE 0.45 V AND 0.75 V ABOVE BULK
vg3 g3 0 dc 0.5 ac 1
vd3 d3 0 dc 1.0
vbulk3 b3 0 dc -0.45
xm3 d3 g3 0 b3 sg13_hv_nmos w=10u l=0.45u ng=1

vg4 g4 0 dc 0.5 ac 1
vd4 d4 0 dc 1.0
vbulk4 b4 0 dc -0.75
xm4 d4 g4 0 b4 sg13_hv_nmos w=10u l=0.45u ng=1

* PMOS, W/L = 10u/0.45u AND 10u/0.40u (minimum L)
vg5 g5 0 dc -0.5 ac 1
vd5 d5 0 dc -0.5
xm5 d5 g5 0 0 sg13_hv_pmos w=10u l=0.45u ng=1

vg6 g6 0 dc -0.5 ac 1
vd6 d6 0 dc -1.0
xm6 d6 g6 0 0 sg13_hv_pmos w=10u l=0.45u ng=1

vg7 g7 0 dc -0.5 ac 1
vd7 d7 0 dc -0.5
xm7 d7 g7 0 0 sg13_hv_pmos w=10u l=0.4u ng=1

vg8 g8 0 dc -0.5 ac 1
vd8 d8 0 dc -1.0
xm8 d8 g8 0 0 sg13_hv_pmos w=10u l=0.4u ng=1

.control
set num_threads=1
set wr_singlescale
set appendwrite
shell rm -f mos_op_*.txt mos_ac.txt

* SWEEP
* ID/W is 20 uA/um * 2^(n/3), n = -23 .. 12 (0.099 to 320 uA/um).
* |VGS| comes from Newton steps on ln(ID) with a 1 mV probe and is capped at
* 3.3 V. The pmos cannot reach the top densities there and those rows are
* dropped by the plotting script.
* Working vectors live in the const plot, because every op opens a new plot
* that would hide them.
setplot const
let polarity = 1 - 2*(vector(8) ge 4)
let probe = 1e-3
let vgs = vector(8)*0 + 0.5
let id = vector(8)
let idprobe = vector(8)
let error = vector(8)
let slope = vector(8)
let index = 0
let point = 0
while point < 36
  let want = 20e-6 * 2^((point - 23)/3) * 10
  let iter = 0
  while iter < 16
    let index = 0
    foreach k 1 2 3 4 5 6 7 8
      alter vg{$k} dc = polarity[index]*vgs[index]
      let index = index + 1
    end
    op
    let index = 0
    foreach k 1 2 3 4 5 6 7 8
      let id[index] = abs(i(vd{$k}))
      let index = index + 1
    end
    let error = ln(want/id)
    if vecmax(abs(error)) < 1e-6
      break
    end

    let index = 0
    foreach k 1 2 3 4 5 6 7 8
      alter vg{$k} dc = polarity[index]*(vgs[index] + probe)
      let index = index + 1
    end
    op
    let index = 0
    foreach k 1 2 3 4 5 6 7 8
      let idprobe[index] = abs(i(vd{$k}))
      let index = index + 1
    end
    let slope = ln(idprobe/id)/probe
    let vgs = vgs + 0.1*tanh(error/slope/0.1)
    let vgs = vgs - (vgs gt 3.3)*(vgs - 3.3)
    destroy all
    let iter = iter + 1
  end

  destroy all
  let index = 0
  foreach k 1 2 3 4 5 6 7 8
    alter vg{$k} dc = polarity[index]*vgs[index]
    let index = index + 1
  end
  op
  foreach k 1 2 3 4
    wrdata mos_op_{$k}.txt v(g{$k}) i(vd{$k}) @n.xm{$k}.nsg13_hv_nmos[gm] @n.xm{$k}.nsg13_hv_nmos[gds] @n.xm{$k}.nsg13_hv_nmos[vth] @n.xm{$k}.nsg13_hv_nmos[cgs] @n.xm{$k}.nsg13_hv_nmos[cgsol] @n.xm{$k}.nsg13_hv_nmos[cgd] @n.xm{$k}.nsg13_hv_nmos[cgdol] @n.xm{$k}.nsg13_hv_nmos[cgb]
  end
  foreach k 5 6 7 8
    wrdata mos_op_{$k}.txt v(g{$k}) i(vd{$k}) @n.xm{$k}.nsg13_hv_pmos[gm] @n.xm{$k}.nsg13_hv_pmos[gds] @n.xm{$k}.nsg13_hv_pmos[vth] @n.xm{$k}.nsg13_hv_pmos[cgs] @n.xm{$k}.nsg13_hv_pmos[cgsol] @n.xm{$k}.nsg13_hv_pmos[cgd] @n.xm{$k}.nsg13_hv_pmos[cgdol] @n.xm{$k}.nsg13_hv_pmos[cgb]
  end

  ac dec 20 1e6 1e11
  wrdata mos_ac.txt i(vd1) i(vg1) i(vd2) i(vg2) i(vd3) i(vg3) i(vd4) i(vg4) i(vd5) i(vg5) i(vd6) i(vg6) i(vd7) i(vg7) i(vd8) i(vg8)
  destroy all
  let point = point + 1
end
.endc

.end
