Bomaz pm: first inverter's phase margin, integrating phase (p2) and auto-zero phase (p1)
* int1 frozen in p2 (Ci1 switch closed, the DAC driving cs from vrefp), loaded by int2 in its
* p2 state (auto-zero closed). In p2 vg connects only to capacitors and open switches, so its
* DC level is undefined: review finding R4's fix sets it. A 1 GH inductor in series with a DC
* source Vx from x1 to vg makes x1 = trip point + Vx at DC and is open at every frequency of
* interest. The deck prints x1's operating point and its target at each Vx, and fails when x1
* misses the target by more than 10 mV.
* Loop gain: Middlebrook's double injection (a series voltage source and a shunt current source)
* at the break between vg (capacitors and switches) and vgi (the inverter's gate), two .ac runs
* per point. pm_deg is printed once per Vx point (0 and the swing ends +-0.19 V, X1's range);
* every value is judged. pm_az_deg (review finding R3) is the p1 loop's margin: int1 in
* auto-zero (beta = 1 through the auto-zero switch), int2 integrating.
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_int2.spice
.include ../cells/bomaz_dac.spice
.include ../cells/bomaz_bias.spice

.param vcmv = {vdd/2}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iib vdda ibias 1u
Vpd pd 0 0
Vcm  vcm_s   0 {vcmv}
Rcm  vcm_s   vcm   1k
Vrp  vrefp_s 0 {vcmv + 0.35}
Rrp  vrefp_s vrefp 1k
Vrn  vrefn_s 0 {vcmv - 0.35}
Rrn  vrefn_s vrefn 1k
Vin  vin_s   0 {vcmv}
Rin  vin_s   vin   1k
* the phases held (state p2 here; the control block alters them for p1)
Vp1   p1   0 0
Vp1b  p1b  0 {vddd}
Vp1e  p1e  0 0
Vp1eb p1eb 0 {vddd}
Vp2   p2   0 {vddd}
Vp2b  p2b  0 0
Vp2e  p2e  0 {vddd}
Vp2eb p2eb 0 0
Vrst  rst  0 0
Vrstb rstb 0 {vddd}
* the decision: q = 1 (d1 on vrefp in p2)
Vq  q  0 {vddd}
Vqb qb 0 0

Xb vdda 0 ibias pd vbn vbp vtrip bomaz_bias
Xi1 vdda 0 vin d1 x1 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int1
Xi2 vdda 0 x1 d2 x2 vg2 vg2 vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int2
Xdac vddd 0 vrefp vrefn vcm q qb p1 p1b p2 p2b d1 d2 bomaz_dac

* R4: DC operating point of int1's loop (1 GH, open at AC)
Vx x1 xl DC 0
Lx xl vg 1G
* int2's own DC path for the p1 state, where its summing node has no DC path either
Lx2 x2 vg2 1G
* the loop probe at the inverter's gate
Vi vgi vg DC 0 AC 0
Ii 0 vg DC 0 AC 0

.control
set num_threads=1
* Each point: an operating point, then two .ac runs (voltage, then current injection).
* Plots are numbered in order (op1, ac1, ac2, op2, ac3, ac4, ...); na/nb name the two .ac runs.
set k = 0
* ---- p2 (integrating) at Vx = 0, +0.19, -0.19; then p1 (auto-zero) at Vx = 0
foreach pt p2_0 p2_hi p2_lo p1_0
  if $pt eq 'p2_hi'
    alter Vx dc = 0.19
  end
  if $pt eq 'p2_lo'
    alter Vx dc = -0.19
  end
  if $pt eq 'p1_0'
    alter Vx dc = 0
    alter Vp1 dc = $vdd_d
    alter Vp1b dc = 0
    alter Vp1e dc = $vdd_d
    alter Vp1eb dc = 0
    alter Vp2 dc = 0
    alter Vp2b dc = $vdd_d
    alter Vp2e dc = 0
    alter Vp2eb dc = $vdd_d
  end
  op
  let vdd_now = v(vddd)
  set vdd_d = "$&vdd_now"
  let x1_v = v(x1)
  let vx_now = v(x1) - v(xl)
  if $pt eq 'p2_0'
    let vm_keep = v(x1)
  end
  let x1_target_v = op1.vm_keep + vx_now
  print x1_v x1_target_v
  if abs(x1_v - x1_target_v) > 0.01
    echo "ERROR: at $pt x1 = $&x1_v V misses its target $&x1_target_v V by more than 10 mV (R4)"
    quit 1
  end
  let kb = $k + 2
  let ka = $k + 1
  set na = "$&ka"
  set nb = "$&kb"
  set k = "$&kb"
  alter @Vi[acmag] = 1
  alter @Ii[acmag] = 0
  ac dec 40 10k 10g
  alter @Vi[acmag] = 0
  alter @Ii[acmag] = 1
  ac dec 40 10k 10g
  let tv = -ac$na.v(vg)/ac$na.v(vgi)
  let ti = -(1 + ac$nb.i(Vi))/(-ac$nb.i(Vi))
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let t0_db = tdb[0]
  meas ac fu_hz when tdb=0
  meas ac phu find tph at=$&fu_hz
  if $pt eq 'p1_0'
    let pm_az_deg = 180 + phu
    print pm_az_deg fu_hz
  else
    let pm_deg = 180 + phu
    print pm_deg fu_hz t0_db
  end
end
.endc
.end
