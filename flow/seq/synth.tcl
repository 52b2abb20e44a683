# Synthesis of the wake-up sequencer rtl/bomaz_seq.sv to IHP sg13g2 standard cells.
#
#   TMPDIR=/tmp SEQ_OUT=build/seq yosys -c flow/seq/synth.tcl      (from the project root)
#
# Environment: PDK_ROOT (the kit), SEQ_RTL (default rtl/bomaz_seq.sv), SEQ_OUT (output folder,
# default build/seq), SEQ_LIB (Liberty file, default the typical 1.2 V, 25 C corner).
# Writes $SEQ_OUT/bomaz_seq.json (read by flow/seq/netlist.py), bomaz_seq.v (for reading) and
# stat.txt (cell count and area). TMPDIR=/tmp keeps abc from hanging on this machine.
#
# Flow: generic synthesis, flops mapped with dfflibmap (all become sg13g2_dfrbpq_1: the RTL's
# active-high asynchronous pd reset turns into one shared inverter driving RESET_B), logic mapped
# with abc, then a dedicated sg13g2_buf_1 on each output port: rst, rstb and dv drive switch
# gates (about 50 fF each; buf_1 is rated to 300 fF, 0.17 ns rise at 39 fF, typical Liberty),
# and the buffer keeps that load off the flop outputs that also feed the next-state logic.

yosys -import

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set pdk $::env(PDK_ROOT)
set rtl [env_or SEQ_RTL rtl/bomaz_seq.sv]
set out [env_or SEQ_OUT build/seq]
set lib [env_or SEQ_LIB \
    $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
set outbuf sg13g2_buf_1
file mkdir $out

read_liberty -lib $lib
read_slang $rtl
hierarchy -check -top bomaz_seq
synth -top bomaz_seq -flatten
dfflibmap -liberty $lib
opt -purge
abc -liberty $lib
opt_clean -purge

# Output buffers: rename each output port's net to <port>_q, take the port flag off it, add a new
# port of the old name, and let insbuf put a buffer on the connection between them.
yosys cd bomaz_seq
foreach port {rst rstb dv} {
    yosys rename $port ${port}_q
    delete -output w:${port}_q
    add -output $port 1
    connect -set $port ${port}_q
}
insbuf -buf $outbuf A X
yosys cd ..
opt_clean
check -assert -noinit
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

tee -o $out/stat.txt stat -liberty $lib
write_json $out/bomaz_seq.json
write_verilog -noattr $out/bomaz_seq.v
