Bomaz modulator: the whole macro from enable, at +0.25 FS
* ------------------------------------------------------------------------------------------
* modulator.sp   Whole macro from enable: density, wake-up, power
* ------------------------------------------------------------------------------------------
.include ../cells/bomaz_top.spice
.include reference.spice

* timing
* pd falls a quarter period after a clk edge, so the noiseless synchroniser cannot sit
* metastable. 32 + 128 + 8 clocks after the lead-in leave room for a legal data-valid at clock
* 32, the density's 128 bits and a margin.
.param tclk  = 195.3125n
.param lead  = 4
.param nclk  = {lead + 32 + 128 + 8}
.param tpd   = {lead*tclk + tclk/4}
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

* power-down and the microcontroller's pins
Vpd   pd      0       PWL(0 {vddd} {tpd} {vddd} {tpd + 1n} 0)
Cbs   bs      0       20f
Cdv   dv      0       20f

Xtop  vdda vddd 0 vin vcm vrefp vrefn ibias clk pd bs dv bomaz_top

.tran 2n {nclk*tclk} 0 2n

.control
set num_threads=1
save v(clk) v(pd) v(bs) v(dv) v(xtop.xcore.x1) v(xtop.xcore.x2) v(vdda) v(vddd) v(vcm) v(vrefp) v(vrefn) i(Vdda) i(Vddd) i(Vcm) i(Vrp) i(Vrn)
run
wrdata modulator.dat v(clk) v(pd) v(dv) v(bs) v(xtop.xcore.x1) v(xtop.xcore.x2)

* active power from data-valid on
let pin_w = -v(vdda)*i(Vdda) - v(vddd)*i(Vddd) - v(vcm)*i(Vcm) - v(vrefp)*i(Vrp) - v(vrefn)*i(Vrn)
let half  = v(vddd)[0]/2
meas tran t_dv when v(dv)=$&half rise=1
meas tran p_avg avg pin_w from=$&t_dv
let p_active_uw = p_avg*1e6
print p_active_uw
.endc
.end
