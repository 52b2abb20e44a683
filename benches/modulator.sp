Bomaz modulator: the whole macro from enable, at +0.25 FS
* Review finding R8: a fixed lead-in of LEAD clocks with pd high; pd falls a quarter period
* after a clk rising edge (never near an edge, so the noiseless synchroniser cannot sit
* metastable); then 32 + 128 + 8 clocks: room for a legal data-valid at clock 32, the 128 bits
* of the density and a margin. Max step 2 ns; only the measured nodes are saved.
* Figures: p_active_uw here; valid_clocks and density from the post script
* (benches/modulator_post.py, with the product code bomaz.density), which reads modulator.dat.
.include ../cells/bomaz_top.spice

.param tclk = 195.3125n
.param lead = 4
.param nclk = {lead + 32 + 128 + 8}
.param tpd = {lead*tclk + tclk/4}
.param vcmv = {vdd/2}
.param vinv = {vcmv + 0.25*0.35}

* supplies; the bias current is taken at vdda, so it counts in vdda's power
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iib vdda ibias 1u
* the bench's references and input, each through 1 kOhm
Vcm  vcm_s   0 {vcmv}
Rcm  vcm_s   vcm   1k
Vrp  vrefp_s 0 {vcmv + 0.35}
Rrp  vrefp_s vrefp 1k
Vrn  vrefn_s 0 {vcmv - 0.35}
Rrn  vrefn_s vrefn 1k
Vin  vin_s   0 {vinv}
Rin  vin_s   vin   1k
* clock with 1 ns edges through 1 kOhm, rising at t = 0; pd from the microcontroller
Vclk clk_s 0 PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_s clk 1k
* the clock pin's pad and route capacitance
Cclk clk 0 50f
Vpd  pd 0 PWL(0 {vddd} {tpd} {vddd} {tpd + 1n} 0)
* the microcontroller's pins
Cbs bs 0 20f
Cdv dv 0 20f

Xtop vdda vddd 0 vin vcm vrefp vrefn ibias clk pd bs dv bomaz_top

.tran 2n {nclk*tclk} 0 2n
.control
set num_threads=1
save v(clk) v(pd) v(bs) v(dv) v(xtop.x1) v(xtop.x2) v(vdda) v(vddd) v(vcm) v(vrefp) v(vrefn) i(Vdda) i(Vddd) i(Vcm) i(Vrp) i(Vrn)
run
wrdata modulator.dat v(clk) v(pd) v(dv) v(bs) v(xtop.x1) v(xtop.x2)
* active power while converting (from data-valid to the end): both supplies, vcm and the
* references; the bias current is drawn from vdda, so vdda's power counts it
let pin_w = -v(vdda)*i(Vdda) - v(vddd)*i(Vddd) - v(vcm)*i(Vcm) - v(vrefp)*i(Vrp) - v(vrefn)*i(Vrn)
let half = v(vddd)[0]/2
meas tran t_dv when v(dv)=$&half rise=1
meas tran p_avg avg pin_w from=$&t_dv
let p_active_uw = p_avg*1e6
print p_active_uw
.endc
.end
