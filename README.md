# Bomaz

Bomaz is a hard-macro, second-order, single-bit delta-sigma modulator for the audio and sensor
input of a low-power microcontroller, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors). It
samples at 5.12 MHz with an oversampling ratio of 128 (20 kHz band) and is specified for 68 dB
SNDR on 50 uW or less, from 1.08 to 1.32 V and -40 to 85 C, with a power-down pin and a defined
wake-up. Its integrators are auto-zeroed cascode CMOS inverters, not op-amps. Full scale is
+-0.35 V about mid-rail.

This is the first cut of the whole circuit at transistor level, converting at the typical
corner. Corners and mismatch, the drawn first integrator, the behavioural model and the
datasheet come later; what is not met or not built yet is listed in `signoff/pending`.

## Block diagram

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
             | Cs1 0.5p Ci1 2p|----->| C2a .2p C2b 50f|-->| StrongARM + SR latch |
             | AZ cascode inv |      | Ci2 .4p AZ inv |   | inn = vtrip          |
             +-------^--------+      +-------^--------+   +----------^-----------+
                     | p1 p1e p2 p2e, rst     |                      | clkc
 clk ------> +-------+------------------------+----------------------+---+
             | bomaz_clkgen: non-overlapping p1/p2, early p1e/p2e, clkc  |
             +-----------------------------------------------------------+
 pd -------> bomaz_seq (SystemVerilog, synthesised to sg13g2 cells): synchronises pd,
             holds rst 16 clocks, raises dv 8 clocks later --> rst to the integrators, dv out
```

vdda feeds the two inverters and the bias block; vddd the clock generator, comparator, DAC
drivers and sequencer; one ground, vss. bs changes after clk falls and is read, with dv, at
clk's next rising edge. Top level: `cells/bomaz_top.spice` (ports `vdda vddd vss vin vcm vrefp
vrefn ibias clk pd bs dv`); one leaf a file under `cells/`.

## Results

Every figure below is from one run: `signoff run signoff/bomaz.toml` at commit 8d691c0
(2026-12-23), schematics only (nothing is drawn or extracted yet), no mismatch except the
offset row's 30 samples. tt is 1.2 V, 27 C; slow is ss, 1.08 V, -40 C; fast is ff, 1.32 V,
85 C. The whole table is in build/signoff/bomaz/spec/table.md after a run.

| Row (limit) | tt | slow | fast | Status |
|---|---|---|---|---|
| DC density at +0.25 FS, from enable (0.23 to 0.27 FS) | 0.2433 | 0.2457 | 0.2414 | met (schematic) |
| typical_density, project row (0.23 to 0.27 FS, tt) | 0.2433 | | | met |
| Data-valid after enable (at most 32 clocks) | 27 | 27 | 27 | met |
| Active power while converting (at most 50 uW, tt) | 24.98 uW | 11.84 uW | 41.96 uW | met at tt (slow and fast printed only) |
| Power-down vdda current (at most 1 uA, fast) | | | 0.023 uA | met |
| First integrator residual offset, abs(mean) + 3 sigma of 30 samples (5 mV) | 2.87 mV | 0.67 mV | 3.21 mV | met (schematic; the row is judged extracted) |
| First inverter phase margin, integrating phase (at least 60 deg) | 119.0 to 121.4 | 110.0 to 112.3 | 130.2 (Vx = 0, +0.19 V) | pending: at fast the deck stops (R4) at Vx = -0.19 V |
| Auto-zero loop phase margin, pm_az_deg (printed) | 108.7 | 103.6 | not reached | |
| First inverter DC gain (stretch, at least 60 dB, slow) | 47.3 dB | 53.9 dB | 35.1 dB | missed (stretch) |
| First inverter trip-point power (project row, at most 14 uW, tt) | 13.48 uW | 5.11 uW | 23.01 uW | met at tt |
| First inverter gm at its trip point (project row, at least 85 uS, slow) | 119.5 uS | 101.2 uS | 97.5 uS | met at slow |
| First inverter linear range below / above its trip point (project rows, at least 0.24 V) | 0.108 / 0.229 V | 0.211 / 0.314 V | 0.067 / 0.228 V | pending |
| SNDR (model), model agreement | | | | not built (pending) |

The run took 1424 s on this 2-core machine (the whole-macro transient is about 17 minutes a
corner; two runs go at once). It ended SIGNOFF FAIL because `signoff/pending` did not exist yet.
`.ci/run` on a clean clone at commit e0341a5, with the pending list, gave the same figures and
ended SIGNOFF OPEN: the five failing items (sndr, model_agreement, phase_margin at fast,
int1_swing_low, int1_swing_high) are the ones the pending list names.

![The modulator at +0.25 FS, typical corner](docs/modulator_tt.png)

`docs/modulator_tt.png` is generated by `benches/plot_modulator.py` from that run's tt record
(`build/signoff/bomaz/spec/modulator/tt/modulator.dat`): the bitstream as read at clk's rising
edges with dv, and both integrator outputs, from pd's fall.

## Commands

    make sim     # the modulator at the typical corner: prints density, data-valid clock and
                 # power, and writes build/sim/modulator_tt.png (bitstream, x1, x2)
    make test    # pytest, the sequencer's RTL tests (Icarus, Verilator, gate level), and
                 # signoff run signoff/bomaz.toml

`make test` ends with the sign-off's verdict. **Only a last line of SIGNOFF PASS is signed
off.** SIGNOFF OPEN means every failing item is on the pending list (`signoff/pending`), which
is where this first cut stands.

## Tools this project needs

- `signoff`, the sign-off command of this machine: the project's only sign-off. It runs every
  bench at its corners and judges the specification's rows (`signoff/bomaz.limits.toml`, a
  copy of the locked limits) and the project's own rows (`signoff/bomaz.toml`).
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models and standard cells).
- Icarus Verilog and Verilator (the RTL tests), Yosys with read_slang (synthesis of the
  sequencer to sg13g2 cells).
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest).

`.ci/run` installs the Debian and Python packages, checks that the tools are there, runs
`make test` with an empty HOME and prints `signoff/pending`. On this machine (2 cores), from a
clean clone at commit caf5d94, it ran in 1358 s (23 minutes), green, ending SIGNOFF OPEN with
the same figures (earlier clean clones: 645de65 in 1649 s, e0341a5 in 1675 s). That is
over the plan's 20-minute budget, which is set for 8 cores; the three whole-macro transients
(about 17 minutes each, two at a time) are most of it. `make sim` from a clean clone at commit
2fcfb51 took 1189 s (20 minutes, synthesis included) and printed density 0.24327, valid_clocks
27 and p_active_uw 24.979.

## Repository

| Folder | What |
|---|---|
| `cells/` | one SPICE subcircuit a block, sizes with their reasons; helpers (`bomaz_cinv`, `bomaz_tg`, `bomaz_gates`); the top `bomaz_top` |
| `benches/` | ngspice decks named by the sign-off: modulator, powerdown, offset, pm, gain; the modulator's post script and plot |
| `bomaz/` | product code: the specification's sinc2 DC density, reading a bench record into clocked bits |
| `rtl/` | the wake-up sequencer and its self-checking testbench |
| `flow/seq/` | Yosys script and the generator of the sequencer's SPICE netlist (built, not committed) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest |
| `docs/` | design notes, the design-review table, plots |
