Bomaz modulator: the whole macro from enable, at +0.25 FS
* ------------------------------------------------------------------------------------------
* modulator.sp   Whole macro from enable: density, wake-up, power
* ------------------------------------------------------------------------------------------
.include ../cells/bomaz_top.spice
.include ../build/cells/bomaz_seq.spice
.include reference.spice

* ---- macro, sequencer as RTL ------------------------------------------------------------
* bomaz_top with the sequencer's flops and inner gates run as its RTL under d_cosim (Icarus):
* their 362 transistors cost more than the analog core and sit idle while it converts (review
* finding R20). The netlist's output gates (bomaz_seq_out) stay transistors on vddd, so rst,
* rstb and dv reach the core and the pin through the cells that drive them in bomaz_top. The
* powerdown bench keeps the whole transistor netlist.
.subckt bomaz_top_rtl vdda vddd vss vin vcm vrefp vrefn ibias clk pd bs dv
Aseqin  [clk pd]        [clk_d pd_d]            seq_in
Aseq    [clk_d pd_d]    [rst_d rstb_d dv_d]     seq_rtl
Aseqout [rstb_d dv_d]   [rstb_q dv_q]           seq_out
Xseq    vddd vss dv_q rstb_q rst rstb dv                                             bomaz_seq_out
Xcore   vdda vddd vss vin vcm vrefp vrefn ibias clk pd rst rstb bs                   bomaz_core

* the eight flops' clock pins, 2.77 fF each (typical Liberty), so clk's edges keep their time
Cseqclk clk     vss     22f

* flop timing
* The RTL has no delays, so d_cosim adds sg13g2_dfrbpq_1's clock-to-Q and the output bridge its
* edge (typical Liberty, 0.6 ns clock slew into 6 fF); the input bridge adds 1 ps, its least.
.model seq_in   adc_bridge  in_low={vddd/2}  in_high={vddd/2}  rise_delay=1p  fall_delay=1p
.model seq_rtl  d_cosim     simulation="ivlng"  sim_args=["bomaz_seq.vvp"]  delay=0.32n
.model seq_out  dac_bridge  out_low=0  out_high={vddd}  out_undef={vddd/2}  t_rise=50p  t_fall=50p
.ends bomaz_top_rtl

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

Xtop  vdda vddd 0 vin vcm vrefp vrefn ibias clk pd bs dv bomaz_top_rtl

.tran 2n {nclk*tclk} 0 2n

.control
set num_threads=1

* ngspice drops trtol from 7 to 1 once an XSPICE device is in the deck; 7 keeps the step
* control of every other bench.
set xtrtol=7

* sequencer RTL, compiled into the run's folder before d_cosim loads it
shell iverilog -g2012 -s bomaz_seq -c $ROOT/benches/modulator_seq.f -o bomaz_seq.vvp $ROOT/rtl/bomaz_seq.sv

save v(clk) v(pd) v(bs) v(dv) v(xtop.xcore.x1) v(xtop.xcore.x2) v(vdda) v(vddd) v(vcm) v(vrefp) v(vrefn) i(Vdda) i(Vddd) i(Vcm) i(Vrp) i(Vrn)
run
wrdata modulator.dat v(clk) v(pd) v(dv) v(bs) v(xtop.xcore.x1) v(xtop.xcore.x2)

* active power from data-valid on
* The sequencer's flops and inner gates run as RTL here, so their share of vddd is not in
* p_active_uw: 0.929 uW at tt, with them on a supply of their own in a copy of the transistor
* deck (commit a2b48c9).
let pin_w = -v(vdda)*i(Vdda) - v(vddd)*i(Vddd) - v(vcm)*i(Vcm) - v(vrefp)*i(Vrp) - v(vrefn)*i(Vrn)
let half  = v(vddd)[0]/2
meas tran t_dv when v(dv)=$&half rise=1
meas tran p_avg avg pin_w from=$&t_dv
let p_active_uw = p_avg*1e6
print p_active_uw
.endc
.end
