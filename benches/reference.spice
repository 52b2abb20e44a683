* ------------------------------------------------------------------------------------------
* reference.spice   Microcontroller's 1 uA reference, a PMOS mirror
* ------------------------------------------------------------------------------------------
* The pin's branch opens in pd, where an ideal current source would drive the node to its
* shunt's megavolts. The diode runs from its own supply, so only the pin's 1 uA counts in vdda's
* power. The output device's gate is driven through a unity buffer, so nothing of the core's
* switching reaches the diode's node: bare, then with 1 pF, that node stopped long slow runs
* with 'timestep too small'.
.subckt bench_reference vdda ibias vdref
Iref  gref    0       1u
XMPd  gref    gref    vdref   vdref   sg13_lv_pmos w=2u l=4u
XCd   gref    vdref   cap_cmim     w=25.82u     l=25.82u
Ebuf  gout    0       gref    0       1
XMPo  ibias   gout    vdda    vdda    sg13_lv_pmos w=2u l=4u

* route and pad, as clk's
Cpin  ibias   0       50f
.ends bench_reference
