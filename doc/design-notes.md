# Bomaz design notes

Each design failure met on the way, with its cause and its fix, and each departure from the
plan. Figures name the bench and corner that gave them (`signoff sim signoff/bomaz.toml BENCH
--corner C`, or a development deck under benches/dev, which is not committed).

## 1. Deviations from the architecture

- **int1's Ci1 switch closes on p2, not p2e.** So that int1's loop is still closed when p2e
  opens int2's auto-zero switch and C2a takes x1's settled value. The switch is on the x1 side
  of Ci1, never on vg, so its charge never reaches vg's node and the integrated charge is
  untouched by its timing.
- **int2's Ci2 switch closes on p1, not p1e.** The comparator decides at p1e's fall (clkc). With
  Ci2's switch on p1e, int2's loop would open at the same edge as int1's auto-zero switch, whose
  charge kicks x1 (open-loop, the inverter slews at an estimated ~14 mV/ns: ~10 uA into ~0.7 pF); x1 reaches vg2 through C2a with no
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
- **A 0.5 pF load on x1 (in int1), switched in for the auto-zero phase only.** The p1
  (auto-zero) loop has beta = 1 through the auto-zero switch; with only C2a on x1 its unity gain
  would sit above the switch's Ron*C pole at vg. The capacitor slows that loop (architecture,
  section 5: slow the loops rather than widen the summing-node switches). In p2 it was 0.5 pF of
  the integrating loop's 1.3 pF and cost int1 its settling at slow (section 6), so an 8 um switch
  on p1e connects it to x1 only while int1 auto-zeros; its plate floats at the trip point
  through p2.
- **int1's cascodes at 20 times its inputs' width (36 and 72 um).** The plan gives the cascodes
  no size. At 12 and 24 um the NMOS cascode starved the input device while x1 slewed down in p2
  at slow (its source fell to 80 mV), and the settling error bent with the step (section 6).
- **Ci1 as eight units, Cs1 as two, the x1 load as two (0.25 pF each).** Every unit is its own
  instance, so each draws its own mismatch and the drawn array matches the schematic unit for
  unit. a1 = 2/8 exactly.
- **The vbn stack takes half its current from a PMOS on vtrip.** With a fixed share of the
  reference current, the NMOS input's room grew at slow (the inverters run at half their tt
  current there while the bias stayed put). The PMOS on vtrip (int2's trip-point replica) makes
  the stack's current follow the inverters' own. The other half still comes from the reference,
  so the stack has no zero-current state and starts with the bias. This is the one loop inside
  the bias block; it is listed for the next design review (design-review table, section 2).
- **No dummies on Ci1's floating plate.** The plan's first remedy for R10 made the bow worse (see
  failure 31). The Ci1 switch is sized alone instead (8 um halves on the drawn cell).
- **int1_bow is taken at X1 = +-0.19 V exactly**, from the parabola through the linearity
  bench's three points (failure 33 gives the reason).
- **The SNDR leaves DC out.** The SNDR script counts DC's three bins as distortion only when
  asked (`dc_is_distortion=True`, `--dc` on its command line). Counted by default, int1's
  systematic offset of about -1.2 mV (0.0034 FS) alone read as -40 dBc at -6 dBFS, and the
  offset row's own limit of 5 mV as -28 dBc; the offset has its own row, and an SNDR in the
  band is customarily taken without DC.
- **int2's capacitors at half the plan's size, from a 25 fF unit.** C2a 0.1 pF, C2b 25 fF and
  Ci2 0.2 pF (4 + 1 + 8 units of 25 fF, where the plan has 50 fF), a2 and b2 kept. C2a ties x1
  to int2's summing node with no switch, and at the plan's 0.2 pF the summing node's movement
  bent int1's charge at slow into a second harmonic (section 8.7). The smaller unit matches
  about 1.4 times worse; an error of a fraction of a percent in b2 = a1 a2 moves the noise
  transfer little (the planted fault of section 5, b2 at four times its value, costs about
  14 dB). int2's kT/C is shaped by int1's gain.
- **The agreement bench resets for four clocks from a running bias.** pd is low from the
  operating point, so the bias has settled at t = 0; rst falls 1 ns after the fourth clock edge,
  as the sequencer's flop drops it, and a dv marker rises 8 clocks later. 136 clocks run from
  the release (8, then the 128 bits of the density).

## 2. One decision per corner (review finding R6)

The plot below shows x2, clk and bs around clock 80 at tt, slow and fast.

![x2, clk and bs around clock 80 at tt, slow and fast](decision_corners.png)

It is generated by `benches/plot_decision.py` from the three modulator records of the run named
in the README's results table (`.ci/run` on a clean clone at commit d1a1ce8). int2 integrates in
p1 (x2 moves toward its new value), holds still to the end of p1, where the comparator decides
at p1e's fall, and bs moves just after clk falls. The kick on x2 after p1 is int2's loop opening
and int1's auto-zero switch opening, after the decision. vtrip is not in the record, so the plot
shows the bit, not the threshold (the gain bench puts vtrip within 1.4 to 6.0 mV of int2's trip
point).

## 3. Crossings

Each block's shortest bench was run once at the crossings that the ranges allow, outside CI,
with `make crossings` (the configuration crossings/bomaz_crossings.toml adds five corners to the
locked three). The table below gives the figures of the rows those benches carry. gain, pm and
linearity ran at commit 17883f3 (int1 extracted, as signed off). The power-down current and the
modulator at ff and sf ran at commit c53c7bd (int1 a schematic without its wire-load estimates,
the Ci1 switch at 4 um), and the modulator at fs at commit 6fa0cf3 (int1 extracted, 4 um).
Misses stand in the pending list.

| Figure (limit) | ff 1.08 V 85 C | ss bcs -40 C | ff wcs 1.32 V 85 C | sf 1.08 V 85 C | fs 1.08 V 85 C |
|---|---|---|---|---|---|
| int1 linear range below / above (0.24 V) | 0.223 / 0.186 | 0.269 / 0.329 | 0.317 / 0.251 | 0.225 / 0.194 | 0.195 / 0.243 |
| int2 linear range below / above (0.23 V) | 0.225 / 0.192 | 0.278 / 0.333 | 0.313 / 0.265 | 0.231 / 0.197 | 0.198 / 0.248 |
| int1 gain (dB) | 37.8 | 49.6 | 34.1 | 40.8 | 39.8 |
| pm_deg, worst (60 deg) | 111.8 | 105.8 | 114.3 | 107.0 | 106.9 |
| pm2_deg, worst (60 deg) | 117.4 | 106.6 | 121.8 | 116.1 | 108.2 |
| pm_az_deg, worst (60 deg) | 101.8 | 94.6 | 105.6 | 98.3 | 98.4 |
| int1_bow (0.5 mV) | -0.042 | 0.123 | not measured | 0.096 | 0.598 |
| Systematic offset, no mismatch (mV) | -1.13 | -1.23 | not measured | -0.90 | -1.20 |
| Power-down vdda current (uA) | 0.021 | 0.0003 | 0.029 | 0.006 | 0.007 |
| Modulator density at +0.25 FS (0.23 to 0.27) | 0.2476 | not run | not run | 0.2471 | 0.2462 |
| Modulator valid_clocks (32) | 27 | not run | not run | 27 | 27 |

The inverters' linear range at 1.08 V and 85 C falls short of the swing rows at ff, sf and fs:
four stacked devices with 0.14 to 0.18 V of room leave too little output span there. The bow
misses at fs. At ff with wcs passives the linearity bench refused to measure: int1's leak ate
the high preset, which reached 0.160 V against 0.19 V. The modulator's first run at fs stopped
at enable with a timestep too small on node ibias, because the bench's ideal current source
drove the opened pin (failure 35); it converted after the fix. The whole macro at ss with bcs
passives and at ff with wcs passives was not run.

Note that int1 is leaky with the wide cascodes' lower gain: the linearity bench's residual
offset moves by about 43 mV (tt) to 72 mV (fast) per volt of X1, input-referred, on the
extracted cell. The model (the next step of work) must carry it.

## 4. Failures

### 4.1 Integrators and bias, first cut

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

### 4.2 Sequencer (logic)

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

### 4.3 Clock generator, comparator and DAC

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

### 4.4 Whole macro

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

### 4.5 Benches

21. **Phase margin of 0.8 deg in the pm bench's first version.** The loop gain lay at 0 dB and
    -180 deg over a decade, with every node at 70-110 V for a 1 V injection. Cause: the two
    copies of the circuit (voltage and current injection) shared the 1 kOhm legs of vin, vcm
    and the references, so copy B's 1 A current injection reached copy A through vrefp and Cs1.
    Fix: each copy has its own 1 kOhm legs; pm_deg became 119-121 deg at tt (`signoff sim
    signoff/bomaz.toml pm --corner tt`). The double-injection formula itself was first checked
    on a one-pole loop (gm 1 mS into 100 kOhm || 1 pF): 40 dB at DC and a crossing at 117 MHz,
    as computed (benches/dev/tian, tt).
22. **pm deck: names ngspice reads otherwise.** A current source `IiB` collided with the bias
    source `Iib` (names are case-insensitive: "device already exists"), `ac$na.v(vg)` read a
    variable called `na.v`, and `if $pt eq 'p2_0'` never held. Fix: distinct names (Iref,
    VinjA, IinjB), both injections in one .ac run (no plot names to build), and numeric loop
    indices (`if $pt = 4`).

### 4.6 Corners, mismatch and layout

23. **The gain bench could not resolve the linear range.** At 50 to 60 dB a 0.5 mV sweep step
    moves the output by 0.15 to 0.5 V a point, so the range at slow was set by the step. Fix: a
    coarse sweep finds the trip point, then a 10 uV sweep over +-25 mV (gain, every corner).
24. **The swing could not be met with the first cut's cascodes at any room.** The saturation
    voltages of the four stacked devices summed to about 0.96 V at tt (inputs about 0.27 V
    each, cascodes about 0.21 V each), and supply, trip point and thresholds fix the inputs'
    overdrive. Fix: wide L = 2 um cascodes (int1 12u N, 24u P; int2 4u N, 8u P) and 0.14 to
    0.18 V of room for the inputs. The price is gain: int1's a0 fell from 47.3 to 38.9 dB at
    tt (gain, tt, slow, fast; development sweep benches/dev/bias_room).
25. **A fixed 0.5 uA in the vbn stack let the room grow at slow.** The inverters run at half
    their current there while the bias stays put, so the cascode's Vgs drops against the
    diode's (swing_lo 0.231 V at slow in one trim). Fix: about half the stack's current from a
    PMOS on vtrip. Too much of it failed the other way (0.29 V of room at fast with 0.5u/4u;
    swing_lo 0.221 V at fast with 0.5u/6u), so the PMOS is 0.5u/8u.
26. **The vtrip PMOS drew 2.6 uA in power-down** at fast: vtrip is parked at vss in pd, which
    turned it fully on into the grounded vbn. Fix: a series switch gated by pd (powerdown, fast).
27. **int2's trip point sat 23 mV (tt) to 37 mV (fast) above int1's**, and cost int2 its upper
    swing at fast (0.219 V). Cause: the 0.5 um N input is weaker per width than int1's 1.5 um.
    Fix: 0.6 um N input in int2 and in the vtrip replica.
28. **ngspice read `v(xa$k.xinv.sn)` as a variable named `k.`.** Fix: the gain bench measures
    both instances' nodes and picks one with `if`.
29. **The offset bench measured an offset the DAC never sees (R14).** With the references at
    vcm, d1's switch hardly conducts at mid-rail. Fix: references at vcm +- 0.35 V, q = 1 and
    vin at vrefp's level. The new bench gave the review's probe figures on the first cut
    (-2.26, -1.67, -2.44 mV at tt, slow, fast).
30. **The first linearity run preset X1 to +0.18 V where -0.19 V was meant** (vin above vrefp
    raises X1). The bench's own check of the state reached caught it. Fix: the high preset
    comes first, which also keeps vin below vdd at slow.
31. **Half-size dummies on f1 made the bow worse (R10's first remedy).** With 5u/5u dummies the
    bow less its static-gain part went from -0.55 to -1.07 mV at slow; N-only, P-only and
    unequal splits gave -1.0 to -1.1 mV. Each dummy half alone moved the offset by about
    +-10 mV, mostly gate feed-through that does not follow the main switch's X1-dependent
    charge. Fix: a narrow Ci1 switch. Its bow scales with width (about -0.087 mV/um at slow,
    +0.078 mV/um at fast, from 6, 10 and 14 um runs); 4 um halves leave under 0.3 mV.
32. **The 10 um Ci1 switch's constant charge set a -2.5 mV systematic offset at slow**, against
    +1.2 mV from the auto-zero switch (about +0.6 fC, +0.95 fC at fast, inside R5's 1 fC). At
    4 um the two cancel to within 0.04 mV at every corner, so the auto-zero switch kept its size.
33. **The bow read 1.1 mV at fast where the curve bows 0.33 mV.** The presets reached -0.19 and
    +0.17 V, and with a leak of about 55 mV/V (input-referred) the plain (lo + hi)/2 - mid
    counted the unequal presets as bow. Fix: the bow at exactly +-0.19 V from the parabola
    through the three points, the plain figure printed beside it; the high preset aims 10 mV
    past +0.19 V (linearity, tt and fast).
34. **The sequencer's netlist script failed once its docstring became a banner**: it took its
    argparse description from `__doc__`. Fix: a literal description.
35. **The modulator bench stopped at enable at fs, 1.08 V, 85 C** (timestep too small on node
    ibias at 1.37 us). Cause: the bench fed the pin from an ideal 1 uA source, and with the pin's
    branch opened in pd (R12) the node ran up to what the 1 TOhm shunt allows. Fix: the bench's
    reference is a PMOS mirror on vdda, as in the microcontroller.
36. **The pm bench read x1 38 mV off its target at slow on the extracted int1.** Cause: with
    KLU, the operating point failed (gmin and source stepping) and ngspice fell back to a
    transient one, which the 1 GH inductors never let settle; the deck took the result as the
    trip point. Fix: the pm deck selects Sparse, and checks every operating point against the
    inductor loops (each output must sit on vg plus its Vx within 1 mV) before it trusts it.
37. **LVS refused int1's estimated wire loads**, ideal capacitors that a drawn cell's schematic
    cannot hold. Fix: deleted once the layout matched; the extraction carries the wiring now
    (182 fF in all, against 70 fF estimated).
38. **DRC M1.d at every gate contact (12 markers).** The gate via stacks left 0.061 um2 of
    Metal1 against 0.09 um2. Fix: a 0.30 x 0.36 um Metal1 pad at each gate contact.
39. **DRC TM1.b (4 markers).** Top-plate tabs drawn as wires ran half a width past the track,
    about 1 um from the next plate. Fix: tabs drawn as boxes that stop at the track's centre.
40. **8.7 fF from vg to x1 in the first drawn array.** x1's TopMetal1 track ran beside three vg
    plates and x1's riser beside vg's; that capacitance is reset every p1, so it leaks about
    Cp/Ci1 of the state each clock. Fix: the x1 units on the other diagonal, the lower one
    leaving on its own path below the ring, vss between the x1 and vg risers: 4.4 fF (f1 to x1
    6.3 to 4.7 fF).
41. **int1.toml's phase-margin row failed with int2, the DAC and the bias listed as undrawn
    cells** ("has no layout yet"). Fix: only bomaz_int1 is listed; the pm deck includes the
    others' schematics, which signoff/bomaz.toml judges.
42. **Stretch row inverter_gain, one recorded attempt.** L = 2 um cascodes with the room of
    failure 24 gave 59.85 dB at slow (gain bench, schematic) but failed int1_swing_low there
    (0.223 V) and at tt (0.239 V), because the room grew to 0.17 V. With the room trimmed back
    the gain is 49.6 dB at slow on the extracted cell, against 60 dB: missed, printed only.

### 4.7 Model, SNDR script and sequencer flow

43. **The model deck's trip points vanished between analyses.** A `meas` result and a `let`
    vector live in the plot of their analysis, so the next `dc` hid them ("vm1: no such
    variable"), and the capacitances, computed after several `ac` runs, were never printed.
    Fix: each figure is copied into a string (`set`) or echoed at once.
44. **`wrdata curve$k.dat` wrote nothing.** ngspice read `$k.dat` as one variable name. Fix:
    the two integrators' steps are written out, and the files carry no extension.
45. **`.noise` gave no spectrum.** The input source had no AC value. Fix: `alter Vg1 ac = 1`
    before each noise run, and the spectrum is taken from the plot before the integrated one.
46. **The model bench stopped at -80 dBFS** ("no tone in band"): the sweep's lowest levels lie
    below the noise. Fix: the sweep names its coherent tone, which the SNDR script then takes
    without looking for the largest bin.
47. **A stale extraction in the development runs.** The first model runs used the netlists of an
    older sign-off folder, whose int1 still had the 4 um Ci1 switch (bow 0.516 mV at slow).
    Fix: fresh netlists through `signoff sim` after `make layout`.
48. **The agreement bench read dv at edge 14, not 9.** clk's first rising edge is at t = 0 and
    counts, and the reset covers edges 0 to 4. Fix: the expected edge is rstc + 8 + 2, with
    rstc read from the deck.
49. **The sequencer's first floorplan failed at the power grid** (PDN-0185, a 49.92 um core
    against about 54 um of TopMetal1 straps). Fix: a 61.44 um core with its corners on the
    track and row grid.
50. **The reset test failed on known outputs.** Icarus returns 1 from `$isunknown` of a
    concatenation of known bits. Fix: the reduction XOR, `(^{rst, rstb, dv}) !== 1'bx`.
51. **CI took 1946 s, over its 30 minutes.** The agreement bench's four simulations and the
    model's runs shared the cores with the whole-macro transients, which set the time, and
    stretched the slowest of them from about 1310 s to 1630 s. Fix: the model and agreement
    commands run at nice 10, and the model's loop interpolates in plain Python (0.3 s for 2^16
    clocks, against about 3 s with numpy's interp on single values): 1593 s. A second clean
    clone took 2034 s with every bench about a quarter slower. The modulator deck without its
    2 ns maximum step was tried at tt, alone on the machine, and stopped after 17 minutes
    without finishing (16 minutes with the step, beside the other benches): no gain there.
52. **The sign-off refused pending rows for the two stretch rows** ("nothing fails under the
    pending row"): a missed stretch row is printed and fails nothing. Fix: the rows left the
    pending list; the README and the datasheet give both misses.

### 4.8 int1's per-clock transfer and the spectrum (review finding R16)

53. **The transfer bench's first schedule read 13.6 mV of bend at slow.** It ran every test
    level in one transient, with one reset clock before each preset. int1's 1 um reset switch
    clears Ci1's 2 pF with a time constant of about 340 ns at slow, so X1 before each test
    clock kept up to 56 mV of the last level's state, and int1's leak read as bend. Fix: one
    transient a test level, each from the operating point with Ci1 cleared (`alterparam` and
    `reset` in the deck's loop), so the state before the test clock is the same at every level.
54. **x1 before the test clock moved with the test level by up to 35 uV.** vin steps in the p2
    before the test clock and reaches cs through the open sampling switch. This is a bench
    artefact (a real input moves 0.2 mV a clock), so the step is taken from the end of that p2
    to the end of the test clock's, after the feedthrough has settled into Ci1.
55. **int1's p2 step fell short by up to 12 mV of X1 at slow, and bent with the step.** Cause
    (section 6): at p2's start Cs1's plate steps by up to 0.7 V, vg jumps 0.26 V and x1 first
    follows it up through Ci1; the 12 um NMOS cascode on vbn then starves the input device (its
    source fell to 77 mV) and x1 slews down at 5 to 8 mV/ns. Fix, in three steps: cascodes three
    times wider (36 and 72 um) with the inputs 3 % wider; x1's 0.5 pF load switched in for the
    auto-zero phase only; the DAC's d1 switches three times wider.
56. **The first mend drew 14.96 uW at tt**, over int1's 14 uW share (project row int1_power):
    the inputs had been widened by 17 % with the cascodes tripled, and the wider cascodes alone
    raise the trip-point current by about 11 % (the input device sees more drain voltage).
    Fix: inputs 1.55/6.2 um, 13.35 uW at tt (gain bench, development run).
57. **With the cascodes mended, vg was still 2.2 mV from its trip point when p2 ended** at
    slow, closing with an 18 ns time constant, so the step still fell 1 to 2.6 mV short and
    bent by 1.24 mV. Cause: the 0.5 pF on x1 that slows the auto-zero loop (R3) is also 0.5 pF
    of the integrating loop's 1.3 pF. Fix: an 8 um switch on p1e connects it to x1 only while
    int1 auto-zeros (the auto-zero margin went from 93.6 to 90.8 deg at slow, pm bench,
    development run).
58. **The gain bench took 20 minutes a corner once x1's load had its switch**, against 22 s
    before: with every switch open, the load's plate cx floats, and at the sign-off's
    rshunt of 1 TOhm about a hundred of the sweeps' points failed their operating point (gmin
    and source stepping). Fix: rshunt 10 GOhm in the gain and model-block decks, 32 s at tt;
    a0 moved by 0.01 dB and the linear range by 0.1 mV (1 GOhm moved a0 by 0.07 dB).
59. **The model's auto-zero noise lost x1's load.** Its load was x1's capacitance in p2 plus
    vg's, which no longer holds the switched 0.5 pF. Measured as one node with the inverter's
    gate tied in, the auto-zero node read 0.6 pF, less than Cs1 and the load alone: the
    inverter's transconductance lags at its cascode pole and reads as -0.45 pF. Fix: the node
    is measured with the gate held apart, 1.41 pF at tt.
60. **The spectrum runs took 3.3 s a clock**, not the 2 s expected, while the model's block
    runs of three corners shared the cores. At that rate a 4096-clock record takes close to
    four hours, so the tt and fast runs were stopped by hand at about clock 210, and the slow
    run was given the priority (`make spectrum` at commit cf989e5).
61. **The slow spectrum run stopped at clock 2257 of 4110** (441 us) with 'timestep too small;
    trouble with node xref.gref', the benches' reference mirror node, as the review's run did at
    clock 3206, although gref now carries 1 pF to the mirror's supply. Not mended: the 1 pF
    is not the cure, and no run was left in the session to try another (a resistor in place of
    the ideal 1 uA source, or a mirror fed from a voltage). No transistor spectrum was obtained,
    so section 6.6 has no comparison yet (pending).
62. **The offset bench's operating point now converges only by ngspice's transient fallback**
    (a note of the sign-off at commit 16fdf72), most likely on x1's floating load plate, as in
    failure 58. Not mended in this step: the bench starts from reset and measures 20 clocks
    later, and its figures moved with the circuit, not erratically (1.40 / 1.06 / 1.63 mV
    against 1.42 / 1.09 / 1.47 mV before the mend); the gain deck's 10 GOhm would serve there too.

### 4.9 Bias kicks (review finding R22)

63. **A first control-block draft of the biasload deck read every decision as 0.** Cause: `>`
    in an ngspice `let` is output redirection, so `let q = v(q)[j] > half` wrote a file named
    after the threshold. Fix: the comparison is `gt`, and the phase-end sampling and the fit
    moved to benches/biasload_post.py.
64. **Removing XCn and XCp made the error worse, not better** (development run, slow): vbn's
    spread about its fit went from 0.43 to 6.6 mV and vbp's from 0.58 to 1.1 mV. Cause: the bias
    nodes settle with a time constant of a clock or more, so what is left at a phase's end is
    the kick's charge over the node's capacitance, and less capacitance leaves more.
65. **Larger decoupling cuts the error about in proportion, but slows the start from pd.**
    XCn and XCp at 2 pF each gave 0.107 / 0.235 mV (vbn / vbp, spread about the fit) and 5 pF
    each 0.057 / 0.106 mV at slow (development runs), against rows of 0.010 / 0.031 mV. At
    0.5 pF vbp already needs about 16 clocks from pd's fall to come within 2.5 mV of its value
    at slow (start-up run of the core, reset held), because a 0.5 uA branch pulls the cascode
    gates down from vdda. Not kept: 5 pF would take about four times as long.
66. **Parking 5 pF decoupling capacitors near the other rail in pd, switched to the bias nets
    when pd falls, did not speed the start.** vbp landed at 0.13 V and vbn at 0.67 V, as
    planned, but both stacks pull back only weakly through their long triode devices, and at
    clock 16 vbp was still 40 mV low and vbn 100 mV high (development run, slow). Not kept.
67. **Both stacks at four times their current (every width of the vbp and vbn stacks and the
    vbp mirror XMNm) stopped at clock 23** with 'timestep too small' on the benches' reference
    node xref.gref (R21), and gave no comparable record (development run, slow). Not pursued:
    it also edits the reference section.

### 4.10 The second harmonic at slow (review finding R25)

68. **int1's step after a change of decision differed by 2.9 mV of X1 from its step after
    the same decision** at slow (11.5 mV input-referred, section 8), which the transfer bench
    could not see: it always preceded the test clock by a clock of the test decision. Cause:
    9.8 fF of wiring between Cs1's plate (cs) and Ci1's plate (f1) in the drawn cell. f1
    floats through p1 while cs jumps from the last clock's reference to vin, so Ci1 takes
    9.8 fF times that jump. Not mended in the layout (section 8.4); the model's table now
    holds the step after both histories, so the model carries it.

69. **Long runs of the core stopped on the ibias pin and on the benches' mirror gate (review
    finding R21).** Cause: the pin sat on a few fF between the reference's drain and the series
    pd switch, a node that the solver could not hold. Fix: the pin lands on the reference diode
    (nr, held by XCr), with the pd switch in the common source of the diode and its mirror; the
    benches' reference drives its output gate through a unity buffer, with 50 fF on the pin.
    Development runs at slow then ran to their end (1038 clocks at 0 and +0.5 FS, sinc3 densities
    -0.00250 and +0.49524 FS; 1214 clocks of a tone). The spectrum bench rewrites its record every
    256 clocks.

70. **A DC run of the core at -0.5 FS stopped at clock 376 of 1038 at slow** ('timestep too
    small', node ibias; development run on commit d861676, the benches' buffered mirror and
    50 fF on the pin). The runs at 0 and +0.5 FS passed clock 512 and were stopped there. The
    pin's mend of failure 69 is therefore not enough for every long run (R21 stays open).
71. **int2's auto-zero switch at 4 um halves made int1's error in the loop larger**, not smaller
    (section 8.7, trial 'int2 auto-zero switch 4 um'). Not kept.
72. **The transfer deck with int2 itself as x1's load overshot the transistors.** With int2 in
    place of the grounded 0.2 pF, the model's table at slow gave H2 -66.5 to -66.8 dBc on the
    review's record (-10 dBFS, bin 5 of 4096, three phases) and -66.7 dBc on 2^16 clocks, and a
    DC even part of -0.00117 FS, against the transistors' -70.4 dBc and -0.00059 FS (the table
    as committed: -78.7 to -80.4 dBc, -0.00019 FS). int2 without the comparator beside it is
    not the loop's neighbourhood either (section 8.7). Not kept.

73. **`.ci/run` on a clean clone at commit 491590b ran 6161 s and was red.** The modulator
    transient and the agreement bench at tt passed their 40-minute limits and the transfer bench
    at tt its 20, while every bench and corner of the sign-off ran at once on 8 cores (a load
    near 30 to 40); the same circuits had passed in 3339 s at commit d861676. Cause: the benches
    share the cores with a few dozen ngspice runs of the model, agreement and transfer benches,
    so their times depend on what else runs. Measured alone at tt (signoff sim at commit
    7125eb2, on an idle machine): the modulator transient takes 37.6 processor-minutes against
    its 40-minute limit, the transfer bench 36 (6.2 minutes on its six cores) against 20, and
    the model bench 38 (6.5 minutes). So the limits, not the load alone, were wrong. Fix: each
    long bench's limit is set from its measured processor time with room for a loaded machine
    (modulator, model and agreement 90 minutes, transfer 60). The processor time itself is
    unchanged; cutting it is review finding R24's part of issue 11 (the sequencer through
    d_cosim in the modulator bench).

74. **A 1 um switch between C2a and int2's summing node was too slow at slow.** In the trial
    with C2a's plate on a quiet level in p2 (section 8.7) x1's auto-zero level at p1's end
    spread by 0.585 mV against 0.107 mV in the core as drawn, and int1's charge in the loop by
    0.9 to 2.7 mV. Cause: at 1.08 V and -40 C both halves of a 1 um switch at about 0.49 V sit
    near threshold, and C2a's whole charge goes through it in p1. Fix, in the trial: 8 um halves
    for p1 and 4 um for p2.
75. **The trial with 8 um switches stopped at clock 28 at +0.5 FS at slow** ('timestep too
    small', node ibias; R21). With the bias's pd switch replaced by 2 kOhm, and separately with
    20 fF on the common source node ns between the reference diode, its mirror and that switch,
    the same run passed 126 clocks. One trajectory only: it points at ns, a node of a few fF
    like the one that failure 69 removed, but does not show it. Not mended.

76. **The pm deck's phase margins read 20 to 35 deg high.** Its current injection took the
    return ratio as -(1 + i)/(-i) from i(Vj), the current through the 0 V source from the
    inverter's gate to vg. The return current flows toward the break, against i(Vj), so the
    ratio is (1 + i)/(-i). On a gm-C loop with its second pole at twice its unity gain (63.43 deg)
    the old arithmetic read 100.79 deg (the slip pm_return_sign applied to a copy, tt). On a one-pole
    gm-C loop with 60 fF on its gate it read a flat +13.6 dB from about 250 MHz up, where the
    loop falls at 20 dB a decade (a development deck, not kept). That is the lead and the return
    to 0 dB at 0.7 to 3 GHz that R15 saw. Failure 21's check on a one-pole loop did not catch it;
    its deck was not kept. Where nothing loads the gate side, i(Vj) is zero, the current ratio
    drops out and both signs agree, which a check of that kind would not tell apart. Fix: the ratio's sign, one pair of defined functions for every point, and a
    known-answer loop read first in the same deck, judged by the project row pm_known_answer
    (63.43 deg within 0.5 deg). Margins now 66.2 to 83.9 deg over tt, slow and fast, below 90 deg as a loop of poles
    gives (the crossings' table in section 3 still holds the old readings).
77. **int2 at half its capacitance had no 0 dB crossing in the pm deck.** With C2a, C2b and Ci2
    halved the old arithmetic's plateau rose above 0 dB (+1.1 dB at least, near 25 MHz), so the
    deck found no unity gain and int2_phase_margin was not measured. Neither 40 nor 80 fF more on
    x2 helped, and C2a and C2b halved with Ci2 kept read worse; the known-answer case of failure
    76 then showed the arithmetic at fault. With it mended int2 reads 79.0 to 79.5 deg at tt.
78. **The 20 fF on the bias's common source did not mend R21.** In the clean-clone CI run at
    commit 8f5735f the agreement bench's -0.5 FS run at slow stopped at clock 33 ('timestep too
    small', node ibias), and the sign-off ended in error. The same deck run alone stopped at the
    same instant (6.451 us), so the stop is repeatable. Single changes in copies of that deck:
    without the 20 fF, with the pd switch XMNs as 1 kOhm, with 1 pF in place of the bench's
    50 fF pin capacitance, with Sparse in place of KLU, and with a 50 kOhm filter before the
    mirror's gate each ran to the end; XMNs at 4 um by 0.5 um stopped at clock 20 on ibias.
    So did the deck as it failed with abstol 1e-11, with chgtol 1e-13 and with gmin 1e-11.
    The stop comes at a quiet instant, 6 ns after a clock edge with x1 settled: ibias sits at
    0.3614 V and ns at 1.2 mV, and neither had moved by 10 uV in the last 3 ns. Every one of
    these runs is one trajectory, and the failure 75 run that the capacitor let through was
    another, so none of them shows a cause; a stop on a still node points at the solver's
    convergence tests rather than at a fast edge. Fix: the capacitor removed, the cell back to the
    one every long run of the CI at commit 077aa0c finished on; R21 stays open.

79. **The pm deck's planted slips were not counted as caught.** In the clean-clone CI run at
    commit b2b9fbf the deck stopped with an error when its known answer missed, and the
    sign-off's fault check wants a row that goes from met to failed, not one that gives no
    value: both faults read 'no item went from pass to fail'. Fix: the deck prints the known
    answer and goes on, and the row pm_known_answer judges it; the fault with the loop's
    feedback turned round fails that row. The return ratio's old sign cannot be planted the
    same way: with it int2's loop shows no unity-gain crossing, so the deck gives no figure at
    all and the check reads an error. That slip stays a patch with a listed miss in
    signoff/pending (fault_pm_return_sign); run alone it read the known answer as 100.79 deg.

### 4.11 Long runs and processor time (review findings R20, R21, R24)

80. **Sparse did not cure the stops on ibias.** `make spectrum` at commit a2b48c9 ran the core
    on Sparse; at slow it stopped at 74.12 us (clock 379, 'timestep too small', node ibias).
    The same deck stopped on ibias again with KLU at 140.83 us (clock 721) and with the
    trapezoidal method at 316.70 us (clock 1621); with the pin's cap_cmim replaced by an ideal
    0.1 pF (a diagnostic, not a mend) it ran past clock 420 and was then stopped. The failing deck
    of failure 78 stops at the same instant (6.45121 us) on every rerun, and also with a hundred
    Newton iterations a time point in place of ten, so the solver finds no solution at any step
    there rather than converging slowly. At that instant every node near the pin is still
    (ibias 0.3614 V, ns 1.2 mV, each within 1 uV over the last 3 ns). The same deck ran to its
    end with the pin's cap_cmim 0.5 % larger, with an ideal capacitor in its place, and with a
    stop and resume at 6.40 us: any small change moves the trajectory past the instant, so none
    of these runs shows a cause. Fix, for the spectrum bench only: a record that stops with
    'timestep too small' is run again from the start on the other solver. R21 stays open.
81. **One offset sample reached its operating point only through ngspice's transient
    fallback** (tt, sample 4, clean-clone CI at commit b2b9fbf, reproduced at a2b48c9). The clock
    started low, so the operating point was taken in p2, where x1's load plate is held only by
    open switches; repeated runs put it anywhere from 0.24 to 0.49 V. Nodesets, Sparse and no
    rshunt all still failed; a 1 GOhm resistor from the plate to x1 (a diagnostic copy) let it
    converge at once. Fix: the deck's clock starts high, so the auto-zero switches tie the plate
    to x1. All 90 samples now converge by gmin stepping. Sample 4's earlier figure was sound:
    -1.2272 mV against -1.2278 mV with a proper operating point.
82. **The offset bench's step a clock is not constant after reset's release.** At tt it drifts by
    about 0.009 mV a clock, so a short window gives a different figure depending on where it
    sits (clocks 3 to 5 after the release read 0.03 mV high on the row). The cause was not
    found. Fix: the bench reads the steps of the seventh and eighth clocks, at the centre of the
    former eight-clock window, and runs 8 clocks in place of 14 (section 9.6).
83. **With d_cosim in the deck the analog core ran at trtol 1.** ngspice lowers trtol from 7 to
    1 once any XSPICE device is present, which tightens the step control of every node. A
    38-clock development copy of the modulator bench took 202 processor-seconds at tt, and 112 s
    with `set xtrtol=7`. Fix: the deck sets xtrtol=7, as every other bench runs.
84. **bomaz_seq_out was an unknown subcircuit under the sign-off.** The sign-off's cells file
    carries each listed cell and the subcircuits it instantiates, not the rest of the cell's
    file. Fix: the modulator deck includes build/cells/bomaz_seq.spice itself.
85. **Without the flops, clk's edges came 28 ps early at tt** (commit 61ae3f3), because the
    flops' clock pins no longer loaded the 1 kOhm clock drive. Fix: 22 fF on clk (8 x 2.77 fF,
    typical Liberty). The edges then came within 5.7 ps at tt, 0.5 ps at slow and 11.6 ps at
    fast.
86. **The biasload bench cannot run at reltol 1e-4.** At tt and fast its figures moved by at
    most 1.5 uV against reltol 1e-5, but at slow vbn's spread about its fit fell from 0.621 to
    0.528 mV and vbp's from 0.566 to 0.446 mV (`signoff sim` at commit 4e1260f, a copy with the
    deck's reltol changed). The deck keeps 1e-5.
87. **The spectra ran at a fifth of a core for their first half hour.** Every command of one
    shell session shares one scheduling group, and the group's share was split among the three
    spectra and the development runs started beside them. Fix: the spectra's group took a nice
    value of -5 through /proc/PID/autogroup.
88. **One reset clock in the transfer deck moved its points at slow.** To cut the model's
    transfer runs by a fifth, a trial deck released reset after one clock in place of two. At tt
    and fast x1's step moved by at most 5 and 7 uV, but at slow X1 before the test clock moved
    by 0.08 to 0.58 mV and the step by up to 17 uV, as large as the bend row's limit, and the
    model's SNDR by -0.32 dB (`signoff sim` at commit 4e1260f with the deck changed, against the
    same bench on the committed deck). The deck keeps two reset clocks.
89. **Every stop on 'ibias' was a NaN in the whole solution.** The failing deck of failure 78
    (agreement at -0.5 FS, slow, KLU) stopped at 6.45121 us again; `show all` after the stop
    gave NaN for the current of every device. The node list of these decks begins with the
    sources' nodes and the reference's, and ibias is the first node that no source holds, so
    ngspice's convergence test named it first. With every node held by a source at its value at
    the last accepted time point, one operating point evaluated every device to a finite value.
    At that instant the clock generator's non-overlap delay was switching (f2b at 0.565 V rising
    0.21 V/ns, f2 starting to fall, the NOR3 stack node below it at 0.47 V) with 0.6 ns steps.
    Cause, as far as it was found: ngspice evaluates the kit's compiled MOS models at the last
    Newton iterate and, after a failed time point, starts the smaller step from that iterate, so a
    NaN never leaves the solution (its transient loop and its loader for compiled models, read in
    ngspice's source). Which device gave the first bad iterate is not known. Fix: long runs
    leave a checkpoint every 256 clocks and resume from it on the other solver (section 9.1).

### 4.12 Decimation filter

90. **The reset test raced its own stimulus.** Four checks failed 1 ns after a rising edge with
    dv low and the PCM word not yet cleared. The test moved dv 1 ns after the edge, the same
    instant as its check. Fix: the reset test moves dv 2 ns after the edge.
91. **Detailed routing took most of the filter's flow.** The first run, with the stock
    speed-oriented synthesis (6871 cells, 97 000 um2, 66 % of a 380 um core), needed four
    routing passes: 7 min 47 s of 10 min 8 s, 1106 processor-seconds. Fix: ABC_AREA = 1 (5915
    cells, 86 034 um2) and a 430 um core at 50 %. Routing then took 3 min 46 s and the flow 589
    processor-seconds (`signoff sim` at commit 50c5b29).
92. **The clock tree's dummy loads left drivers without parasitics.** The timing script stopped
    on 39 unannotated drivers (clkload0 to clkload38), whose outputs drive no net. Fix: CTS_ARGS
    with -dont_use_dummy_load and otherwise the stock arguments. The check that every driver is
    annotated stays as strict as the sequencer's.

### 4.13 The inverters' inputs (review finding R29), not landed

The attempts below were made on the branch inv (last commit fd5cff9). The third was merged for a
clean-clone CI run at commit 76e7c39 and taken back out (failure 100), so the landed circuit
still has the inverters of section 6. The figures are the gain bench's with int1 extracted,
against 43.73 / 57.84 / 38.53 dB of gain at tt / slow / fast before.

93. **A header source did not keep the inputs in saturation with the swing** (first attempt, a
    development deck of one inverter with ideal biases set for 0.25 V of swing). At tt the N
    input's margin (drain room less the model's vdss) was -0.104 V (-0.092 V without the
    header) and the gain 35.9 dB. Below the trip point the output has about the N input's VGS
    less its vdss, less about 0.12 V for the cascode. Capping the current lowers VGS, and the P
    input's gm no longer counts at DC.
94. **0.13 um N inputs on the old bias broke the swing at fast** (second attempt, schematic
    int1). The short device's halo raises VGS less vdss: the margins at tt were +0.022 / +0.059
    V, but at fast the swing fell to 0.210 / 0.238 V.
95. **At fast no size keeps the N inputs in saturation with 0.24 V of swing** (third attempt:
    0.13 um N inputs, cascode gates from two ground-referenced NMOS diodes fed by a PMOS mirror,
    int1 redrawn). The N margins were +0.008 / +0.123 / -0.103 V for int1 and +0.015 / +0.119
    / -0.085 V for int2 at tt / slow / fast, int1's gain 52.30 / 58.26 / 40.25 dB. With ideal
    biases at every size swept the N margin at fast was -0.02 V at best (only with inputs too
    small for 85 uS of gm at slow) and the gain at most 50 dB.
96. **The schematic's single 72 um cascode finger did not match the six drawn.** With the landed
    sizes the schematic gave a trip point of 0.504 V, 8.96 uA and the P input in triode, against
    0.554 V and 11.13 uA with six fingers, as the extracted cell does. The kit's model depends on
    each finger's width. Fix, on the branch: finger counts in bomaz_cinv.
97. **int2's auto-zero loop had 46 deg at slow** with the third attempt's inputs, lower current,
    2 um cascodes and a 1 um auto-zero switch. Fix, on the branch: 1 um cascodes and a 2 um
    switch, 69 deg.
98. **The pm deck's tt operating point failed with the third attempt's int1 extracted.** In p2
    the x1-load plate floats, held only by leakage, at the sign-off's 1 TOhm; the deck converged
    under KLU and at 10 GOhm (the known-answer loop 63.442 deg against 63.435).
99. **M2.b spacing at the 0.13 um input's gate riser.** Fix, on the branch: the gate is
    contacted over the rail strip.
100. **The third attempt failed the SNDR row at slow.** The clean-clone CI run at commit 76e7c39
    gave the model 65.99 dB at slow against 68 dB, with distortion at -65.94 dBc: int1's bend
    at slow rose from 0.0166 to 0.2793 mV, with gm at 87 uS against 102 uS before. The bias
    rows rose to 1.52 mV (vbn) and 2.99 mV (vbp), and the planted bias fault no longer applied
    to the new bias cell. Every other locked row held (offset -2.32 mV, power 25.8 uW, wake-up
    27 clocks, phase margins 76.9 / 80.9 / 69.1 deg at worst). The merge was reverted; R29
    stays open with the landed circuit.

### 4.14 Logic flows

101. **The shared flow script first turned the sequencer's recovery and removal checks off.** The
    sequencer and the filter now share one flow and timing script (flow/block_flow.sh). The
    filter's own script had set OpenSTA's recovery and removal checks on; carried over as a
    per-block switch, it set them off for the sequencer, whose worst setup slack at slow then
    read 155.20 ns against 154.86 ns. OpenSTA has them on by default. Fix: the switch is gone,
    and both blocks keep the default; the sequencer's slack is again 154.86 ns (`signoff sim` of
    seq_flow).

## 5. Planted faults

Two faults stand in the sign-off's configurations. In signoff/bomaz.toml the vbn stack's
triode device is drawn at 12 um instead of 4 um (the first cut's mistake, R9), which must fail
int1_swing_low. In signoff/int1.toml one Ci1 unit of the array is drawn as a dummy, which LVS
must refuse. A wider auto-zero switch (40 um halves, sized for slow) moved the offset to
14 to 18 mV on the schematic, but it was not kept as a fault: every bench simulates int1's
extracted netlist, which a patch to the schematic does not reach. A summing-node switch on the
late phase (int1's auto-zero switch on p1 instead of p1e) moved the offset by only 0.1 to
0.3 mV at tt, slow and fast, and was not kept either.

Seven more faults came with the model, the SNDR script and the sequencer. The SNDR script's
three (the SNDR off by a factor of 2, a swapped bitstream polarity, and the truncated-record check
removed) are patches to bomaz/sndr.py that its own tests must fail; tests/faults/make_sndr_patches.sh
builds and checks them. A slip in rtl/bomaz_seq.sv that raises dv one clock early must fail the
sequencer's bench. The circuit fault that must move the model is int2's C2b drawn at C2a's size
(its line copied from the one above): b2 becomes 0.5 against a1 a2 = 0.125. In the run at commit
fbc4ac7 every one was caught; the C2b slip gave the model's SNDR 61.1 to 62.0 dB over the three
corners. int2's capacitors reach the model only through the block deck (the transfer deck holds
stand-ins for them), so the fault is now aimed at the loop bench, which runs that deck alone and
the model noise-free with int1's input exactly Cs1 (u - Vref y) (project row loop_sndr, 68 dB).
With the slip it reads 65.03 dB at tt, 74.18 dB at slow and 62.76 dB at fast (`signoff sim` on a
patched copy at commit 4e1260f), against 82.92 dB as drawn at tt; it is caught at tt and fast. Two slips in int1 were tried first and not kept, because the model's SNDR hardly
moved (model bench on fast-corner netlists edited by hand): its N cascodes at 0.5 um gave
72.88 dB against 72.93 dB, and both cascodes at 0.13 um 71.30 dB. The loop's second-order shaping
tolerates int1's gain falling from 34 dB well below 30 dB.

## 6. int1's per-clock transfer (review finding R16)

### 6.1 The transfer bench

The transfer bench (`transfer`) runs int1 with its real vin switch, the DAC, the clock generator
and the bias, and int2's C2a and C2b as loads, for five clocks from the operating point: two of
reset, a preset clock that moves X1 to -0.16, 0 or +0.16 V, one clock at u = y with the decision
held, and the test clock at one of seven input levels from -0.35 to +0.35 V. Each level is its
own transient from the operating point, so X1 before the test clock is the same at every level.
x1's step over the test clock, less its straight line over the levels and divided by the line's
slope, is the bend, input-referred. The row takes the worst bend over the -6 dBFS tone's levels
(-0.175 to +0.175 V) at the states that each decision reaches in the loop: +1 from X1 at or
above 0, -1 from X1 at or below 0. From the other side the test clock would carry X1 to 0.3 V,
past the range the loop keeps it in, where the inverter leaves its linear range. Both parts are
printed as well: the bend common to the two decisions and the part that changes sign with them.

The limit, 0.017 mV, is where the model with an ideal loop and a parabolic bend, the same at both
decisions, puts the harmonics at -80 dBc at -6 dBFS; a bend that changes sign with the decision
reaches -80 dBc only at about 0.07 mV, because the loop shapes most of it away.

The deck runs at reltol 1e-5 and vntol 1e-7, and the model, agreement and spectrum benches run
the same deck for their tables (the agreement bench at its two inputs only). On one netlist at
slow (int1 with the wider cascodes, development runs) it gave a worst bend of 1.2334 mV and
parts of 0.746 / 0.8644 mV, and at reltol 1e-6 and vntol 1e-8, in twice the time, 1.2414 mV and
0.7513 / 0.8713 mV: the bend moves by less than 8 uV, a sixth of the 0.05 mV that the bench must
resolve. A tighter run still (reltol 1e-7) stopped short of its end and gave no figure. The
sign-off's default reltol of 1e-4 moved x1's step by up to 57 uV against reltol 1e-6 with
abstol and chgtol tightened too (first cut, two levels at slow).

### 6.2 Cause

Each trial below changes one thing in a copy of the extracted netlist at slow (widths edited in
place, junction areas left as drawn) and runs the test clock from X1 = 0 at reltol 1e-5. The
table gives X1's error after the test clock, the step less a1 (u - y Vref), in mV, with q = 1.

| Trial | u = -0.35 | -0.175 | 0 | +0.175 V |
|---|---|---|---|---|
| First cut, as drawn | +11.77 | +6.02 | +2.71 | +0.82 |
| vin switch ten times wider (160 um halves) | +15.33 | +7.88 | +3.35 | |
| DAC's d1 switches ten times wider | +9.59 | +4.69 | +1.93 | +0.46 |
| p2 65 % of the period (clk's duty cycle 35 %) | +3.57 | +1.55 | +0.72 | |
| p2 35 % of the period | +52.7 | +29.7 | +15.0 | |
| Clock period doubled | -2.06 | -1.66 | -1.22 | -0.75 |
| Inverter twice as wide (all four devices) | -1.80 | -1.49 | -1.11 | -0.70 |
| No load on x1 | -0.15 | -0.68 | -0.77 | -0.59 |
| Cascodes twice as wide | +3.31 | +1.45 | +0.45 | |
| Cascodes three times as wide | +2.61 | +1.27 | | |
| Cascodes four times as wide | +4.17 | +2.51 | +1.49 | |
| Inputs 15 % and cascodes three times wider | +0.36 | -0.13 | | |
| Inputs 20 % and cascodes three times wider | -0.10 | -0.41 | -0.48 | |

The vin switch, whose halves both sit near threshold at mid-rail at slow, is not the cause: ten
times its width made the error larger (its junctions load cs). The d1 switch's share is small.
The error follows p2's length, and with the clock slowed to half it is a straight line (the
finite gain), so it is int1's own settling in p2, and it is large-signal: at p2's start Cs1's
plate steps by up to 0.7 V, vg jumps by 0.26 V and x1 first follows it up through Ci1, then the
12 um NMOS cascode on vbn limits the pull-down while its source falls to 77 mV, and x1 slews at
5 to 8 mV/ns (waveforms of the first cut at u = -0.35). A larger step slews longer, so the error
grows faster than the step: the bend. Blank cells are levels that a trial did not reach before
it was stopped.

### 6.3 Attempts at the bend row

The three attempts after the first cut, each measured with the transfer bench at slow on the
drawn and extracted int1:

| Step | Worst bend at slow (row 0.017 mV) | Run |
|---|---|---|
| First cut | 2.05 mV | development run, reltol 1e-6 |
| 1. Cascodes 36 / 72 um, inputs 1.55 / 6.2 um | 1.24 mV | development run |
| 2. x1's load switched in for the auto-zero phase only | 0.046 mV | development run at commit cf989e5 |
| 3. DAC's d1 switches three times wider | 0.032 mV (0.048 at tt, 0.050 at fast) | `.ci/run` on a clean clone at commit 16fdf72 |

A trial of the third step on the second's netlist halved the remaining bend at X1 = 0. The row
still misses at every corner, by a factor of 2 to 3, and stands in signoff/pending. What is left
lies between the two limits of section 6.1: above 0.017 mV, where a bend common to both decisions
reaches -80 dBc, and below 0.07 mV, where one that changes sign with the decision does. The model
carries it in its table, so the SNDR row sees it. The next steps would lengthen p2
(the trial at 65 % of the period gave a third of the error) or give int1 more current, which its
14 uW share at tt no longer allows (13.35 uW now).

### 6.4 The model carries the transfer

The model now takes int1's measured transfer in place of an exact Cs1 (u - y Vref) and of the
drift that the linearity bench gave it: for each decision and each of the three states, the
input q(u) that moves the model's own integrator, with its static curve, from the measured
state to the measured end of the test clock. Between the grid's points q is interpolated in u
and X1. Its distortion term therefore holds the bend.

### 6.5 The benches' reference

The long slow run of the review stopped at clock 3206 with 'timestep too small' on gref, the
benches' PMOS mirror node, fed by an ideal 1 uA and nothing else. gref now carries 1 pF to the
mirror's own supply, in one subcircuit (benches/reference.spice) that the modulator, agreement
and spectrum benches share. That did not cure it: the slow spectrum run stopped on the same node
at clock 2257 (failure 61).

### 6.6 Transistor spectrum against the model

`make spectrum` runs the analog core (int1 extracted, every other leaf a schematic) for 4096
clocks of a -6 dBFS tone at 3.75 kHz after reset, noise-free, and the model on the same record
and window at the transistors' tone phase and eight others. It ran once, at commit cf989e5 (int1
mended, the DAC's d1 switches still at their first width). No corner finished: slow stopped at
clock 2257 (failure 61), tt and fast were stopped by hand at about clock 210 (failure 60). The
comparison stands in signoff/pending.

### 6.7 The SNDR rows

With int1's measured transfer in the model, the SNDR at -6 dBFS is 76.47 / 77.53 / 74.51 dB at
tt / slow / fast (`.ci/run` on a clean clone at commit d1a1ce8), harmonics -83.1 / -83.2 /
-80.7 dBc. The row (68 dB) and the stretch row (74 dB) are met at every corner. The stretch
row's attempt was the same mend: before it the model gave 72.93 dB at fast with the inverter
noise at -76.1 dBc (commit fbc4ac7), and with int1's higher gm at fast (109.7 against 72.2 uS)
its noise estimate fell to -78.4 dBc. The model of that earlier run never saw the bend, so its
figures are not a like-for-like comparison.

## 7. Bias kicks (review finding R22)

### 7.1 The biasload bench

The biasload bench (benches/biasload.sp, with benches/biasload_post.py) runs the analog core as
the agreement bench builds it, converting a -6 dBFS tone with one period in the 64 clocks that
follow reset's release, at reltol 1e-5. Each bias is read 2.3 ns before each clk edge, ahead of
the early phase's fall. int1 auto-zeros at p1's end and integrates at p2's end, so what moves
its transfer is each clock's p2-end value less the same clock's p1-end value. A part of that
which is linear in the input, the decision and X1 before the clock only moves int1's line
(offset, gain and leak), so the rows judge the spread of what is left about a least-squares fit
in those three. The raw spread, the difference between the two decisions' means and the fit's
slope in X1 are printed beside it. At slow with the cell as committed, a development deck at
reltol 1e-4 gave raw spreads of 3.8 mV (vbn) and 4.7 mV (vbp), slopes of 16 and 22 mV per V of
X1, and spreads about the fit of 0.43 and 0.58 mV.

### 7.2 int1's sensitivity and the limits

A copy of the transfer deck (build/, reltol 1e-5, X1 = 0 before the test clock) put a 1 mV step
into int1's own vbn or vbp through a voltage source in series with the net, 10 ns after p1's end
of the test clock, and read x1's change at p2's end, divided by the line's slope. The table
gives the result in mV input-referred per mV of bias at u = -0.175, 0 and +0.175 V.

| Corner | vbp | vbn |
|---|---|---|
| slow | 0.044 | 0.21 to 0.24 |
| tt | 0.18 | 0.94 to 0.98 |
| fast | 0.52 to 0.54 | 1.61 to 1.64 |

vbn moves int1 most because the input NMOS runs close to its triode edge (its drain sn sits near
0.15 V at slow), so a millivolt on the cascode's gate is almost a millivolt of the input's
drain. The rows take the bend row's 0.017 mV over the worst sensitivity: 0.010 mV for vbn and
0.031 mV for vbp. vtrip only sets the comparator's threshold, which both integrators' gains
shape away, so its error is printed without a row.

### 7.3 Status

The bench's figures at each corner follow, in mV (`signoff sim signoff/bomaz.toml biasload`,
on the cell of commit 73fa399, decoupling 0.5 pF).

| Corner | vbn raw | vbn about the fit | vbp raw | vbp about the fit | vtrip raw |
|---|---|---|---|---|---|
| tt | 4.61 | 0.381 | 5.67 | 0.630 | 5.89 |
| slow | 3.84 | 0.430 | 4.69 | 0.586 | 1.84 |
| fast | 5.46 | 0.393 | 6.62 | 0.609 | 7.40 |

The rows are not met, and they stand in signoff/pending. The spread about the fit still holds
the linear memory of earlier clocks: on the fast record, a fit that adds the previous three
clocks' input, decision and X1 left 0.18 mV (vbn) and 0.37 mV (vbp) of the 0.39 and 0.61 mV,
still more than ten times the rows. Capacitance alone would need about 25 to 30 pF on vbn to
reach its row (section 4.9, failure 65), which the start from pd cannot afford, so the
decoupling stays at 0.5 pF. What remains open is a lower impedance at both nets (the stacks' own
current, or a follower at each gate), or more room under int1's NMOS input so that vbn moves it
less, each weighed against the start-up and the linear-range rows.

## 8. The second harmonic at slow (review finding R25)

### 8.1 The transfer bench after either decision

The transfer deck's clock 3, the clock before the test clock, now takes the decision yq times
the deck parameter `history` (+1 the same decision as the test clock, -1 the other), with
u = y Vref as before, so X1 hardly moves in it. The deck's own loop runs `history` = 1 alone,
so the bend row's runs are unchanged (the same figures to the 1 uV that the log prints, at
slow). The model's own runs of the deck (model, agreement and spectrum benches) run both
histories. The memory term is the test clock's step after -1 less its step after +1, divided by
the slope of the +1 line over u, as the bend is.

### 8.2 The memory term

The table below gives the term input-referred at slow, on the deck's seven levels, at the
states that each decision reaches. Its mean, odd and even parts are those of a least-squares
parabola over u. Clock 3 after a change of decision ends 2.9 to 3.2 mV of X1 away from clock 3
after the same decision, and the test clock makes up the same amount.

| Decision, X1 before | At u = 0 | Over the levels | Odd part | Even part |
|---|---|---|---|---|
| +1, 0 | +11.42 mV | +11.39 to +11.63 mV | +0.33 mV/V | +0.53 mV/V^2 |
| +1, +0.16 V | +11.54 mV | +11.47 to +11.77 mV | +0.42 mV/V | +0.61 mV/V^2 |
| -1, 0 | -11.42 mV | -11.62 to -11.40 mV | -0.30 mV/V | -0.46 mV/V^2 |
| -1, -0.16 V | -11.32 mV | -11.51 to -11.32 mV | -0.24 mV/V | -0.45 mV/V^2 |

The term changes sign with the decision, and what is common to the two decisions is under
0.02 mV at the mean, 0.02 mV/V odd and 0.04 mV/V^2 even. In the loop, y[n] times a constant
taken only when y[n-1] differs is (y[n] - y[n-1])/2 times that constant: a first difference of
the bitstream that the feedback DAC adds to itself, which is linear. Only its small shape over u
can add distortion. (Transfer deck at slow with both histories, reltol 1e-5, on the netlist of
the sign-off's model run at commit fdc7c4c; development run.)

### 8.3 Source

Each trial below changes one thing in a copy of the deck or of the netlist at slow and runs the
test clock from X1 = 0 at u = -0.35, 0 and +0.35 V after both histories, at reltol 1e-4. The
table gives the memory term's mean over those levels.

| Trial | q = 1 | q = 0 |
|---|---|---|
| As drawn | +11.480 mV | -11.481 mV |
| Ideal references (0 Ohm in place of 1 kOhm) | +11.474 mV | -11.480 mV |
| Ideal bias (vbn 0.4636, vbp 0.3547, vtrip 0.4913 V from sources) | +11.750 mV | -11.738 mV |
| x1's load switch ideal (10 Ohm, no charge) | +11.487 mV | -11.499 mV |
| DAC's d1 switches ideal | +11.475 mV | -11.478 mV |
| vin switch ideal | +11.495 mV | -11.497 mV |
| d2's reference switches removed | +11.480 mV | -11.484 mV |
| Ci1's switch ideal | +11.515 mV | -11.516 mV |
| Extracted 9.76 fF between cs and f1 removed | -0.237 mV | +0.222 mV |

None of the references, the bias, the DAC or the switches carries the memory; the coupling
between Cs1's and Ci1's bottom plates carries all of it. Through p1 the Ci1 switch is open and
f1 floats on Ci1, while cs is pulled from the last clock's reference to vin, a jump of
u[n] - Vref y[n-1]. The coupling moves Ci1's charge by 9.76 fF times that jump, and p2 does not
give it back because f1 is then held by x1. Between the two histories the jump differs by
2 Vref, 0.7 V, so X1 differs by 9.76 fF / 2.2 pF x 0.7 V = 3.1 mV (2.9 mV measured). The
schematic has no such capacitor, and the waveforms show it: cs is within 20 uV of vin at p1's
end after either decision, and vg within 50 uV of its trip point, while f1 - vg moves by
-2.0 mV after the same decision and +1.0 mV after the other through that p1.

### 8.4 Mend, for the layout

The mend is in int1's layout, which is not redrawn here. In layout/bomaz_int1.py the cs and f1
bottom-plate nets run side by side twice: as Metal3 tracks 0.8 um apart in the gap under the
array's middle row (`ty = gap_bottom(r) + 0.5 + 0.8 * index`, cs and f1 both in row 2), and as
the last two Metal4 risers beside the array (`RISERS = [..., 'f1', 'cs']`, 2.5 um pitch), each
the array's height. The change: put vg's riser between them (`['cx', 'vss', 'f1', 'vg', 'cs']`)
and a vss Metal3 track between the two tracks of row 2. vg's coupling to either plate only adds
to Cs1 or Ci1. The extracted cs-f1 capacitance should fall below 0.2 fF, which leaves the
memory term at the 0.23 mV that the trial without it left. The extracted share of each route was
not measured.

### 8.5 The model's table after both histories

The model's table now holds q(u, y, X1) after a clock of the same decision and after one of the
other, and the loop reads the second when y[n-1] differs from y[n]. Both come from the same six
runs of the deck, each with both histories, so the runs are not more in number but twice as
long. To pay for that, the model's runs use reltol 1e-4 in place of the bend row's 1e-5. The
comparison at slow over all six runs, both histories and seven levels:

| Figure | reltol 1e-5 | reltol 1e-4 |
|---|---|---|
| One run, 14 transients | 294 to 315 s (two runs at once) | 122 to 196 s |
| Largest change of x1's step | | 7 uV |
| Largest change of the step's bend | | 3.4 uV |
| Largest change of the memory term | | 5 uV of x1 |
| Model, 2^16 clocks at -10 dBFS: H2 after both histories | -79.0 dBc | -78.4 dBc |
| Model, DC even part | -0.00019 FS | -0.00020 FS |

The 1e-5 runs shared the machine with one more run of the deck than the 1e-4 runs did, so their
times are not like for like. One model run before this change took 7 transients at 1e-5 in
about 150 s, so the model's table costs about 15 % more processor time than before.

### 8.6 What the memory term does not explain

The memory term is not the slow second harmonic. The model with both histories in its table
gives, at slow, H2 -78.4 dBc on 2^16 clocks at -10 dBFS and an SNDR of 76.89 dB (76.75 dB at tt), and a
DC even part d(+x) + d(-x) - 2 d(0) of -0.00020 FS at x = 0.5 FS; the transistors gave H2
-70.4 dBc and -0.00059 FS (development runs at commit c4276f6 against the design review's
figures). Redrawing the cs and f1 routes (section 8.4) would remove a linear term only. The
source of the rest is traced in section 8.7.

### 8.7 int1's charge in the loop

The core ran at slow at -0.5, 0 and +0.5 FS from reset (the agreement deck, reltol 1e-4, on the
netlists of the slow spectrum run at commit d861676), saving x1, vg1 and d1. For each clock the
charge that int1 took is read as the model's table defines it: the model's own step inverted
between X1 before and after the clock (x1 2 ns before each clk edge, the decision from d1 in
p2). The residual r is that charge less the table's q at the same input, decision, decision
before and X1, input-referred. Its mean at each input is what the model misses at DC, and its
even part r(+0.5) + r(-0.5) - 2 r(0) is what moves the DC density's even part: -0.124 mV on the
core as drawn, 0.00035 FS, against the 0.00039 FS between the review's transistors (-0.00059
FS) and the model with both histories (-0.00020 FS). Each trial changes one thing in a copy of
the core's deck and reads the first 120 clocks after reset's release at each input. The slope is
r's straight line over the clock's step u - Vref y.

| Trial | r at -0.5 / 0 / +0.5 FS | Even part | r rms | Slope on the step |
|---|---|---|---|---|
| Core as drawn | +0.163 / +0.119 / -0.050 mV | -0.124 mV | 0.30 to 0.68 mV | -2.0 to -0.9 mV/V |
| int2 and comparator on a bias block of their own | +0.184 / +0.122 / -0.070 mV | -0.130 mV | 0.29 to 0.70 mV | -2.1 to -0.8 mV/V |
| Ideal bias (sources at the rest values) | +0.069 / +0.108 / +0.021 mV | -0.128 mV | 0.13 to 0.48 mV | -1.3 to -0.2 mV/V |
| int2's auto-zero switch 4 um | -0.174 / -0.188 / -0.327 mV | -0.124 mV | 0.57 to 0.90 mV | -2.8 to -1.5 mV/V |
| Comparator reads x2 through an ideal buffer | +0.157 / +0.115 / -0.049 mV | -0.122 mV | 0.29 to 0.72 mV | -2.2 to -0.9 mV/V |
| int2 reads x1 through an ideal buffer, 0.2 pF to ground on x1 | +0.015 / +0.023 / -0.013 mV | -0.043 mV | 0.08 to 0.12 mV | -0.3 to -0.2 mV/V |
| int2's C2a on x1 in p2, on a buffered copy of x1 in p1 (ideal switches) | +0.003 / -0.096 / -0.131 mV | +0.065 mV | 0.35 to 0.84 mV | -2.4 to -1.0 mV/V |
| C2a's summing-node plate on an ideal 0.490 V (int2's trip point) in p2, on int2's summing node in p1, 1 um switches | +0.720 / +0.181 / -0.396 mV | -0.038 mV | 0.94 to 2.74 mV | not fitted |
| The same with switches of 8 um (p1) and 4 um (p2) halves | -0.447 / -0.438 / -0.546 mV | -0.117 mV | 0.14 to 0.24 mV | -0.24 to +0.07 mV/V |
| int2's inverter at twice its widths | +0.027 / +0.029 / -0.038 mV | -0.069 mV | 0.14 to 0.19 mV | -0.37 to -0.26 mV/V |
| int2's C2a, C2b and Ci2 at half their area (a2, b2 kept) | +0.012 / -0.036 / -0.089 mV | -0.005 mV | 0.06 to 0.09 mV | -0.11 to -0.08 mV/V |

The last trial's run at -0.5 FS stopped at clock 55 on its ideal switch, so its first column holds 47 clocks.

In the loop int1's steps are 0.1 to 0.2 % smaller than in the transfer deck, and the even part
comes with them. Only cutting the path from int2's summing node to x1 through C2a removes both;
cutting it in p1 alone leaves the spread and the slope, so the step's shortfall comes in p2:
the transfer deck loads x1 with a grounded 0.2 pF, where the loop has C2a into int2's summing
node, which moves while int2 integrates in p1 and while it auto-zeros in p2. The comparator's
kick and the bias lines shared with int2 and the comparator are not the source; the ideal bias
lowers the spread but leaves the even part. At p1's end, when int1's auto-zero has just opened,
vg1 sits 0.19 mV apart between the clock's two decisions in the core as drawn (486.52 and
486.33 mV at 0 FS, means over the clocks of each decision) and 0.02 mV apart with x1 buffered.

After the first trials the source was located (int2's C2a on x1) but not mended. The transfer
deck with int2 in it overshot the transistors (failure 72), so the model kept the grounded
stand-in's table. Open then, for the next attempt: C2a's
x1 plate switched, sampling x1 in p2 and held at a quiet level in p1, so that int2's settling
never reaches int1's auto-zero; and a transfer deck with int2 and the comparator at the states
that the loop visits, so that the model carries what is left.
A first trial of the switched plate (4 um switches, the p1 level from a source at int1's trip
point) was started at slow and stopped before its first record for lack of time; it has no
figure.

The four trials below the buffered one ran at slow on commit 7125eb2, beside the clean-clone CI
run of commit 077aa0c, each for the first 126 clocks after reset's release. On 126 clocks an
input's mean scatters by a few hundredths of a millivolt, so an even part below about 0.05 mV
is not resolved.

- C2a's plate on a quiet level in p2. The plate on int2's summing node moves from int2's side
  onto an ideal source at int2's trip point for p2 and back for p1. With 1 um switches the p1
  switch was too slow at slow (failure 74). With 8 um and 4 um the step's shortfall goes (slope
  -0.24 to +0.07 mV/V) and the spread falls to 0.14 to 0.24 mV, but the even part stays at
  -0.117 mV and every input moves by about -0.5 mV, a constant. So int2's summing node in p2
  costs int1 its step, but it is not what bends int1's charge. The +0.5 FS run stopped at clock
  28 on ibias (failure 75), so that column comes from the same trial with the bias's pd switch
  as 2 kOhm, and again with 20 fF on its source node; the two gave -0.5457 and -0.5452 mV.
- int2's inverter at twice its widths (twice its current, about 3.5 uA more at tt): the even
  part halves to -0.069 mV and the means fall to a few hundredths of a millivolt.
- int2's three capacitors at half their area, C2a 0.1 pF, C2b 25 fF, Ci2 0.2 pF: the even part
  (-0.005 mV), the spread (0.06 to 0.09 mV) and the slope (-0.11 to -0.08 mV/V) all fall to or
  below those of the ideal buffer. int1 then has half the charge to move into int2 and int2 half
  the charge to settle, so int2's summing node stays closer to its trip point while int1 settles.

The same 126-clock runs at fast and tt, on the netlists of those corners' spectrum runs at
commit d861676, with and without the smaller capacitors:

| Corner, trial | r at -0.5 / 0 / +0.5 FS | Even part | r rms | Slope on the step |
|---|---|---|---|---|
| fast, core as drawn | -0.048 / -0.226 / -0.381 mV | +0.023 mV | 0.66 to 0.73 mV | -0.79 to -0.67 mV/V |
| fast, int2's capacitors at half area | -0.057 / -0.220 / -0.366 mV | +0.017 mV | 0.49 to 0.56 mV | +0.13 to +0.21 mV/V |
| tt, core as drawn | +0.029 / (stopped) / -0.231 mV | | 0.53 to 0.56 mV | -0.82 to -0.64 mV/V |
| tt, int2's capacitors at half area | +0.022 / (stopped) / -0.194 mV | | 0.34 to 0.37 mV | -0.27 to +0.02 mV/V |

Both 0 FS runs at tt stopped at their operating point ('singular matrix', node p1eb, during
gmin stepping), with and without the change, so tt has no even part. At fast the even part was
small before and stays small; at both corners the spread and the step's slope fall with the
smaller capacitors. What is left at fast is mostly a term in X1 (about 8 mV/V), which the
model's table does not take from the loop.

At slow, the same trial run on to 248 clocks (then stopped) gives +0.011 / -0.038 / -0.087 mV,
an even part of 0.000 mV, a spread of 0.06 to 0.09 mV and a slope of -0.14 to -0.09 mV/V, as its
first 126 clocks did.

The smaller capacitors are the mend, in the circuit from commit 8f5735f. With them the
benches' stand-ins for int2 (the transfer, linearity and offset decks' 0.1 pF on x1 and 25 fF
on d2, the block deck's 0.1 pF) were halved too, so the model's table follows. int2's phase
margin reads 76.6 to 83.9 deg over tt, slow and fast, with the pm deck's arithmetic mended
(failures 76 and 77); its kT/C is in the model, whose noise term takes the capacitors from the
block deck. int2's 25 fF unit is a deviation (section 1), drawn on the branch of the next
step of work, not in this circuit.

The transistor spectrum (`make spectrum`) was started on commit 8f5735f at tt, slow and fast.
tt and fast were stopped at 243 bits to give the CI run the machine's cores. The slow run
stopped at clock 1228 ('timestep too small' on ibias, R21) with 1216 bits after the dv marker,
too few for the bench's 4096-bit score. Read by a development script instead (sinc3 decimating
by 64, then a least-squares fit of DC, the tone, H2 and H3 on the 18 samples at 80 kHz, the
model's bits on the same clocks read the same way), the 1152 scored bits give the transistors
75.49 dB with H2 -87.3 and H3 -82.9 dBc, against 70.84 dB (H2 -74.7 dBc) for the model at the
same phase and 69.81 to 76.92 dB at eight others. The record spans 0.84 of the tone's period,
so these figures only show that the transistors sit inside the model's spread on it, with no
excess second harmonic; the 4096-bit spectra at every corner are still to run.

## 9. Long runs and processor time (review findings R20, R21, R24, R27)

### 9.1 Solvers on the long runs

The review found two stops on quiet nodes under KLU that Sparse ran through, so every long run
was compared on both solvers, and the stops were followed up on the failing decks (failures 78
and 80). The table gives each run with its result and its processor time (the decks of failure 78
and of the agreement at a2b48c9, the pd pulse and overload at a39f0a4).

| Deck, corner | KLU | Sparse | Other |
|---|---|---|---|
| Failure 78's deck: the agreement transient at -0.5 FS, slow, with the bias cell of commit 8f5735f | stops at 6.45121 us (clock 33, ibias), the same instant on every rerun and with itl4 = 100; 94 s | runs to its end, -0.50144 FS; 439 s | KLU with the pin's cap_cmim as an ideal 0.1 pF, with it 0.5 % larger, or with a stop and resume at 6.40 us: each runs past the instant |
| `make spectrum` at slow, a2b48c9 | stops at 140.83 us (clock 721, ibias) | stops at 74.12 us (clock 379, ibias) | trapezoidal method on Sparse: stops at 316.70 us (clock 1621, ibias) |
| `make spectrum` at tt and fast, a2b48c9 | | both run to their end (4110 clocks) | |
| The whole macro at fast, pd raised for three clocks mid-record | runs to its end; 2610 s | runs to its end, the same 135 bits; 2852 s | |
| The same at slow | the operating point converges; runs to its end (`make pdpulse` at b97854f, the second attempt); 2063 s | the operating point fails (NaN on every node, ibias), on every rerun and with a nodeset on ibias | |
| The same at tt | | runs to its end; 2273 s | |
| The analog core overloaded at -1.2 FS, then -0.25 FS, tt, slow and fast | | runs to its end; 1183 to 1318 s | |
| The agreement transient at +0.25 FS, tt | 0.24423 FS; 401 s | 0.24423 FS, the same 129 bits; 432 s | |

Neither solver is free of these stops. Each falls at one instant of one trajectory, which the
same deck reaches again on every rerun and which any small change of the circuit, the
tolerances or the solver moves past. Failure 89 gives what was then found on the failing deck
of failure 78. The pin is not the cause: ngspice names the first node in its list that fails
its convergence test, and at the stop every node of the core is NaN. ibias is the first node of
these decks that no source holds, so every stop named it. The kit's MOS models are compiled
Verilog-A, which ngspice evaluates at the last Newton iterate. After a failed time point
ngspice cuts the step and starts again from that iterate, so an iterate that holds a NaN is
never left, whatever the step or the number of iterations. What produced the first failed
iterate was not found.

Long runs therefore resume. Each piece of a long run (256 clocks) ends a quarter clock before a
rising edge and leaves a checkpoint, every node's voltage at that time point (ngspice's
wrnodev, six digits) and the time itself. A run that stops starts again from its last
checkpoint on the other solver: its PULSE, SIN and PWL sources and its end move earlier by the
checkpoint's time, and every node that no source drives is held at its recorded voltage for
the operating point. The records join at the checkpoint (spice.run_recorded, for the spectrum,
pdpulse and overload benches, KLU first). Two checks on decks that had stopped:

- The failing deck of failure 78, resumed by hand from a checkpoint 2.3 clocks before its stop,
  matched the uninterrupted run within 1.5 uV on x1 and x2 at the end of every phase and ran to
  its end.
- The slow spectrum's deck of commit a2b48c9, rerun with a checkpoint written at its first piece
  (which leaves the trajectory as it was), stopped again on Sparse at 74.1243 us, clock 379.
  Resumed on KLU from the checkpoint at clock 256, it gave the same bit at all 124 clocks up to
  the stop, with its clock edges within 0.15 ps, and ran on past it to 178.13 us (clock 912),
  where it stopped on KLU in its turn. That run was made by hand and was not resumed again.

The sign-off's benches keep KLU and run whole: none of their runs stopped in this work.

### 9.2 The transistor spectra

`make spectrum` ran the analog core (int1 extracted, every other leaf a schematic, no noise) for
4096 clocks of a -6 dBFS tone at 3.75 kHz after reset, beside the model on the same record and
window at the transistors' tone phase and eight others. tt and fast ran at commit a2b48c9 on
Sparse. slow ran at commit baa68ad on KLU: the run stopped at 546.49 us (clock 2798) and resumed
on Sparse from its checkpoint at clock 2560 (section 9.1), 10 785 processor-seconds in all.

| Corner | Transistors | H2 / H3 | Model, same phase | Model, eight other phases |
|---|---|---|---|---|
| tt | 79.71 dB | -81.7 / -90.8 dBc | 80.72 dB (H2 -86.3 dBc) | 77.74 to 83.39 dB |
| slow | 76.69 dB | -82.0 / -85.6 dBc | 81.68 dB (H2 -83.9, H3 -98.8 dBc) | 80.78 to 83.67 dB |
| fast | 73.81 dB | -77.1 / -81.6 dBc | 77.33 dB (H2 -79.6 dBc) | 76.55 to 79.81 dB |

At tt the transistors lie inside the model's spread, 1 dB below it at the same phase. At slow
and fast they fall below the lowest of the model's nine phases, by 4.1 and 2.7 dB. At slow the
second harmonic is within 2 dB of the model's, so R25's mend holds on the project's own record,
but the third harmonic stands 13 dB above the model's and the rest of the in-band error about
7 dB above it. At fast both harmonics are above the model's (H2 by 2.5 dB, H3 by 7.8 dB). The
row's 68 dB still holds by 8.7 dB at slow and 5.8 dB at fast on these noise-free short records,
but the model is optimistic at slow and fast by at least those shortfalls. The model takes
int1's static curve and its measured transfer, where int1's N inputs work in triode at tt and
fast (R29); what it misses at slow is not known. The slow record's two halves of 2048 bits show the same
error (the power in the band's bins 6 to 8, Hann window, -53.3 and -53.4 dB of the whole
band's), so the resume at clock 2560 did not add to it. Both shortfalls stand in signoff/pending.

### 9.3 Where the time goes

The table gives each bench's processor time, user and system, in seconds at each corner, the
sum of its ngspice runs and scripts as `/usr/bin/time` saw `signoff sim` (one ngspice thread a
run). Before is each bench as it stood at commit a2b48c9; after is each bench as it stands now,
measured on the commit where its deck or script last changed (the modulator at 30169d8, the
offset bench at 3edc5f1, the model and agreement benches at 4e1260f with the linearity deck
dropped, the rest at a2b48c9 or 4e1260f). The runs shared the machine with the spectra and other development runs (a load of 13
to 33 on 8 cores), and a run's processor time grows under such load, so the figures are high
against an idle machine.

| Bench | Before tt | Before slow | Before fast | After tt | After slow | After fast |
|---|---|---|---|---|---|---|
| modulator | 1353 | 1302 | 1246 | 551 | 553 | 594 |
| biasload | 419 | 444 | 364 | 419 | 444 | 364 |
| agreement | 1174 | 1148 | 1141 | 995 | 1033 | 1011 |
| model | 1295 | 1224 | 1125 | 1093 | 959 | 932 |
| transfer | 1105 | not run | not run | - | - | - |
| offset, 30 samples | 939 | 956 | 1056 | 524 | 649 | 556 |
| powerdown | 55 | 56 | 68 | 55 | 56 | 68 |
| linearity | 100 | 96 | 95 | 100 | 96 | 95 |
| loop | - | - | - | 25 | 29 | 23 |
| gain | 25 | 28 | 26 | 25 | 28 | 26 |
| pm | 11 | 13 | 11 | 11 | 13 | 11 |
| seq and seq_flow, once | 85 | | | 85 | | |
| dec and dec_flow, once | - | | | 601 | | |
| faults' reruns | 3799 | | | 232 | | |
| int1.toml | 50 | | | 50 | | |

The faults' reruns are the rows that each fault reruns, at the bench's own figures above: before,
the C2b fault reran the model bench at every corner (3644 s); now it reruns the loop bench (77 s).
In all, the sign-off took at least 20 809 processor-seconds (347 processor-minutes) before, with
the transfer bench at slow and fast not run here, and 11 705 s (195 processor-minutes) after.
The decimation filter's benches came later (dec 11.7 s at commit 094fbe1, dec_flow 589 s at
50c5b29, each `signoff sim` on a shared machine) and raise the total to 12 306 s (205
processor-minutes) by this table; the clean-clone CI run in the README, which measures
`.ci/run` as a whole, is the figure for the budget.
The longest single ngspice run is now the modulator transient, 9.9 processor-minutes at fast;
before it was the same transient at 22.5. The README gives the clean-clone CI run's own total,
taken the same way around `.ci/run`.

### 9.4 int1's transfer runs once a corner

The transfer bench ran the transfer deck six times a corner at reltol 1e-5 for the bend row,
and the model and agreement benches ran it again at reltol 1e-4 for the model's table. The bend
row now reads the model bench's own runs (history +1), so the deck runs once a corner for the
bend and the model's SNDR together. The comparison at tt on one commit, over the 42 points of
both decisions and three states: x1's step moved by -0.4 uV on average (-4.0 to +2.0 uV), and
the row's figure not at all (0.0574 mV). At slow and fast the bend read 0.0166 and 0.0606 mV
at reltol 1e-4 (`make spectrum`'s block runs at a2b48c9) against 0.0166 and 0.0589 mV at 1e-5
(the CI run at b2b9fbf, the same circuit). The transfer bench took 1105 processor-seconds at tt.
The model's block runs also dropped the linearity deck: with int1's measured transfer in its
table the model never read the linearity run's drift, so no figure of the model moves. A trial
with one reset clock in the deck moved its points at slow and was not kept (failure 88).

### 9.5 The sequencer co-simulated

The modulator bench runs the sequencer's RTL under d_cosim (Icarus) in place of its flops and
inner gates. The netlist's output gates (bomaz_seq_out: rst_q's inverter and the rst, rstb and
dv buffers) stay transistors on vddd, written by the netlist generator from the same synthesis,
and 22 fF on clk stands for the flops' clock pins. The powerdown bench keeps the whole
transistor netlist. The table compares the two forms (`signoff sim`, a2b48c9 before, 30169d8
after).

| Corner | valid_clocks | density | p_active_uw | Processor time |
|---|---|---|---|---|
| tt, transistors | 27 | 0.24423 | 24.617 | 1353 s |
| tt, RTL | 27 | 0.24375 | 23.689 | 550 s |
| slow, transistors | 27 | 0.24663 | 12.119 | 1302 s |
| slow, RTL | 27 | 0.24663 | 11.521 | 553 s |
| fast, transistors | 27 | 0.24183 | 40.873 | 1246 s |
| fast, RTL | 27 | 0.24183 | 38.405 | 594 s |

Active power in the RTL form leaves out the sequencer's flops and inner gates. With those cells
on a supply of their own in the transistor deck, their share was 0.929 uW at tt, and the
differences above put it at 0.598 uW at slow and 2.468 uW at fast. At slow and fast every bit
and dv sample matches the transistor run; at tt the bits match through clock 66 and then part,
with the integrators within 0.13 mV (x1) up to there, which moves the density by 0.0005 FS.

### 9.6 The offset bench

The offset bench's clock starts high (failure 81) and its record is 8 clocks in place of 14,
with reset held for one clock and the figure read from the steps of the seventh and eighth
clocks (failure 82). Against the 14-clock deck with the same seeds (`signoff sim` at a2b48c9 and
3edc5f1, 30 samples a corner), in mV:

| Corner | Before mean / sigma / row | After mean / sigma / row | Largest sample change |
|---|---|---|---|
| tt | -1.2741 / 0.0461 / -1.4125 | -1.2744 / 0.0461 / -1.4128 | 0.0046 |
| slow | -0.9985 / 0.0153 / -1.0442 | -0.9998 / 0.0154 / -1.0460 | 0.0044 |
| fast | -1.4491 / 0.0923 / -1.7258 | -1.4509 / 0.0918 / -1.7264 | 0.0047 |

Shorter windows of 6 and 7 clocks were tried at tt only: the 7-clock form moved the row by
0.0042 mV (largest sample 0.0115 mV) and was not kept, since slow and fast were not run.

### 9.7 The cost of a second channel

A development deck of the analog core at slow (the sign-off's header and netlists, int1
extracted) ran 24 clocks once as it is and once with a second int1, int2, comparator and DAC on
the same clock generator, bias, references and vcm (R27), on a loaded machine:

| Solver | One channel | Two channels | Ratio |
|---|---|---|---|
| KLU | 78.9 s (3.29 s a clock) | 113.2 s (4.72 s a clock) | 1.43 |
| Sparse | 73.6 s (3.07 s a clock) | 116.7 s (4.86 s a clock) | 1.59 |

A second channel adds 1.4 to 1.8 s a clock at slow, inside the 2.5 to 4.5 s that R27 estimated.
Each figure is one run.

### 9.8 Power-down pulse and overload

Two make targets outside CI keep the cases that stopped before and that a user asks of an ADC
(longruns/bomaz_longruns.toml, one ngspice thread a run, int1 extracted). `make pdpulse` runs the
whole macro (the transistor sequencer) from enable at +0.25 FS, raises pd for three clocks after
128 valid bits and enables it again; it prints the clocks from pd's fall to dv, that dv fell
with pd, and the density of the 128 bits after dv's second rise. `make overload` holds the
analog core at -1.2 FS for 64 clocks and then at -0.25 FS, and prints the clocks from the step
until every 128-bit sinc2 window from then on lies within 0.02 FS of the settled density. Both
rewrite their record as they go and run on Sparse, then on KLU where Sparse stops.

| Figure | tt | slow | fast |
|---|---|---|---|
| Data-valid after the pulse (pd's fall to dv) | 27 clocks | 27 clocks | 27 clocks |
| dv's fall after pd's rise | 0.73 ns | 1.08 ns | 0.54 ns |
| Density of the 128 bits after it | 0.24423 FS | 0.24663 FS | 0.24183 FS |
| Overload recovery: first clock from which every window lies within 0.02 FS | 8 clocks before the step | 8 clocks before the step | 8 clocks before the step |
| Settled density after the overload | -0.25232 FS | -0.25219 FS | -0.25217 FS |

The pulse runs at tt and fast are from commit a39f0a4 on Sparse, the slow run from commit
b97854f (Sparse failed at the operating point, KLU ran to the end); the overload runs from a39f0a4 (fast at c257dd6, comments only
changed). The overload's windows are within 0.02 FS even while they still hold the last eight
overload bits; after the step the bits stayed at 0 for 11 clocks at tt, and no integrator ran
away.
