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
* ---- int1: gain, trip point and linear range
dc Vg1 0.1 1.1 0.5m
let g = -deriv(v(xa1))
meas dc vm1_v when v(xa1)=v(g1)
meas dc a0 find g at=$&vm1_v
let ah = a0/2
meas dc vin_lo when g=ah cross=1
meas dc vin_hi when g=ah cross=last
meas dc out_at_lo find v(xa1) at=$&vin_lo
meas dc out_at_hi find v(xa1) at=$&vin_hi
let a0_db = 20*log10(a0)
let swing_hi_v = out_at_lo - vm1_v
let swing_lo_v = vm1_v - out_at_hi
print a0_db vm1_v swing_lo_v swing_hi_v
* ---- int1: current and gm at the trip point, output held there
set vm1 = "$&vm1_v"
alter Vh1 dc = $vm1
dc Vg1 0.1 1.1 0.5m
let iout = i(Vh1)
let gmv = -deriv(iout)
meas dc gm1 find gmv at=$vm1
meas dc i1 find i(Vb1) at=$vm1
let gm_int1_us = gm1*1e6
let i_int1_ua = -i1*1e6
let p_int1_uw = -i1*v(vb1)[0]*1e6
print i_int1_ua gm_int1_us p_int1_uw
* ---- int2 likewise
dc Vg2 0.1 1.1 0.5m
let g = -deriv(v(xa2))
meas dc vm2_v when v(xa2)=v(g2)
meas dc a02 find g at=$&vm2_v
let ah = a02/2
meas dc vin2_lo when g=ah cross=1
meas dc vin2_hi when g=ah cross=last
meas dc out2_at_lo find v(xa2) at=$&vin2_lo
meas dc out2_at_hi find v(xa2) at=$&vin2_hi
let a0_int2_db = 20*log10(a02)
let swing2_hi_v = out2_at_lo - vm2_v
let swing2_lo_v = vm2_v - out2_at_hi
print a0_int2_db vm2_v swing2_lo_v swing2_hi_v
set vm2 = "$&vm2_v"
alter Vh2 dc = $vm2
dc Vg2 0.1 1.1 0.5m
let iout = i(Vh2)
let gmv = -deriv(iout)
meas dc gm2 find gmv at=$vm2
meas dc i2 find i(Vb2) at=$vm2
let gm_int2_us = gm2*1e6
let i_int2_ua = -i2*1e6
let p_int2_uw = -i2*v(vb2)[0]*1e6
print i_int2_ua gm_int2_us p_int2_uw
.endc
.end
