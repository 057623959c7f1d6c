npn13G2 gm/IC, fT and beta against IC at tt, with VBE and beta over hbt corners and temperature

.lib cornerHBT.lib hbt_typ

* TT DEVICES, NX=1 AND NX=8 AT VCE 0.45 V AND 0.75 V
vb1 b1 0 dc 0.66 ac 1
vc1 c1 0 dc 0.45
xq1 c1 b1 0 0 npn13G2 Nx=1

vb2 b2 0 dc 0.66 ac 1
vc2 c2 0 dc 0.75
xq2 c2 b2 0 0 npn13G2 Nx=1

vb3 b3 0 dc 0.66 ac 1
vc3 c3 0 dc 0.45
xq3 c3 b3 0 0 npn13G2 Nx=8

vb4 b4 0 dc 0.66 ac 1
vc4 c4 0 dc 0.75
xq4 c4 b4 0 0 npn13G2 Nx=8

* CORNER DEVICES, NX=1
* Each corner library is loaded inside its own wrapper, so that typ, wcs and
* bcs models coexist in one run and share the temperature loop.
.subckt npn_typ c b e s
.lib cornerHBT.lib hbt_typ
xq c b e s npn13G2 Nx=1
.ends

.subckt npn_wcs c b e s
.lib cornerHBT.lib hbt_wcs
xq c b e s npn13G2 Nx=1
.ends

.subckt npn_bcs c b e s
.lib cornerHBT.lib hbt_bcs
xq c b e s npn13G2 Nx=1
.ends

vbk1 bk1 0 dc 0.8
vck1 ck1 0 dc 0.45
xk1 ck1 bk1 0 0 npn_typ

vbk2 bk2 0 dc 0.8
vck2 ck2 0 dc 0.75
xk2 ck2 bk2 0 0 npn_typ

vbk3 bk3 0 dc 0.8
vck3 ck3 0 dc 0.45
xk3 ck3 bk3 0 0 npn_wcs

vbk4 bk4 0 dc 0.8
vck4 ck4 0 dc 0.75
xk4 ck4 bk4 0 0 npn_wcs

vbk5 bk5 0 dc 0.8
vck5 ck5 0 dc 0.45
xk5 ck5 bk5 0 0 npn_bcs

vbk6 bk6 0 dc 0.8
vck6 ck6 0 dc 0.75
xk6 ck6 bk6 0 0 npn_bcs

.control
set num_threads=1
set wr_singlescale
set appendwrite
shell rm -f npn_op.txt npn_ac.txt npn_corners.txt

* TT SWEEP
* Collector current per Nx=1 is 62.5 uA * 2^(n/3), n = -18 .. 17 (0.98 uA to 3.2 mA).
* VBE is found by Newton steps on ln(IC), the slope taken from a 0.1 mV probe.
* Working vectors live in the const plot, because every op opens a new plot
* that would hide them.
setplot const
compose nx values 1 1 8 8
let probe = 1e-4
let vbe = vector(4)*0 + 0.66
let ic = vector(4)
let icprobe = vector(4)
let error = vector(4)
let slope = vector(4)
let point = 0
while point < 36
  let want = 62.5e-6 * 2^((point - 18)/3) * nx
  let iter = 0
  while iter < 12
    alter vb1 dc = vbe[0]
    alter vb2 dc = vbe[1]
    alter vb3 dc = vbe[2]
    alter vb4 dc = vbe[3]
    op
    let ic[0] = -i(vc1)
    let ic[1] = -i(vc2)
    let ic[2] = -i(vc3)
    let ic[3] = -i(vc4)
    let error = ln(want/ic)
    if vecmax(abs(error)) < 1e-6
      break
    end
    alter vb1 dc = vbe[0] + probe
    alter vb2 dc = vbe[1] + probe
    alter vb3 dc = vbe[2] + probe
    alter vb4 dc = vbe[3] + probe
    op
    let icprobe[0] = -i(vc1)
    let icprobe[1] = -i(vc2)
    let icprobe[2] = -i(vc3)
    let icprobe[3] = -i(vc4)
    let slope = ln(icprobe/ic)/probe
    let vbe = vbe + 0.05*tanh(error/slope/0.05)
    destroy all
    let iter = iter + 1
  end

  destroy all
  alter vb1 dc = vbe[0]
  alter vb2 dc = vbe[1]
  alter vb3 dc = vbe[2]
  alter vb4 dc = vbe[3]
  op
  let target = want[0]
  let cbe1 = @q.xq1.qnpn13g2[cbe] + @q.xq1.qnpn13g2[cbex]
  let cbe2 = @q.xq2.qnpn13g2[cbe] + @q.xq2.qnpn13g2[cbex]
  let cbe3 = @q.xq3.qnpn13g2[cbe] + @q.xq3.qnpn13g2[cbex]
  let cbe4 = @q.xq4.qnpn13g2[cbe] + @q.xq4.qnpn13g2[cbex]
  let cbc1 = @q.xq1.qnpn13g2[cbc] + @q.xq1.qnpn13g2[cbcx] + @q.xq1.qnpn13g2[cbep]
  let cbc2 = @q.xq2.qnpn13g2[cbc] + @q.xq2.qnpn13g2[cbcx] + @q.xq2.qnpn13g2[cbep]
  let cbc3 = @q.xq3.qnpn13g2[cbc] + @q.xq3.qnpn13g2[cbcx] + @q.xq3.qnpn13g2[cbep]
  let cbc4 = @q.xq4.qnpn13g2[cbc] + @q.xq4.qnpn13g2[cbcx] + @q.xq4.qnpn13g2[cbep]
  wrdata npn_op.txt target v(b1) i(vb1) i(vc1) v(xq1.t) cbe1 cbc1 v(b2) i(vb2) i(vc2) v(xq2.t) cbe2 cbc2 v(b3) i(vb3) i(vc3) v(xq3.t) cbe3 cbc3 v(b4) i(vb4) i(vc4) v(xq4.t) cbe4 cbc4

* The sweep starts below the thermal pole (about 16 MHz for Nx=1), so that
* gm with settled self-heating is recorded as well.
  ac dec 20 1e3 1e12
  wrdata npn_ac.txt i(vc1) i(vb1) i(vc2) i(vb2) i(vc3) i(vb3) i(vc4) i(vb4)
  destroy all
  let point = point + 1
end

* CORNERS AND TEMPERATURE
* The tt devices are parked at a few uA first. Left at 3 mA bias they run away
* thermally at 85 C and stall the operating point.
* At 85 C the first Newton pass of every operating point meets a NaN in the
* self-heating limiter and ngspice recovers by gmin stepping. The result agrees
* with a DC sweep to about 30 ppm in IC.
alter vb1 dc = 0.7
alter vb2 dc = 0.7
alter vb3 dc = 0.7
alter vb4 dc = 0.7
setplot const
let vbk = vector(6)
let ick = vector(6)
let ickprobe = vector(6)
let errork = vector(6)
let slopek = vector(6)
foreach celsius -40 27 85
  option temp=$celsius
  foreach current 50e-6 0.5e-3
    let vbk = vector(6)*0 + 0.8
    let iter = 0
    while iter < 20
      alter vbk1 dc = vbk[0]
      alter vbk2 dc = vbk[1]
      alter vbk3 dc = vbk[2]
      alter vbk4 dc = vbk[3]
      alter vbk5 dc = vbk[4]
      alter vbk6 dc = vbk[5]
      op
      let ick[0] = -i(vck1)
      let ick[1] = -i(vck2)
      let ick[2] = -i(vck3)
      let ick[3] = -i(vck4)
      let ick[4] = -i(vck5)
      let ick[5] = -i(vck6)
      let errork = ln($current/ick)
      if vecmax(abs(errork)) < 1e-6
        break
      end
      alter vbk1 dc = vbk[0] + probe
      alter vbk2 dc = vbk[1] + probe
      alter vbk3 dc = vbk[2] + probe
      alter vbk4 dc = vbk[3] + probe
      alter vbk5 dc = vbk[4] + probe
      alter vbk6 dc = vbk[5] + probe
      op
      let ickprobe[0] = -i(vck1)
      let ickprobe[1] = -i(vck2)
      let ickprobe[2] = -i(vck3)
      let ickprobe[3] = -i(vck4)
      let ickprobe[4] = -i(vck5)
      let ickprobe[5] = -i(vck6)
      let slopek = ln(ickprobe/ick)/probe
      let vbk = vbk + 0.05*tanh(errork/slopek/0.05)
      destroy all
      let iter = iter + 1
    end

    destroy all
    alter vbk1 dc = vbk[0]
    alter vbk2 dc = vbk[1]
    alter vbk3 dc = vbk[2]
    alter vbk4 dc = vbk[3]
    alter vbk5 dc = vbk[4]
    alter vbk6 dc = vbk[5]
    op
    let temperature = $celsius
    let target = $current
    wrdata npn_corners.txt temperature target v(bk1) i(vbk1) i(vck1) v(bk2) i(vbk2) i(vck2) v(bk3) i(vbk3) i(vck3) v(bk4) i(vbk4) i(vck4) v(bk5) i(vbk5) i(vck5) v(bk6) i(vbk6) i(vck6)
    destroy all
  end
end
.endc

.end
