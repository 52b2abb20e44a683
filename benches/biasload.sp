Bomaz biasload: cascode biases at each phase's end, the converting core as load
* ------------------------------------------------------------------------------------------
* biasload.sp   Bias error at each phase's end, core converting
* ------------------------------------------------------------------------------------------
.include ../cells/bomaz_top.spice
.include reference.spice

* timing
* The tone has one period in the 64 recorded clocks, so the record holds both decisions at every
* state the loop reaches from -0.5 to +0.5 FS. benches/biasload_post.py samples each phase's end.
.param tclk  = 195.3125n
.param rstc  = 4
.param nrec  = 64
.param nclk  = {rstc + 1 + nrec}
.param ufs   = 0.5
.param vcmv  = {vdd/2}
.param trel  = {rstc*tclk + 1n}
.param ftone = {1/(nrec*tclk)}

* supplies
Vdda  vdda    0       {vdd}
Vddd  vddd    0       {vddd}
Vpd   pd      0       0

* reference, a PMOS mirror
Vdref vdref   0       {vdd}
Xref  vdda    ibias   vdref   bench_reference

* references and input, 1 kOhm each
Vcm   vcm_s   0       {vcmv}
Vrp   vrefp_s 0       {vcmv + 0.35}
Vrn   vrefn_s 0       {vcmv - 0.35}
Vin   vin_s   0       SIN({vcmv} {ufs*0.35} {ftone} {trel})
Rcm   vcm_s   vcm     1k
Rrp   vrefp_s vrefp   1k
Rrn   vrefn_s vrefn   1k
Rin   vin_s   vin     1k

* clock, 1 ns edges through 1 kOhm, pad capacitance
Vclk  clk_s   0       PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk  clk_s   clk     1k
Cclk  clk     0       50f

* reset, released 1 ns after clock edge rstc
Vrst  rst     0       PWL(0 {vddd} {trel} {vddd} {trel + 1n} 0)
Vrstb rstb    0       PWL(0 0 {trel} 0 {trel + 1n} {vddd})
Cbs   bs      0       20f

Xcore vdda vddd 0 vin vcm vrefp vrefn ibias clk pd rst rstb bs bomaz_core

* The row's limit is tens of uV on nodes near 0.4 V, below what reltol 1e-4 resolves.
.options reltol=1e-5 vntol=1e-7

.tran 0.5n {nclk*tclk} 0 2n

.control
set num_threads=1
save v(clk) v(vin) v(xcore.q) v(xcore.x1) v(xcore.vbn) v(xcore.vbp) v(xcore.vtrip)
run
wrdata biasload.dat v(clk) v(vin) v(xcore.q) v(xcore.x1) v(xcore.vbn) v(xcore.vbp) v(xcore.vtrip)
.endc
.end
