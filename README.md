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

RESULTS_TABLE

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
`make test` with an empty HOME and prints `signoff/pending`. CI_TIME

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
