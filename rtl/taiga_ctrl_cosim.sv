// Controller for co-simulation in ngspice

// vlnggen orders the ports of the top module by itself, so the pins travel as one vector each way.
// The inputs arrive inverted, through the kit's inverters at the pins, and start_released comes from
// the node that the operating point's initial condition sets on the released flop.
module taiga_ctrl_cosim (
    input  wire [4:0] pins_n,  // {clk, rst_n, dec, burst2} inverted, then start_released
    output wire [1:0] drive    // {pre, en}
);

    wire clk    = ~pins_n[4];
    wire rst_n  = ~pins_n[3];
    wire dec    = ~pins_n[2];
    wire burst2 = ~pins_n[1];
    wire start_released = pins_n[0];

    wire en;
    wire pre;

    taiga_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .dec(dec),
        .burst2(burst2),
        .en(en),
        .pre(pre)
    );

    assign drive = {pre, en};

    // Start past the precharge count when the run starts regulating.
    // d_cosim hands over the pins' operating-point values before the first evaluation, which runs this block.
    initial begin
        if (start_released) begin
            ctrl.pre_count = 5'd31;
            ctrl.released = 1'b1;
        end
    end

endmodule
