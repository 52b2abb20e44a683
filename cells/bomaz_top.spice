* ------------------------------------------------------------------------------------------
* bomaz_top.spice   Bomaz modulator macro, top level
* ------------------------------------------------------------------------------------------
* Not a listed cell: the decks include it, so each leaf keeps its own schematic, layout and
* extraction in the sign-off.
.include bomaz_int1.spice
.include bomaz_int2.spice
.include bomaz_comp.spice
.include bomaz_dac.spice
.include bomaz_clkgen.spice
.include bomaz_bias.spice

.subckt bomaz_top vdda vddd vss vin vcm vrefp vrefn ibias clk pd bs dv
Xseq  vddd vss clk pd rst rstb dv                                                    bomaz_seq
Xcore vdda vddd vss vin vcm vrefp vrefn ibias clk pd rst rstb bs                     bomaz_core
.ends bomaz_top

* analog core, every block but the sequencer
.subckt bomaz_core vdda vddd vss vin vcm vrefp vrefn ibias clk pd rst rstb bs
Xclk  vddd vss clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb clkc                            bomaz_clkgen
Xbias vdda vss ibias pd vbn vbp vtrip                                                bomaz_bias
Xi1   vdda vss vin d1 x1 vg1 vg1 vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb    bomaz_int1
Xi2   vdda vss x1  d2 x2 vg2 vg2 vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb    bomaz_int2
Xcmp  vddd vss x2 vtrip clkc pd q qb bs                                              bomaz_comp
Xdac  vddd vss vrefp vrefn vcm q qb p1 p1b p2 p2b d1 d2                              bomaz_dac
.ends bomaz_core
