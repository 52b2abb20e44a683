Bomaz powerdown: analog supply current with pd high
* The whole macro with pd high, the clock running and the bias current switched off (Iib = 0),
* 5 us of transient (never an operating point: a failed one silently turns into a transient
* one and leaves latches metastable; pd high drives the sequencer's flops and the comparator's
* latch to their reset states). i_pd_ua is the mean current from vdda over the last 4 us.
.include ../cells/bomaz_top.spice

.param tclk = 195.3125n
.param vcmv = {vdd/2}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iib vdda ibias 0
Vcm  vcm_s   0 {vcmv}
Rcm  vcm_s   vcm   1k
Vrp  vrefp_s 0 {vcmv + 0.35}
Rrp  vrefp_s vrefp 1k
Vrn  vrefn_s 0 {vcmv - 0.35}
Rrn  vrefn_s vrefn 1k
Vin  vin_s   0 {vcmv}
Rin  vin_s   vin   1k
Vclk clk_s 0 PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_s clk 1k
* the clock pin's pad and route capacitance
Cclk clk 0 50f
Vpd pd 0 {vddd}
Cbs bs 0 20f
Cdv dv 0 20f

Xtop vdda vddd 0 vin vcm vrefp vrefn ibias clk pd bs dv bomaz_top

.tran 2n 5u 0 2n
.control
set num_threads=1
save i(Vdda) i(Vddd)
run
let ia = -i(Vdda)
let id = -i(Vddd)
meas tran ia_avg avg ia from=1u to=5u
meas tran id_avg avg id from=1u to=5u
let i_pd_ua = ia_avg*1e6
let i_pd_vddd_ua = id_avg*1e6
print i_pd_ua i_pd_vddd_ua
.endc
.end
