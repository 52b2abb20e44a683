Bomaz overload: the analog core at -1.2 FS for 64 clocks, then at -0.25 FS
* ------------------------------------------------------------------------------------------
* overload.sp    Analog core: recovery from an overload
* ------------------------------------------------------------------------------------------
.include ../cells/bomaz_top.spice
.include reference.spice

* timing
* Reset and the dv marker as in the agreement bench. The input holds -1.2 FS from the start and
* steps to -0.25 FS 64 clocks after the marker, so the record after it holds 64 bits of
* overload and 400 of recovery.
.param tclk  = 195.3125n
.param rstc  = 4
.param over  = 64
.param after = 400
.param nclk  = {rstc + 8 + over + after + 2}
.param vcmv  = {vdd/2}
.param vover = {vcmv - 1.2*0.35}
.param vrec  = {vcmv - 0.25*0.35}
.param trel  = {rstc*tclk + 1n}
.param tdv   = {(rstc + 8)*tclk + 1n}
.param tend  = {tdv + over*tclk}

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
Vin   vin_s   0       PWL(0 {vover} {tend} {vover} {tend + 1n} {vrec})
Rcm   vcm_s   vcm     1k
Rrp   vrefp_s vrefp   1k
Rrn   vrefn_s vrefn   1k
Rin   vin_s   vin     1k

* clock, 1 ns edges through 1 kOhm, pad capacitance
Vclk  clk_s   0       PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk  clk_s   clk     1k
Cclk  clk     0       50f

* reset and the dv marker at the sequencer's timing
Vrst  rst     0       PWL(0 {vddd} {trel} {vddd} {trel + 1n} 0)
Vrstb rstb    0       PWL(0 0 {trel} 0 {trel + 1n} {vddd})
Vdv   dv      0       PWL(0 0 {tdv} 0 {tdv + 1n} {vddd})
Cbs   bs      0       20f

Xcore vdda vddd 0 vin vcm vrefp vrefn ibias clk pd rst rstb bs bomaz_core

.tran 2n {nclk*tclk} 0 2n

.control
set num_threads=1
save v(clk) v(dv) v(bs)
run
wrdata overload.dat v(clk) v(dv) v(bs)
.endc
.end
