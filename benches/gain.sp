Bomaz gain: both inverters' DC gain, linear range, trip-point current and gm
* All switches open (every phase and rst low); each inverter's gate (vgi, tied to vg) swept by
* .dc. Instance A of each integrator has its output open: gain = -d(out)/d(in) at the trip
* point (out = in), and the linear range = the output span where the gain is at least half its
* trip-point value (review finding R2: the model takes the lowest gain over the X range).
* Instance B has its output held at the trip point by a source: gm = d(i_out)/d(in) there, and
* the inverter's supply current at the trip point (review finding R1).
* Figures: a0_db (int1: the stretch row), swing_lo_v / swing_hi_v (int1's linear range below
* and above its trip point), vm1_v, i_int1_ua, gm_int1_us, p_int1_uw, and int2's likewise.
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_int2.spice
.include ../cells/bomaz_bias.spice

Vdda vdda 0 {vdd}
Iib vdda ibias 1u
Vpd pd 0 0
Vlow lo 0 0
Vhigh hi 0 {vddd}
* each integrator's supply on its own source, to read its inverter's current
Va1 va1 0 {vdd}
Vb1 vb1 0 {vdd}
Va2 va2 0 {vdd}
Vb2 vb2 0 {vdd}
Vg1 g1 0 0.5
Vg2 g2 0 0.5
Vh1 h1 0 0.5
Vh2 h2 0 0.5
Vcm cm 0 {vdd/2}

Xb vdda 0 ibias pd vbn vbp vtrip bomaz_bias
* p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb: all switches off
XA1 va1 0 cm cm1 xa1 g1 g1 vbn vbp lo hi lo hi lo hi lo hi lo hi bomaz_int1
XB1 vb1 0 cm cm1b h1 g1 g1 vbn vbp lo hi lo hi lo hi lo hi lo hi bomaz_int1
XA2 va2 0 cm cm2 xa2 g2 g2 vbn vbp lo hi lo hi lo hi lo hi lo hi bomaz_int2
XB2 vb2 0 cm cm2b h2 g2 g2 vbn vbp lo hi lo hi lo hi lo hi lo hi bomaz_int2

.control
set num_threads=1
* k = 1: int1 (instances XA1, XB1, gate source Vg1, hold source Vh1); k = 2: int2
foreach k 1 2
  * gain, trip point and linear range, output open
  dc Vg$k 0.1 1.1 0.5m
  let g = -deriv(v(xa$k))
  meas dc vm when v(xa$k)=v(g$k)
  meas dc a0 find g at=$&vm
  let ah = a0/2
  meas dc vin_lo when g=ah cross=1
  meas dc vin_hi when g=ah cross=last
  meas dc out_at_lo find v(xa$k) at=$&vin_lo
  meas dc out_at_hi find v(xa$k) at=$&vin_hi
  set vmk = "$&vm"
  set a0k = "$&a0"
  set swlo = "$&out_at_hi"
  set swhi = "$&out_at_lo"
  * current and gm at the trip point, output held there
  alter Vh$k dc = $vmk
  dc Vg$k 0.1 1.1 0.5m
  let gmv = -deriv(i(Vh$k))
  meas dc gm find gmv at=$vmk
  meas dc idd find i(Vb$k) at=$vmk
  let a0x = $a0k
  let a0x_db = 20*log10(a0x)
  let lo_v = $vmk - $swlo
  let hi_v = $swhi - $vmk
  let vm_v = $vmk
  let gm_us = gm*1e6
  let i_ua = -idd*1e6
  let p_uw = -idd*v(vb$k)[0]*1e6
  if $k = 1
    let a0_db = a0x_db
    let vm1_v = vm_v
    let swing_lo_v = lo_v
    let swing_hi_v = hi_v
    let i_int1_ua = i_ua
    let gm_int1_us = gm_us
    let p_int1_uw = p_uw
    print a0_db vm1_v swing_lo_v swing_hi_v i_int1_ua gm_int1_us p_int1_uw
  else
    let a0_int2_db = a0x_db
    let vm2_v = vm_v
    let swing2_lo_v = lo_v
    let swing2_hi_v = hi_v
    let i_int2_ua = i_ua
    let gm_int2_us = gm_us
    let p_int2_uw = p_uw
    print a0_int2_db vm2_v swing2_lo_v swing2_hi_v i_int2_ua gm_int2_us p_int2_uw
  end
end
.endc
.end
