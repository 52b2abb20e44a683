# ----------------------------------------------------------------------------------------------
# synth.tcl            Sequencer synthesis to sg13g2 cells
# ----------------------------------------------------------------------------------------------
# TMPDIR=/tmp keeps abc from hanging on this machine.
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
