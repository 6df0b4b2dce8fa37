yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/chop_ctrl.sv
hierarchy -check -top chop_ctrl
synth -top chop_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
# At most 8 flip-flops, every cell from the kit
select -assert-max 8 t:sg13g2_df*
select -assert-none t:\$*
stat -liberty $liberty
write_verilog -noattr build/logic/chop_ctrl_gates.v
