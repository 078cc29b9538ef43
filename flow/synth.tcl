yosys -import

set top lo_ctrl
set output build/synth
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $output

# ELABORATION
read_liberty -lib $liberty
read_slang --top $top {*}[lsort [glob rtl/*.sv]]
hierarchy -check -top $top

# GENERIC SYNTHESIS
synth -top $top -flatten

# MAPPING TO THE KIT'S CELLS
# The stock flow leaves sg13g2_dfrbp_2 out, so the gate netlist does the same.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
abc -liberty $liberty -dont_use sg13g2_dfrbp_2
opt_clean -purge

# CONSTANTS AND PORT ALIASES
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert -noinit
tee -o $output/$top.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output/$top.v
