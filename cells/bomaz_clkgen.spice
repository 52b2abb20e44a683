* ------------------------------------------------------------------------------------------
* bomaz_clkgen.spice   Non-overlapping two-phase clock with early phases
* ------------------------------------------------------------------------------------------
.include bomaz_gates.spice
.include bomaz_tg.spice

* ---- one phase: taps, gating, splitters, drivers -------------------------------------------
.subckt bomaz_clkgen_phase a p pb pe peb vddd vss

* taps
XA1   a   ab   vddd vss           bomaz_inv   wn=0.15u wp=0.3u
XA2   ab  e    vddd vss           bomaz_inv   wn=0.15u wp=0.3u
* early-to-late delay: L = 1.1 um pair, ~1.0 ns at tt
XA3   e   ed   vddd vss           bomaz_inv   wn=0.15u wp=0.3u  l=1.1u
XA4   ed  l    vddd vss           bomaz_inv   wn=0.15u wp=0.3u  l=1.1u

* gating
* pe rises with p (both wait for l through equal NANDs) and falls with e.
XNX   l   vddd x    vddd vss      bomaz_nand2 wn=0.3u  wp=0.3u
XNY   l   e    y    vddd vss      bomaz_nand2 wn=0.3u  wp=0.3u

* splitters: the always-on TG matches the inverter's delay
XSU   x   u    vddd vss           bomaz_inv   wn=0.3u  wp=0.6u
XSV   x   v    vddd vss vddd vss  bomaz_tg    wn=0.3u  wp=0.3u
XSUE  y   ue   vddd vss           bomaz_inv   wn=0.3u  wp=0.6u
XSVE  y   ve   vddd vss vddd vss  bomaz_tg    wn=0.3u  wp=0.3u

* drivers: 100 fF on p and pb, 50 fF on pe and peb
* N/P ratio balances rise and fall, so each pair crosses together (0.5 ns edges at tt)
XDP   v   p    vddd vss           bomaz_inv   wn=0.8u  wp=1.5u
XDB   u   pb   vddd vss           bomaz_inv   wn=0.8u  wp=1.5u
XDPE  ve  pe   vddd vss           bomaz_inv   wn=0.4u  wp=0.75u
XDBE  ue  peb  vddd vss           bomaz_inv   wn=0.4u  wp=0.75u
.ends bomaz_clkgen_phase

* ---- generator ------------------------------------------------------------------------------
.subckt bomaz_clkgen vddd vss clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc

* input buffer: a few fF on the 1 kOhm source
XI1   clk ckb  vddd vss           bomaz_inv   wn=0.3u  wp=0.6u
XI2   ckb ck   vddd vss           bomaz_inv   wn=0.3u  wp=0.6u

* NOR core, gated by pd: PMOS 6x for the three-high stack
XC1   ckb f2 pd a1  vddd vss      bomaz_nor3  wn=0.15u wp=0.9u
XC2   ck  f1 pd a2  vddd vss      bomaz_nor3  wn=0.15u wp=0.9u
XP1   a1  p1 p1b p1e p1eb vddd vss  bomaz_clkgen_phase
XP2   a2  p2 p2b p2e p2eb vddd vss  bomaz_clkgen_phase

* non-overlap delay
* Taken from the driven late phase, so t_no counts from its real edge. The long-L pair gives
* ~3.5 ns at tt and tracks corners better than a chain of short inverters.
XF1A  p1  f1b  vddd vss           bomaz_inv   wn=0.15u wp=0.15u l=2.5u
XF1B  f1b f1   vddd vss           bomaz_inv   wn=0.15u wp=0.3u  l=1.5u
XF2A  p2  f2b  vddd vss           bomaz_inv   wn=0.15u wp=0.15u l=2.5u
XF2B  f2b f2   vddd vss           bomaz_inv   wn=0.15u wp=0.3u  l=1.5u

* comparator clock, nor(p1e, pd)
XK1   p1e pd k1 vddd vss          bomaz_nor2  wn=0.15u wp=0.6u
XK2   k1  k2   vddd vss           bomaz_inv   wn=0.15u wp=0.3u
XK3   k2  clkc vddd vss           bomaz_inv   wn=0.3u  wp=0.6u
.ends bomaz_clkgen
