* ------------------------------------------------------------------------------------------
* bomaz_int1.spice   First integrator, auto-zeroed cascode inverter
* ------------------------------------------------------------------------------------------
.include bomaz_cinv.spice
.include bomaz_tg.spice

.subckt bomaz_int1 vdda vss vin cs x1 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb

* cascode inverter
* L = 2 um inputs: ~11 uA at tt (14 uW share), moderate inversion for gm/Id
* P four times N: trip point near 0.54 V at 1.2 V; cascodes at L = 1 um set the gain
Xinv  vgi x1 vbn vbp vdda vss bomaz_cinv wni=1.5u lni=2u wpi=6u lpi=2u wnc=1.5u lnc=1u wpc=6u lpc=1u

* capacitor array, 0.25 pF units
* One instance a unit, so that each draws its own mismatch; a1 = 2/8 exactly.
XCs1a vg cs cap_cmim w=12.91u l=12.91u
XCs1b vg cs cap_cmim w=12.91u l=12.91u
XCi1a vg f1 cap_cmim w=12.91u l=12.91u
XCi1b vg f1 cap_cmim w=12.91u l=12.91u
XCi1c vg f1 cap_cmim w=12.91u l=12.91u
XCi1d vg f1 cap_cmim w=12.91u l=12.91u
XCi1e vg f1 cap_cmim w=12.91u l=12.91u
XCi1f vg f1 cap_cmim w=12.91u l=12.91u
XCi1g vg f1 cap_cmim w=12.91u l=12.91u
XCi1h vg f1 cap_cmim w=12.91u l=12.91u

* x1 load, 2 units
* Slows the auto-zero loop (beta = 1) below the auto-zero switch's pole (R3).
XCx1a x1 vss cap_cmim w=12.91u l=12.91u
XCx1b x1 vss cap_cmim w=12.91u l=12.91u

* switches
* vin sampling: driven plate, opens after p1e, so its charge never reaches vg
Xsin  vin cs p1  p1b  vdda vss bomaz_tg wn=8u  wp=8u
* auto-zero: summing node, kept small for its charge; Ron*Cvg pole above the p1 loop
Xsaz  vg  x1 p1e p1eb vdda vss bomaz_tg wn=4u  wp=4u
* Ci1 switch on the late phase p2, so it opens after int2's auto-zero (p2e) has sampled x1
* with this loop still closed. It sits on the x1 side: its charge lands on f1, never on vg.
Xsci  f1  x1 p2  p2b  vdda vss bomaz_tg wn=10u wp=10u
* reset: clears Ci1 while auto-zero holds vg
Xsrst f1  vg rst rstb vdda vss bomaz_tg wn=1u  wp=1u

* wire loads, estimates until drawn
Cwvg  vg vss 10f
Cwx1  x1 vss 20f
Cwcs  cs vss 20f
Cwf1  f1 vss 20f
.ends bomaz_int1
