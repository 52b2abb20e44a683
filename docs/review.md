# Design review: findings and their tests

One row for each finding of the design review held on the plan ("Design review of the plan",
findings R1 to R8). Each names the test or run that shows it handled and its result now; a
finding not handled yet says 'pending' and why. Runs are `signoff sim signoff/bomaz.toml BENCH
--corner C` at the commit named in the README's results table, unless the row says otherwise.

| Finding | What handles it | Test or run | Result now |
|---|---|---|---|
| R1 Inverter current against corners | The gain bench prints each inverter's trip-point current and gm (i_int1_ua, gm_int1_us, p_int1_uw, and int2's); project rows int1_power (tt) and int1_gm (slow) check the architecture's split and settling figure, and the swing rows make the bench run at all three corners | gain, tt / slow / fast | see below |
| R2 Cascode bias tracks the core | One diode per cascode gate at the cascode's current density at tt, over a triode device for the input device's room (bomaz_bias); the gain bench prints a0 and the linear range at all three corners | gain, tt / slow / fast | see below |
| R3 Switches inside the loops | One Ci1 switch, on the x1 side; 0.5 pF on x1 slows the p1 loop below the auto-zero switch's pole; pm prints pm_deg and pm_az_deg | pm | see below |
| R4 pm bench operating point | 1 GH inductor and source Vx from x1 to vg; the deck prints x1 and its target at Vx = 0, +-0.19 V and in p1, and quits with an error when x1 misses by more than 10 mV | pm | see below |
| R5 Charge injection at fast | Summing-node switches small (int1 auto-zero 4 um halves, int2 1 um); the offset bench prints the residual offset | offset | pending: first cuts at typical only; dummies, N/P cancellation and the fast corner come with the corners issue |
| R6 Comparator reads x2 after it goes open-loop | clkc = NOR(p1e, pd) rises at p1e's fall; int2's loop stays closed until p1 (its Ci2 switch is on p1), so x2 is read at a low impedance; the DAC's d2 bit is latched in p2 and held through p1; the comparator's inn is vtrip | modulator (x2 and bit at one decision) | see below |
| R7 SNDR budget | The model bench prints each noise term | model | pending: the model is not built yet (a later issue) |
| R8 Bench windows and CI time | modulator: fixed lead-in of 4 clocks, pd falling a quarter period after a clk edge, 4 + 32 + 128 + 8 clocks, max step 2 ns, only the measured nodes saved; post script fails when fewer than 128 bits follow dv (tests/test_record.py); .ci/run time in the README | modulator, pytest, .ci/run | see below |
