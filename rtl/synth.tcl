# sram_ctrl synthesis to sg13g2_stdcell
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# read_slang lists the ports out of source order, and the SPICE port order follows the header
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sram_ctrl.sv
yosys hierarchy -check -top sram_ctrl

yosys synth -top sram_ctrl -flatten
yosys dfflibmap -liberty $liberty

# merge the clock inverters of the falling edge flops before mapping
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# tie cells
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert

yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/ctrl/sram_ctrl.v
