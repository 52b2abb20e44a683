Bomaz transfer: first integrator's charge a clock, one clock at a time
* ------------------------------------------------------------------------------------------
* transfer.sp   First integrator's per-clock transfer over the input
* ------------------------------------------------------------------------------------------
* One transient a test level, each from the operating point with Ci1 cleared, so X1 before the
* test clock is the same for every level:
*   clocks 0-1   reset
*   clock  2     preset, X1 to its state (decision ypre, input upre)
*   clock  3     u = y at the decision before the test clock (yq times history), so Cs1's
*                plate, the DAC and the references leave that clock's levels
*   clock  4     the test clock, u = utest, decision yq
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_dac.spice
.include ../cells/bomaz_clkgen.spice
.include ../cells/bomaz_bias.spice

.param tclk    = 195.3125n
.param vcmv    = {vdd/2}
.param yq      = 1
.param ypre    = 1
.param upre    = 0.35
.param utest   = 0
.param history = 1

* reltol 1e-4 resolves the bend row: against 1e-5 its figure moved by 0.0, 0.0 and 1.7 uV at tt,
* slow and fast (a bend of 0.05 mV input-referred is 12 uV of x1 at a1 = 0.25).
.options reltol=1e-4 vntol=1e-7

* supplies and bias
Vdda  vdda    0       {vdd}
Vddd  vddd    0       {vddd}
Iib   vdda    ibias   1u
Vpd   pd      0       0

* references, 1 kOhm each
Vcm   vcm_s   0       {vcmv}
Vrp   vrefp_s 0       {vcmv + 0.35}
Vrn   vrefn_s 0       {vcmv - 0.35}
Rcm   vcm_s   vcm     1k
Rrp   vrefp_s vrefp   1k
Rrn   vrefn_s vrefn   1k

* input through 1 kOhm, stepped in the p2 before each clock
Rin   vin_s   vin     1k
Vin   vin_s   0       PWL(0 {vcmv + yq*0.35}
+                         {1.75*tclk} {vcmv + yq*0.35} {1.75*tclk + 1n} {vcmv + upre}
+                         {2.75*tclk} {vcmv + upre}    {2.75*tclk + 1n} {vcmv + history*yq*0.35}
+                         {3.75*tclk} {vcmv + history*yq*0.35} {3.75*tclk + 1n} {vcmv + utest})

* decision, stepped in p1 while the d1 gates are closed
Vq    q       0       PWL(0 {vddd*(1 + ypre)/2}
+                         {3.25*tclk} {vddd*(1 + ypre)/2} {3.25*tclk + 1n} {vddd*(1 + history*yq)/2}
+                         {4.25*tclk} {vddd*(1 + history*yq)/2} {4.25*tclk + 1n} {vddd*(1 + yq)/2})
Vqb   qb      0       PWL(0 {vddd*(1 - ypre)/2}
+                         {3.25*tclk} {vddd*(1 - ypre)/2} {3.25*tclk + 1n} {vddd*(1 - history*yq)/2}
+                         {4.25*tclk} {vddd*(1 - history*yq)/2} {4.25*tclk + 1n} {vddd*(1 - yq)/2})

* clock, pad capacitance
Vclk  clk_s   0       PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk  clk_s   clk     1k
Cclk  clk     0       50f

* reset, released 1 ns after clock 2's edge as the sequencer drops it
Vrst  rst     0       PWL(0 {vddd} {2*tclk + 1n} {vddd} {2*tclk + 2n} 0)
Vrstb rstb    0       PWL(0 0 {2*tclk + 1n} 0 {2*tclk + 2n} {vddd})

* blocks
Xb    vdda 0 ibias pd vbn vbp vtrip                                          bomaz_bias
Xclk  vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc                     bomaz_clkgen
Xi1   vdda 0 vin d1 x1 vg vg vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int1
Xdac  vddd 0 vrefp vrefn vcm q qb p1 p1b p2 p2b d1 d2                        bomaz_dac

* int2's C2a and C2b
Cl2a  x1      0       0.1p
Cl2b  d2      0       25f

.tran 0.5n {5*tclk} 0 2n

.control
set num_threads=1
save v(x1)
let tc = 195.3125e-9
let t3z = 3.5*tc - 2e-9
let t3e = 4*tc - 2e-9
let t4z = 4.5*tc - 2e-9
let t4e = 5*tc - 2e-9
foreach h 1
  alterparam history = $h
  foreach u -0.35 -0.175 -0.0875 0 0.0875 0.175 0.35
    alterparam utest = $u
    reset
    run
    meas tran xz3 find v(x1) at=$&t3z
    meas tran xe3 find v(x1) at=$&t3e
    meas tran xz4 find v(x1) at=$&t4z
    meas tran xe4 find v(x1) at=$&t4e
    echo "point $h $u $&xz3 $&xe3 $&xz4 $&xe4"
    destroy all
  end
end
.endc
.end
