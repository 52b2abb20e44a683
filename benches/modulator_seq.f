// ----------------------------------------------------------------------------------------------
// modulator_seq.f      Icarus options for the modulator bench's sequencer
// ----------------------------------------------------------------------------------------------
// d_cosim reads time in the simulation's own unit; the RTL leaves its timescale to the bench.
+timescale+1ns/1ps
