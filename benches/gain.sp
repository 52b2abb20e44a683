Bomaz gain: both inverters' gain, linear range, current and gm
* ------------------------------------------------------------------------------------------
* gain.sp   Inverters' gain, linear range, trip-point current and gm
* ------------------------------------------------------------------------------------------
* The linear range comes from a 10 uV sweep: a 0.5 mV step holds only a few points across the
* whole swing at 50 dB.
* rshunt 10 GOhm: with every switch open, int1's x1-load plate floats, and at the sign-off's
* 1 TOhm about a hundred of the sweeps' points failed their operating point (20 minutes a
* corner). 10 GOhm moved a0 by 0.01 dB and the linear range by 0.1 mV at tt.
.option rshunt=1e10
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_int2.spice
.include ../cells/bomaz_bias.spice

* supplies and bias
Vdda   vdda   0      {vdd}
Iib    vdda   ibias  1u
Vpd    pd     0      0
Vlow   lo     0      0
Vhigh  hi     0      {vddd}
Vcm    cm     0      {vdd/2}

* one supply each, for the inverter's current
Va1    va1    0      {vdd}
Vb1    vb1    0      {vdd}
Va2    va2    0      {vdd}
Vb2    vb2    0      {vdd}

* gate sweeps and output holds
Vg1    g1     0      0.5
Vg2    g2     0      0.5
Vh1    h1     0      0.5
Vh2    h2     0      0.5

* phases p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb, all off
Xb     vdda   0      ibias  pd     vbn    vbp    vtrip  bomaz_bias
XA1    va1 0 cm cm1  xa1 g1 g1 vbn vbp lo hi lo hi lo hi lo hi lo hi  bomaz_int1
XB1    vb1 0 cm cm1b h1  g1 g1 vbn vbp lo hi lo hi lo hi lo hi lo hi  bomaz_int1
XA2    va2 0 cm cm2  xa2 g2 g2 vbn vbp lo hi lo hi lo hi lo hi lo hi  bomaz_int2
XB2    vb2 0 cm cm2b h2  g2 g2 vbn vbp lo hi lo hi lo hi lo hi lo hi  bomaz_int2

.control
set num_threads=1
op
let vtrip_now = v(vtrip)
set vtr = "$&vtrip_now"
let vdd_now = v(vdda)
set vdds = "$&vdd_now"

* k = 1: int1, k = 2: int2
foreach k 1 2

  * trip point, coarse then fine
  dc Vg$k 0.1 1.1 1m
  meas dc vmc when v(xa$k)=v(g$k)
  let v1 = vmc - 0.025
  let v2 = vmc + 0.025
  set v1s = "$&v1"
  set v2s = "$&v2"
  dc Vg$k $v1s $v2s 10u
  let g = -deriv(v(xa$k))
  meas dc vm when v(xa$k)=v(g$k)
  meas dc a0 find g at=$&vm
  let ah = a0/2
  meas dc vin_lo when g=ah cross=1
  meas dc vin_hi when g=ah cross=last
  meas dc out_at_lo find v(xa$k) at=$&vin_lo
  meas dc out_at_hi find v(xa$k) at=$&vin_hi
  meas dc sn1 find v(xa1.xinv.sn) at=$&vm
  meas dc sp1 find v(xa1.xinv.sp) at=$&vm
  meas dc sn2 find v(xa2.xinv.sn) at=$&vm
  meas dc sp2 find v(xa2.xinv.sp) at=$&vm
  set vmk = "$&vm"
  set a0k = "$&a0"
  set swlo = "$&out_at_hi"
  set swhi = "$&out_at_lo"
  set snk = "$&sn1"
  set spk = "$&sp1"
  if $k = 2
    set snk = "$&sn2"
    set spk = "$&sp2"
  end

  * current and gm, output held at the trip point
  alter Vh$k dc = $vmk
  dc Vg$k $v1s $v2s 10u
  let gmv = -deriv(i(Vh$k))
  meas dc gm find gmv at=$vmk
  meas dc idd find i(Vb$k) at=$vmk

  * figures
  let a0x = $a0k
  let a0x_db = 20*log10(a0x)
  let lo_v = $vmk - $swlo
  let hi_v = $swhi - $vmk
  let vm_v = $vmk
  let rn_v = $snk
  let rp_v = $vdds - $spk
  let gm_us = gm*1e6
  let i_ua = -idd*1e6
  let p_uw = -idd*$vdds*1e6
  if $k = 1
    let a0_db = a0x_db
    let vm1_v = vm_v
    let swing_lo_v = lo_v
    let swing_hi_v = hi_v
    let room_n1_v = rn_v
    let room_p1_v = rp_v
    let i_int1_ua = i_ua
    let gm_int1_us = gm_us
    let p_int1_uw = p_uw
    print a0_db vm1_v swing_lo_v swing_hi_v room_n1_v room_p1_v i_int1_ua gm_int1_us p_int1_uw
  else
    let a0_int2_db = a0x_db
    let vm2_v = vm_v
    let swing2_lo_v = lo_v
    let swing2_hi_v = hi_v
    let room_n2_v = rn_v
    let room_p2_v = rp_v
    let i_int2_ua = i_ua
    let gm_int2_us = gm_us
    let p_int2_uw = p_uw
    let vtrip_v = $vtr
    let vtrip_err_mv = ($vtr - $vmk)*1e3
    print a0_int2_db vm2_v swing2_lo_v swing2_hi_v room_n2_v room_p2_v i_int2_ua gm_int2_us p_int2_uw
    print vtrip_v vtrip_err_mv
  end
end
.endc
.end
