`timescale 1ns / 1ns

module laiqor_cosim (
    input  logic [3:0]  digital_in,
    output logic [13:0] digital_out
);

    logic [4:0] role_a;
    logic [4:0] role_b;
    logic ota_rst;
    logic cmp_sel;
    logic rst;
    logic [9:0] code;
    logic valid;

    laiqor_sequencer sequencer (
        .clk(digital_in[3]), .rst_n(digital_in[2]), .dhi(digital_in[1]), .dlo(digital_in[0]),
        .role_a(role_a), .role_b(role_b), .ota_rst(ota_rst), .cmp_sel(cmp_sel),
        .rst(rst), .code(code), .valid(valid),
        .coef_data(1'b0), .coef_shift(1'b0), .coef_load(1'b0)
    );

    // The shim reports a time reversal whenever ngspice rejects a time point by more than one tick
    // after Icarus has moved on. Rejected points reach back about 0.1 ns, so the tick is 1 ns.

    // d_cosim maps the first node of each instance vector to the most significant bit
    assign digital_out = {role_a, role_b, ota_rst, cmp_sel, rst, valid};

    // code log for the staircase post script, in the run folder
    integer codes;

    initial codes = $fopen("codes.txt", "w");

    always @(negedge digital_in[3]) begin
        if (valid === 1'b1) begin
            $fwrite(codes, "%.9e %0d\n", $realtime * 1.0e-9, code);
            $fflush(codes);
        end
    end

endmodule
