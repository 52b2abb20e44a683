Bomaz linearity: first integrator's residual offset at three states, and its bow
* ------------------------------------------------------------------------------------------
* linearity.sp   First integrator's offset over X1, and its bow
* ------------------------------------------------------------------------------------------
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_dac.spice
.include ../cells/bomaz_clkgen.spice
.include ../cells/bomaz_bias.spice

.param tclk  = 195.3125n
.param rstc  = 3
.param nclk  = 41
.param vcmv  = {vdd/2}
.param vrpv  = {vcmv + 0.35}
.param vhi   = 0.16
.param vlo   = 0.312

* supplies and bias
Vdda  vdda    0       {vdd}
Vddd  vddd    0       {vddd}
Iib   vdda    ibias   1u
Vpd   pd      0       0

* references and input, 1 kOhm each
Vcm   vcm_s   0       {vcmv}
Vrp   vrefp_s 0       {vrpv}
Vrn   vrefn_s 0       {vcmv - 0.35}
Rcm   vcm_s   vcm     1k
Rrp   vrefp_s vrefp   1k
Rrn   vrefn_s vrefn   1k
Rin   vin_s   vin     1k

* Presets: five clocks of vin away from vrefp move X1 by 5 a1 (vin - vrefp); vin steps in p2,
* while the sampling switch is open. Hi comes before lo, so that vin stays below vdd at slow.
* The hi step aims 10 mV past +0.19 V, for the leak during the preset.
*   clocks 13-17   vrefp + vhi         X1 to +0.19 V
*   clocks 27-31   vrefp - vlo         X1 to -0.19 V
Vin   vin_s   0       PWL(0 {vrpv}
+                         {12.75*tclk} {vrpv} {12.75*tclk + 1n} {vrpv + vhi}
+                         {17.75*tclk} {vrpv + vhi} {17.75*tclk + 1n} {vrpv}
+                         {26.75*tclk} {vrpv} {26.75*tclk + 1n} {vrpv - vlo}
+                         {31.75*tclk} {vrpv - vlo} {31.75*tclk + 1n} {vrpv})

* clock, pad capacitance
Vclk  clk_s   0       PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk  clk_s   clk     1k
Cclk  clk     0       50f

* reset for the first rstc clocks
Vrst  rst     0       PWL(0 {vddd} {rstc*tclk + tclk/4} {vddd} {rstc*tclk + tclk/4 + 1n} 0)
Vrstb rstb    0       PWL(0 0 {rstc*tclk + tclk/4} 0 {rstc*tclk + tclk/4 + 1n} {vddd})

* decision held, y = vrefp
Vq    q       0       {vddd}
Vqb   qb      0       0

* blocks
Xb    vdda 0 ibias pd vbn vbp vtrip                                          bomaz_bias
Xclk  vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc                     bomaz_clkgen
Xi1   vdda 0 vin d1 x1 vg vg vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int1
Xdac  vddd 0 vrefp vrefn vcm q qb p1 p1b p2 p2b d1 d2                        bomaz_dac

* int2's C2a and C2b
Cl2a  x1      0       0.1p
Cl2b  d2      0       25f

.tran 2n {nclk*tclk} 0 2n

.control
set num_threads=1
save v(x1)
run
let tc = 195.3125e-9

* Drift windows of eight clocks, x1 read at the end of p2. X1 is x1 there less x1 at the end
* of the same clock's auto-zero (vg's level).
*   mid   clocks  5 to 13
*   hi    clocks 19 to 27
*   lo    clocks 33 to 41
let tmid  = 5*tc - 2e-9
let thi   = 19*tc - 2e-9
let tlo   = 33*tc - 2e-9
let tmidz = 4.5*tc - 2e-9
let thiz  = 18.5*tc - 2e-9
let tloz  = 32.5*tc - 2e-9
let tmide = 13*tc - 2e-9
let thie  = 27*tc - 2e-9
let tloe  = 41*tc - 2e-9
meas tran x1_mid_a find v(x1) at=$&tmid
meas tran x1_mid_z find v(x1) at=$&tmidz
meas tran x1_mid_b find v(x1) at=$&tmide
meas tran x1_lo_a  find v(x1) at=$&tlo
meas tran x1_lo_z  find v(x1) at=$&tloz
meas tran x1_lo_b  find v(x1) at=$&tloe
meas tran x1_hi_a  find v(x1) at=$&thi
meas tran x1_hi_z  find v(x1) at=$&thiz
meas tran x1_hi_b  find v(x1) at=$&thie

* states reached, each window's mean
let x1_mid_v = x1_mid_a - x1_mid_z + (x1_mid_b - x1_mid_a)/2
let x1_lo_v  = x1_lo_a - x1_lo_z + (x1_lo_b - x1_lo_a)/2
let x1_hi_v  = x1_hi_a - x1_hi_z + (x1_hi_b - x1_hi_a)/2
print x1_lo_v x1_mid_v x1_hi_v

* offsets, a1 = 0.25
let vos_mid_mv = (x1_mid_b - x1_mid_a)/(8*0.25)*1000
let vos_lo_mv  = (x1_lo_b - x1_lo_a)/(8*0.25)*1000
let vos_hi_mv  = (x1_hi_b - x1_hi_a)/(8*0.25)*1000
print vos_lo_mv vos_mid_mv vos_hi_mv

* bow at X1 = +-0.19 V
* The presets land a few tens of mV off +-0.19 V, unequally, and the integrator's leak is steep,
* so (lo + hi)/2 - mid at the reached states would count that leak as bow. The parabola through
* the three measured points gives (lo + hi)/2 - mid at exactly +-0.19 V: its second divided
* difference times 0.19^2. The plain figure at the reached states is printed beside it.
let slope_hi = (vos_hi_mv - vos_mid_mv)/(x1_hi_v - x1_mid_v)
let slope_lo = (vos_mid_mv - vos_lo_mv)/(x1_mid_v - x1_lo_v)
let bow_mv   = (slope_hi - slope_lo)/(x1_hi_v - x1_lo_v)*0.19*0.19
let bow_reached_mv = (vos_lo_mv + vos_hi_mv)/2 - vos_mid_mv
print bow_mv bow_reached_mv

* A short preset would measure the bow over a smaller range and pass unseen.
if abs(x1_lo_v + 0.19) > 0.03
  echo "ERROR: X1 reached $&x1_lo_v V at the lo window, more than 30 mV from -0.19 V"
  quit 1
end
if abs(x1_mid_v) > 0.03
  echo "ERROR: X1 reached $&x1_mid_v V at the mid window, more than 30 mV from 0 V"
  quit 1
end
if abs(x1_hi_v - 0.19) > 0.03
  echo "ERROR: X1 reached $&x1_hi_v V at the hi window, more than 30 mV from +0.19 V"
  quit 1
end
.endc
.end
