* Taiga-pump controller as RTL in d_cosim

* The logic is rtl/taiga_ctrl.sv, built by `make cosim` into build/ctrl/taiga_ctrl_cosim.so. The deck
* writer adds the d_cosim model line (taiga_ctrl_logic) with the absolute path of that library.
* Kit cells sit at every pin, so the analog blocks see drivers and input gates like the cell netlist's.
.subckt taiga_ctrl VDD VSS clk rst_n dec burst2 en pre

* clock load of the eight flops
* Each flop's clock pin is an inverter of inv_1 size, so one inv_8 (the same gate width and length) stands
* for all eight, with two devices in place of sixteen.
Xclk clk_n clk VDD VSS sg13g2_inv_8

* reset load of the eight flops, 20.2 um of gate against 18.6 um here
Xrst rst_n_n rst_n VDD VSS sg13g2_inv_8
Xrst_rest rst_n_n2 rst_n VDD VSS sg13g2_inv_2

* decision and BURST2 into the a21oi of the cell netlist
* A2 is held low, so the cell gives DEC inverted with the same gates on DEC and BURST2.
Xdec dec_n burst2 VSS dec VDD VSS sg13g2_a21oi_1
Xburst2 burst2_n burst2 VDD VSS sg13g2_inv_1

* start state, set by the operating point's initial condition (benches/operating_point.inc)
xreleased start_d taiga_ctrl_start

* logic
aclock [clk_n] [clk_d] taiga_ctrl_clock
areset [rst_n_n] [rst_n_d] taiga_ctrl_reset
acapture [dec_n burst2_n] [dec_d burst2_d] taiga_ctrl_capture
alogic [clk_d rst_n_d dec_d burst2_d start_d] [pre_d en_d] taiga_ctrl_logic
alaunch [pre_d en_d] [pre_q en_q] taiga_ctrl_launch

* mismatch draws of the cells left out
* The kit's mismatch models draw random numbers for each transistor as the netlist is expanded, and the
* controller is the first instance of taiga_pump. The deck writer defines taiga_ctrl_draws to make up
* the draws of the cell netlist, so every later block gets the same mismatch sample as with the cells.
xdraws taiga_ctrl_draws

* output drivers of the cell netlist, inv_1 for PRE and nor2_1 for EN
Xrunning running pre_q VDD VSS sg13g2_inv_1
Xpre pre running VDD VSS sg13g2_inv_1
Xen_n en_n en_q VDD VSS sg13g2_inv_1
Xen en pre en_n VDD VSS sg13g2_nor2_1

.ends taiga_ctrl

* The released flop's storage node in the cell netlist (net5 is Q, net2 its complement), kept as two
* nodes so that the same initial condition starts the RTL past its precharge count. The logic reads the
* flag once, at t = 0. Without the initial condition both nodes start at 0 V and the RTL starts with its
* flops cleared, as after a reset.
.subckt taiga_ctrl_start start_d
c5 net5 0 10f
r5 net5 0 1e12
c2 net2 0 10f
r2 net2 0 1e12
asense [net5] [start_d] taiga_ctrl_capture
.ends taiga_ctrl_start

* bridges at mid-rail, with the clock and reset delayed as the cell netlist's flops are (tt, smoke bench)
.model taiga_ctrl_capture adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model taiga_ctrl_clock adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=185p fall_delay=185p
.model taiga_ctrl_reset adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=240p fall_delay=240p
.model taiga_ctrl_launch dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
