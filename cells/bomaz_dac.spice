* bomaz_dac: 1-bit feedback DAC, transmission gates onto the two integrators' DAC plates.
* Ports:
*   vddd, vss    digital supply (switch drive, logic) and ground
*   vrefp, vrefn references, vcm +- 0.35 V (from the bench through 1 kOhm each)
*   vcm          mid-rail
*   q, qb        comparator decision (q = 1: feed back +Vref), held by its SR latch
*   p1, p1b      phase 1 and complement (from bomaz_clkgen; p1b is not needed here, kept in the port list)
*   p2, p2b      phase 2 and complement
*   d1           int1's Cs1 plate (0.5 pF to a virtual ground): vrefp if q else vrefn during p2,
*                open during p1 and the gaps (int1's own switch puts vin on it in p1)
*   d2           int2's C2b plate (50 fF to a virtual ground): vcm during p2; during p1 vrefp or
*                vrefn by the bit latched during p2; open in the gaps
* Timing: q settles a few ns after p1e falls (at worst a few ns into p2); the d1 gates follow it.
* The d2 bit is a D latch (NAND SR latch gated by p2): transparent in p2, holds from p2's fall
* through p1, so a decision made before p1 ends cannot move C2b during p1.
* Switch halves: vrefp sits 0.19-0.31 V below the top rail, where only the PMOS half conducts
* well; vrefn as far above vss, where only the NMOS half does; each TG's other half is minimum.
.include bomaz_gates.spice
.include bomaz_tg.spice

.subckt bomaz_dac vddd vss vrefp vrefn vcm q qb p1 p1b p2 p2b d1 d2
* d1 gates: p2 and q, p2 and qb (NAND, then an inverter for the NMOS half); small, each drives
* one TG (~2 fF)
XG1 q p2 g1pb vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XG2 g1pb g1p vddd vss bomaz_inv wn=0.15u wp=0.3u
XG3 qb p2 g1nb vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XG4 g1nb g1n vddd vss bomaz_inv wn=0.15u wp=0.3u
* d1 switches: 0.5 pF through 1 kOhm + Ron must settle to 0.1 mV (~9 tau) in ~85 ns at slow.
* P 1 um gives ~4 kOhm at Vsg ~0.9 V (slow); N 0.5 um likewise for vrefn: 0.1 mV in 22-25 ns
* from p2's rise at slow, which leaves room for a decision that comes 30 ns late
XS1P vrefp d1 g1p g1pb vddd vss bomaz_tg wn=0.15u wp=1u
XS1N vrefn d1 g1n g1nb vddd vss bomaz_tg wn=0.5u wp=0.15u
* d2 bit latch: set/reset = nand(q, p2), nand(qb, p2); NAND SR latch holds while p2 is low.
* Minimum-ish 0.3 um NANDs: the latch drives two gates
XL1 q p2 ls vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XL2 qb p2 lr vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XL3 ls qlb ql vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XL4 lr ql qlb vddd vss bomaz_nand2 wn=0.3u wp=0.3u
* d2 gates in p1: p1 and ql, p1 and qlb
XG5 ql p1 g2pb vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XG6 g2pb g2p vddd vss bomaz_inv wn=0.15u wp=0.3u
XG7 qlb p1 g2nb vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XG8 g2nb g2n vddd vss bomaz_inv wn=0.15u wp=0.3u
* d2 reference switches: 50 fF only; 0.4 um P / 0.2 um N settle to 0.1 mV in 7 ns at slow
XS2P vrefp d2 g2p g2pb vddd vss bomaz_tg wn=0.15u wp=0.4u
XS2N vrefn d2 g2n g2nb vddd vss bomaz_tg wn=0.2u wp=0.15u
* d2 vcm switch in p2: mid-rail, sized for slow (1 um halves: 169 kOhm there); 2 um halves settle
* d2 (50 fF + 10 fF wire) to 0.1 mV in 25 ns at slow, 2 ns at tt
XS2C vcm d2 p2 p2b vddd vss bomaz_tg wn=2u wp=2u
.ends bomaz_dac
