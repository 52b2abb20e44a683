Bomaz pm: both inverters' phase margins, integrating and auto-zero phases
* ------------------------------------------------------------------------------------------
* pm.sp   Inverters' loop gain, integrating and auto-zero phases
* ------------------------------------------------------------------------------------------
* In its integrating phase vg sees only capacitors and open switches, so a 1 GH inductor with a
* DC source from the output to vg sets the output at the trip point plus Vx. The two copies
* share only ideal sources: a shared 1 kOhm leg coupled them.
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_int2.spice
.include ../cells/bomaz_dac.spice
.include ../cells/bomaz_bias.spice

.param vcmv = {vdd/2}

* KLU's operating point fails on this deck, and ngspice then falls back to a transient one that
* the 1 GH inductors never let settle (x1 sat 38 mV off vg at slow, extracted). The deck uses
* Sparse, and checks each operating point against the inductor loops below.
.option sparse

* supplies, references and input
Vdda   vdda     0        {vdd}
Vddd   vddd     0        {vddd}
Vpd    pd       0        0
Vcm    vcm_s    0        {vcmv}
Vrp    vrefp_s  0        {vcmv + 0.35}
Vrn    vrefn_s  0        {vcmv - 0.35}
Vin    vin_s    0        {vcmv}

* phases, state p2 (the control block switches to p1)
Vp1    p1       0        0
Vp1b   p1b      0        {vddd}
Vp1e   p1e      0        0
Vp1eb  p1eb     0        {vddd}
Vp2    p2       0        {vddd}
Vp2b   p2b      0        0
Vp2e   p2e      0        {vddd}
Vp2eb  p2eb     0        0
Vrst   rst      0        0
Vrstb  rstb     0        {vddd}

* decision q = 1
Vq     q        0        {vddd}
Vqb    qb       0        0

* copy A, voltage injections
Iref   vdda     ibias    1u
Rcm    vcm_s    vcm      1k
Rrp    vrefp_s  vrefp    1k
Rrn    vrefn_s  vrefn    1k
Rin    vin_s    vin      1k
XbA    vdda 0 ibias pd vbnA vbpA vtripA                                         bomaz_bias
Xi1A   vdda 0 vin d1A x1A vg1A vgi1A vbnA vbpA p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb  bomaz_int1
Xi2A   vdda 0 x1A d2A x2A vg2A vgi2A vbnA vbpA p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb  bomaz_int2
XdacA  vddd 0 vrefp vrefn vcm q qb p1 p1b p2 p2b d1A d2A                        bomaz_dac
Vx1A   x1A      xl1A     DC 0
Lx1A   xl1A     vg1A     1G
Vx2A   x2A      xl2A     DC 0
Lx2A   xl2A     vg2A     1G
Vj1A   vgi1A    vg1A     DC 0 AC 0
Vj2A   vgi2A    vg2A     DC 0 AC 0

* copy B, current injections
IrefB  vdda     ibiasB   1u
RcmB   vcm_s    vcmB     1k
RrpB   vrefp_s  vrefpB   1k
RrnB   vrefn_s  vrefnB   1k
RinB   vin_s    vinB     1k
XbB    vdda 0 ibiasB pd vbnB vbpB vtripB                                        bomaz_bias
Xi1B   vdda 0 vinB d1B x1B vg1B vgi1B vbnB vbpB p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int1
Xi2B   vdda 0 x1B d2B x2B vg2B vgi2B vbnB vbpB p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int2
XdacB  vddd 0 vrefpB vrefnB vcmB q qb p1 p1b p2 p2b d1B d2B                     bomaz_dac
Vx1B   x1B      xl1B     DC 0
Lx1B   xl1B     vg1B     1G
Vx2B   x2B      xl2B     DC 0
Lx2B   xl2B     vg2B     1G
Vj1B   vgi1B    vg1B     DC 0
Vj2B   vgi2B    vg2B     DC 0
Ij1B   0        vg1B     DC 0 AC 0
Ij2B   0        vg2B     DC 0 AC 0

* known answer: gm-C loop, second pole at twice its unity gain (10 MHz), margin 63.43 deg
* The same split as the inverters': a gate capacitor on one side, a resistive return on the
* other, so each side loads the other and only the whole double-injection arithmetic reads it.
Gk     xk       0        vgik     0        1u
Ck     xk       0        14.235f
Rk     xk       0        100g
Ek     xbk      0        xk       0        1
Rsk    xbk      vgk      1k
Cgk    vgik     0        7.9577p
Vjk    vgik     vgk      DC 0 AC 1
Gl     xl       0        vgil     0        1u
Cl     xl       0        14.235f
Rl     xl       0        100g
El     xbl      0        xl       0        1
Rsl    xbl      vgl      1k
Cgl    vgil     0        7.9577p
Vjl    vgil     vgl      DC 0
Ijl    0        vgl      DC 0 AC 1

.control
set num_threads=1

* loop gain from both injections (Middlebrook)
* ti's return current flows toward the break, the opposite way to i(Vj), hence the sign.
define tcur(ij) (1 + ij)/(-ij)
define tloop(tv, ti) (tv*ti - 1)/(tv + ti + 2)

* known answer first, judged by its own row
ac dec 40 10k 10g
let tl = tloop(-v(vgk)/v(vgik), tcur(i(Vjl)))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_hz when tdb=0
meas ac phu find tph at=$&fu_hz
let pm_known_deg = 180 + phu
print pm_known_deg fu_hz

* trip points: in p2 int1's inductor and int2's auto-zero switch hold each at its own
op
let dc_err = abs(v(x1A) - v(vg1A)) + abs(v(x2A) - v(vg2A))
if dc_err > 1e-3
  echo "ERROR: the trip-point operating point is no DC solution (outputs $&dc_err V off vg)"
  quit 1
end
let vm1_now = v(x1A)
let vm2_now = v(x2A)
set vm1 = "$&vm1_now"
set vm2 = "$&vm2_now"
let vdd_now = v(vddd)
set vdd_d = "$&vdd_now"

* points: phase, integrator k, Vx1, Vx2
*   1-3  p2  int1 integrating, Vx1 = 0, +-0.19 V (X1's range)
*   4    p2  int2 auto-zero
*   5    p1  int1 auto-zero
*   6-8  p1  int2 integrating, Vx2 = 0, +-0.18 V (X2's range)
foreach pt 1 2 3 4 5 6 7 8
  set k = 1
  set vx1 = 0
  set vx2 = 0
  if $pt = 2
    set vx1 = 0.19
  end
  if $pt = 3
    set vx1 = -0.19
  end
  if $pt = 4
    set k = 2
  end
  if $pt = 5
    alter Vp1 dc = $vdd_d
    alter Vp1b dc = 0
    alter Vp1e dc = $vdd_d
    alter Vp1eb dc = 0
    alter Vp2 dc = 0
    alter Vp2b dc = $vdd_d
    alter Vp2e dc = 0
    alter Vp2eb dc = $vdd_d
  end
  if $pt > 5
    set k = 2
  end
  if $pt = 7
    set vx2 = 0.18
  end
  if $pt = 8
    set vx2 = -0.18
  end
  alter Vx1A dc = $vx1
  alter Vx1B dc = $vx1
  alter Vx2A dc = $vx2
  alter Vx2B dc = $vx2

  * operating point and its check (R4)
  op
  if $k = 1
    let out_v = v(x1A)
    let target_v = $vm1 + $vx1
  else
    let out_v = v(x2A)
    let target_v = $vm2 + $vx2
  end
  print out_v target_v
  let dc_err = abs(v(x1A) - v(vg1A) - $vx1) + abs(v(x2A) - v(vg2A) - $vx2)
  if dc_err > 1e-3
    echo "ERROR: at point $pt the operating point is no DC solution ($&dc_err V off the loops)"
    quit 1
  end
  if abs(out_v - target_v) > 0.01
    echo "ERROR: at point $pt the output $&out_v V misses its target $&target_v V by more than 10 mV (R4)"
    quit 1
  end

  * loop gain at the k-th break
  alter Vj1A acmag = 0
  alter Ij1B acmag = 0
  alter Vj2A acmag = 0
  alter Ij2B acmag = 0
  alter Vj{$k}A acmag = 1
  alter Ij{$k}B acmag = 1
  ac dec 40 10k 10g
  if $k = 1
    let tl = tloop(-v(vg1A)/v(vgi1A), tcur(i(Vj1B)))
  else
    let tl = tloop(-v(vg2A)/v(vgi2A), tcur(i(Vj2B)))
  end
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu_hz when tdb=0
  meas ac phu find tph at=$&fu_hz
  let t0_db = tdb[0]
  let margin = 180 + phu
  if $pt < 4
    let pm_deg = margin
    print pm_deg fu_hz t0_db
  end
  if $pt > 5
    let pm2_deg = margin
    let fu2_hz = fu_hz
    let t0_2_db = t0_db
    print pm2_deg fu2_hz t0_2_db
  end
  if $pt = 4
    let pm_az_deg = margin
    let fu_az_hz = fu_hz
    print pm_az_deg fu_az_hz
  end
  if $pt = 5
    let pm_az_deg = margin
    let fu_az_hz = fu_hz
    print pm_az_deg fu_az_hz
  end
end
.endc
.end
