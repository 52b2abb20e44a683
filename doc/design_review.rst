.. ---------------------------------------------------------------------------------------------
.. design_review.rst    Design-review findings and their tests
.. ---------------------------------------------------------------------------------------------

=======================================
Bomaz design review: findings and tests
=======================================

1. Findings
===========

Findings R1 to R8 come from the review of the plan, R9 to R14 from the review of the first cut,
R15 to R20 from the review of the built specification and of the plan beyond it, R21 to
R25 from the review of int1's mend and of the long runs, and R27 from the review of the second
channel's plan (R26 and R28 come with the channel, R29 with the inverters' redesign).
The table below gives each failing case with its severity, the fix (or the reason for none), the
test or run that covers it, and the result now. Figures are from `.ci/run` on a clean clone at
commit d1a1ce8 (int1 extracted) unless a cell names another; the README's results table gives
the later run at commit 077aa0c. tt, slow and fast are the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 25 17 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - int1 sized for 85 uS at slow draws too much current at tt
     - major
     - Trip-point current and gm printed at three corners; power split checked against them
     - gain; project rows int1_power (tt) and int1_gm (slow)
     - int1 11.12 / 4.80 / 17.38 uA (tt / slow / fast), gm 116.7 / 101.8 / 109.7 uS, 13.35 uW at tt (14 uW share), gm 101.8 uS at slow (85): met. tt/slow 2.3, fast/slow 3.6
   * - R2
     - Cascode bias moves twice the threshold shift at fast; input devices in triode
     - major
     - One diode per cascode gate at the cascode's density; gain and linear range at three
       corners
     - gain at tt, slow, fast
     - One diode per cascode gate kept; its room now follows the inverters (R9). a0 43.7 / 57.8 / 38.5 dB; linear range met at all three corners (R9)
   * - R3
     - Switches inside the integrating and auto-zero loops cost phase margin
     - major
     - One Ci1 switch, on the x1 side; 0.5 pF on x1 in the auto-zero phase slows that loop;
       both loops of both inverters measured
     - pm (rows phase_margin, int2_phase_margin, autozero_phase_margin)
     - pm_deg 104.9 to 123.5, pm2_deg 103.4 to 131.8, pm_az_deg 90.8 to 129.6 over tt, slow and fast, int1 extracted: met (60 deg)
   * - R4
     - pm bench has no defined operating point in p2
     - major
     - 1 GH inductor and a source set each output to its trip point plus Vx; the deck quits
       when an output misses its target by 10 mV
     - pm at every corner and crossing
     - Every output within 4 mV of its target at every point and corner. A further check (failure 36 of the design notes): each operating point must satisfy the inductor loops within 1 mV, because KLU's failed operating point fell back to a transient one
   * - R5
     - Mid-rail switches sized at slow inject too much charge at fast
     - major
     - Small summing-node switch (4 um halves); the Ci1 switch's constant charge and the
       auto-zero switch's cancel
     - offset (30 samples); linearity vos_mid_mv (systematic offset, no mismatch)
     - abs(mean) + 3 sigma 1.40 / 1.06 / 1.63 mV (row 5 mV): met. Systematic offset -1.31 / -1.04 / -1.43 mV (budget 2 mV), mostly the 8 um Ci1 switch's charge (R10)
   * - R6
     - Comparator reads x2 after it goes open-loop and can move C2b
     - major
     - clkc rises at p1e's fall; int2's loop closed until p1; d2 bit latched in p2; inn on
       vtrip, int2's trip-point replica
     - modulator, one decision per corner plotted in the design notes
     - x2 and the bit at clock 80, tt, slow, fast, plotted from the run's records (design notes, section 2): x2 holds through the end of p1 and bs follows at clk's fall at every corner
   * - R7
     - SNDR budget did not add up to its own target
     - minor
     - Budget lines rebalanced to 75.3 dB
     - model bench (each term at each corner)
     - Terms tt / slow / fast (dBc): kT/C -80.8 / -82.3 / -79.6; inverter noise
       (estimate) -80.7 / -83.4 / -78.4; quantisation -84.3 / -84.4 / -84.2;
       harmonics -83.1 / -83.2 / -80.7. sndr_db 76.47 / 77.53 / 74.51: the row (68 dB) and the stretch row (74 dB) met at every corner. The inverter-noise line still misses its -82 dBc budget at tt and fast
   * - R8
     - Bench windows too short for a legal data-valid; CI time
     - major
     - Fixed lead-in, 4 + 32 + 128 + 8 clocks, pd a quarter period from a clk edge; post
       script refuses short records
     - modulator; pytest (test_record); .ci/run time in the README
     - valid_clocks 27 at every corner with 141 bits after dv; pytest refuses truncated and empty records; CI time 3122 s (README)
   * - R9
     - int1's gain collapses inside X1's range at fast
     - critical
     - 0.14 to 0.18 V of room under wide cascodes; the vbn stack's room follows the inverters'
       current through a PMOS on vtrip
     - gain: int1_swing_low/high (0.24 V), int2_swing_low/high (0.23 V) at three corners and
       the crossings
     - int1 0.259 / 0.297 V (tt), 0.249 / 0.303 V (slow), 0.278 / 0.259 V (fast); int2 0.295 / 0.296, 0.279 / 0.333, 0.313 / 0.265 V: met. At the 1.08 V, 85 C crossings (commit 17883f3, not rerun since) the range fell to 0.19 to 0.22 V (pending)
   * - R10
     - Ci1's switch leaves X1-dependent charge on Ci1's floating plate
     - major
     - Narrow Ci1 switch (4 um halves); half-size dummies were tried and made the bow worse
     - linearity (row int1_bow, 0.5 mV, every corner)
     - int1_bow 0.354 / -0.021 / 0.387 mV, extracted: met. fs at 1.08 V, 85 C gave 0.598 mV (crossing at commit 17883f3, pending)
   * - R11
     - SNDR row could not see R9 or R10
     - major
     - Model takes each inverter's transfer curve and int1's X1-dependent offset; agreement
       at -0.5 FS
     - model and agreement benches
     - The model reads both transfer curves and int1's measured per-clock transfer (R16) at
       each corner. density_gap 0.0010 / 0.0010 / 0.0014 FS at +0.25 FS and density_gap_m050
       0.0010 / 0.0005 / 0.0000 FS at -0.5 FS: both met (0.01 FS)
   * - R12
     - Power-down current with the reference still running
     - major
     - A series switch opens the ibias pin's branch in pd; the bench's reference is a PMOS
       source on vdda that keeps running
     - powerdown (row pd_current at fast)
     - i_pd_ua 0.034 uA at fast with the reference running: met (1 uA)
   * - R13
     - vin sampling switch sized at tt
     - minor
     - 16 um halves, sized at slow
     - linearity and offset at slow; crossings
     - Settles about 15 time constants at slow; linearity and offset met at slow and the crossings
   * - R14
     - Offset bench holds the references at vcm
     - major
     - References at vcm +- 0.35 V, u = y (q = 1, vin at vrefp's level)
     - offset (30 samples, every corner, extracted int1)
     - Offset row from the new bench: met at every corner, extracted int1, 30 samples (R5's figures)

   * - R15
     - Phase margins read above what a single-stage loop reaches without lead
     - major
     - The pm deck's current-injection ratio had its sign turned round (the return current
       flows toward the break, against i(Vj)). Mended; the deck now reads a known-answer loop
       first (gm-C, second pole at twice its unity gain: 63.43 deg), judged by the project row
       pm_known_answer (within 0.5 deg). The closed-loop step's overshoot beside each margin is still to come, with the
       drawing of int2, the comparator and the bias
     - pm with its known-answer row, every corner; planted fault pm_known_sign (feedback
       turned round); the old sign as a patch that the fault check cannot count (a listed
       miss, design notes, failure 79)
     - Known answer 63.435 deg at tt, slow and fast; the old arithmetic read 100.79 deg on it.
       Margins now 76.6 to 83.9 deg (pm, pm2, tt and fast) and 66.2 deg at worst (auto-zero,
       slow), all below 90 deg as a loop of poles gives (signoff sim at commit 8f5735f). Step
       overshoot: open
   * - R16
     - The model misses int1's dynamic transfer; the transistors fall short of it at slow
     - critical
     - int1 mended for p2's settling at slow: cascodes three times wider, x1's load switched in
       for the auto-zero phase only, the DAC's d1 switches three times wider. The model takes
       int1's measured per-clock transfer at both decisions over u and X1
     - transfer (project row int1_bend, every corner); model and agreement with the table;
       `make spectrum` (outside CI)
     - Cause found at slow by twelve trials (design notes, section 6): int1's large-signal
       settling in p2. Worst bend over the tone's levels 2.05 mV (first cut, slow) down to
       0.048 / 0.032 / 0.050 mV (tt / slow / fast) against the project row's 0.017 mV: missed,
       pending after three recorded attempts. The model carries it: sndr_db 76.47 / 77.53 /
       74.51, harmonics -83.1 / -83.2 / -80.7 dBc. The transistor spectra (`make spectrum`,
       commits a2b48c9 and baa68ad) lie inside the model's spread at tt and 4.1 and 2.7 dB below
       it at slow and fast: pending (spectrum_r16)
   * - R17
     - The linear range misses at the hot low-supply crossings
     - major
     - Open: the model and agreement benches join `make crossings`
     - make crossings
     - Open: the crossing rows stand in signoff/pending with the figures of commit 17883f3
   * - R18
     - The decimation filter would strobe start-up words and wrap at overload
     - major
     - 22-bit CIC registers; dv clears every register, the phase counter among them; the
       strobe held low until word 10, the first whose 669 bits all follow dv's rise
     - dec bench: Icarus and Verilator against the bit-exact reference over the model's tone,
       a stretch of 1024 ones inside it, dv dropped for 1 to 5 clocks at six clocks of a
       word's 64, and a stretch too short for a word; the reset test; PCM SNDR against the
       bitstream's (project row dec_pcm_sndr); the reference's tests (all-ones, a run of ones
       mid-record)
     - 0 failures in 77 878 clocks; a run of ones reads 8 388 607, no wrap; PCM 76.00 dB
       against the bitstream's 76.01 dB over the same 2^16 clocks (signoff sim at commit
       094fbe1, the same in `.ci/run` on a clean clone at commit 76433e4): met
   * - R19
     - The second channel's single-ended mode reads a full-scale offset
     - major
     - Open: each channel its own enable, reset and valid; bs1 alone in single-ended mode
     - the dec bench with channel two off, then enabled
     - Open: the second channel is not built (signoff/pending)
   * - R20
     - CI time is over its aim, and drawing more leaves lengthens it
     - major
     - The modulator bench runs the sequencer's RTL under d_cosim, the netlist's output gates
       as transistors; the powerdown bench keeps the whole transistor netlist; the longest
       runs first, the configurations side by side
     - `.ci/run` time in the README; modulator before and after (design notes, section 9.5)
     - The modulator transient 9.2 to 9.9 processor-minutes a corner against 20.8 to 22.5,
       the same data-valid clock, bits and density at slow and fast; `.ci/run` on a clean
       clone at commit 424dafe green in 1329 s on an otherwise idle machine (README)
   * - R21
     - Long runs of the core stop on the ibias pin and on the benches' mirror
     - major
     - Cause, as far as found (design notes, failure 89): at each stop the whole solution is NaN,
       and ibias is only the first node in ngspice's list that no source holds; ngspice restarts
       a failed time point from the failed iterate, which its compiled MOS models read with no
       predictor, so a NaN is never left. Fix: every long run leaves a checkpoint each 256
       clocks and resumes from the last one on the other solver, its sources moved to the
       checkpoint's time (spice.run_recorded, KLU first)
     - the failing decks of failure 78 and of the slow spectrum at commit a2b48c9, resumed from
       a checkpoint; `make spectrum` at slow; `make pdpulse`, `make overload` (design notes,
       sections 9.1, 9.2 and 9.8)
     - The a2b48c9 slow deck, rerun, stopped again at clock 379; resumed from clock 256 it gave
       the same 124 bits up to the stop and ran past it. The slow spectrum at commit baa68ad
       stopped once (clock 2798), resumed from clock 2560 and ran to its end (76.69 dB). Which
       device gives the first bad iterate is not known. Fixed for long runs; the sign-off's
       benches run whole and none of their runs stopped
   * - R22
     - vbp and vbn are kicked at every phase edge
     - major
     - Open: larger decoupling cuts the error in proportion but slows the start from pd
     - biasload (project rows bias_vbn_error and bias_vbp_error, every corner)
     - 0.38 to 0.63 mV against 0.010 and 0.031 mV (signoff sim on commit 73fa399): missed,
       pending, trials in the design notes (failures 63 to 67, section 7)
   * - R23
     - The crossing figures predate int1's mend
     - major
     - Open: `make crossings` now runs the model and agreement benches too
     - make crossings
     - Not rerun on the present circuit; gain at 1.08 V, 85 C gives int1 0.158 to 0.196 V of
       range against 0.24 V (development runs at commit 617f8ce): pending (crossings_r23)
   * - R24
     - CI's processor time doubled with the transfer runs
     - major
     - int1's transfer runs once a corner: the bend row reads the model bench's own runs at
       reltol 1e-4 (comparison in the design notes, section 9.4), the transfer bench is gone,
       the model's block runs drop the unused linearity deck; the C2b fault reruns the loop
       bench (block deck alone) in place of the model bench; the offset bench runs 8 clocks
     - the processor-time table of the design notes (section 9.3); `.ci/run` time
     - 347 processor-minutes at least before, 195 after, bench by bench on a loaded machine;
       `.ci/run` on a clean clone at commit 424dafe: 165 processor-minutes, 1329 s,
       green; the seven faults' reruns 67 s against 411 s
   * - R25
     - At slow the transistors show a second harmonic that the model does not carry
     - critical
     - The transfer bench takes the previous decision; the model's table holds both histories.
       Source: int2's C2a on x1. Mend: int2's C2a, C2b and Ci2 at half their area (a2 and b2
       kept), the benches' stand-ins for int2 halved with them
     - transfer with history; model bench (memory_mv); int1's charge a clock in DC runs of the
       core against the table, with single changes (development runs, design notes, section 8.7)
     - int1's memory of the previous decision is 11.5 mV input-referred at slow, from 9.8 fF of
       extracted cs-f1 coupling; with it the model gives H2 -78.4 dBc at slow against the
       transistors' -70.4 dBc. In the loop int1's charge departs from the table by an even
       part of -0.124 mV at 0.5 FS (0.00035 FS), which int2 fed by a buffered x1 cuts to
       -0.043 mV; the bias, the comparator's kick and int2's auto-zero switch are not the
       source. C2a's plate on a quiet level in p2 removes int1's step shortfall but leaves the
       even part (-0.117 mV); int2's capacitors at half their area cut it to -0.005 mV on 126
       clocks at slow and 0.000 mV on 248, and are in the circuit from commit 8f5735f. The slow
       transistor spectrum on that commit stopped at clock 1228 (R21); its 1152 bits, read by a
       development script, sit inside the model's spread on the same clocks with H2 -87.3 dBc.
       The project's 4096-bit slow spectrum (commit baa68ad) gives H2 -82.0 dBc against the
       model's -83.9 dBc, so the mend holds, but 76.69 dB against the model's 80.78 to 83.67 dB,
       with H3 13 dB above the model's: open, pending (sndr_slow_r25, spectrum_r16)

   * - R27
     - A parked channel is not free in ngspice
     - major
     - The second channel comes after CI's processor time is cut; its per-clock cost measured
       first
     - a development deck of the analog core at slow, one and two channels (design notes,
       section 9.7)
     - Two channels cost 1.43 times one under KLU (4.72 against 3.29 s a clock) and 1.59 times
       under Sparse, 1.4 to 1.8 s a clock more, within the review's 2.5 to 4.5 s; the channel
       itself is not built (signoff/pending)
   * - R29
     - Both inverters' N inputs work in triode at tt and fast, capping int1's gain at 38.5 dB
     - major
     - Open. Three attempts (design notes, failures 93 to 100): a header source, 0.13 um N
       inputs on the old bias, and 0.13 um N inputs with ground-referenced cascode biases and
       int1 redrawn (branch inv)
     - the gain bench with each input's margin printed (on the branch); `.ci/run` on a clean
       clone of the third attempt at commit 76e7c39
     - The third attempt put every input in saturation at tt and slow and raised int1's gain to
       52.30 / 58.26 / 40.25 dB at tt / slow / fast, but the N inputs stay in triode at fast
       (-0.103 V) and the model's SNDR fell to 65.99 dB at slow (int1's bend 0.279 mV), so it
       was taken back out; the landed circuit keeps the inverters of the first cut

2. Changes since the review
===========================

The changes to the plan below were made after its reviews. None has had a separate review yet;
each is listed here for the next one.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Test or run
   * - The vbn stack takes about half its current from a PMOS on vtrip, a loop inside the
       bias block
     - A fixed share of the reference let the input NMOS's room grow at slow (R9); the other
       half still comes from the reference, so the stack has no zero-current state
     - gain at three corners and the crossings; the modulator's wake-up from pd at every corner
   * - No dummies on Ci1's floating plate; an 8 um Ci1 switch instead
     - Dummies made the bow worse; on the extracted cell a 4 um switch bowed 0.52 mV at slow
     - linearity (int1_bow) at three corners and the crossings
   * - The benches' ibias reference is a PMOS source on vdda, never an ideal current source
     - With the pin's branch open in pd (R12), an ideal source drove the node to the
       shunt's limit and stopped the modulator's transient at fs, 1.08 V, 85 C
     - modulator and powerdown at every corner; modulator at the crossings
   * - int1's x1 load (0.5 pF) is switched in for the auto-zero phase only, by an 8 um
       switch on p1e; int1's cascodes are 20 times its inputs' width
     - In p2 the load was 0.5 pF of the integrating loop's 1.3 pF and the narrow cascodes
       starved the input device while x1 slewed, so p2's step fell short and bent at slow
       (R16)
     - transfer at three corners; pm (int1's margins in both phases); offset and linearity
   * - The DAC's d1 switches are three times wider
     - d1 drives Cs1 into int1's summing node in p2; a slower d1 added to int1's bend at slow
     - transfer at three corners
