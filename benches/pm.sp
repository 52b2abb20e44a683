Bomaz pm: first inverter's phase margin, integrating phase (p2) and auto-zero phase (p1)
* int1 frozen in p2 (Ci1 switch closed, the DAC driving cs from vrefp), loaded by int2 in its
* p2 state (auto-zero closed). In p2 vg connects only to capacitors and open switches, so its
* DC level is undefined: review finding R4's fix sets it. A 1 GH inductor in series with a DC
* source Vx from x1 to vg makes x1 = trip point + Vx at DC and is open at every frequency of
* interest. The deck prints x1's operating point and its target at each Vx, and fails when x1
* misses the target by more than 10 mV.
* Loop gain: Middlebrook's double injection (a series voltage source and a shunt current source)
* at the break between vg (capacitors and switches) and vgi (the inverter's gate). The circuit
* is built twice, copy A with the voltage injection and copy B with the current injection, so
* one .ac run gives both (no mismatch here: the copies are identical, bias blocks and 1 kOhm
* source legs included, and share only ideal sources). pm_deg is printed once per Vx point (0 and the swing ends +-0.19 V, X1's range);
* every value is judged. pm_az_deg (review finding R3) is the p1 loop's margin: int1 in
* auto-zero (beta = 1 through the auto-zero switch), int2 integrating.
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_int2.spice
.include ../cells/bomaz_dac.spice
.include ../cells/bomaz_bias.spice

.param vcmv = {vdd/2}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda ibias 1u
Vpd pd 0 0
Vcm  vcm_s   0 {vcmv}
Rcm  vcm_s   vcm   1k
Vrp  vrefp_s 0 {vcmv + 0.35}
Rrp  vrefp_s vrefp 1k
Vrn  vrefn_s 0 {vcmv - 0.35}
Rrn  vrefn_s vrefn 1k
Vin  vin_s   0 {vcmv}
Rin  vin_s   vin   1k
* copy B's own 1 kOhm legs (a shared leg would couple the two copies)
RcmB vcm_s   vcmB   1k
RrpB vrefp_s vrefpB 1k
RrnB vrefn_s vrefnB 1k
RinB vin_s   vinB   1k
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

* ---- two identical copies: A (voltage injection), B (current injection)
XbA vdda 0 ibias pd vbnA vbpA vtripA bomaz_bias
Xi1A vdda 0 vin d1A x1A vgA vgiA vbnA vbpA p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int1
Xi2A vdda 0 x1A d2A x2A vg2A vg2A vbnA vbpA p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int2
XdacA vddd 0 vrefp vrefn vcm q qb p1 p1b p2 p2b d1A d2A bomaz_dac
VxA x1A xlA DC 0
LxA xlA vgA 1G
Lx2A x2A vg2A 1G
VinjA vgiA vgA DC 0 AC 1
IinjA 0 vgA DC 0 AC 0

XbB vdda 0 ibiasB pd vbnB vbpB vtripB bomaz_bias
IrefB vdda ibiasB 1u
Xi1B vdda 0 vinB d1B x1B vgB vgiB vbnB vbpB p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int1
Xi2B vdda 0 x1B d2B x2B vg2B vg2B vbnB vbpB p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int2
XdacB vddd 0 vrefpB vrefnB vcmB q qb p1 p1b p2 p2b d1B d2B bomaz_dac
VxB x1B xlB DC 0
LxB xlB vgB 1G
Lx2B x2B vg2B 1G
VinjB vgiB vgB DC 0 AC 0
IinjB 0 vgB DC 0 AC 1

.control
set num_threads=1
* the trip point: p2, Vx = 0
op
let vm_now = v(x1A)
set vm = "$&vm_now"
let vdd_now = v(vddd)
set vdd_d = "$&vdd_now"
* Points 1 to 3: p2 (integrating) at Vx = 0 and at the swing ends of X1 (+0.19, -0.19 V).
* Point 4: p1 (auto-zero, beta = 1), int2 integrating, Vx = 0 (the auto-zero switch sets x1 = vg).
foreach pt 1 2 3 4
  set vxv = 0
  if $pt = 2
    set vxv = 0.19
  end
  if $pt = 3
    set vxv = -0.19
  end
  if $pt = 4
    alter Vp1 dc = $vdd_d
    alter Vp1b dc = 0
    alter Vp1e dc = $vdd_d
    alter Vp1eb dc = 0
    alter Vp2 dc = 0
    alter Vp2b dc = $vdd_d
    alter Vp2e dc = 0
    alter Vp2eb dc = $vdd_d
  end
  alter VxA dc = $vxv
  alter VxB dc = $vxv
  op
  let x1_v = v(x1A)
  let x1_target_v = $vm + $vxv
  print x1_v x1_target_v
  if abs(x1_v - x1_target_v) > 0.01
    echo "ERROR: at point $pt x1 = $&x1_v V misses its target $&x1_target_v V by more than 10 mV (R4)"
    quit 1
  end
  ac dec 40 10k 10g
  let tv = -v(vgA)/v(vgiA)
  let ti = -(1 + i(VinjB))/(-i(VinjB))
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let t0_db = tdb[0]
  meas ac fu_hz when tdb=0
  meas ac phu find tph at=$&fu_hz
  if $pt = 4
    let pm_az_deg = 180 + phu
    let fu_az_hz = fu_hz
    let t0_az_db = t0_db
    print pm_az_deg fu_az_hz t0_az_db
  else
    let pm_deg = 180 + phu
    print pm_deg fu_hz t0_db
  end
end
.endc
.end
