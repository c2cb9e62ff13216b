`timescale 1ns / 1ns

module laiqor_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dhi,
    input  logic       dlo,
    output logic [4:0] role_a,
    output logic [4:0] role_b,
    output logic       ota_rst,
    output logic       cmp_sel,
    output logic       rst,
    output logic [9:0] code,
    output logic       valid,
    input  logic       coef_data,
    input  logic       coef_shift,
    input  logic       coef_load
);

    // Reset enters the flush period, so set A tracks through a whole P11 before the first
    // sample, and valid stays low until a full conversion has run.
    localparam int LAST_PERIOD = 11;
    localparam int FLUSH_PERIOD = 10;

    // role bits
    localparam int IDLE_RESET = 0;
    localparam int IDLE_TRACK = 1;
    localparam int AMPLIFY_TRACK = 2;
    localparam int AMPLIFY = 3;
    localparam int SAMPLE = 4;

    logic [3:0] period;
    logic [3:0] next_period;
    logic [1:0] idle_role_a;
    logic [1:0] idle_role_b;
    logic [4:2] amplify_role_a;
    logic [4:2] amplify_role_b;
    logic signed [11:0] raw_sum;
    logic primed;

    // reset synchroniser: asserts at once, releases on the second rising edge
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];
    assign rst = !reset_n;

    assign next_period = (period == LAST_PERIOD) ? 4'd0 : period + 4'd1;

    // idle half of a period: reset and track bits
    function automatic logic [1:0] idle_a(input logic [3:0] p);
        idle_a = 2'b00;
        if (p == 11)
            idle_a[IDLE_TRACK] = 1'b1;
        else if (p == 10 || (p >= 1 && p <= 9 && p[0]))
            idle_a[IDLE_RESET] = 1'b1;
    endfunction

    function automatic logic [1:0] idle_b(input logic [3:0] p);
        idle_b = 2'b00;
        if (p == 0 || p == 10 || (p >= 2 && p <= 8 && !p[0]))
            idle_b[IDLE_RESET] = 1'b1;
    endfunction

    // amplify half of a period: track, amplify and sample bits
    function automatic logic [4:2] amplify_a(input logic [3:0] p);
        amplify_a = 3'b000;
        if (p == 0 || p == 11)
            amplify_a[AMPLIFY_TRACK] = 1'b1;
        else if (p >= 1 && p <= 9)
            amplify_a[p[0] ? AMPLIFY : SAMPLE] = 1'b1;
    endfunction

    function automatic logic [4:2] amplify_b(input logic [3:0] p);
        amplify_b = 3'b000;
        if (p >= 1 && p <= 9)
            amplify_b[p[0] ? SAMPLE : AMPLIFY] = 1'b1;
    endfunction

    // period counter
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            period <= 4'(FLUSH_PERIOD);
        else
            period <= next_period;
    end

    // The idle bits are launched on the rising edge because the analog passes them through
    // latches that are transparent in ph1, so they must be settled before ph2 begins.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            idle_role_a <= idle_a(4'(FLUSH_PERIOD));
            idle_role_b <= idle_b(4'(FLUSH_PERIOD));
            ota_rst <= 1'b1;
        end else begin
            idle_role_a <= idle_a(next_period);
            idle_role_b <= idle_b(next_period);
            ota_rst <= (next_period != LAST_PERIOD);
        end
    end

    // amplify bits for the next period, through ph2-transparent latches
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            amplify_role_a <= 3'b000;
            amplify_role_b <= 3'b000;
            cmp_sel <= 1'b0;
        end else begin
            amplify_role_a <= amplify_a(next_period);
            amplify_role_b <= amplify_b(next_period);
            cmp_sel <= (next_period == 0);
        end
    end

    assign role_a = {amplify_role_a, idle_role_a};
    assign role_b = {amplify_role_b, idle_role_b};

    // decision capture and redundancy correction
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            raw_sum <= '0;
            primed <= 1'b0;
        end else if (period <= 9) begin
            raw_sum <= ((period == 0) ? 12'sd0 : raw_sum <<< 1)
                     + (dhi ? 12'sd1 : (dlo ? -12'sd1 : 12'sd0));
            if (period == 0)
                primed <= 1'b1;
        end
    end

    // decision pattern of d1, d2 and d3: 9 (d1 + 1) + 3 (d2 + 1) + (d3 + 1)
    logic [4:0] pattern;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            pattern <= '0;
        else if (period <= 2)
            pattern <= ((period == 0) ? 5'd0 : pattern * 5'd3)
                     + (dhi ? 5'd2 : (dlo ? 5'd0 : 5'd1));
    end

    // Coefficients, 12 bits each, for every pattern p:
    //   c_p signed with 4 fraction bits, in LSB of D (-128 to +127.9375)
    //   s_p signed with 14 fraction bits (-0.125 to +0.12494)
    // They arrive on coef_data while coef_shift is high, sampled on the rising edge, pattern 0
    // first, c_p before s_p, most significant bit first.
    localparam int COEFFICIENT_BITS = 12;
    localparam int SET_BITS = 27 * 2 * COEFFICIENT_BITS;

    logic [SET_BITS-1:0] shadow_set;
    logic [SET_BITS-1:0] working_set;
    logic [2:0] load_sync;
    logic load_pending;
    logic load_rise;
    logic load_copy;

    logic shadow_clk;
    logic working_clk;

    // Both banks keep their asynchronous reset, so a load before a whole set has been shifted
    // in still copies known coefficients, and the codes after reset are those of zero terms.
    laiqor_clock_gate shadow_gate (.clk(clk), .enable(coef_shift), .gated_clk(shadow_clk));

    always_ff @(posedge shadow_clk or negedge reset_n) begin
        if (!reset_n)
            shadow_set <= '0;
        else
            shadow_set <= {shadow_set[SET_BITS-2:0], coef_data};
    end

    // coef_load is asynchronous: two flip-flops, then its rising edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            load_sync <= '0;
        else
            load_sync <= {load_sync[1:0], coef_load};
    end

    assign load_rise = load_sync[1] && !load_sync[2];

    // The working set changes only at the edge that starts P0, the first such edge at least
    // three rising edges after coef_load rises. The shadow set must not shift from that
    // rise until the copy, at most 15 periods later.
    assign load_copy = (load_rise || load_pending) && period == LAST_PERIOD;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            load_pending <= 1'b0;
        else
            load_pending <= (load_rise || load_pending) && !load_copy;
    end

    laiqor_clock_gate working_gate (.clk(clk), .enable(load_copy), .gated_clk(working_clk));

    always_ff @(posedge working_clk or negedge reset_n) begin
        if (!reset_n)
            working_set <= '0;
        else
            working_set <= shadow_set;
    end

    // terms of this conversion's pattern
    logic signed [COEFFICIENT_BITS-1:0] offset_terms [27];
    logic signed [COEFFICIENT_BITS-1:0] slope_terms [27];
    logic signed [COEFFICIENT_BITS-1:0] offset_term;
    logic signed [COEFFICIENT_BITS-1:0] slope_term;

    for (genvar p = 0; p < 27; p++) begin : terms
        assign offset_terms[p] = working_set[SET_BITS - 1 - 2 * COEFFICIENT_BITS * p -: COEFFICIENT_BITS];
        assign slope_terms[p] = working_set[SET_BITS - 1 - COEFFICIENT_BITS * (2 * p + 1) -: COEFFICIENT_BITS];
    end

    assign offset_term = offset_terms[pattern];
    assign slope_term = slope_terms[pattern];

    // compensated code in units of 2^-14 LSB of D, rounded half up, then saturated
    logic signed [27:0] accumulator;
    logic signed [12:0] rounded;

    assign accumulator = ((28'(raw_sum) + 28'sd1024) <<< 14) + (28'(offset_term) <<< 10)
                       + 28'(slope_term) * 28'(raw_sum);
    assign rounded = 13'((accumulator + 28'sd16384) >>> 15);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code <= '0;
            valid <= 1'b0;
        end else begin
            valid <= primed && (period == FLUSH_PERIOD);
            if (primed && period == FLUSH_PERIOD) begin
                if (rounded < 0)
                    code <= '0;
                else if (rounded > 1023)
                    code <= 10'd1023;
                else
                    code <= rounded[9:0];
            end
        end
    end

endmodule
