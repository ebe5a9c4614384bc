# Prescaler synthesis onto the kit's standard cells

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $argv 0]

# Read the cells as black boxes and the RTL
read_liberty -lib $liberty
read_slang rtl/prescaler.sv --top prescaler
hierarchy -check -top prescaler

# Map onto generic logic
synth -top prescaler -flatten

# Gate the clock of flip-flops that share an enable
# The kit marks its clock gate dont_use for the stock flow, so it is named here.
clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK

# Map flip-flops and gates onto the kit's cells
dfflibmap -liberty $liberty
abc -liberty $liberty

# Share one reset inverter among the flip-flops
opt_merge -share_all
opt_clean -purge

# Tie constants to tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write the netlist
stat -liberty $liberty
check -assert
write_json $output
