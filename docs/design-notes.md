# Design notes

Each design failure met on the way: what failed, its cause, its fix. Newest last within each
block. Figures name the bench and corner that gave them (`signoff sim signoff/bomaz.toml BENCH
--corner C`, or a development deck under benches/dev, which is not committed).

## Deviations from the architecture (and why)

- **int1's Ci1 switch closes on p2, not p2e.** So that int1's loop is still closed when p2e
  opens int2's auto-zero switch and C2a takes x1's settled value. The switch is on the x1 side
  of Ci1, never on vg, so its charge never reaches vg's node and the integrated charge is
  untouched by its timing.
- **int2's Ci2 switch closes on p1, not p1e.** The comparator decides at p1e's fall (clkc). With
  Ci2's switch on p1e, int2's loop would open at the same edge as int1's auto-zero switch, whose
  charge kicks x1 (the inverter runs open-loop at ~14 mV/ns); x1 reaches vg2 through C2a with no
  switch, and int2's open-loop gain (~47 dB) would turn that into hundreds of mV at x2 while the
  comparator reads it. With Ci2's switch on p1, int2 stays in its loop for the ~1 ns between p1e
  and p1: x2 moves by only a2 times x1's kick and takes the comparator's kickback at a low
  impedance. What int2 integrates in that nanosecond is a near-constant error at int2's input,
  which the first integrator's gain divides at DC (no DC-density error).
- **The comparator resets in p1, not p2.** clkc = NOR(p1e, pd): it rises at p1e's fall (review
  finding R6) and stays high through p2, so a late decision has all of p2 to resolve, and the
  reset's kickback lands while int2's loop is closed.
- **Extra ports vgi on both integrators.** Each inverter's gate is its own port, tied to vg in
  bomaz_top, so that the phase-margin bench can break the loop at the gate (a high impedance)
  without a probe inside a cell.
- **A 0.5 pF load on x1 (in int1).** The p1 (auto-zero) loop has beta = 1 through the auto-zero
  switch; with only C2a on x1 its unity gain would sit above the switch's Ron*C pole at vg. The
  capacitor slows that loop (architecture, section 5: slow the loops rather than widen the
  summing-node switches).

## Failures

1. **A subcircuit parameter named `ln`.** ngspice stopped with "Expression err: ln" in the kit's
   MOS subcircuit. Cause: `ln` is ngspice's natural logarithm, so `l={ln}` is not a parameter.
   Fix: the cascode inverter's parameters are wni/lni, wpi/lpi, wnc/lnc, wpc/lpc.
2. **Global `.param` names in a deck.** `.param wn=...` in a development deck broke the kit's
   models ("Undefined parameter [l]"). Cause: a global parameter shadows names inside the kit's
   subcircuits. Fix: decks use distinct names (tclk, vcmv, ...), never short device-like ones.
3. **Brace expressions in `.control`.** `tran 2n {nclk*tclk}` inside `.control` gave "TSTOP is
   invalid". Cause: parameters are substituted in the netlist, not in control commands. Fix: the
   `.tran` line stands outside `.control` (run with `run`); figures that need a time compute it
   with `let` and pass it as `$&name`.
4. **Vectors lost across analyses.** In the gain and phase-margin decks a `let` vector (the
   trip point) was gone after the next `dc`/`op`. Cause: each analysis makes a new current plot.
   Fix: carry values across analyses in shell variables (`set v = "$&vec"`) or by plot name
   (`op1.vm_keep`).
5. **Bias: the PMOS diode at the wrong density.** vbp came out at 0.2 V (tt), 0.15 V below the
   best-gain point. Cause: the diode was sized at 6 times the PMOS cascode's current density (a
   W/L computed from the wrong side of the ratio). Fix: W/L = 0.5u/2u (1.8 uA per square, the
   cascode's), and the triode device under it swept for ~0.25 V of room: L = 10 um (8 um gave
   0.22 V, 12 um 0.29 V; bench benches/dev/bias3, tt).
6. **vtrip replica 16 to 20 mV below int2's trip point.** A quarter-W/L replica made by
   lengthening every device four times sat 16 mV (tt) to 20 mV (slow) low. Cause: the longer
   devices' threshold differs from the 2 um ones (short-channel roll-off). Fix: the replica is
   made of int2's own devices, four in series: 0.4 mV (tt), 1 mV (slow), 12 mV (fast) from
   int2's trip point (benches/dev/bias2).

### Sequencer (logic)

7. **RTL test: flops never reset at time zero.** pd was high from its declaration, so there was
   no rising edge for the asynchronous reset. Fix: pd starts unknown and rises at 1 ns.
8. **Icarus and Verilator counted differently.** Verilator missed pd's edge at time 0 and the
   glitch monitor fired a different number of times. Fix: pd rises at 1 ns; the monitor counts
   failures only.
9. **A 'pd pulse after dv' case landed before dv.** It waited 22 clocks, but dv is read high at
   the 27th. Fix: it waits 30.
10. **One reset inverter per flop.** dfflibmap put an inverter on each flop's reset pin, and abc
    did not merge them (8 inverters). Fix: `opt -purge` before abc leaves one shared inverter.
11. **A tie cell for en1's constant input.** `en1 <= 1'b1` needed a tie-high cell. Fix:
    `en1 <= ~pd`, which equals 1 in that branch and is the flops' existing reset net.
12. **Output buffers.** Yosys has no command that adds a cell on a port. Fix: rename the port's
    net, make a new port, connect them and `insbuf -buf sg13g2_buf_1 A X`.

### Clock generator, comparator and DAC

13. **Comparator stuck on its old decision, even at 10 mV.** A NOR SR latch sat directly on the
    StrongARM's outputs; its input capacitance depends on its state, so it loaded the ~2 fF
    output nodes unevenly, and a strong 1 um tail decided within 0.25 ns, before the input
    difference had built up. Fix: two equal inverters between the StrongARM and a NAND SR latch.
14. **Comparator wrong at 1 mV** (tt with a 1 um pair; fast with 0.8 um, one sign). Kickback left
    ~1 mV on the high-impedance vtrip node (1 MOhm / 200 fF in the bench) at the decision. Fix: a
    0.8 um pair and 0.6 um PMOS cancelling capacitors driven by the inverted clock: the kick fell
    from 2.6 mV to 0.3-1 mV, and every 1 mV case decides right (benches/dev/comp_kick, comp_dly).
15. **Comparator slow at slow with its common mode at 0.6 V** (27-30 ns for 1 mV): the PMOS
    pair's gate drive is 0.48 V there, below threshold at -40 C (an NMOS pair is worse at the
    realistic slow common mode, ~0.47 V, where it decides 1 mV in 2.2 ns). Not fixed: it is a
    corners item (pending), and a decision 30 ns late still leaves d1 time to settle.
16. **Clock generator's first cut: t_no 2.05 ns and an early-phase lead of 0.34 ns at tt.** The
    delay inverters were too short (L 1 um and 0.5 um). Fix: a 2.5 um / 1.5 um inverter pair for
    the non-overlap and a 1.1 um pair for the early-to-late delay: t_no 5.15 ns, lead 0.99 ns
    (tt; benches/dev/cdc_all).
17. **Complements skewed by up to 0.24 ns at slow.** The output drivers' NMOS was weak against
    their PMOS. Fix: driver NMOS 0.6 -> 0.8 um (0.4 um on the 50 fF drivers): 0.12 ns at slow.

### Whole macro

18. **The whole-macro transient stopped with 'timestep too small'** at a clock edge (node ibias
    at 3.9 us, then vcm at 1.95 us after decoupling was added). Cause: nodes held only by
    capacitors and open switches between phases. Fix: rshunt = 1 TOhm on every node (the
    project's [spice] options; a 26-clock run passed with it and failed without it at the same
    edge, benches/dev/mod_a and mod_b). The bias block also got 0.5 pF on vbn and vbp and 0.1 pF
    on ibias, against the inverters' drains coupling into the cascode gates.
19. **The same stop on node clk** in a full-length run (172 clocks) after the vddd cells' last
    changes, at the tenth clock edge, where a 26-clock run of the same deck passed. Cause: the
    clock node had only the 1 kOhm source leg and ~20 fF of gates, a ~20 ps node under a 1 ns
    edge. Fix: the benches give the clock pin its pad and route capacitance, 50 fF (the
    microcontroller's source drives it, so it is not counted in the macro's power). Runs to the
    failing edge passed with it, and also with abstol = 1e-10 or trtol = 1, which were not
    taken (they loosen the solver for every node; benches/dev/mt_1 to mt_4, tt).
20. **A whole-macro run takes 17 minutes at typical** (172 clocks, 71 235 time points, KLU;
    `signoff sim ... modulator --corner tt`, 1025 s). Most time points come after enable, while
    the loop converts (about 400 a clock, against about 120 a clock during reset). Not fixed:
    reltol = 1e-3 ran a 26-clock deck 2.6 times faster but is not taken until its effect on the
    density and the offset is measured.
