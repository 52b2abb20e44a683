* ------------------------------------------------------------------------------------------
* bomaz_int2.spice   Second integrator, auto-zeroed cascode inverter
* ------------------------------------------------------------------------------------------
.include bomaz_cinv.spice
.include bomaz_tg.spice

.subckt bomaz_int2 vdda vss x1 cs x2 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb

* cascode inverter
* one finger of each of int1's inputs, a third of its current (3.8 uA at tt)
* Cascodes L = 1 um at int1's current density: at 2 um their capacitance left the auto-zero loop
* 61 deg at slow. The N cascode is 1.5 times wider, to put its source where int1's sits.
Xinv  vgi x2 vbn vbp vdda vss bomaz_cinv wni=0.9u lni=0.13u wpi=1.6u lpi=2u wnc=9u lnc=1u wpc=12u lpc=1u

* capacitors, a2 = C2a/Ci2 = 0.5, b2 = C2b/Ci2 = 0.125, 25 fF unit 4 + 1 + 8
* Half of the first sizing: C2a ties x1 to int2's summing node, whose p2 movement bent int1's
* step at slow (second harmonic). At 0.1 pF it moves x1 half as much; kT/C is shaped by int1.
XC2a  vg x1 cap_cmim w=8.17u  l=8.17u
XC2b  vg cs cap_cmim w=4.08u  l=4.08u
XCi   vg f2 cap_cmim w=11.55u l=11.55u

* switches
* auto-zero: summing node, small (int1's gain divides its offset)
* 2 um, not 1 um: with the 0.13 um N input the 1 um switch's pole left the loop 57 deg at slow.
Xsaz  vg x2 p2e p2eb vdda vss bomaz_tg wn=2u wp=2u
* Ci2 switch on the late phase p1, so int2's loop stays closed while the comparator decides
* at p1e's fall. It sits on the x2 side: its charge lands on f2, never on vg.
Xsci  f2 x2 p1  p1b  vdda vss bomaz_tg wn=4u wp=4u
* reset: clears Ci2 while auto-zero holds vg
Xsrst f2 vg rst rstb vdda vss bomaz_tg wn=1u wp=1u

* wire loads, estimates until drawn
Cwvg  vg vss 10f
Cwx2  x2 vss 20f
Cwf2  f2 vss 10f
Cwcs  cs vss 10f
.ends bomaz_int2
