// Taiga-pump real-number model

`timescale 1ns / 1ps

module taiga_pump_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst2,
    input  logic [4:0] trim,

    // supply, reference and load
    input  real        vdd,
    input  real        vref,
    input  real        iload,

    // pump parameters from the open-loop fit
    input  real        n_eff,
    input  real        c_cp,
    input  real        r_fsl,
    input  real        q_loss,

    // divider, comparator and clock timing of the corner
    input  real        r_div,
    input  real        ratio_error,
    input  real        offset,
    input  real        t_edge,
    input  real        t_ckc,
    input  real        t_resolve,

    // bench access to the output node
    input  logic       set_vout,
    input  real        vout_start,
    input  logic       hold,
    input  logic       probe,

    output logic       en,
    output logic       pre,
    output logic       dec,
    output logic       cycle_on,
    output real        vout,
    output real        vout_before,
    output real        vout_after,
    output int         transfers,
    output real        q_out,
    output real        q_in,
    output real        t_phase_a,
    output real        t_sample    // when the decision now on DEC was sampled
);

    localparam real F_CLK = 50e6;
    localparam real C_OUT = 500.3e-12;
    localparam real R_PRE = 300.0;
    localparam int  UNITS = 425;
    localparam int  TOP_TAP = 169;

    real t_last;
    logic decision;

    taiga_ctrl ctrl (.clk, .rst_n, .dec, .burst2, .en, .pre);

    initial begin
        vout = 0.0;
        t_last = 0.0;
        transfers = 0;
        q_out = 0.0;
        q_in = 0.0;
        t_phase_a = -1.0;
        t_sample = -1.0;
        dec = 1'b0;
        cycle_on = 1'b0;
    end

    // Output resistance, slow- and fast-switching limits
    function automatic real r_cp();
        real r_ssl;
        r_ssl = n_eff / (F_CLK * c_cp);
        return $sqrt(r_ssl * r_ssl + r_fsl * r_fsl);
    endfunction

    function automatic real ratio();
        return real'(TOP_TAP - int'(trim)) / real'(UNITS) * (1.0 + ratio_error);
    endfunction

    // Decay VOUT from the last event to now. The decap discharges into the load and the divider, and the
    // precharge switch charges it from VDD while PRE is high and VOUT lies below VDD.
    function automatic void advance();
        real now, dt, g, i, v_end, tau;
        now = $realtime;
        dt = (now - t_last) * 1e-9;
        t_last = now;
        if (hold)
            return;
        g = 1.0 / r_div;
        i = -iload;
        if (pre && vout < vdd) begin
            g += 1.0 / R_PRE;
            i += vdd / R_PRE;
        end
        v_end = i / g;
        tau = C_OUT / g;
        if (dt > 0.0)
            vout = v_end + (vout - v_end) * $exp(-dt / tau);
    endfunction

    // One half-cycle transfer, half the charge of a whole cycle at the output conductance 1/R_CP.
    // A held output keeps its voltage, as the open-loop benches hold VOUT with a source.
    function automatic void transfer();
        real charge;
        advance();
        charge = ((1.0 + n_eff) * vdd - vout) / (2.0 * F_CLK * r_cp());
        vout_before = vout;
        if (!hold)
            vout += charge / C_OUT;
        vout_after = vout;
        q_out += charge;
        q_in += (1.0 + n_eff) * charge + 0.5 * q_loss;
        transfers += 1;
    endfunction

    // Load a start value
    always @(posedge set_vout) begin
        advance();
        vout = vout_start;
    end

    always @(probe) advance();

    // clkgen latch closes at the rising edge and phase A starts
    always @(posedge clk) begin
        cycle_on = en;
        if (cycle_on) begin
            #(t_edge);
            transfer();
            t_phase_a = $realtime;
        end
    end

    // Phase B of an enabled cycle starts at the falling edge
    always @(negedge clk) begin
        if (cycle_on) begin
            #(t_edge);
            transfer();
        end
    end

    // Comparator samples when CKC rises after the falling edge, and the SR latch holds DEC
    always @(negedge clk) begin
        real sampled;
        #(t_ckc);
        advance();
        decision = vout * ratio() < vref + offset;
        sampled = $realtime;
        #(t_resolve);
        dec = decision;
        t_sample = sampled;
    end

endmodule
