# Design review: findings and their tests

One row for each finding of the design review held on the plan ("Design review of the plan",
findings R1 to R8). Each names the test or run that shows it handled and its result now; a
finding not handled yet says 'pending' and why. Figures are from the run named in the README's
results table (`signoff run signoff/bomaz.toml`, commit 8d691c0, schematics only) unless the
row says otherwise.

| Finding | What handles it | Test or run | Result now |
|---|---|---|---|
| R1 Inverter current against corners | The gain bench prints each inverter's trip-point current and gm (i_int1_ua, gm_int1_us, p_int1_uw, and int2's); project rows int1_power (tt) and int1_gm (slow) check the architecture's split and settling figure, and the swing rows make the bench run at all three corners | gain, tt / slow / fast | int1: 11.23 / 4.73 / 17.43 uA, gm 119.5 / 101.2 / 97.5 uS, 13.48 / 5.11 / 23.01 uW; int2: 3.84 / 1.52 / 6.11 uA, gm 40.7 / 33.1 / 33.2 uS. tt/slow current 2.4 (int1) and 2.5 (int2), fast/slow 3.7 and 4.0, inside the review's measured 2.5-3.2 and 4.4-6.2 or below. int1 at tt is 13.48 uW against its 14 uW share (row met); int1's gm at slow 101 uS against 85 (row met) |
| R2 Cascode bias tracks the core | One diode per cascode gate at the cascode's current density at tt, over a triode device for the input device's room (bomaz_bias); the gain bench prints a0 and the linear range at all three corners | gain, tt / slow / fast | a0 47.3 / 53.9 / 35.1 dB; linear range below / above the trip point 0.108 / 0.229 V (tt), 0.211 / 0.314 V (slow), 0.067 / 0.228 V (fast), against 0.24 V: pending (rows int1_swing_low and int1_swing_high). At fast the gain collapses 67 mV below the trip point: the bias does not yet hold the input NMOS's room there |
| R3 Switches inside the loops | One Ci1 switch, on the x1 side; 0.5 pF on x1 slows the p1 loop below the auto-zero switch's pole; pm prints pm_deg and pm_az_deg | pm | pm_deg 119.0-121.4 (tt), 110.0-112.3 (slow), 130.2 (fast, Vx = 0 and +0.19 V); pm_az_deg 108.7 (tt), 103.6 (slow); at fast the deck stops before pm_az_deg (R4). Pending at fast |
| R4 pm bench operating point | 1 GH inductor and source Vx from x1 to vg; the deck prints x1 and its target at Vx = 0, +-0.19 V and in p1, and quits with an error when x1 misses by more than 10 mV | pm | x1 within 2.5 mV (tt) and 0.4 mV (slow) of its target at every point. At fast it misses by 10.3 mV at Vx = -0.19 V and the deck stops, as designed: the row is pending there, with the low linear range (R2) as the cause |
| R5 Charge injection at fast | Summing-node switches small (int1 auto-zero 4 um halves, int2 1 um); the offset bench (int1 with the real clock generator, DAC and bias, 14 clocks) prints the residual offset | offset, 30 samples at tt / slow / fast | abs(mean) + 3 sigma: 2.87 / 0.67 / 3.21 mV against 5 mV: met on the schematic at fast too. Pending: the systematic offset without mismatch is not printed on its own yet, the halves are not sized to cancel, there are no dummies, and the row is judged extracted (int1 is not drawn) |
| R6 Comparator reads x2 after it goes open-loop | clkc = NOR(p1e, pd) rises at p1e's fall; int2's loop stays closed until p1 (its Ci2 switch is on p1), so x2 is read at a low impedance; the DAC's d2 bit is latched in p2 and held through p1; the comparator's inn is vtrip (a replica of int2's inverter, 0.1 mV from int2's trip point at tt) | modulator; benches/dev cdc_all and dac_lvl (clkgen, comparator, DAC at three corners; not committed) | clkc rises 0.26 / 0.48 / 0.18 ns after p1e falls (tt / slow / fast) and 0.73 / 0.63 / 0.73 ns before p1 falls; a flip of q at the end of p1 moves d2 by at most 0.013 mV. x2 and the bit at one decision per corner are plotted in the design notes (docs/decision_corners.png, clock 80 of the run's three modulator records): x2 holds still through the end of p1 and bs follows at clk's fall at every corner. vtrip is not in the record yet, so the plot shows the bit, not the threshold |
| R7 SNDR budget | The model bench prints each noise term | model | pending: the model is not built yet (specification, Order of work, step 3) |
| R8 Bench windows and CI time | modulator: fixed lead-in of 4 clocks, pd falling a quarter period after a clk edge, 4 + 32 + 128 + 8 clocks, max step 2 ns, only the measured nodes saved; post script fails when fewer than 128 bits follow dv (tests/test_record.py) | modulator, pytest, .ci/run | 141 bits follow dv at clock 27 at every corner; the truncated and empty records fail in pytest; CI time is in the README |
