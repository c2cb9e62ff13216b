`timescale 1ns / 1ps

module laiqor_reset_tb;

    localparam real HALF_PERIOD = 1.0e3 / 6.0;
    localparam int HELD_CYCLES = 3;
    localparam int RUN_CYCLES = 40;
    localparam int SEED = 7;

    localparam int COPIES = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic dhi = 1'b0;
    logic dlo = 1'b0;
    logic [4:0] role_a [COPIES];
    logic [4:0] role_b [COPIES];
    logic ota_rst [COPIES];
    logic cmp_sel [COPIES];
    logic rst [COPIES];
    logic [9:0] code [COPIES];
    logic valid [COPIES];

    // coefficient pins: held low, left open, and driven at random
    logic held_low = 1'b0;
    wire open_data;
    wire open_shift;
    wire open_load;
    logic random_data = 1'b0;
    logic random_shift = 1'b0;
    logic random_load = 1'b0;

    integer seed = SEED;
    int unknown = 0;
    int unknown_registers = 0;
    int samples = 0;

    laiqor_sequencer held (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo),
        .role_a(role_a[0]), .role_b(role_b[0]), .ota_rst(ota_rst[0]), .cmp_sel(cmp_sel[0]),
        .rst(rst[0]), .code(code[0]), .valid(valid[0]),
        .coef_data(held_low), .coef_shift(held_low), .coef_load(held_low)
    );

    laiqor_sequencer open (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo),
        .role_a(role_a[1]), .role_b(role_b[1]), .ota_rst(ota_rst[1]), .cmp_sel(cmp_sel[1]),
        .rst(rst[1]), .code(code[1]), .valid(valid[1]),
        .coef_data(open_data), .coef_shift(open_shift), .coef_load(open_load)
    );

    laiqor_sequencer loading (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo),
        .role_a(role_a[2]), .role_b(role_b[2]), .ota_rst(ota_rst[2]), .cmp_sel(cmp_sel[2]),
        .rst(rst[2]), .code(code[2]), .valid(valid[2]),
        .coef_data(random_data), .coef_shift(random_shift), .coef_load(random_load)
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
        random_data = $random(seed);
        random_shift = $random(seed);
        if ($unsigned($random(seed)) % 8 == 0)
            random_load = !random_load;
    end

    function automatic int unknown_bits(input logic [1023:0] bits, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // The open copy's load-done synchroniser follows its open pin, so of its registers only the
    // working set counts.
    task automatic sample();
        logic [23:0] outputs;
        int count;
        samples++;
        for (int n = 0; n < COPIES; n++) begin
            outputs = {role_a[n], role_b[n], ota_rst[n], cmp_sel[n], rst[n], code[n], valid[n]};
            for (int i = 0; i < 24; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                    unknown++;
                    if (unknown <= 10)
                        $display("unknown output bit %0d of copy %0d at %0.1f ns: %b", i, n,
                                 $realtime, outputs);
                end
        end

        count = unknown_bits(held.shadow_set, 648) + unknown_bits(held.working_set, 648)
              + unknown_bits(held.load_sync, 3) + unknown_bits(held.load_pending, 1)
              + unknown_bits(held.pattern, 5)
              + unknown_bits(loading.shadow_set, 648) + unknown_bits(loading.working_set, 648)
              + unknown_bits(loading.load_sync, 3) + unknown_bits(loading.load_pending, 1)
              + unknown_bits(loading.pattern, 5) + unknown_bits(open.working_set, 648);
        if (count > 0) begin
            unknown_registers += count;
            if (unknown_registers == count)
                $display("%0d unknown coefficient register bits at %0.1f ns", count, $realtime);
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
        $display("unknown coefficient register bits: %0d", unknown_registers);
        $display("unknown_outputs = %0d", unknown + unknown_registers);
        $finish;
    end

endmodule
