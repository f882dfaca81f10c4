// Taiga-pump burst controller

module taiga_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    input  logic burst2,
    output logic en,
    output logic pre
);

    // Precharge lasts 32 cycles after reset release. The flag is stored
    // inverted because the library has no flop with an asynchronous set.
    logic [4:0] pre_count;
    logic       released;
    logic       running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_count <= '0;
            released  <= 1'b0;
        end else if (!released) begin
            pre_count <= pre_count + 5'd1;
            released  <= (pre_count == 5'd31);
        end
    end

    assign pre     = ~released;
    assign running = released;

    // Burst state
    logic pumping;
    logic first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pumping <= 1'b0;
            first   <= 1'b0;
        end else begin
            pumping <= en;
            first   <= en & ~pumping;
        end
    end

    // A decision sampled at the falling edge gates the next rising edge
    assign en = running & (dec | (burst2 & first));

endmodule
