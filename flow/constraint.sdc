# Controller timing constraints

current_design taiga_ctrl

# 50 MHz bench clock with 150 ps edges
create_clock -name clk -period 20.0 [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# 0.1 ns for the bench clock's jitter and the top-level skew between the
# controller's clk pin and clkgen's CLK pin, which share the CLK net
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on cells and wires, early and late, for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dec comes from the StrongARM latch, which evaluates while CKC is high, that
# is from the CLK falling edge. Late: 0.24 ns from CLK fall to CKC rise and
# 1.05 ns to resolve 1 mV, both at ss_cold, rounded up to 1.5 ns for the
# extracted CKC path. Early: CKC's 0.12 ns at ff_hot, with no time for the latch.
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports dec]

# DEC's NOR SR latch (1 um PMOS stack, 0.3 um NMOS) is no stronger than nor2_1
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports dec]

# en goes to clkgen's enable latch, which is transparent while CLK is low and
# closes at the CLK rising edge. The clkgen_timing bench steps EN 1 ns before
# and 1 ns after a rising edge, and every pulse is right at all three corners,
# so en must settle 1 ns before the edge and hold until 1 ns after it.
set_output_delay -clock clk -max 1.0 [get_ports en]
set_output_delay -clock clk -min -1.0 [get_ports en]

# EN's latch input gates (1.5 um wide) and 25 um of wire, about 8 fF, rounded up
set_load 0.01 [get_ports en]

# pre drives the precharge switches and detectors of cp_core (23 um2 of thick
# gate oxide, about 110 fF), cp_drv's PRE gates (10.5 um wide) and 50 um of
# wire, about 135 fF, rounded up
set_load 0.15 [get_ports pre]

# burst2 is a static pin, set before reset is released
set_false_path -from [get_ports burst2]

# rst_n is asynchronous and has no synchroniser. A release near a clock edge
# can only move the end of precharge by one cycle, and the pump stays off
# until then, so neither its assertion nor its release is timed.
set_false_path -from [get_ports rst_n]

# pre is a level that falls once, 32 cycles after reset, and forces the pump's
# rest state without a clock; nothing samples it
set_false_path -to [get_ports pre]

# Inputs from neighbouring blocks, no stronger than buf_1
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n burst2}]
