* ------------------------------------------------------------------------------------------
* reference.spice   Microcontroller's 1 uA reference, a PMOS mirror
* ------------------------------------------------------------------------------------------
* The pin's branch opens in pd, where an ideal current source would drive the node to its
* shunt's megavolts. The diode runs from its own supply, so only the pin's 1 uA counts in vdda's
* power. gref carries 1 pF: bare, it stopped a 4096-clock slow run with 'timestep too small'.
.subckt bench_reference vdda ibias vdref
Iref  gref    0       1u
XMPd  gref    gref    vdref   vdref   sg13_lv_pmos w=2u l=4u
XMPo  ibias   gref    vdda    vdda    sg13_lv_pmos w=2u l=4u
XCd   gref    vdref   cap_cmim     w=25.82u     l=25.82u
.ends bench_reference
