Bomaz gain: both inverters' gain, linear range, current, gm and input margins
* ------------------------------------------------------------------------------------------
* gain.sp   Inverters' gain, range, current, gm and input margins
* ------------------------------------------------------------------------------------------
* The linear range comes from a 10 uV sweep: a 0.5 mV step holds only a few points across the
* whole swing at 50 dB.
* The extractor renumbers int1's devices, so each input's operating point is read from a probe:
* a copy of the input device at the input's own gate, source and drain voltages, on supplies of
* its own. Its current must equal the inverter's within 1 %, which also catches a probe left at
* an old size.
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

* input probes, the cells' own input sizes
Vpr1   pr1    0      {vdd}
Vpr2   pr2    0      {vdd}
Vdn1   dn1    0      0.2
Vdp1   dp1    0      1
Vdn2   dn2    0      0.2
Vdp2   dp2    0      1
Xpn1   dn1    g1     0      0      sg13_lv_nmos w=2.7u  l=0.13u ng=3
Xpp1   dp1    g1     pr1    pr1    sg13_lv_pmos w=4.8u  l=2u    ng=3
Xpn2   dn2    g2     0      0      sg13_lv_nmos w=0.9u  l=0.13u
Xpp2   dp2    g2     pr2    pr2    sg13_lv_pmos w=1.6u  l=2u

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

  * input margins: probes at the trip point's own terminal voltages
  alter Vg$k dc = $vmk
  alter Vdn$k dc = $snk
  alter Vdp$k dc = $spk
  op
  let i_inv = -i(Va$k)
  let i_pn = abs(@n.xpn1.nsg13_lv_nmos[ids])
  let i_pp = abs(@n.xpp1.nsg13_lv_pmos[ids])
  let vdss_n = @n.xpn1.nsg13_lv_nmos[vdss]
  let vdss_p = @n.xpp1.nsg13_lv_pmos[vdss]
  if $k = 2
    let i_pn = abs(@n.xpn2.nsg13_lv_nmos[ids])
    let i_pp = abs(@n.xpp2.nsg13_lv_pmos[ids])
    let vdss_n = @n.xpn2.nsg13_lv_nmos[vdss]
    let vdss_p = @n.xpp2.nsg13_lv_pmos[vdss]
  end
  let probe_err = abs(i_pn - i_inv) + abs(i_pp - i_inv)
  if probe_err > 0.01*i_inv
    echo "ERROR: int$k's input probes carry $&i_pn and $&i_pp A against the inverter's $&i_inv A"
    quit 1
  end
  let mn_v = $snk - vdss_n
  let mp_v = $vdds - $spk - vdss_p
  set mnk = "$&mn_v"
  set mpk = "$&mp_v"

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
    let margin_n1_v = $mnk
    let margin_p1_v = $mpk
    print a0_db vm1_v swing_lo_v swing_hi_v room_n1_v room_p1_v i_int1_ua gm_int1_us p_int1_uw
    print margin_n1_v margin_p1_v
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
    let margin_n2_v = $mnk
    let margin_p2_v = $mpk
    let vtrip_v = $vtr
    let vtrip_err_mv = ($vtr - $vmk)*1e3
    print a0_int2_db vm2_v swing2_lo_v swing2_hi_v room_n2_v room_p2_v i_int2_ua gm_int2_us p_int2_uw
    print margin_n2_v margin_p2_v
    print vtrip_v vtrip_err_mv
  end
end
.endc
.end
