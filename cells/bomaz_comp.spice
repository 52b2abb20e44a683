* ------------------------------------------------------------------------------------------
* bomaz_comp.spice   StrongARM comparator, SR latch and bs buffer
* ------------------------------------------------------------------------------------------
.include bomaz_gates.spice

.subckt bomaz_comp vddd vss inp inn clkc pd q qb bs

* clock and tail: 1 um keeps its drop off the pair's Vsg at slow
XCI  clkc clkb vddd vss             bomaz_inv   wn=0.3u  wp=0.6u
XMT  tail clkb vddd vddd            sg13_lv_pmos w=1u    l=0.13u

* input pair, PMOS in its own well
* PMOS because int2's trip point sits lowest at slow (~0.47 V), where an NMOS pair would run
* deep in subthreshold at -40 C. 0.8 um: 1 mV in 3.7 ns at slow; wider kicks the inputs more.
XM1  dp   inp  tail tail            sg13_lv_pmos w=0.8u  l=0.13u
XM2  dn   inn  tail tail            sg13_lv_pmos w=0.8u  l=0.13u

* kickback cancellers, driven by clkb
XK1  clkb inp  clkb vddd            sg13_lv_pmos w=0.6u  l=0.13u
XK2  clkb inn  clkb vddd            sg13_lv_pmos w=0.6u  l=0.13u

* regeneration: small PMOS keeps dp/dn light
XM3  on   op   dp   vddd            sg13_lv_pmos w=0.5u  l=0.13u
XM4  op   on   dn   vddd            sg13_lv_pmos w=0.5u  l=0.13u
XM5  on   op   vss  vss             sg13_lv_nmos w=0.3u  l=0.13u
XM6  op   on   vss  vss             sg13_lv_nmos w=0.3u  l=0.13u

* reset to vss
XR1  dp   clkb vss  vss             sg13_lv_nmos w=0.15u l=0.13u
XR2  dn   clkb vss  vss             sg13_lv_nmos w=0.15u l=0.13u
XR3  op   clkb vss  vss             sg13_lv_nmos w=0.15u l=0.13u
XR4  on   clkb vss  vss             sg13_lv_nmos w=0.15u l=0.13u

* output inverters
* Equal, state-independent loads on op and on: a latch gate there gave hysteresis. The weak
* NMOS keeps set and reset from being low together.
XO1  op   opb  vddd vss             bomaz_inv   wn=0.15u wp=0.6u
XO2  on   onb  vddd vss             bomaz_inv   wn=0.15u wp=0.6u

* SR latch, holds through reset
XL1  opb  qb   q    vddd vss        bomaz_nand2 wn=0.3u  wp=0.3u
XL2  onb  q    qb   vddd vss        bomaz_nand2 wn=0.3u  wp=0.3u

* bs = q and not pd, buffered for the pin
XB1  qb   pd   b1   vddd vss        bomaz_nor2  wn=0.15u wp=0.6u
XB2  b1   b2   vddd vss             bomaz_inv   wn=0.15u wp=0.3u
XB3  b2   bs   vddd vss             bomaz_inv   wn=0.3u  wp=0.6u
.ends bomaz_comp
