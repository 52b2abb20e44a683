Bomaz pdpulse: the whole macro at +0.25 FS, pd raised for three clocks mid-record
* ------------------------------------------------------------------------------------------
* pdpulse.sp     Whole macro: power-down pulse, then wake-up
* ------------------------------------------------------------------------------------------
.include ../cells/bomaz_top.spice
.include reference.spice

* timing
* Both falls of pd lie a quarter period after a clk edge, as in the modulator bench. Each stretch
* leaves room for a legal data-valid at clock 32 and the density's 128 bits.
.param tclk  = 195.3125n
.param lead  = 4
.param first = 160
.param hold  = 3
.param after = 162
.param nclk  = {lead + first + hold + after}
.param tpd   = {lead*tclk + tclk/4}
.param tup   = {tpd + first*tclk}
.param twake = {tup + hold*tclk}
.param vcmv  = {vdd/2}
.param vinv  = {vcmv + 0.25*0.35}

* supplies
Vdda  vdda    0       {vdd}
Vddd  vddd    0       {vddd}

* reference, a PMOS mirror
Vdref vdref   0       {vdd}
Xref  vdda    ibias   vdref   bench_reference

* references and input, 1 kOhm each
Vcm   vcm_s   0       {vcmv}
Vrp   vrefp_s 0       {vcmv + 0.35}
Vrn   vrefn_s 0       {vcmv - 0.35}
Vin   vin_s   0       {vinv}
Rcm   vcm_s   vcm     1k
Rrp   vrefp_s vrefp   1k
Rrn   vrefn_s vrefn   1k
Rin   vin_s   vin     1k

* clock, 1 ns edges through 1 kOhm, pad capacitance
Vclk  clk_s   0       PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk  clk_s   clk     1k
Cclk  clk     0       50f

* power-down pulse and the microcontroller's pins
Vpd   pd      0       PWL(0 {vddd} {tpd} {vddd} {tpd + 1n} 0 {tup} 0 {tup + 1n} {vddd}
+                         {twake} {vddd} {twake + 1n} 0)
Cbs   bs      0       20f
Cdv   dv      0       20f

Xtop  vdda vddd 0 vin vcm vrefp vrefn ibias clk pd bs dv bomaz_top

.tran 2n {nclk*tclk} 0 2n

.control
set num_threads=1
save v(clk) v(pd) v(dv) v(bs)
run
wrdata pdpulse.dat v(clk) v(pd) v(dv) v(bs)
.endc
.end
