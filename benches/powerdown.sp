Bomaz powerdown: analog supply current with pd high
* ------------------------------------------------------------------------------------------
* powerdown.sp   Supply current in power-down, reference left running
* ------------------------------------------------------------------------------------------
* A transient, never an operating point: a failed one silently turns into a transient one and
* leaves the latches metastable. pd high drives the flops and the comparator's latch to their
* reset states. The reference keeps running into the ibias pin, as the microcontroller's does,
* so its current counts wherever the macro gives it a path.
.include ../cells/bomaz_top.spice

.param tclk = 195.3125n
.param vcmv = {vdd/2}

* supplies
Vdda   vdda     0        {vdd}
Vddd   vddd     0        {vddd}

* reference: 1 uA into the enabled pin (~0.29 V) at tt, more at fast
Vgsr   gref     0        {vdd - 0.5}
XMPs   ibias    gref     vdda     vdda   sg13_lv_pmos w=3.4u l=4u

* references and input, 1 kOhm each
Vcm    vcm_s    0        {vcmv}
Vrp    vrefp_s  0        {vcmv + 0.35}
Vrn    vrefn_s  0        {vcmv - 0.35}
Vin    vin_s    0        {vcmv}
Rcm    vcm_s    vcm      1k
Rrp    vrefp_s  vrefp    1k
Rrn    vrefn_s  vrefn    1k
Rin    vin_s    vin      1k

* clock, 1 kOhm and the pin's 50 fF
Vclk   clk_s    0        PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
Rclk   clk_s    clk      1k
Cclk   clk      0        50f

* control and output loads
Vpd    pd       0        {vddd}
Cbs    bs       0        20f
Cdv    dv       0        20f

Xtop   vdda vddd 0 vin vcm vrefp vrefn ibias clk pd bs dv  bomaz_top

.tran 2n 5u 0 2n
.control
set num_threads=1
save i(Vdda) i(Vddd) v(ibias)
run
let ia = -i(Vdda)
let id = -i(Vddd)
meas tran ia_avg avg ia from=1u to=5u
meas tran id_avg avg id from=1u to=5u
meas tran vpin avg v(ibias) from=4u to=5u
let i_pd_ua = ia_avg*1e6
let i_pd_vddd_ua = id_avg*1e6
let v_ibias_v = vpin
print i_pd_ua i_pd_vddd_ua v_ibias_v
.endc
.end
