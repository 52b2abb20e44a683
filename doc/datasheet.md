# Bomaz: second-order delta-sigma modulator, IHP SG13G2

## 1. Description

Bomaz is a hard-macro, second-order, single-bit delta-sigma modulator for the audio and sensor
input of a low-power microcontroller. It samples at 5.12 MHz with an oversampling ratio of 128,
which gives a 20 kHz signal band, and delivers a bitstream. A decimation filter for the
microcontroller's logic (section 9) turns the bitstream into 24-bit PCM at 80 kS/s. Its two
integrators are auto-zeroed cascode CMOS inverters with cap_cmim capacitors, not op-amps, so the
macro draws about 25 uW at 1.2 V. It runs from 1.08 to 1.32 V on sg13_lv devices over -40 to 85
C, and has a power-down pin and a defined wake-up. Full scale (FS) is +-0.35 V about vcm.

The macro contains the blocks below. The first integrator samples vin on Cs1 (0.5 pF) while its
inverter auto-zeroes, and integrates Cs1's charge into Ci1 (2 pF) in the other phase. The
second integrator takes int1's output step through C2a and the fed-back bit through C2b into Ci2.
A StrongARM comparator with an SR latch decides at the end of each p1 against vtrip, a replica
of int2's trip point, and a transmission-gate DAC feeds the decision back to both integrators.

```
            vrefp vrefn vcm                                    ibias (1 uA into the pin)
                 |     |                                          |
        +--------v-----v--------+                        +--------v--------+
        | bomaz_dac  (TGs)      |<---- q, qb ----+       | bomaz_bias      |--> vbn, vbp
        +----+-----------+------+                |       | vtrip replica,  |--> vtrip
             | d1        | d2                    |       | pd headers      |
 vin ------> +-----------+----+      +-----------+----+   +----------------------+
             | bomaz_int1     | x1   | bomaz_int2     |x2 | bomaz_comp           |--> bs
             | Cs1 0.5p Ci1 2p|----->| C2a .1p C2b 25f|-->| StrongARM + SR latch |
             +-------^--------+      +-------^--------+   +----------^-----------+
                     | p1 p1e p2 p2e, rst     |                      | clkc
 clk ------> +-------+------------------------+----------------------+---+
             | bomaz_clkgen: non-overlapping p1/p2, early p1e/p2e, clkc  |
             +-----------------------------------------------------------+
 pd -------> bomaz_seq: synchronises pd, holds rst 16 clocks, raises dv 8 clocks later --> dv
```

## 2. Pins

The macro's pins are listed below.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| vdda | supply | | Analog supply (inverters, bias) |
| vddd | supply | | Digital supply at the same voltage (clock generator, comparator, DAC, sequencer) |
| vss | supply | | Ground, one for both supplies |
| vin | input | vdda | Modulator input, full scale +-0.35 V about vcm |
| vcm | input | vdda | Mid-rail reference, vdd/2 |
| vrefp, vrefn | input | vdda | References, vcm + 0.35 V and vcm - 0.35 V |
| ibias | input | vdda | 1 uA reference current into the pin |
| clk | input | vddd | 5.12 MHz clock, 50 % duty cycle |
| pd | input | vddd | Power-down, active high, asynchronous; high while the supplies ramp |
| bs | output | vddd | Bitstream, 1 when vin is above vcm |
| dv | output | vddd | Data valid |

## 3. Operating conditions

The macro is specified and verified under the conditions below. The three corners named in the
tables of this datasheet are tt (typical process, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst
capacitors and resistors) and fast (ff, 1.32 V, 85 C, best capacitors and resistors).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda = vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 5.12 | | MHz |
| Clock duty cycle | | 50 | | % |
| Reference current into ibias | | 1 | | uA |
| vcm | | vdd/2 | | V |
| vrefp - vcm, vcm - vrefn | | 0.35 | | V |
| Source impedance of vin, vcm, vrefp, vrefn and clk | | 1 | | kOhm |
| Input range about vcm | -0.35 | | 0.35 | V |

## 4. Electrical characteristics

The table below gives each figure at the three corners, where it comes from and the run that made
it. "Model" is the behavioural model of section 8 with its parameters from block simulations at
the same corner. "Extracted" means that the first integrator is simulated from its drawn and
extracted layout (capacitance only) while every other block is a schematic. Every figure is from
the sign-off run inside `.ci/run` on a clean clone at commit b97854f (signoff/bomaz.toml, SIGNOFF
OPEN), unless its row names another run.

| Parameter | Condition | tt | slow | fast | Limit | From |
|---|---|---|---|---|---|---|
| SNDR | -6 dBFS, 1015.6 Hz, 20 kHz band, 2^16 clocks | 76.53 dB | 77.33 dB | 74.12 dB | at least 68 dB at the worst corner (stretch 74 dB, met) | model with int1's measured transfer |
| kT/C, in band | Cs1, both phases | -80.8 dBc | -82.3 dBc | -79.6 dBc | | model |
| Inverter noise, in band (estimate) | int1, both phases | -80.3 dBc | -82.9 dBc | -78.1 dBc | | model, `.noise` |
| Quantisation noise | ideal inverters | -85.6 dBc | -85.6 dBc | -86.5 dBc | | model |
| Harmonic distortion | noiseless model, int1's measured transfer | -82.7 dBc | -82.0 dBc | -78.9 dBc | | model |
| int1's per-clock bend | over the -6 dBFS tone's levels, at the X1 states each decision reaches | 0.0574 mV | 0.0166 mV | 0.0606 mV | project row 0.017 mV (missed, pending) | model bench's transfer runs, int1 extracted |
| vbn's error at each phase's end | p2's end less p1's end, spread about its fit, core converting a -6 dBFS tone | 0.375 mV | 0.621 mV | 0.446 mV | project row 0.010 mV (missed, pending) | biasload bench, int1 extracted |
| vbp's error at each phase's end | as vbn's | 0.491 mV | 0.566 mV | 0.528 mV | project row 0.031 mV (missed, pending) | biasload bench, int1 extracted |
| DC density | +0.25 FS, from enable | 0.2438 FS | 0.2466 FS | 0.2418 FS | 0.23 to 0.27 FS | whole macro, extracted, sequencer's RTL |
| Model against transistors, DC density | +0.25 FS | 0.0005 FS | 0.0005 FS | 0.0005 FS | at most 0.01 FS | model, analog core, extracted |
| Model against transistors, DC density | -0.5 FS | 0.0005 FS | 0.0005 FS | 0.0000 FS | at most 0.01 FS | model, analog core, extracted |
| Data valid after enable | pd falls a quarter period after a clk edge | 27 clocks | 27 clocks | 27 clocks | at most 32 clocks | whole macro, extracted, sequencer's RTL |
| Data valid after a 3-clock power-down pulse | pd's second fall to dv | 27 clocks | 27 clocks | 27 clocks | | whole macro, extracted (`make pdpulse`, commits a39f0a4 and b97854f) |
| DC density after that pulse | +0.25 FS, 128 bits after dv | 0.2442 FS | 0.2466 FS | 0.2418 FS | | whole macro, extracted (`make pdpulse`) |
| Recovery from overload | -1.2 FS for 64 clocks, then -0.25 FS: every 128-bit density within 0.02 FS | from 8 clocks before the step | from 8 clocks before the step | from 8 clocks before the step | | analog core, extracted (`make overload`, commit a39f0a4) |
| Active power | all supplies, references and ibias, converting, the sequencer's flops left out | 23.7 uW | 11.5 uW | 38.4 uW | at most 50 uW at tt | whole macro, extracted, sequencer's RTL |
| Sequencer's flops and inner gates | their share of vddd while converting | 0.93 uW | 0.60 uW | 2.47 uW | | whole macro, transistors (development run, commit a2b48c9) |
| Power-down vdda current | pd high, clock running, reference running | | | 0.026 uA | at most 1 uA at fast | whole macro |
| Input-referred residual offset | abs(mean) + 3 sigma, 30 mismatch samples, vin at vrefp, decision held at 1, drift divided by the nominal a1 of 0.25 | 1.41 mV | 1.04 mV | 1.73 mV | at most 5 mV | int1 extracted |
| Systematic offset | no mismatch, vin at vrefp, decision held at 1, drift divided by the nominal a1 of 0.25 | -1.31 mV | -1.03 mV | -1.49 mV | | int1 extracted |
| Residual offset bow | X1 = -0.19, 0, +0.19 V | 0.41 mV | 0.05 mV | 0.43 mV | at most 0.5 mV | int1 extracted |
| First inverter phase margin, integrating | X1 = 0 and +-0.19 V | 77.6 deg | 77.7 deg | 78.9 deg | at least 60 deg | int1 extracted |
| Second inverter phase margin, integrating | X2 = 0 and +-0.18 V | 79.0 deg | 76.6 deg | 83.5 deg | at least 60 deg | schematic |
| Auto-zero phase margin, int1 / int2 | unity feedback | 78.2 / 75.5 deg | 76.2 / 66.2 deg | 79.7 / 78.9 deg | at least 60 deg | int1 extracted, int2 schematic |
| First inverter DC gain | at its trip point | 43.7 dB | 57.8 dB | 38.5 dB | stretch: 60 dB at slow (missed) | int1 extracted |
| First inverter linear range, below / above trip point | gain at least half its peak | 0.259 / 0.297 V | 0.249 / 0.303 V | 0.278 / 0.259 V | at least 0.24 V | int1 extracted |
| Second inverter linear range, below / above trip point | gain at least half its peak | 0.295 / 0.296 V | 0.279 / 0.333 V | 0.313 / 0.265 V | at least 0.23 V | schematic |
| Sequencer logic bench failures | Icarus, Verilator, gates, reset test | 0 | | | 0 | RTL and gate netlist |
| Sequencer setup / hold slack | slow and fast Liberty, 5 % derate, after routing | slow 154.86 / 0.378 ns, fast 155.56 / 0.130 ns | | | at least 0 ns | OpenROAD flow, OpenSTA |
| Sequencer routing, DRC and antenna violations | after the stock flow | 0 | | | 0 | OpenROAD flow |

## 5. Timing

The modulator is clocked by clk alone. p1 is high while clk is high and p2 while clk is low, with
a non-overlap gap of about 5 ns on each side. The comparator decides at the end of p1, so bs
changes after clk falls and is read by the microcontroller at the next rising edge of clk, as is
dv. The timing is summarised below.

| Signal | Event | Timing |
|---|---|---|
| clk | period | 195.3 ns (5.12 MHz) |
| bs | changes | after clk's falling edge |
| bs | read | at clk's rising edge |
| dv | rises | after a rising edge of clk, 27 clocks after pd falls (at most 32) |
| dv | read | at clk's rising edge, with bs |
| pd | falls (enable) | asynchronous, synchronised by two flops on clk |
| pd | rises (power-down) | asynchronous; rst and dv follow without a clock |

The DC density of section 4 is the output of a 128-tap sinc2 filter, taps w[k] = min(k + 1,
128 - k)/4160, over the first 128 bits read with dv high.

## 6. Power-down and wake-up

With pd high the bias block cuts both stacks and parks the cascode gates, so both inverters are
off, and the clock generator holds p1, p2 and clkc low. The ibias pin's branch is opened by a
switch in the common source of the reference's diode and its mirror. A reference that keeps
running lifts the pin above vdda, and its current returns into vdda through the reference's diode
and mirror; a reference whose output cannot rise above vdda stops. The sequencer holds rst high
and dv low, and bs is low.

pd must be high while the supplies ramp and until both are within their range. The sequencer has
no power-on reset, so with pd low from power-up it can hold the integrators in reset with dv high,
or raise dv without the reset hold.

When pd falls the bias starts at once. The sequencer synchronises pd, holds the integrators in
reset for 16 clocks while the bias settles and both inverters auto-zero, releases the reset and
raises dv 8 clocks later. Bits read with dv high are valid.

## 7. Area

The first integrator is drawn, and its area is the bounding box of its layout. The other cells
are not drawn, so their areas are estimates from their netlists (`make area`): each MIM
capacitor takes (w + 4.3 um)(l + 4.3 um), the pitch of the drawn array, each transistor takes
(W + 1 um)(L + 1 um), and every cell's sum is multiplied by 3.53, the ratio of the first
integrator's drawn area to its own estimate by the same rule. The sequencer's standard cells are
placed at 50 % utilisation. The table below gives the result.

| Cell | Devices | Area (um2) | Source |
|---|---|---|---|
| bomaz_int1 | 26 | 14 141 | drawn layout |
| bomaz_int2 | 13 | 3 014 | estimate |
| bomaz_comp | 35 | 194 | estimate |
| bomaz_dac | 50 | 286 | estimate |
| bomaz_clkgen | 96 | 640 | estimate |
| bomaz_bias | 37 | 6 144 | estimate |
| bomaz_seq | 362 | 1 129 | estimate (standard cells) |
| Macro | 619 | 25 547 | estimate |

The total excludes top-level routing, so the macro's area will be somewhat larger. The
estimates of bomaz_int2 and bomaz_bias are likely high, because the routing factor comes from a
capacitor array with a dummy ring, which those cells do not need. The sequencer's own run
through the OpenROAD flow uses a 100 um x 98 um die, because the flow's power grid needs a core
at least 54 um wide.

## 8. Behavioural model and SNDR

The SNDR row is judged on a behavioural model, because spectra of 2^16 clocks are too long for
transistor-level simulation. The model (`bomaz/model.py`) conserves charge on each summing node
every clock. It takes each inverter's whole static transfer curve, the capacitances of both
integrators, int1's measured per-clock transfer, the comparator threshold from vtrip and int2's
trip point, kT/C of Cs1 and C2b at the corner's temperature, and the inverters' noise. All of
these come from block simulations that the model bench runs at the same corner.

int1's per-clock transfer replaces an exact charge Cs1 (u - y Vref) a clock. The model bench
runs int1 with its real sampling switch, DAC, clock generator and bias for one test clock at a
time, from X1 = -0.16, 0 and +0.16 V, at seven input levels from -0.35 to +0.35 V, at each
decision and after a clock of either decision, and the model takes for each point the input that
moves its own integrator from the measured state to the measured end of the clock. The same runs
give int1's bend row. The table therefore holds int1's incomplete
settling in p2, its residual offset and its drift, and the model's distortion holds its bend.

The inverter noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The white input-referred noise floor from `.noise` at the trip point
is multiplied by each phase's closed-loop noise bandwidth, beta gm / 4C, and drawn as a sample at
the end of each phase.

The SNDR is taken from a Hann-windowed spectrum of 2^16 bits at -6 dBFS (0.175 V), at 1015.6 Hz,
the coherent bin nearest 1 kHz. The tone takes seven bins, and everything else up to 20 kHz
counts as noise and distortion, except the three bins at DC. DC is left out because the input
offset has its own specification (5 mV), which alone would read as -28 dBc at -6 dBFS.

The model is compared with the transistors on the DC density. The analog core (every block but
the sequencer) runs from a reset released at the sequencer's timing for 136 clocks, and the model
runs the same clocks from the same reset at the same corner.

The model is also compared with a transistor spectrum outside CI (`make spectrum`): the analog
core (int1 extracted, every other block a schematic) runs 4096 clocks of a -6 dBFS tone at
3.75 kHz (bin 3) after its reset, noise-free, and the model runs the same record, read with the
same Hann window (the tone's three bins, DC's two, band to bin 16), at the transistors' tone
phase and at eight others. The table gives the runs at
commit a2b48c9 (tt, fast) and baa68ad (slow).

| Corner | Transistors | H2 / H3 | Model, same phase | Model, eight other phases |
|---|---|---|---|---|
| tt | 79.71 dB | -81.7 / -90.8 dBc | 80.72 dB | 77.74 to 83.39 dB |
| slow | 76.69 dB | -82.0 / -85.6 dBc | 81.68 dB | 80.78 to 83.67 dB |
| fast | 73.81 dB | -77.1 / -81.6 dBc | 77.33 dB | 76.55 to 79.81 dB |

At tt the transistors lie inside the model's spread. At slow they fall 4.1 dB below it and at
fast 2.7 dB, with more third harmonic than the model carries (and at fast more second), so the
slow and fast SNDR rows hold on the model with less margin than it shows. The second harmonic
at slow is within 2 dB of the model's, as the mend of the design review's finding R25 intended.

The SNDR rises with the input up to -5 dBFS, the sweep's last step below full scale. At 0 dBFS
the loop overloads (about 52 dB), so the overload point lies between -5 and 0 dBFS; the sweep's
5 dB steps do not resolve it.

![Output spectrum at -6 dBFS, model, worst corner](model_spectrum.png)

![SNDR against input level, model](model_sndr_level.png)

![bomaz_int1 as drawn](bomaz_int1_layout.png)

The spectrum and the SNDR sweep are drawn by `make datasheet-plots` (doc/plot_model.py) from the
model bench's results of that run. The layout picture is drawn by `make layout-png`.

## 9. Decimation filter

The decimation filter (`rtl/bomaz_dec.sv`) is synthesisable SystemVerilog that turns bs into
24-bit PCM at 80 kS/s, a decimation of 64, so the whole 20 kHz band survives. It is placed in
the microcontroller's logic beside the macro, clocked by clk and enabled by dv.
`bomaz/decimate.py` is its bit-exact reference, and `python3 -m bomaz.decimate BITS OUT` writes
the words that the filter strobes for a captured bitstream (one bit a line, 0/1 or -1/+1, the
first bit read after dv rose).

### 9.1 Chain

The stages are listed below.

| Stage | Rate out | Arithmetic |
|---|---|---|
| Input | 5.12 MHz | bs = 1 is +1, bs = 0 is -1 |
| sinc4 CIC, decimation 32 | 160 kS/s | Four integrators every clock and four combs every 32nd clock, in 22-bit registers that wrap; output c[m] within +-2^20 |
| FIR, decimation 2 | 80 kS/s | 18 symmetric 16-bit taps summing to 2^16, one multiply-accumulate a clock on a rotating delay line of 18 samples, 43-bit accumulator |
| Output word | 80 kS/s | Accumulator rounded half up at 2^13, held within 2^23 - 1 and -2^23 |

The integrators wrap, but the combs' output is exact, because c[m] lies within +-2^20 and 22
bits hold +2^20. A run of ones therefore reads positive full scale and never wraps. The FIR's
taps are a minimax fit, by linear programming, to the inverse of the sinc4's droop over 0 to
20 kHz and to zero over 60 to 80 kHz (the stopband weighted 300 times the passband), rounded to
integers that sum to exactly 2^16. `flow/dec/fir_design.py` designs them and writes them into
the RTL and the reference (`make dec-taps`); a test fails if either file's copy is stale.

### 9.2 Ports

The filter's ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | The modulator's 5.12 MHz clock |
| dv | input | 1 | The macro's data valid; low clears every register at once |
| bs | input | 1 | The macro's bitstream, read at clk's rising edge |
| pcm | output | 24 | PCM word, two's complement, 2^23 is FS |
| strobe | output | 1 | High for one clock after pcm takes a new word |

### 9.3 Word format

pcm holds the filtered input times 2^23, rounded. A bitstream of DC density d reads d 2^23 once
the filter has settled, exactly when its bit pattern repeats with a period that divides 32, so
five ones in eight (+0.25 FS) read 2 097 152 (0x200000). A run of ones reads 8 388 607
(0x7FFFFF), where the word saturates, and a run of zeros reads -8 388 608 (0x800000).

### 9.4 Timing and start-up

Every word takes 64 clocks. The clocks below are counted from dv's rise: clock 0 is the first
rising edge of clk with dv high, and the table gives the clock within each word's 64.

| Clock | Action |
|---|---|
| 0, 32 | The combs take the last integrator, so c[m] covers the bits up to clock 32 m - 1 |
| 1, 33 | c[m] enters the delay line; at 33 the accumulator is preset to 2^12, which rounds |
| 34 to 51 | One tap a clock: the line's last sample times the tap, then the line rotates |
| 52 | pcm takes the word, and strobe is high until clock 53 |

Word j takes c[2j - 16] to c[2j + 1], which cover bits 64 j - 637 to 64 j + 31 (669 bits, the
sinc4's 125 and the FIR's 17 steps of 32). It is strobed at clock 64 j + 52, 21 clocks after
its newest bit. The filter is linear-phase, so its group delay from bs to the strobe is 355
clocks (69.3 us).

While dv is low every register is cleared, the phase counter among them, and pcm and strobe are
held at zero. The strobe stays low up to word 10, the first whose bits all follow dv's rise, so
the first word is strobed at clock 692 (135 us after dv rises) and one follows every 64 clocks
(12.5 us). A fall of dv at any clock clears the filter, and its next rise starts the same
sequence, so no start-up word is strobed.

dv clears the flops asynchronously. It leaves the sequencer's flop just after clk's rising
edge, so its release is timed by the flops' recovery and removal checks against clk, which the
flow's timing includes.

### 9.5 Response

The quantised filter's gain is summarised below. The chain's gain is that of the sinc4 and the
FIR at the input rate, before the output rate folds it.

| Band | Gain | Note |
|---|---|---|
| 0 to 20 kHz | -0.013 to +0.013 dB | Passband, the sinc4's droop included (limit +-0.05 dB) |
| 60 to 100 kHz | at most -93.6 dB, FIR alone; at most -103.2 dB, chain | Folds onto 0 to 20 kHz at the FIR's decimation (limit -80 dB) |
| 140 to 180 kHz | at most -67.6 dB, chain | Folds onto 0 to 20 kHz at the sinc4's decimation; the FIR passes it, so the sinc4 alone sets it |

The band about 160 kHz (and its multiples) is rejected by the sinc4 alone, by 67.6 dB at its
edges and more toward its centre. In the bench's bitstream that band holds noise 40 dB below the
tone. Calculated from the bitstream's spectrum and the filter's gain, every band that folds onto
0 to 20 kHz together adds noise 44 dB below the in-band noise, and the bench's SNDR shows no
loss.

![Gain of the quantised filter](dec_response.png)

### 9.6 Bench

The bench `dec` runs the RTL in Icarus and in Verilator for 77 878 clocks and compares every
strobed word with the reference. The record holds the model's -6 dBFS tone at tt for 2^16 + 2^11
clocks (`tests/cases/dec_tone.bits`), a stretch of 1024 ones and 1024 zeros inside a tone, six
drops of dv for 1 to 5 clocks at clocks 0, 8, 40, 24, 52 and 53 of a word's 64 (among them
mid-accumulation, on the strobe's clock and just after it), and a stretch with dv high too short
for a word. Each stretch with dv high is checked against the reference run on that stretch
alone. The reset test (Icarus) starts with every register, clk and dv unknown, holds bs unknown
whenever dv is low, makes the clock unknown during a drop of dv, and fails on any unknown output
once dv has been low. The PCM's SNDR is read from the last 1024 words of the tone record and
compared with the bitstream's own over its last 2^16 bits, which those words span.

The results, from `signoff sim signoff/bomaz.toml dec` at commit 094fbe1 (11.7
processor-seconds, Verilator's build included), are given below.

| Figure | Result | Limit |
|---|---|---|
| Failures (Icarus, Verilator, reset test) | 0 (0, 0, 0) | 0 |
| Bitstream's SNDR, last 2^16 bits | 76.01 dB | |
| PCM's SNDR, last 1024 words | 76.00 dB | |
| PCM less bitstream | -0.01 dB | +-0.5 dB |

![Model bitstream and the filter's PCM](dec_spectrum.png)

The plots are drawn by `make dec-plots` (doc/plot_dec.py), the spectrum from that run's words.

### 9.7 Implementation

The filter goes through the kit's stock OpenROAD flow by one script (`make dec-flow`, the bench
`dec_flow`), with the slow and fast Liberty repaired together, and is timed after routing at
each corner alone with a 5 % derate. The table gives the run of `signoff sim signoff/bomaz.toml
dec_flow` at commit 50c5b29 (589 processor-seconds, 333 s with NUM_CORES = 2).

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) | Limit |
|---|---|---|---|
| Setup slack at 5.12 MHz | 69.72 ns | 74.47 ns | at least 0 |
| Hold slack | 0.313 ns | 0.093 ns | at least 0 |
| Routing DRC, antenna violations and unrouted nets | 0 | | 0 |

The timing includes dv's recovery and removal checks at every flop. The layout is summarised
below.

| Figure | Value |
|---|---|
| Die | 470 um x 466 um (219 020 um2) |
| Core | 430.08 um x 427.14 um (183 704 um2) |
| Standard cells, fill aside | 6155, 91 849 um2 (50 % of the core) |
| of which flops | 672, 32 921 um2 |
| of which clock tree and timing repair | 130 and 366 buffers, 8 608 um2 |
| Synthesis (Yosys, area-mapped) | 5915 cells, 86 034 um2 |

The FIR's multiplier (22 by 16 bits) takes about 23 000 um2, the difference between the RTL
synthesised with and without it (Yosys, typical Liberty), and the delay line's 396 flops with
their 396 enable multiplexers about 26 600 um2.

The power at typical (1.2 V, 25 C Liberty, the routed netlist and its parasitics) is 795 uW. It
is a vectorless estimate: bs toggles on half the clocks and dv is held, and OpenSTA propagates
that activity through the logic rather than simulating it. The flow's own report, with its
default activity, gives 605 uW at slow and 924 uW at fast.