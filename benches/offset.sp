Bomaz offset: first integrator's input-referred residual offset after auto-zero
* int1 with the real clock generator, DAC and bias; vin = vrefp = vrefn = vcm (one source, each
* pin through its own 1 kOhm), the decision tied (q = 1), so an ideal integrator would hold x1
* still: X1 += a1 (u - y) with u - y = 0. What x1 moves per cycle is a1 times the residual
* offset (the auto-zero switch's charge, finite gain, leakage).
* rst is driven by a PWL source: high for the first RSTC clocks, like the sequencer's hold.
* x1 is read at the end of p2 (2 ns before clk's rising edge) at clocks K0 = 5 and K0 + M = 13:
*   vos = (x1[K0 + M] - x1[K0]) / (M a1),  a1 = Cs1/Ci1 = 0.25.
* 14 clocks in all (the plan allows 20): the run is one mismatch sample of 30.
.include ../cells/bomaz_int1.spice
.include ../cells/bomaz_dac.spice
.include ../cells/bomaz_clkgen.spice
.include ../cells/bomaz_bias.spice

.param tclk = 195.3125n
.param rstc = 3
.param nclk = 14
.param vcmv = {vdd/2}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iib vdda ibias 1u
Vpd pd 0 0
Vcm  vcm_s 0 {vcmv}
Rcm  vcm_s vcm   1k
Rrp  vcm_s vrefp 1k
Rrn  vcm_s vrefn 1k
Rin  vcm_s vin   1k
Vclk clk_s 0 PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_s clk 1k
* the clock pin's pad and route capacitance
Cclk clk 0 50f
Vrst rst 0 PWL(0 {vddd} {rstc*tclk + tclk/4} {vddd} {rstc*tclk + tclk/4 + 1n} 0)
Vrstb rstb 0 PWL(0 0 {rstc*tclk + tclk/4} 0 {rstc*tclk + tclk/4 + 1n} {vddd})
Vq  q  0 {vddd}
Vqb qb 0 0

Xb vdda 0 ibias pd vbn vbp vtrip bomaz_bias
Xclk vddd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc bomaz_clkgen
Xi1 vdda 0 vin d1 x1 vg vg vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb bomaz_int1
Xdac vddd 0 vrefp vrefn vcm q qb p1 p1b p2 p2b d1 d2 bomaz_dac
* int2's C2a and C2b as the loads they are (their far plates on a quiet node)
Cl2a x1 0 0.2p
Cl2b d2 0 50f

.tran 2n {nclk*tclk} 0 2n
.control
set num_threads=1
save v(x1)
run
* K0 = 5, M = 8 (the .param values above; .control cannot read them)
let ta = 5*195.3125e-9 - 2e-9
let tb = 13*195.3125e-9 - 2e-9
meas tran x1a find v(x1) at=$&ta
meas tran x1b find v(x1) at=$&tb
let vos_mv = (x1b - x1a)/(8*0.25)*1000
print vos_mv
.endc
.end
