* ------------------------------------------------------------------------------------------
* bomaz_bias.spice   Cascode biases, trip-point replica, power-down
* ------------------------------------------------------------------------------------------

.subckt bomaz_bias vdda vss ibias pd vbn vbp vtrip

* reference: the pin on the diode, the pd switch in the common source
* The pin is the diode's own node, held by XCr. A series switch left a few fF between the
* reference's drain and the switch, and that node stopped long transients with 'timestep too
* small'. XMNs opens the diode and the mirror together in pd, so a reference that keeps running
* finds no path and the mirror draws nothing from vbp. The shared source keeps the mirror ratio.
XMNr   ibias  ibias  ns     vss    sg13_lv_nmos w=2u    l=2u
XMNm   vbp    ibias  ns     vss    sg13_lv_nmos w=1u    l=2u
XMNs   ns     pdb    vss    vss    sg13_lv_nmos w=1u    l=0.13u

* vbp stack, 0.5 uA: diode at the P cascode's density, triode room below
XMPdb  vbp    vbp    pb     vdda   sg13_lv_pmos w=1u    l=2u
XMPtb  pb     vbp    vdda   vdda   sg13_lv_pmos w=0.5u  l=6u

* vbn stack: the N diode and its triode room
* Half its current comes from a PMOS at vtrip, so the room follows the inverters' own current
* over the corners; a fixed 0.5 uA let it grow at slow, where the inverters run at half their
* current. The fixed share from the reference starts the loop through vtrip. A switch cuts the
* vtrip PMOS in pd, where vtrip sits at vss.
XMPtc  pc     vbp    vdda   vdda   sg13_lv_pmos w=0.5u  l=12u
XMPdc  vbn    vbp    pc     vdda   sg13_lv_pmos w=0.5u  l=2u
XMPks  ks     pd     vdda   vdda   sg13_lv_pmos w=0.5u  l=0.13u
XMPk   vbn    vtrip  ks     vdda   sg13_lv_pmos w=0.5u  l=8u
XMNdc  vbn    vbn    nc     vss    sg13_lv_nmos w=0.8u  l=2u
XMNtc  nc     vbn    vss    vss    sg13_lv_nmos w=0.3u  l=4u

* vtrip replica, int2's devices four in series
* A quarter of int2's inverter at its own current density sits at its trip point. Segments of
* int2's own W and L keep its short-channel threshold; longer single devices sat 16-20 mV low.
XMPr1  r1     vtrip  vdda   vdda   sg13_lv_pmos w=2u    l=2u
XMPr2  r2     vtrip  r1     vdda   sg13_lv_pmos w=2u    l=2u
XMPr3  r3     vtrip  r2     vdda   sg13_lv_pmos w=2u    l=2u
XMPr4  r4     vtrip  r3     vdda   sg13_lv_pmos w=2u    l=2u
XMPc1  r5     vbp    r4     vdda   sg13_lv_pmos w=8u    l=2u
XMPc2  r6     vbp    r5     vdda   sg13_lv_pmos w=8u    l=2u
XMPc3  r7     vbp    r6     vdda   sg13_lv_pmos w=8u    l=2u
XMPc4  vtrip  vbp    r7     vdda   sg13_lv_pmos w=8u    l=2u
XMNc4  vtrip  vbn    q7     vss    sg13_lv_nmos w=4u    l=2u
XMNc3  q7     vbn    q6     vss    sg13_lv_nmos w=4u    l=2u
XMNc2  q6     vbn    q5     vss    sg13_lv_nmos w=4u    l=2u
XMNc1  q5     vbn    q4     vss    sg13_lv_nmos w=4u    l=2u
XMNr4  q4     vtrip  q3     vss    sg13_lv_nmos w=0.6u  l=2u
XMNr3  q3     vtrip  q2     vss    sg13_lv_nmos w=0.6u  l=2u
XMNr2  q2     vtrip  q1     vss    sg13_lv_nmos w=0.6u  l=2u
XMNr1  q1     vtrip  vss    vss    sg13_lv_nmos w=0.6u  l=2u

* decoupling, 0.5 pF on each cascode gate
* x1 kicks vbn and vbp through int1's cascodes at every phase edge, and 1 to 5 mV is left at a
* phase's end, mostly in proportion to X1 (biasload bench). More capacitance cuts it in
* proportion but slows the start from pd, where each gate charges from a 0.5 uA branch.
XCn    vbn    vss    cap_cmim w=18.26u l=18.26u
XCp    vbp    vdda   cap_cmim w=18.26u l=18.26u

* mirror gate 0.1 pF, vtrip 0.2 pF against kickback
XCr    ibias  vss    cap_cmim w=8.16u  l=8.16u
XCt    vtrip  vss    cap_cmim w=11.55u l=11.55u

* power-down: mirrors, cascodes and vtrip parked
XMPi   pdb    pd     vdda   vdda   sg13_lv_pmos w=0.3u  l=0.13u
XMNi   pdb    pd     vss    vss    sg13_lv_nmos w=0.15u l=0.13u
XMNpn  vbn    pd     vss    vss    sg13_lv_nmos w=0.5u  l=0.13u
XMPpp  vbp    pdb    vdda   vdda   sg13_lv_pmos w=0.5u  l=0.13u
XMNpt  vtrip  pd     vss    vss    sg13_lv_nmos w=0.3u  l=0.13u
.ends bomaz_bias
