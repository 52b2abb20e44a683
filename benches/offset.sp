Bomaz offset: first integrator's input-referred residual offset after auto-zero
* ------------------------------------------------------------------------------------------
* offset.sp   First integrator's residual offset, u = y
* ------------------------------------------------------------------------------------------
* The references sit at their real levels and vin at vrefp's with q = 1, so u - y = 0 and x1
* drifts by a1 times the residual offset each clock. References at vcm would leave the DAC's
* d1 switch nearly off and Cs1's plate floating in p2.
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_dac.spice
.include ../cells/bomaz_clkgen.spice
.include ../cells/bomaz_bias.spice

.param tclk = 195.3125n
.param rstc = 1
.param nclk = 8
.param vcmv = {vdd/2}

* supplies and bias
Vdda  vdda    0       {vdd}
Vddd  vddd    0       {vddd}
Iib   vdda    ibias   1u
Vpd   pd      0       0

* references and input, 1 kOhm each
Vcm   vcm_s   0       {vcmv}
Vrp   vrefp_s 0       {vcmv + 0.35}
Vrn   vrefn_s 0       {vcmv - 0.35}
Vin   vin_s   0       {vcmv + 0.35}
Rcm   vcm_s   vcm     1k
Rrp   vrefp_s vrefp   1k
Rrn   vrefn_s vrefn   1k
Rin   vin_s   vin     1k

* clock, pad capacitance
* The clock starts high, in the auto-zero phase, so that the operating point finds x1's load
* plate tied to x1. Started low, that plate floated on leakage and rshunt, and one sample in
* 90 reached its operating point only through the transient fallback.
Vclk  clk_s   0       PULSE({vddd} 0 {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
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

* x1 at the end of p2, clocks 6 and 8
* The step drifts by about 0.01 mV a clock after reset's release, so the two steps are read
* five and six clocks after it, at the centre of an eight-clock window, whose mean they give.
let ta     = 6*195.3125e-9 - 2e-9
let tb     = 8*195.3125e-9 - 2e-9
meas tran x1a find v(x1) at=$&ta
meas tran x1b find v(x1) at=$&tb

* vos = drift / (clocks a1), a1 = 0.25
let vos_mv = (x1b - x1a)/(2*0.25)*1000
print vos_mv
.endc
.end
