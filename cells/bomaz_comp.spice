* bomaz_comp: clocked comparator. A PMOS-input StrongARM latch (its nodes reset to vss), a NAND
* SR latch that holds the decision through the reset phase, and the bs output buffer.
* Ports:
*   vddd, vss  digital supply and ground
*   inp        int2's output x2 (CM 0.40-0.60 V, +-0.2 V about it)
*   inn        vtrip, int2's trip-point replica (high impedance, ~200 fF)
*   clkc       comparator clock from bomaz_clkgen: low = reset, rising edge = decide
*   pd         power-down: bs low (clkc is already held low by bomaz_clkgen)
*   q, qb      decision, held from the decision until the next one: q = 1 when inp > inn
*   bs         q and not pd, buffered for the microcontroller pin (20 fF + 1 gate)
* Timing: resets while clkc is low (p1e high); decides on clkc's rise; the SR latch keeps q/qb
* through the next reset. While q flips, q and qb are both high for one NAND delay.
* Input pair is PMOS: int2's trip point (the CM) sits below mid-rail, lowest at slow (~0.47 V),
* where a PMOS pair keeps Vsg ~0.6 V and an NMOS pair would run at Vgs ~0.45 V, deep in
* subthreshold at -40 C. Measured (20 kOhm/300 fF on inp, 1 MOhm/200 fF on inn): delay from clkc
* to q for 1 mV at CM 0.5 V: 0.65-0.89 ns at tt, 3.2-3.8 ns at slow, 0.38-0.53 ns at fast; at slow
* it grows steeply above CM 0.55 V (27-30 ns at CM 0.6 V, where Vsg is 0.48 V). Systematic offset
* 0 (+-0.125 mV) from ideal sources, 0.4-1.1 mV with the impedances above (kickback residue).
* Input kick at clkc's rise 0.3-1 mV with the cancellers, 2.6 mV without. Power 0.26 uW at tt.
.include bomaz_gates.spice

.subckt bomaz_comp vddd vss inp inn clkc pd q qb bs
* clock inverter: clkb low turns the tail on, high holds every latch node at vss
XCI clkc clkb vddd vss bomaz_inv wn=0.3u wp=0.6u
* tail: 1 um / 0.13 um, wide enough that its drop does not eat the pair's Vsg at slow
XMT tail clkb vddd vddd sg13_lv_pmos w=1u l=0.13u
* input pair in its own n-well (body to tail, no body effect). 0.8 um / 0.13 um: 1 mV decided in
* 3.7 ns at slow; wider speeds slow up but kicks the inputs harder (kick ~ W L)
XM1 dp inp tail tail sg13_lv_pmos w=0.8u l=0.13u
XM2 dn inn tail tail sg13_lv_pmos w=0.8u l=0.13u
* kickback cancellers: MOS caps on each input whose channel collapses as clkb falls (and forms as
* it rises), moving the opposite charge to the pair's turn-on / turn-off
XK1 clkb inp clkb vddd sg13_lv_pmos w=0.6u l=0.13u
XK2 clkb inn clkb vddd sg13_lv_pmos w=0.6u l=0.13u
* cross-coupled PMOS: pass the integrated current to the outputs, regenerate; 0.5 um keeps the
* dp/dn capacitance (which the pair must charge to |Vtp|) small
XM3 on op dp vddd sg13_lv_pmos w=0.5u l=0.13u
XM4 op on dn vddd sg13_lv_pmos w=0.5u l=0.13u
* cross-coupled NMOS: regenerate and hold the losing output at vss; 0.3 um, N is ~2x stronger
XM5 on op vss vss sg13_lv_nmos w=0.3u l=0.13u
XM6 op on vss vss sg13_lv_nmos w=0.3u l=0.13u
* reset switches: minimum size, they only need to discharge a few fF within the reset phase
XR1 dp clkb vss vss sg13_lv_nmos w=0.15u l=0.13u
XR2 dn clkb vss vss sg13_lv_nmos w=0.15u l=0.13u
XR3 op clkb vss vss sg13_lv_nmos w=0.15u l=0.13u
XR4 on clkb vss vss sg13_lv_nmos w=0.15u l=0.13u
* output inverters: equal, state-independent loads on op/on (a latch gate there gives hysteresis);
* weak NMOS puts their threshold above the outputs' common rise before regeneration, so set
* and reset are never low together
XO1 op opb vddd vss bomaz_inv wn=0.15u wp=0.6u
XO2 on onb vddd vss bomaz_inv wn=0.15u wp=0.6u
* SR latch (NAND, active-low set/reset; opb and onb rest high in reset = hold): q = 1 when op won;
* 0.3 um: drives the DAC's gates and the bs NOR (~5 fF)
XL1 opb qb q vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XL2 onb q qb vddd vss bomaz_nand2 wn=0.3u wp=0.3u
* bs = q and not pd = nor(qb, pd), then two inverters (x2 taper) for the pin's 20 fF + 1 gate
XB1 qb pd b1 vddd vss bomaz_nor2 wn=0.15u wp=0.6u
XB2 b1 b2 vddd vss bomaz_inv wn=0.15u wp=0.3u
XB3 b2 bs vddd vss bomaz_inv wn=0.3u wp=0.6u
.ends bomaz_comp
