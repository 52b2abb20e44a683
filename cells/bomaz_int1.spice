* ------------------------------------------------------------------------------------------
* bomaz_int1.spice   First integrator, auto-zeroed cascode inverter
* ------------------------------------------------------------------------------------------
.include bomaz_cinv.spice
.include bomaz_tg.spice

.subckt bomaz_int1 vdda vss vin cs x1 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb

* cascode inverter
* L = 2 um inputs: ~11 uA at tt (14 uW share); P four times N, trip point near 0.55 V
* L = 2 um cascodes, 20 times the inputs' width: low saturation voltage for the swing, and the
* current that slews x1 in p2 at slow. At 12/24 um the cascode starved the input device (sn
* near 80 mV), and p2 ended 12 mV of X1 short, bent with the step.
Xinv  vgi x1 vbn vbp vdda vss bomaz_cinv wni=1.55u lni=2u wpi=6.2u lpi=2u wnc=36u lnc=2u wpc=72u lpc=2u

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

* x1 load, 2 units, in the auto-zero phase only
* Slows the auto-zero loop (beta = 1) below the auto-zero switch's pole (R3). Left on x1 in p2
* it was 0.5 of the integrating loop's 1.3 pF, and p2 ended with vg 2 mV short at slow.
XCx1a cx vss cap_cmim w=12.91u l=12.91u
XCx1b cx vss cap_cmim w=12.91u l=12.91u

* switches
* vin sampling, driven plate
* 16 um halves settle 8 time constants with a 1 kOhm source in p1 at slow. It opens after p1e,
* so its charge lands on cs, never on vg.
Xsin  vin cs p1  p1b  vdda vss bomaz_tg wn=16u wp=16u
* auto-zero, summing node
* Ron*Cvg pole above the p1 loop; its charge stays under 1 fC at fast.
Xsaz  vg  x1 p1e p1eb vdda vss bomaz_tg wn=4u  wp=4u
* Ci1 switch, x1 side
* Opens on p2, after int2's auto-zero (p2e) has sampled x1. The charge it leaves on f1 becomes
* integrator state and bends with X1. On the extracted cell 8 um halves bow 0.23-0.35 mV (4 um
* bowed 0.52 mV at slow); wider would add systematic offset (-1.2 mV here). No dummies: they
* made the bow worse.
Xsci  f1  x1 p2  p2b  vdda vss bomaz_tg wn=8u  wp=8u
* x1 load switch
* Opens with the auto-zero switch, while x1 sits at its trip point, so its charge is the same
* every clock; cx floats at that level through p2.
Xscx  cx  x1 p1e p1eb vdda vss bomaz_tg wn=8u  wp=8u
* reset, clears Ci1
Xsrst f1  vg rst rstb vdda vss bomaz_tg wn=1u  wp=1u

.ends bomaz_int1
