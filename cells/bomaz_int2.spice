* ------------------------------------------------------------------------------------------
* bomaz_int2.spice   Second integrator, auto-zeroed cascode inverter
* ------------------------------------------------------------------------------------------
.include bomaz_cinv.spice
.include bomaz_tg.spice

.subckt bomaz_int2 vdda vss x1 cs x2 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb

* cascode inverter
* a third of int1's widths at its lengths, ~3.5 uA at tt (5 uW share)
* N input 0.6 um, not 0.5: the narrow device sat 20-40 mV above int1's trip point
Xinv  vgi x2 vbn vbp vdda vss bomaz_cinv wni=0.6u lni=2u wpi=2u lpi=2u wnc=4u lnc=2u wpc=8u lpc=2u

* capacitors, a2 = C2a/Ci2 = 0.5, b2 = C2b/Ci2 = 0.125, 25 fF unit 4 + 1 + 8
* Half of the first sizing: C2a ties x1 to int2's summing node, whose p2 movement bent int1's
* step at slow (second harmonic). At 0.1 pF it moves x1 half as much; kT/C is shaped by int1.
XC2a  vg x1 cap_cmim w=8.17u  l=8.17u
XC2b  vg cs cap_cmim w=4.08u  l=4.08u
XCi   vg f2 cap_cmim w=11.55u l=11.55u

* switches
* auto-zero: summing node, small (int1's gain divides its offset)
Xsaz  vg x2 p2e p2eb vdda vss bomaz_tg wn=1u wp=1u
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
