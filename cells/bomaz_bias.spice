* bomaz_bias: cascode gate biases, the comparator's threshold and the power-down headers.
*
* Ports
*   vdda vss   analog supply and ground
*   ibias      the bench's 1 uA reference current, flowing into the pin
*   pd         power-down (high: everything off; vddd-level logic, same voltage as vdda)
*   vbn vbp    cascode gate biases of both integrators' inverters
*   vtrip      comparator threshold: a replica of int2's inverter with its input tied to its
*              output sits at int2's own trip point, so x2's swing centres on the threshold
*
* Branches (all from the one bench current):
*   A  ibias -> MNr, a diode: the NMOS current reference (1 uA).
*   B  MNm mirrors A at 1/2 and pulls 0.5 uA through the PMOS stack MPtb + MPdb: MPdb is a
*      diode at the cascodes' current density (its |Vgs| tracks the cascode's threshold), MPtb
*      below it in triode gives the input PMOS's source-drain room. Their gates are vbp.
*   C  MPtc + MPdc copy stack B (same gates, a cascoded mirror) and feed 0.5 uA into the NMOS
*      stack MNdc + MNtc: MNdc a diode at the NMOS cascode's density, MNtc in triode below it
*      for the input NMOS's drain-source room. Their gates are vbn.
*   R  the vtrip replica: int2's inverter at a quarter of its W/L, input tied to output.
* Power-down headers: pd pulls ibias and vbn to vss, pdb pulls vbp to vdda, so every branch,
* the replica and both integrators' cascodes are off; vtrip is pulled to vss (no floating gate).
.subckt bomaz_bias vdda vss ibias pd vbn vbp vtrip
* A: reference diode; W/L 2/2 keeps its Vgs (~0.45 V) well inside the bench source's range
XMNr ibias ibias vss vss sg13_lv_nmos w=2u l=2u
* B: 1/2 mirror of A (half the width at the same L)
XMNm vbp ibias vss vss sg13_lv_nmos w=1u l=2u
* B: PMOS diode at int1's PMOS cascode density (6u/1u at ~11 uA is 1.8 uA a square; 0.5 uA
* here: W/L 1/4 at L = 2 um): its |Vgs| tracks the cascode's
XMPdb vbp vbp pb vdda sg13_lv_pmos w=0.5u l=2u
* B: triode device under it: L = 10 um gives ~0.25 V source-drain at 0.5 uA (tt), the input
* PMOS's room (swept: 8 um 0.22 V, 12 um 0.29 V)
XMPtb pb vbp vdda vdda sg13_lv_pmos w=0.5u l=10u
* C: copy of stack B, sourcing 0.5 uA into the NMOS stack
XMPtc pc vbp vdda vdda sg13_lv_pmos w=0.5u l=10u
XMPdc vbn vbp pc vdda sg13_lv_pmos w=0.5u l=2u
* C: NMOS diode at int1's NMOS cascode density (1.5u/1u at ~11 uA is 7.3 uA a square; 0.5 uA
* here: W/L 1/15)
XMNdc vbn vbn nc vss sg13_lv_nmos w=0.3u l=4.5u
* C: triode device under it: L = 30 um gives ~0.3 V drain-source at 0.5 uA (tt), the input
* NMOS's room (0.25 V slow, 0.38 V fast)
XMNtc nc vbn vss vss sg13_lv_nmos w=0.3u l=30u

* R: vtrip replica of int2's inverter at a quarter of its W/L, built from int2's own devices
* (N 0.5u/2u, P 2u/2u, cascodes N 0.5u/1u, P 2u/1u) four in series, so each segment has the
* same short-channel behaviour: ~1 uA at the same current density, the same trip point.
* (Measured against int2's inverter: 0.4 mV tt, 1 mV slow, 12 mV fast; lengths x4 instead
* gave 16-20 mV.)
XMPr1 r1 vtrip vdda vdda sg13_lv_pmos w=2u l=2u
XMPr2 r2 vtrip r1 vdda sg13_lv_pmos w=2u l=2u
XMPr3 r3 vtrip r2 vdda sg13_lv_pmos w=2u l=2u
XMPr4 r4 vtrip r3 vdda sg13_lv_pmos w=2u l=2u
XMPc1 r5 vbp r4 vdda sg13_lv_pmos w=2u l=1u
XMPc2 vtrip vbp r5 vdda sg13_lv_pmos w=2u l=1u
XMNc2 vtrip vbn q5 vss sg13_lv_nmos w=0.5u l=1u
XMNc1 q5 vbn q4 vss sg13_lv_nmos w=0.5u l=1u
XMNr4 q4 vtrip q3 vss sg13_lv_nmos w=0.5u l=2u
XMNr3 q3 vtrip q2 vss sg13_lv_nmos w=0.5u l=2u
XMNr2 q2 vtrip q1 vss sg13_lv_nmos w=0.5u l=2u
XMNr1 q1 vtrip vss vss sg13_lv_nmos w=0.5u l=2u
* decoupling of the cascode gates and the reference: the inverters' drains swing by hundreds of
* mV each clock and couple into vbn/vbp through the cascodes' Cgd (~1 fF each); 0.5 pF holds
* each within ~1 mV, and keeps the 1 uA reference node from being kicked (18.26 um squares,
* 0.5 pF; 8.16 um, 0.1 pF)
XCn vbn vss cap_cmim w=18.26u l=18.26u
XCp vbp vdda cap_cmim w=18.26u l=18.26u
XCr ibias vss cap_cmim w=8.16u l=8.16u
* vtrip decoupling, 0.2 pF (11.55 um square): holds the threshold against the comparator's
* kickback
XCt vtrip vss cap_cmim w=11.55u l=11.55u

* power-down: pdb from pd (minimum inverter; its input is the digital pd)
XMPi pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMNi pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u
* headers: minimum-length switches, wide enough to hold their node against the branch
* currents (1 uA) within a few mV
XMNpi ibias pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNpn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPpp vbp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMNpt vtrip pd vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bomaz_bias
