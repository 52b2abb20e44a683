* ------------------------------------------------------------------------------------------
* bomaz_dac.spice   One-bit feedback DAC onto both integrators
* ------------------------------------------------------------------------------------------
.include bomaz_gates.spice
.include bomaz_tg.spice

.subckt bomaz_dac vddd vss vrefp vrefn vcm q qb p1 p1b p2 p2b d1 d2

* d1 gates, p2 and the decision
XG1   q     p2    g1pb  vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u
XG2   g1pb  g1p   vddd  vss               bomaz_inv   wn=0.15u wp=0.3u
XG3   qb    p2    g1nb  vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u
XG4   g1nb  g1n   vddd  vss               bomaz_inv   wn=0.15u wp=0.3u

* d1 switches
* vrefp sits near the top rail, where only the PMOS half conducts well, vrefn near vss, so each
* TG's other half is small. Three times the 0.5 pF settling width: d1 drives Cs1 into int1's
* summing node, and at slow a slower d1 left int1's p2 step bent with the input.
XS1P  vrefp d1    g1p   g1pb vddd vss     bomaz_tg    wn=0.45u wp=3u
XS1N  vrefn d1    g1n   g1nb vddd vss     bomaz_tg    wn=1.5u  wp=0.45u

* d2 bit latch
* Transparent in p2 and held through p1, so a decision at the end of p1 cannot move C2b.
XL1   q     p2    ls    vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u
XL2   qb    p2    lr    vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u
XL3   ls    qlb   ql    vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u
XL4   lr    ql    qlb   vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u

* d2 gates, p1 and the held bit
XG5   ql    p1    g2pb  vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u
XG6   g2pb  g2p   vddd  vss               bomaz_inv   wn=0.15u wp=0.3u
XG7   qlb   p1    g2nb  vddd vss          bomaz_nand2 wn=0.3u  wp=0.3u
XG8   g2nb  g2n   vddd  vss               bomaz_inv   wn=0.15u wp=0.3u

* d2 switches: 50 fF to 0.1 mV in 7 ns at slow
XS2P  vrefp d2    g2p   g2pb vddd vss     bomaz_tg    wn=0.15u wp=0.4u
XS2N  vrefn d2    g2n   g2nb vddd vss     bomaz_tg    wn=0.2u  wp=0.15u
* vcm in p2, sized at slow: 25 ns there, 2 ns at tt
XS2C  vcm   d2    p2    p2b  vddd vss     bomaz_tg    wn=2u    wp=2u
.ends bomaz_dac
