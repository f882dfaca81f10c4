// Controller reset test
`timescale 1ns/1ps

module tb_ctrl_reset;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic dec = 1'b0;
    logic burst2 = 1'b0;
    wire  en;
    wire  pre;

    int failures = 0;
    int reported = 0;
    bit checking = 1'b0;
    int pumps = 0;

    taiga_ctrl dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .burst2(burst2), .en(en), .pre(pre)
    );

    // 50 MHz, rising edges at 10 ns + k 20 ns
    initial begin
        #10;
        forever #10 clk = ~clk;
    end

    task automatic fail(input string what);
        failures++;
        if (reported < 20) begin
            reported++;
            $display("FAIL at %t: %s (en %b, pre %b, rst_n %b)", $time, what, en, pre, rst_n);
        end
    endtask

    // Check outputs every 0.5 ns from reset assertion on, off the grid that the inputs change on
    initial begin
        #0.25;
        forever begin
            #0.5;
            if (checking) begin
                if ($isunknown(en) || $isunknown(pre))
                    fail("unknown output");
                if (!rst_n && pre !== 1'b1)
                    fail("pre low during reset");
                if ((!rst_n || pre !== 1'b0) && en !== 1'b0)
                    fail("en high during reset or precharge");
            end
        end
    end

    // Count pump cycles: en as the gate's latch takes it, 1 ns before each rising edge
    always @(negedge clk) begin
        #9;
        if (en === 1'b1)
            pumps++;
    end

    // Drive one decision per cycle, settling 3 ns after the falling edge
    task automatic decide(input bit value);
        @(negedge clk);
        #3 dec = value;
    endtask

    // Release reset and check that precharge lasts exactly 32 rising edges
    task automatic release_reset();
        int edges;
        edges = 0;
        @(negedge clk);
        #4 rst_n = 1'b1;
        while (pre === 1'b1 && edges < 100) begin
            @(posedge clk);
            edges++;
            #1;
        end
        if (edges != 32)
            fail($sformatf("precharge lasted %0d cycles, not 32", edges));
        else
            $display("precharge ended after %0d cycles", edges);
    endtask

    // Run a decision pattern (first decision in bit 0) and compare the pump cycles
    task automatic burst(input bit mode, input bit [7:0] pattern, input int length, input int expected,
                         input string name);
        int start;
        burst2 = mode;
        repeat (3) decide(1'b0);
        start = pumps;
        for (int i = 0; i < length; i++)
            decide(pattern[i]);
        repeat (4) decide(1'b0);
        if (pumps - start != expected)
            fail($sformatf("%s: %0d pump cycles, expected %0d", name, pumps - start, expected));
        else
            $display("%s: %0d pump cycles", name, pumps - start);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Assert reset with inputs that ask to pump
        #5;
        dec = 1'b1;
        burst2 = 1'b1;
        rst_n = 1'b0;
        #0.2 checking = 1'b1;
        $display("reset asserted at %t", $time);
        repeat (5) @(posedge clk);

        // Precharge must hold en low although dec is high
        release_reset();
        dec = 1'b0;

        // Minimum bursts
        burst(1'b0, 8'b0000_0001, 1, 1, "one decision, BURST2 low");
        burst(1'b1, 8'b0000_0001, 1, 2, "one decision, BURST2 high");
        burst(1'b1, 8'b0000_0011, 2, 2, "decision inside the first cycle, BURST2 high");
        burst(1'b1, 8'b0000_0101, 3, 3, "fresh decision in the second cycle, BURST2 high");
        burst(1'b1, 8'b0000_1001, 4, 4, "two separate bursts, BURST2 high");
        burst(1'b0, 8'b0000_0111, 3, 3, "three decisions, BURST2 low");
        burst(1'b0, 8'b0000_0101, 3, 2, "two separate decisions, BURST2 low");
        burst(1'b0, 8'b0000_1001, 4, 2, "two decisions three cycles apart, BURST2 low");
        burst(1'b1, 8'b0001_1111, 5, 5, "five decisions, BURST2 high");

        // Reset in the middle of a long burst
        burst2 = 1'b1;
        decide(1'b1);
        decide(1'b1);
        @(posedge clk);
        #5;
        if (en !== 1'b1)
            fail("en not high inside a long burst");
        rst_n = 1'b0;
        $display("reset asserted inside a burst at %t", $time);
        #1;
        if (en !== 1'b0 || pre !== 1'b1)
            fail("reset did not stop the burst at once");
        repeat (3) @(posedge clk);
        release_reset();
        dec = 1'b0;
        burst(1'b1, 8'b0000_0001, 1, 2, "one decision after a second reset, BURST2 high");

        checking = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
