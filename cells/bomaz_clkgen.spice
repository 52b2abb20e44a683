* bomaz_clkgen: two-phase non-overlapping clock generator with early phases and the comparator
* clock. Cross-coupled NOR core; every phase is AND-gated by the other phase's delayed output.
* Ports:
*   vddd, vss    digital supply and ground
*   clk          5.12 MHz, 50 % input clock (from the bench through 1 kOhm)
*   pd           power-down: high forces p1, p1e, p2, p2e, clkc low (complements high)
*   p1, p1b      phase 1 (high while clk is high) and its complement, 100 fF each
*   p1e, p1eb    early phase 1: rises with p1, falls ~1 ns before p1; 50 fF each
*   p2, p2b      phase 2 (high while clk is low) and its complement, 100 fF each
*   p2e, p2eb    early phase 2, like p1e; 50 fF each
*   clkc         comparator clock = NOR(p1e, pd), buffered: rises at p1e's fall, 20 fF
* Timing: a phase rises t_no after the other late phase falls (5.2 ns at tt, 6.0 ns at slow,
* 4.8 ns at fast); the early phase falls one early-to-late delay (two long-L inverters) before its
* late phase (1.0 ns at tt, 1.1 slow, 0.9 fast) and rises with it. clkc rises 0.26 ns after p1e
* falls (tt). Complements come from a phase splitter (an inverter beside an always-on TG), so each
* pair switches within 0.07 ns at tt (0.12 ns at slow). Edges 10-90 % <= 0.55 ns at tt into the
* loads named above. Power 5.9 uW at tt with those loads (4.6 uW of it is the loads' CV^2f).
* pd gates the NOR core, so every gate input sits at a rail in pd (clk may keep running).
.include bomaz_gates.spice
.include bomaz_tg.spice

* one phase of the generator (used twice by bomaz_clkgen below): early/late taps, gating,
* splitters and drivers. a: NOR core output; p, pb, pe, peb: outputs.
.subckt bomaz_clkgen_phase a p pb pe peb vddd vss
* minimum inverters: the NOR core output only drives these two small gates
XA1 a ab vddd vss bomaz_inv wn=0.15u wp=0.3u
* early tap e (same sense as a)
XA2 ab e vddd vss bomaz_inv wn=0.15u wp=0.3u
* early-to-late delay: L = 1.1 um (current ~1/L, gate load ~L) sets ~1.0 ns at tt for the pair
XA3 e ed vddd vss bomaz_inv wn=0.15u wp=0.3u l=1.1u
XA4 ed l vddd vss bomaz_inv wn=0.15u wp=0.3u l=1.1u
* x = not(late); y = not(late and early): pe rises with p (both wait for l through equal
* NANDs) and falls with e. Equal NANDs, 0.3 um, each drives one splitter (~2 fF)
XNX l vddd x vddd vss bomaz_nand2 wn=0.3u wp=0.3u
XNY l e y vddd vss bomaz_nand2 wn=0.3u wp=0.3u
* splitter for p: u (p sense) through an inverter, v (pb sense) through an always-on TG whose
* delay matches the inverter's; sized to drive a driver's gate (~3 fF) in ~0.1 ns
XSU x u vddd vss bomaz_inv wn=0.3u wp=0.6u
XSV x v vddd vss vddd vss bomaz_tg wn=0.3u wp=0.3u
* drivers into 100 fF: 0.8/1.5 um gives 0.5 ns edges at tt, 0.75 ns at slow; the N/P ratio
* balances rise and fall so that p and pb cross together
XDP v p vddd vss bomaz_inv wn=0.8u wp=1.5u
XDB u pb vddd vss bomaz_inv wn=0.8u wp=1.5u
* splitter and drivers for pe (50 fF loads: drivers at half size)
XSUE y ue vddd vss bomaz_inv wn=0.3u wp=0.6u
XSVE y ve vddd vss vddd vss bomaz_tg wn=0.3u wp=0.3u
XDPE ve pe vddd vss bomaz_inv wn=0.4u wp=0.75u
XDBE ue peb vddd vss bomaz_inv wn=0.4u wp=0.75u
.ends bomaz_clkgen_phase

.subckt bomaz_clkgen vddd vss clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc
* input buffer: small (a few fF on the 1 kOhm source); restores the 1 ns input edge
XI1 clk ckb vddd vss bomaz_inv wn=0.3u wp=0.6u
XI2 ckb ck vddd vss bomaz_inv wn=0.3u wp=0.6u
* NOR core: a phase starts only when clk says so, the other phase's delayed copy is low and pd is
* low. Minimum NMOS, PMOS 6x for the three-high stack; they drive one small inverter
XC1 ckb f2 pd a1 vddd vss bomaz_nor3 wn=0.15u wp=0.9u
XC2 ck f1 pd a2 vddd vss bomaz_nor3 wn=0.15u wp=0.9u
XP1 a1 p1 p1b p1e p1eb vddd vss bomaz_clkgen_phase
XP2 a2 p2 p2b p2e p2eb vddd vss bomaz_clkgen_phase
* non-overlap delay, taken from the driven late phase so that t_no counts from its real edge:
* a long-L pair (2.5 um, then 1.5 um) gives ~3.5 ns at tt, the NOR and the phase chain the rest of
* t_no. Long-L devices track less over corners than a chain of short ones (4.8-6.0 ns)
XF1A p1 f1b vddd vss bomaz_inv wn=0.15u wp=0.15u l=2.5u
XF1B f1b f1 vddd vss bomaz_inv wn=0.15u wp=0.3u l=1.5u
XF2A p2 f2b vddd vss bomaz_inv wn=0.15u wp=0.15u l=2.5u
XF2B f2b f2 vddd vss bomaz_inv wn=0.15u wp=0.3u l=1.5u
* comparator clock: NOR(p1e, pd), two inverters to drive 20 fF
XK1 p1e pd k1 vddd vss bomaz_nor2 wn=0.15u wp=0.6u
XK2 k1 k2 vddd vss bomaz_inv wn=0.15u wp=0.3u
XK3 k2 clkc vddd vss bomaz_inv wn=0.3u wp=0.6u
.ends bomaz_clkgen
