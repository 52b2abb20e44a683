# Bomaz

Bomaz is a hard-macro, second-order, single-bit delta-sigma modulator for the audio and sensor
input of a low-power microcontroller, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors). It
samples at 5.12 MHz with an oversampling ratio of 128 (20 kHz band) and is specified for 68 dB
SNDR on 50 uW or less, from 1.08 to 1.32 V and -40 to 85 C, with a power-down pin and a defined
wake-up. Its integrators are auto-zeroed cascode CMOS inverters, not op-amps. Full scale is
+-0.35 V about mid-rail.

The whole circuit is built at transistor level and closed over the three corners and mismatch,
and the first integrator is drawn, DRC- and LVS-clean, and simulated from its extraction. A
behavioural model with its parameters from block simulations at each corner, among them int1's
measured per-clock transfer, carries the SNDR row, and agrees with the transistors on the DC
density. A transistor spectrum checks it outside CI (`make spectrum`): at tt the transistors lie
inside the model's spread, and at slow and fast 4.1 and 2.7 dB below it (section 3). The
wake-up sequencer goes through the kit's stock OpenROAD flow, and so does the decimation filter
that turns the bitstream into 24-bit PCM at 80 kS/s, bit-exact to its Python reference. The datasheet is `doc/datasheet.md`; what is not met is listed in
`signoff/pending`.

## 1. Block diagram

The macro contains two integrators, a comparator, a feedback DAC, a clock generator, a bias
block and the wake-up sequencer. The decimation filter is placed outside it, in the
microcontroller's logic.

```
            vrefp vrefn vcm (1 kOhm each)                      ibias (1 uA into the pin)
                 |     |                                          |
        +--------v-----v--------+                        +--------v--------+
        | bomaz_dac  (TGs)      |<---- q, qb ----+       | bomaz_bias      |--> vbn, vbp
        |  d1: Cs1 plate in p2  |                |       | diode stacks,   |    (cascode gates)
        |  d2: C2b plate, latch |                |       | vtrip replica,  |--> vtrip
        +----+-----------+------+                |       | pd headers      |
             | d1        | d2                    |       +-----------------+
 vin ------> +-----------+----+      +-----------+----+   +----------------------+
             | bomaz_int1     | x1   | bomaz_int2     |x2 | bomaz_comp           |--> bs
             | Cs1 0.5p Ci1 2p|----->| C2a .1p C2b 25f|-->| StrongARM + SR latch |
             | AZ cascode inv |      | Ci2 .2p AZ inv |   | inn = vtrip          |
             +-------^--------+      +-------^--------+   +----------^-----------+
                     | p1 p1e p2 p2e, rst     |                      | clkc
 clk ------> +-------+------------------------+----------------------+---+
             | bomaz_clkgen: non-overlapping p1/p2, early p1e/p2e, clkc  |
             +-----------------------------------------------------------+
 pd -------> bomaz_seq (SystemVerilog, synthesised to sg13g2 cells): synchronises pd,
             holds rst 16 clocks, raises dv 8 clocks later --> rst to the integrators, dv out

 bs, dv, clk --> bomaz_dec (SystemVerilog, outside the macro): sinc4 CIC by 32, 18-tap FIR
                 by 2 on one multiply-accumulate --> pcm (24 bits) and strobe, 80 kS/s
```

vdda feeds the two inverters and the bias block, and vddd the clock generator, comparator, DAC
drivers and sequencer. There is one ground, vss. The top level is `cells/bomaz_top.spice`, with
one leaf a file under `cells/`.

## 2. Pins

The macro's pins are listed below.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| vdda | supply | | Analog supply, 1.08 to 1.32 V (inverters, bias) |
| vddd | supply | | Digital supply, same voltage (clock generator, comparator, DAC, sequencer) |
| vss | supply | | Ground |
| vin | input | vdda | Modulator input, full scale +-0.35 V about vcm |
| vcm | input | vdda | Mid-rail, vdd/2 |
| vrefp, vrefn | input | vdda | References, vcm + 0.35 V and vcm - 0.35 V |
| ibias | input | vdda | 1 uA reference current into the pin; the pin's branch opens in power-down |
| clk | input | vddd | 5.12 MHz clock, 50 % duty cycle |
| pd | input | vddd | Power-down, active high, asynchronous; high while the supplies ramp |
| bs | output | vddd | Bitstream, 1 when vin is above vcm; changes after clk falls |
| dv | output | vddd | Data valid; bs and dv are read at clk's rising edge |

## 3. Results

Every figure below is from one run: `make test` inside `.ci/run` on a clean clone at commit
bdcdd23 (2026-12-25), which runs `signoff run` on signoff/bomaz.toml and signoff/int1.toml. The
analog figures are the same as those of the earlier run at commit b97854f, since no cell and no
analog bench has changed between them.
The first integrator is simulated from its extracted layout (capacitance only) in every bench
of both configurations; every other block is a schematic. The offset row takes 30 fixed-seed
mismatch samples at each corner; no other row has mismatch. tt is 1.2 V, 27 C; slow is ss,
1.08 V, -40 C; fast is ff, 1.32 V, 85 C. The datasheet (doc/datasheet.md) gives the same
figures with their conditions.

| Row (limit) | From | tt | slow | fast | Status |
|---|---|---|---|---|---|
| SNDR at -6 dBFS, 1 kHz (at least 68 dB at the worst corner) | model with int1's measured transfer, int1 extracted | 76.53 dB | 77.33 dB | 74.12 dB | met |
| SNDR, stretch (74 dB) | model with int1's measured transfer, int1 extracted | 76.53 dB | 77.33 dB | 74.12 dB | met (stretch) |
| Model against transistors, DC density at +0.25 FS (at most 0.01 FS) | model, analog core, int1 extracted | 0.0005 | 0.0005 | 0.0005 | met |
| Model against transistors at -0.5 FS (project row, at most 0.01 FS) | model, analog core, int1 extracted | 0.0005 | 0.0005 | 0.0000 | met |
| int1's per-clock bend over the tone's levels (project row, at most 0.017 mV) | model bench's transfer runs, int1 extracted | 0.0574 mV | 0.0166 mV | 0.0606 mV | missed, pending |
| Model from the block deck alone, noise-free, int1's input exactly Cs1 (u - Vref y) (project row loop_sndr, at least 68 dB) | model, int1 extracted | 82.92 dB | 85.52 dB | 79.45 dB | met |
| vbn at p2's end less p1's end, spread about its fit, core converting (project row, at most 0.010 mV) | biasload bench, int1 extracted | 0.375 mV | 0.621 mV | 0.446 mV | missed, pending |
| vbp at p2's end less p1's end, spread about its fit, core converting (project row, at most 0.031 mV) | biasload bench, int1 extracted | 0.491 mV | 0.566 mV | 0.528 mV | missed, pending |
| DC density at +0.25 FS, from enable (0.23 to 0.27 FS) | whole macro, int1 extracted, sequencer's RTL | 0.2438 | 0.2466 | 0.2418 | met |
| typical_density (0.23 to 0.27 FS, tt) | whole macro, int1 extracted, sequencer's RTL | 0.2438 | | | met |
| Data-valid after enable (at most 32 clocks) | whole macro, int1 extracted, sequencer's RTL | 27 | 27 | 27 | met |
| Active power while converting, the sequencer's flops left out (at most 50 uW, tt) | whole macro, int1 extracted, sequencer's RTL | 23.69 uW | 11.52 uW | 38.41 uW | met at tt (slow and fast printed only) |
| The sequencer's flops and inner gates while converting | whole macro, transistors (development run, commit a2b48c9) | 0.93 uW | 0.60 uW | 2.47 uW | printed |
| Power-down vdda current, reference running (at most 1 uA, fast) | whole macro, transistors | | | 0.026 uA | met |
| First integrator residual offset, abs(mean) + 3 sigma of 30 samples, vin at vrefp, decision held at 1, drift divided by the nominal a1 of 0.25 (5 mV) | extracted int1, mismatch | 1.41 mV | 1.04 mV | 1.73 mV | met |
| First inverter phase margin, integrating phase, X1 = 0 and +-0.19 V (at least 60 deg) | extracted int1 | 77.6 to 78.1 | 77.7 to 79.0 | 78.9 to 79.6 | met |
| Second inverter phase margin, integrating phase, X2 = 0 and +-0.18 V (at least 60 deg) | schematic, int1 extracted | 79.0 to 79.5 | 76.6 to 77.8 | 83.5 to 83.9 | met |
| Auto-zero phase margin, int2 / int1 (at least 60 deg) | schematic, int1 extracted | 75.5 / 78.2 | 66.2 / 76.2 | 78.9 / 79.7 | met |
| pm deck's known-answer loop, gm-C with its second pole at twice its unity gain (project row, 62.93 to 63.93 deg) | pm deck, ideal elements | 63.44 | 63.44 | 63.44 | met |
| First inverter DC gain (stretch, at least 60 dB, slow) | extracted int1 | 43.7 dB | 57.8 dB | 38.5 dB | missed (stretch) |
| First inverter trip-point power (project row, at most 14 uW, tt) | extracted int1 | 13.35 uW | 5.18 uW | 22.94 uW | met at tt |
| First inverter gm at its trip point (project row, at least 85 uS, slow) | extracted int1 | 116.7 uS | 101.8 uS | 109.7 uS | met at slow |
| First inverter linear range below / above its trip point (project rows, at least 0.24 V) | extracted int1 | 0.259 / 0.297 V | 0.249 / 0.303 V | 0.278 / 0.259 V | met |
| Second inverter linear range below / above its trip point (project rows, at least 0.23 V) | schematic | 0.295 / 0.296 V | 0.279 / 0.333 V | 0.313 / 0.265 V | met |
| int1_bow at X1 = +-0.19 V (project row, at most 0.5 mV) | extracted int1 | 0.406 mV | 0.051 mV | 0.428 mV | met |
| Systematic offset, no mismatch, vin at vrefp, decision held at 1, drift divided by the nominal a1 of 0.25 (linearity's vos_mid_mv) | extracted int1 | -1.31 mV | -1.03 mV | -1.49 mV | printed |
| Sequencer's logic bench, failures (0) | RTL and gate netlist | 0 | | | met |
| Sequencer's setup / hold slack after the stock flow, slow and fast Liberty, 5 % derate (at least 0 ns) | OpenROAD flow, OpenSTA | 154.86 / 0.378 ns (slow), 155.56 / 0.130 ns (fast) | | | met |
| Sequencer's routing, DRC and antenna violations (0) | OpenROAD flow | 0 | | | met |
| Decimation filter's bench, failures (0) | RTL in Icarus and Verilator against its reference, reset test | 0 | | | met |
| Decimation filter's PCM SNDR less the bitstream's, 1024 words of a -6 dBFS tone (project row, within +-0.5 dB) | dec bench, model bitstream at tt | -0.01 dB (76.00 against 76.01 dB) | | | met |
| Decimation filter's setup / hold slack after the stock flow, slow and fast Liberty, 5 % derate (at least 0 ns) | OpenROAD flow, OpenSTA | 69.72 / 0.313 ns (slow), 74.47 / 0.093 ns (fast) | | | met |
| Decimation filter's routing, DRC and antenna violations (0) | OpenROAD flow | 0 | | | met |
| Decimation filter's area and power | OpenROAD flow (area from `signoff sim` at commit 50c5b29) | die 470 um x 466 um, 6155 cells, 91 849 um2; 795 uW at tt, vectorless | | | printed |
| bomaz_int1 DRC, LVS, extraction (int1.toml) | layout | pass | | | met |
| bomaz_int1 area | layout | 14 141 um2 | | | printed |
| Macro area | estimate from the cells' devices and capacitors | about 25 500 um2 | | | printed |

The modulator bench runs the sequencer's RTL under d_cosim, with the netlist's own output gates
as transistors, so its active power leaves out the sequencer's flops and inner gates; their
share, taken from the transistor netlist, is printed beside it (design notes, section 9.5). The
powerdown bench keeps the whole transistor netlist.

The transistor spectrum (`make spectrum`, the analog core with int1 extracted and every other
block a schematic, 4096 bits of a -6 dBFS tone, noise-free; tt and fast at commit a2b48c9, slow
at baa68ad) gave 79.71 dB at tt, inside the model's 77.74 to 83.39 dB on the same record, 76.69 dB at slow (H2 -82.0 dBc, H3 -85.6 dBc), 4.1 dB below the model's 80.78
to 83.67 dB, and 73.81 dB at fast (H2 -77.1 dBc), 2.7 dB below the model's 76.55 to 79.81 dB.
The slow record stopped once and resumed from its checkpoint (R21). Both shortfalls stand in
signoff/pending (spectrum_r16, sndr_slow_r25; design notes, sections 9.1 and 9.2).

The sign-off prints "met on the schematic" for every row of signoff/bomaz.toml, a configuration
of kind models; bomaz_int1 in it is nevertheless simulated from its extraction, as the From
column says. In that run bomaz.toml's rows ended OPEN, with int1's bend row, the two bias rows
and the parts not built yet in signoff/pending, and int1.toml ended SIGNOFF PASS. These planted
faults were caught: a long triode device in the bias fails int1_swing_low, C2b copied at C2a's
size fails loop_sndr, the pm deck's known-answer loop turned round fails pm_known_answer, dv one
clock early fails the sequencer's bench, the SNDR script's three slips fail its tests, an
unwired Ci1 unit fails LVS, the FIR's coefficient address one tap ahead fails the filter's
bench, and a CIC stage dropped from its reference fails the reference's tests. The pm deck's
old sign slip is a listed miss (failure 79). The SNDR's inverter-noise term is an estimate from `.noise` (datasheet, section
8).

![bomaz_int1 as drawn](doc/bomaz_int1_layout.png)

![The modulator at +0.25 FS, typical corner](doc/modulator_tt.png)

The modulator plot is generated by `benches/plot_modulator.py` from that run's tt record (the
bitstream as read at clk's rising edges with dv, and both integrator outputs, from pd's fall).
The layout picture is generated by `make layout-png` (layout/plot_int1.py) from the built GDS,
and copied to doc/. The design notes (doc/design-notes.md) give the crossing corners, run
outside CI, and every failure met. The design-review table is doc/design_review.rst.

## 4. Commands

    make sim        # the modulator at the typical corner: density, data-valid clock, power,
                    # and build/sim/modulator_tt.png (bitstream, x1, x2)
    make test       # pytest, the sequencer's RTL tests, the filter's lint, and signoff run
                    # on every configuration in signoff/
    make layout     # build/layout/bomaz_int1.gds
    make crossings  # the short benches at five crossing corners, outside CI
    make spectrum   # the analog core for 4096 clocks of a -6 dBFS tone at tt, slow and fast,
                    # beside the model on the same record, outside CI (hours a corner)
    make pdpulse    # the whole macro with pd raised for three clocks mid-record, at tt, slow
                    # and fast: data-valid and density after the pulse, outside CI
    make overload   # the analog core at -1.2 FS, then -0.25 FS: clocks to settle, outside CI
    make seq-bench  # the sequencer's logic bench (Icarus, Verilator, reset test)
    make seq-flow   # the sequencer through the stock OpenROAD flow, and its slack
    make dec-bench  # the decimation filter's bench (Icarus, Verilator, reset test, PCM SNDR)
    make dec-flow   # the decimation filter through the stock OpenROAD flow, slack and power
    make dec-taps   # the FIR's design, written into the RTL and its reference
    make dec-cases  # the filter bench's model bitstream, from a model bench at tt
    make dec-plots  # the filter's response and the PCM's spectrum, from a dec-bench run
    make area       # the area table of the datasheet
    make datasheet-plots   # the model's spectrum and SNDR sweep, from a sign-off run

A captured bitstream (one bit a line, 0/1 or -1/+1, at 5.12 MHz) gives its SNDR with
`python3 -m bomaz.sndr FILE`; `--short` takes a record of 4096 bits with a coherent tone two bins
clear of DC (the spectrum bench's record), which the default refuses. The same file gives the
decimation filter's PCM words, one a line, with `python3 -m bomaz.decimate FILE OUT` (the first
bit is the first read with dv high).

`make test` ends with the sign-off's verdicts. **Only a last line of SIGNOFF PASS is signed
off.** SIGNOFF OPEN means every failing item is on the pending list (`signoff/pending`).

## 5. Tools this project needs

- `signoff`, the sign-off command of this machine, the project's only sign-off. It runs every
  bench at its corners, checks the drawn first integrator (DRC, LVS, extraction) and judges the
  specification's rows (`signoff/bomaz.limits.toml` and `signoff/int1.limits.toml`, copies of
  the locked limits) and the project's own rows (`signoff/bomaz.toml`).
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models, standard cells, PCells).
- KLayout's Python module in `$PYTHON_EXE` (the layout script), and KLayout, Magic and Netgen
  for the sign-off's DRC, LVS and extraction.
- Icarus Verilog and Verilator (the RTL tests), Yosys with read_slang (the sequencer's
  synthesis to sg13g2 cells), the OpenROAD flow scripts at `$FLOW_HOME` with OpenROAD and
  OpenSTA (the sequencer's and the decimation filter's layout, timing and power).
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest).

`.ci/run` installs the Debian and Python packages, checks that the tools are there, runs
`make test` with an empty HOME and prints `signoff/pending`. On this machine (8 cores, otherwise
idle), from a clean clone at commit bdcdd23, it was green in 1382 s and took 10 494
processor-seconds (175 processor-minutes, user and system, as `/usr/bin/time` saw `.ci/run`).
signoff/bomaz.toml's rows took 1298 s and its nine faults 64 s; signoff/int1.toml ran beside it
in under a minute. The run at commit 76433e4, with the slow transistor spectrum holding one core,
was green in 1535 s and 171 processor-minutes. The longest single ngspice run is the
whole-macro transient at fast, 9.9 processor-minutes on a loaded machine. The design notes
(section 9.3) give every bench's processor time at each corner before and after the cuts of
review findings R20 and R24: 347 processor-minutes at least before, 195 after, measured bench by
bench on a loaded machine (205 with the filter's benches). Long runs are make targets outside CI.

## 6. Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reason for each size; helpers (`bomaz_cinv`, `bomaz_tg`, `bomaz_gates`); the top level `bomaz_top` |
| `benches/` | ngspice decks named by the sign-off (modulator, powerdown, offset, linearity, pm, gain, agreement, biasload), the model's block and transfer decks, the benches' reference source, the model (and loop), agreement, spectrum, pdpulse and overload command benches, the modulator's post script and plots |
| `layout/` | the first integrator's klayout.db script and its picture |
| `bomaz/` | product code: the sinc2 DC density, the SNDR and decimation script, the decimation filter's bit-exact reference, the behavioural model and its parameters from block runs, int1's per-clock transfer (schedule, bend, the model's table), reading a bench record into clocked bits |
| `rtl/` | the wake-up sequencer and the decimation filter, with their self-checking testbenches and reset tests |
| `flow/` | the logic blocks' shared OpenROAD flow, timing and route-check scripts |
| `flow/seq/` | Yosys script and the generator of the sequencer's SPICE netlist (built, never committed); the logic bench and the flow's design files |
| `flow/dec/` | the decimation FIR's design script, the filter's bench, the flow's design files and its power script |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `crossings/` | the crossing corners' configuration, run by `make crossings` |
| `spectrum/` | the transistor spectrum's configuration, run by `make spectrum` |
| `longruns/` | the power-down pulse and overload configuration, run by `make pdpulse` and `make overload` |
| `tests/` | pytest; `tests/cases/` the SNDR script's inputs and the filter bench's model bitstream, with their generators; `tests/faults/` the planted faults' patches |
| `doc/` | datasheet, design notes, the design-review table, plots and their scripts, the area estimate |
