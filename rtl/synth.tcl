# Controller synthesis to sg13g2 standard cells

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/taiga_ctrl.sv
yosys hierarchy -check -top taiga_ctrl
yosys synth -top taiga_ctrl -flatten

# map flops and logic
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# tie constants to cells and buffer outputs driven straight from inputs
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert
yosys tee -o build/ctrl/taiga_ctrl.stat stat -liberty $liberty

yosys write_verilog -noattr -noexpr build/ctrl/taiga_ctrl.v
yosys write_json build/ctrl/taiga_ctrl.json
