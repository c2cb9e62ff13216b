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
    output logic       valid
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

    // output code
    logic signed [12:0] offset_sum;
    logic signed [12:0] halved;

    assign offset_sum = {raw_sum[11], raw_sum} + 13'sd1024;
    assign halved = offset_sum >>> 1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code <= '0;
            valid <= 1'b0;
        end else begin
            valid <= primed && (period == FLUSH_PERIOD);
            if (primed && period == FLUSH_PERIOD) begin
                if (halved < 0)
                    code <= '0;
                else if (halved > 1023)
                    code <= 10'd1023;
                else
                    code <= halved[9:0];
            end
        end
    end

endmodule
