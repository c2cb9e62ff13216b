`timescale 1ns / 1ps

module laiqor_reset_tb;

    localparam real HALF_PERIOD = 1.0e3 / 6.0;
    localparam int HELD_CYCLES = 3;
    localparam int RUN_CYCLES = 40;
    localparam int SEED = 7;

    logic clk = 1'b0;
    logic rst_n;
    logic dhi = 1'b0;
    logic dlo = 1'b0;
    logic [4:0] role_a;
    logic [4:0] role_b;
    logic ota_rst;
    logic cmp_sel;
    logic rst;
    logic [9:0] code;
    logic valid;

    integer seed = SEED;
    int unknown = 0;
    int samples = 0;

    laiqor_sequencer dut (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo),
        .role_a(role_a), .role_b(role_b), .ota_rst(ota_rst), .cmp_sel(cmp_sel),
        .rst(rst), .code(code), .valid(valid)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // decisions move after every falling edge, as the comparators do
    always @(negedge clk) begin
        #(HALF_PERIOD / 4);
        case ($unsigned($random(seed)) % 3)
            0: {dhi, dlo} = 2'b00;
            1: {dhi, dlo} = 2'b10;
            default: {dhi, dlo} = 2'b01;
        endcase
    end

    task automatic sample();
        logic [23:0] outputs = {role_a, role_b, ota_rst, cmp_sel, rst, code, valid};
        samples++;
        for (int i = 0; i < 24; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                if (unknown <= 10)
                    $display("unknown output bit %0d at %0.1f ns: %b", i, $realtime, outputs);
            end
    endtask

    task automatic sample_cycles(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #(HALF_PERIOD / 2);
            sample();
            @(negedge clk);
            #(HALF_PERIOD / 2);
            sample();
        end
    endtask

    initial begin
        // power-up with the clock running and reset not yet asserted
        rst_n = 1'b1;
        #(3 * HALF_PERIOD + HALF_PERIOD / 3);

        // asynchronous assertion between edges
        rst_n = 1'b0;
        #1;
        sample();
        sample_cycles(HELD_CYCLES);

        #(HALF_PERIOD / 5);
        rst_n = 1'b1;
        sample_cycles(RUN_CYCLES);

        // again in the middle of a conversion
        #(HALF_PERIOD / 7);
        rst_n = 1'b0;
        #1;
        sample();
        sample_cycles(HELD_CYCLES);
        rst_n = 1'b1;
        sample_cycles(RUN_CYCLES);

        $display("samples checked: %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
