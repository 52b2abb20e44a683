* bomaz_int2: second integrator of the Bomaz modulator. An auto-zeroed cascode CMOS inverter
* with C2a = 0.2 pF from x1 (no switch), C2b = 50 fF from the DAC's d2 and Ci2 = 0.4 pF
* (a2 = 0.5, b2 = 0.125 = a1 a2).
*
* Ports
*   vdda vss          analog supply (inverter) and the one ground
*   x1                first integrator's output
*   cs                C2b's left plate (the DAC's d2: vcm in p2, +-0.35 V about vcm in p1)
*   x2                integrator output (to the comparator's inp)
*   vg                summing node: the capacitors' and switches' side
*   vgi               the inverter's gate; the top ties it to vg (a separate port so that a
*                     bench can break the loop there)
*   vbn vbp           cascode gate biases from bomaz_bias
*   p1 p1b p1e p1eb p2 p2b p2e p2eb   clock phases and complements from bomaz_clkgen
*   rst rstb          integrator reset from the sequencer (high: Ci2 shorted)
*
* Phases (architecture, section 3):
*   p2  : auto-zero vg -> x2 on p2e; C2a tracks x1 (int1 integrating), C2b sits on vcm.
*         p2e opens first (before p2 opens int1's Ci1 switch), so C2a holds x1's settled value.
*   p1  : Ci2's floating plate f2 joins x2; x1 returns to VM1 and d2 steps by the bit, so
*         X2 += a2 X1 - b2 y. Deviation from the plan: the Ci2 switch closes on p1, not p1e, so
*         int2's loop stays closed (low-impedance x2) while the comparator decides at p1e's
*         fall; x2 then neither drifts open-loop nor takes the comparator's kickback alone.
*         The switch is on the x2 side, so its charge never reaches vg's node.
*   rst : f2 -> vg: Ci2 shorted while the sequencer holds rst.
.include bomaz_cinv.spice
.include bomaz_tg.spice

.subckt bomaz_int2 vdda vss x1 cs x2 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
* the cascode inverter: a third of int1's widths at the same lengths, the same current density
* and so the same trip point as the bias block's replica (vtrip); ~4 uA at tt (5 uW budget),
* enough for its lighter load (Ci2 series C2a, the comparator).
Xinv vgi x2 vbn vbp vdda vss bomaz_cinv wni=0.5u lni=2u wpi=2u lpi=2u wnc=0.5u lnc=1u wpc=2u lpc=1u

* C2a = 0.2 pF (11.55 um square): a2 = C2a/Ci2 = 0.5. Bottom plate on x1 (driven).
XC2a vg x1 cap_cmim w=11.55u l=11.55u
* C2b = 50 fF (5.77 um square): b2 = C2b/Ci2 = 0.125. Bottom plate on cs (driven by the DAC).
XC2b vg cs cap_cmim w=5.77u l=5.77u
* Ci2 = 0.4 pF (16.33 um square). Top plate on vg, bottom on f2.
XCi vg f2 cap_cmim w=16.33u l=16.33u

* auto-zero vg -> x2 on p2e: summing-node switch, small (its charge sets int2's offset, which
* the first integrator's gain divides); 1 um halves.
Xsaz vg x2 p2e p2eb vdda vss bomaz_tg wn=1u wp=1u
* Ci2 switch f2 -> x2 on p1: in the integrating loop on the x2 side; 4 um halves keep its pole
* well above the loop's unity gain at tt.
Xsci f2 x2 p1 p1b vdda vss bomaz_tg wn=4u wp=4u
* reset f2 -> vg on rst: clears Ci2 during wake-up; 1 um halves.
Xsrst f2 vg rst rstb vdda vss bomaz_tg wn=1u wp=1u

* wire loads (estimates until drawn; they go when the cell is drawn)
Cwvg vg vss 10f
Cwx2 x2 vss 20f
Cwf2 f2 vss 10f
Cwcs cs vss 10f
.ends bomaz_int2
