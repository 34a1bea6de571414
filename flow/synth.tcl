yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : "build/logic/sequencer.json"}]

# READ
read_liberty -lib $liberty
read_verilog -sv rtl/sequencer.sv
if {[info exists ::env(N_WAKE)]} {
    chparam -set N_WAKE $::env(N_WAKE) sequencer
}
hierarchy -check -top sequencer

# GENERIC SYNTHESIS
synth -top sequencer -flatten
opt -purge

# TECHNOLOGY MAPPING
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge

# TIES AND BUFFERS
# Constants become tie cells and output ports that only repeat another net
# get a buffer. gates_to_spice.py refuses both, so this is the only place
# they are mapped.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECKS
check -assert -noinit
stat -liberty $liberty

write_json $output
