* bomaz_int1: first integrator of the Bomaz modulator. An auto-zeroed cascode CMOS inverter
* with a 0.5 pF sampling capacitor Cs1 and a 2 pF integrating capacitor Ci1 (a1 = 0.25).
*
* Ports
*   vdda vss          analog supply (inverter) and the one ground
*   vin               modulator input (bench: through 1 kOhm)
*   cs                Cs1's left plate: vin in p1, the DAC (d1) in p2
*   x1                integrator output (to int2's C2a)
*   vg                summing node: the capacitors' and switches' side
*   vgi               the inverter's gate; the top ties it to vg. A separate port so that the
*                     phase-margin bench can break the loop there (the gate is a high impedance)
*   vbn vbp           cascode gate biases from bomaz_bias
*   p1 p1b p1e p1eb p2 p2b p2e p2eb   clock phases and complements from bomaz_clkgen
*   rst rstb          integrator reset from the sequencer (high: Ci1 shorted)
*
* Phases (architecture, section 3):
*   p1  : vin -> cs (Cs1 samples vin - VM1); p1e: vg -> x1 (auto-zero, the inverter at its trip
*         point VM1). p1e opens first, so vg's charge is set before the vin switch opens.
*   p2  : the DAC drives cs to vcm +- 0.35 V; Ci1's floating plate f1 joins x1, so
*         X1 += a1 (u - y). Deviation from the plan: the Ci1 switch closes on p2, not p2e, so that
*         it opens after int2's auto-zero switch (p2e) has sampled x1 with int1's loop still
*         closed. It sits on the x1 side (never on vg), so its charge never reaches vg's node.
*   rst : f1 -> vg through a switch: Ci1 shorted, the integrator cleared while the sequencer
*         holds rst (auto-zero keeps vg at VM1 meanwhile).
.include bomaz_cinv.spice
.include bomaz_tg.spice

.subckt bomaz_int1 vdda vss vin cs x1 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
* the cascode inverter: L = 2 um input devices keep the trip-point current near 11 uA at tt
* (int1's 14 uW budget) and put them in weak/moderate inversion (high gm/Id for settling);
* P four times N's width puts the trip point near 0.54 V at 1.2 V; the cascodes at L = 1 um
* (same widths as the inputs) set the output resistance (gain ~48 dB at tt).
Xinv vgi x1 vbn vbp vdda vss bomaz_cinv wni=1.5u lni=2u wpi=6u lpi=2u wnc=1.5u lnc=1u wpc=6u lpc=1u

* Cs1 = 0.5 pF (18.26 um square, 1.5 fF/um2): sets kT/C (-80 dBc, architecture section 5).
* Bottom plate (MINUS) on the driven node cs, top plate on vg.
XCs vg cs cap_cmim w=18.26u l=18.26u
* Ci1 = 2 pF (36.51 um square): a1 = Cs1/Ci1 = 0.25. Top plate on vg, bottom on f1.
XCi vg f1 cap_cmim w=36.51u l=36.51u

* vin -> cs in p1: on the driven plate, opened after p1e, so its charge never reaches vg; 8 um
* halves settle the 0.5 pF from the bench's 1 kOhm source well within p1 (tt Ron ~0.9 kOhm).
Xsin vin cs p1 p1b vdda vss bomaz_tg wn=8u wp=8u
* auto-zero vg -> x1 on p1e: a summing-node switch, kept small (charge injection onto vg sets
* the residual offset) but wide enough that its Ron*Cvg pole stays above the p1 loop's unity
* gain at tt (4 um halves: ~1.8 kOhm at tt with ~0.55 pF at vg).
Xsaz vg x1 p1e p1eb vdda vss bomaz_tg wn=4u wp=4u
* Ci1 switch f1 -> x1 on p2: in the integrating loop, on the x1 side, so it may be wide: 10 um
* halves put its pole far above the p2 loop's unity gain at tt.
Xsci f1 x1 p2 p2b vdda vss bomaz_tg wn=10u wp=10u
* reset f1 -> vg on rst: only clears Ci1 during wake-up; 1 um halves (its charge lands while
* auto-zero holds vg).
Xsrst f1 vg rst rstb vdda vss bomaz_tg wn=1u wp=1u

* x1 load: 0.5 pF slows the p1 (auto-zero, beta = 1) loop below the auto-zero switch's pole
* (review finding R3: in-loop switch poles above the loop's unity gain); the p2 loop still
* settles in about 9 time constants at tt (pm bench: unity gain 15.9 MHz, a 10 ns time constant,
* against ~90 ns of p2).
XCx x1 vss cap_cmim w=18.26u l=18.26u
* wire loads (estimates until drawn; they go when the cell is drawn)
Cwvg vg vss 10f
Cwx1 x1 vss 20f
Cwcs cs vss 20f
Cwf1 f1 vss 20f
.ends bomaz_int1
