`timescale 1ns / 1ps

module laiqor_sequencer_tb;

    localparam real HALF_PERIOD = 1.0e3 / 6.0;
    localparam real REFERENCE = 0.8;
    localparam real THRESHOLD = 0.2;
    localparam real OFFSET_LIMIT = 0.15;
    localparam int SEED = 1;
    localparam int RANDOM_CLEAN = 300;
    localparam int RANDOM_OFFSET = 400;
    localparam int BOUNDARY_OFFSET = 100;
    localparam int EXTREME_OFFSET = 40;
    localparam int DEEP_BOUNDARY = 20;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic dhi = 1'b0;
    logic dlo = 1'b0;
    logic [4:0] role_a;
    logic [4:0] role_b;
    logic ota_rst;
    logic cmp_sel;
    logic rst;
    logic [9:0] code;
    logic valid;

    laiqor_sequencer dut (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo),
        .role_a(role_a), .role_b(role_b), .ota_rst(ota_rst), .cmp_sel(cmp_sel),
        .rst(rst), .code(code), .valid(valid)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // stimulus list
    real vin_list[$];
    real offset_hi_list[$];
    real offset_lo_list[$];
    integer seed = SEED;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * draw(1000001) / 1.0e6;
    endfunction

    function automatic real random_offset();
        random_offset = uniform(-OFFSET_LIMIT, OFFSET_LIMIT);
    endfunction

    task automatic add(input real vin, input real offset_hi, input real offset_lo);
        vin_list.push_back(vin);
        offset_hi_list.push_back(offset_hi);
        offset_lo_list.push_back(offset_lo);
    endtask

    // thresholds, staircase levels, full scale and beyond
    localparam int SPECIAL_COUNT = 29;

    function automatic real special(input int index);
        case (index)
            0: return 0.0;
            1: return 0.2;
            2: return -0.2;
            3: return 0.2 + 1e-6;
            4: return 0.2 - 1e-6;
            5: return -0.2 + 1e-6;
            6: return -0.2 - 1e-6;
            7: return 0.8;
            8: return -0.8;
            9: return 0.9;
            10: return -0.9;
            11: return 0.76;
            12: return -0.76;
            13: return 0.5;
            14: return -0.5;
            15: return 0.03;
            16: return -0.03;
            17: return 0.4;
            18: return -0.4;
            19: return 0.6;
            20: return -0.6;
            21: return 0.7996;
            22: return -0.7996;
            23: return 0.85;
            24: return -0.85;
            25: return 1.0;
            26: return -1.0;
            27: return 0.8 - 1e-6;
            28: return -0.8 + 1e-6;
            default: return 0.0;
        endcase
    endfunction

    real boundary[$];

    task automatic build_list();
        real point;
        int scale;

        for (int i = 0; i < SPECIAL_COUNT; i++)
            add(special(i), 0.0, 0.0);

        // residue boundaries: r_k lands on a threshold at cycle k
        for (int k = 1; k <= 9; k++) begin
            scale = 1 << k;
            if (k <= 5) begin
                for (int j = -scale - 1; j <= scale + 1; j++) begin
                    for (int s = 0; s < 2; s++) begin
                        point = ((s == 0 ? THRESHOLD : -THRESHOLD) + REFERENCE * j) / scale;
                        if (point >= -REFERENCE && point <= REFERENCE)
                            boundary.push_back(point);
                    end
                end
            end else begin
                for (int n = 0; n < DEEP_BOUNDARY; n++) begin
                    int j = draw(2 * scale + 1) - scale;
                    point = ((n % 2 == 0 ? THRESHOLD : -THRESHOLD) + REFERENCE * j) / scale;
                    if (point >= -REFERENCE && point <= REFERENCE)
                        boundary.push_back(point);
                end
            end
        end
        foreach (boundary[i])
            add(boundary[i], 0.0, 0.0);

        for (int n = 0; n < RANDOM_CLEAN; n++)
            add(uniform(-0.95, 0.95), 0.0, 0.0);

        for (int n = 0; n < RANDOM_OFFSET; n++)
            add(uniform(-0.95, 0.95), random_offset(), random_offset());

        for (int n = 0; n < BOUNDARY_OFFSET; n++)
            add(boundary[(n * 7) % boundary.size()], random_offset(), random_offset());

        // offsets at the corners of their range
        for (int n = 0; n < EXTREME_OFFSET; n++)
            add(uniform(-0.9, 0.9), (n % 2) ? OFFSET_LIMIT : -OFFSET_LIMIT,
                ((n / 2) % 2) ? OFFSET_LIMIT : -OFFSET_LIMIT);
        for (int i = 0; i < SPECIAL_COUNT; i++)
            add(special(i), (i % 2) ? OFFSET_LIMIT : -OFFSET_LIMIT,
                (i % 2) ? -OFFSET_LIMIT : OFFSET_LIMIT);
    endtask

    // schedule table
    function automatic logic [4:0] expected_role_a(input int p);
        logic [4:0] word;
        case (p)
            0: word = 5'b00100;
            1, 3, 5, 7, 9: word = 5'b01001;
            2, 4, 6, 8: word = 5'b10000;
            10: word = 5'b00001;
            11: word = 5'b00110;
            default: word = 5'bxxxxx;
        endcase
        return word;
    endfunction

    function automatic logic [4:0] expected_role_b(input int p);
        logic [4:0] word;
        case (p)
            0: word = 5'b00001;
            1, 3, 5, 7, 9: word = 5'b10000;
            2, 4, 6, 8: word = 5'b01001;
            10: word = 5'b00001;
            11: word = 5'b00000;
            default: word = 5'bxxxxx;
        endcase
        return word;
    endfunction

    // The amplify bits seen in a period's idle half belong to the next period.
    function automatic logic [11:0] expected_outputs(input int p, input bit idle_half);
        int q = idle_half ? (p + 1) % 12 : p;
        logic [4:0] idle_a = expected_role_a(p);
        logic [4:0] idle_b = expected_role_b(p);
        logic [4:0] amplify_a = expected_role_a(q);
        logic [4:0] amplify_b = expected_role_b(q);
        return {amplify_a[4:2], idle_a[1:0], amplify_b[4:2], idle_b[1:0], p != 11, q == 0};
    endfunction

    // analog stand-in
    real vin;
    real offset_hi;
    real offset_lo;
    real held_a;
    real held_b;
    real residue;
    bit good_a;
    bit good_b;
    bit good_residue;
    logic [4:0] latched_a;
    logic [4:0] latched_b;
    logic latched_ota_rst;
    logic latched_cmp_sel;
    logic latched_dhi;
    logic latched_dlo;

    // bookkeeping
    int period = 10;
    int conversion = -1;
    int failures = 0;
    int schedule_failures = 0;
    int checked = 0;
    int decisions[1:10];
    int sum;
    bit chain_good;
    bit expected_chain_good;
    int expected_code;
    real expected_vin;
    real expected_offset_hi;
    real expected_offset_lo;
    bit expecting = 0;
    realtime last_rise = 0;
    realtime last_fall = 0;

    // An ideal chain gives D = round(1280 vin), so the code steps a quarter LSB below
    // vin * 640 + 512. Offsets inside the redundancy range, or a tie on a step, move it 1 LSB.
    function automatic int ideal_code(input real v);
        real level = v * 1024.0 / REFERENCE / 2.0 + 512.25;
        int result = $floor(level);
        if (result < 0)
            result = 0;
        if (result > 1023)
            result = 1023;
        return result;
    endfunction

    function automatic bit on_transition(input real v);
        real level = v * 1024.0 / REFERENCE / 2.0 + 512.25;
        real distance = level - $floor(level + 0.5);
        return distance < 1e-6 && distance > -1e-6;
    endfunction

    task automatic report(input string message);
        if (failures + schedule_failures <= REPORT_LIMIT)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic decide(input real level, input bit good);
        bit high;
        bit low;
        if (good) begin
            high = level > THRESHOLD + offset_hi;
            low = level < -THRESHOLD + offset_lo;
        end else begin
            int pick = draw(3);
            high = pick == 1;
            low = pick == 2;
        end
        if (period <= 9) begin
            decisions[period + 1] = high ? 1 : (low ? -1 : 0);
            if (!good)
                chain_good = 0;
        end
        #(HALF_PERIOD / 4);
        dhi = high;
        dlo = low;
    endtask

    // end of the idle half and start of the amplify half
    always @(posedge clk) begin
        last_rise = $realtime;
        if (!rst) begin
            if (latched_a[0])
                good_a = 0;
            if (latched_a[1]) begin
                held_a = vin;
                good_a = 1;
            end
            if (latched_b[0])
                good_b = 0;
            if (latched_b[1]) begin
                held_b = vin;
                good_b = 1;
            end
            if (latched_ota_rst)
                good_residue = 0;

            latched_a[4:2] = role_a[4:2];
            latched_b[4:2] = role_b[4:2];
            latched_cmp_sel = cmp_sel;
            latched_dhi = dhi;
            latched_dlo = dlo;

            period = (period + 1) % 12;

            // next input tracks from here
            if (period == 11) begin
                if (conversion >= 0) begin
                    sum = 0;
                    for (int k = 1; k <= 10; k++)
                        sum = sum * 2 + decisions[k];
                    expected_code = (sum + 1024) / 2;
                    if (expected_code > 1023)
                        expected_code = 1023;
                    expected_vin = vin;
                    expected_offset_hi = offset_hi;
                    expected_offset_lo = offset_lo;
                    expected_chain_good = chain_good;
                    expecting = 1;
                end
                conversion++;
                if (conversion < vin_list.size()) begin
                    vin = vin_list[conversion];
                    offset_hi = offset_hi_list[conversion];
                    offset_lo = offset_lo_list[conversion];
                end
                chain_good = 1;
            end

            #(HALF_PERIOD / 2);
            check_schedule(0);
            if (period == 11 && expecting)
                check_code();
        end
    end

    // end of the amplify half
    always @(negedge clk) begin
        last_fall = $realtime;
        if (!rst) begin
            real level;
            int dac;

            latched_a[1:0] = role_a[1:0];
            latched_b[1:0] = role_b[1:0];
            latched_ota_rst = ota_rst;

            dac = latched_dhi ? 1 : (latched_dlo ? -1 : 0);
            if (latched_a[3] && latched_b[3]) begin
                good_residue = 0;
            end else if (latched_a[3]) begin
                residue = 2.0 * held_a - dac * REFERENCE;
                good_residue = good_a;
                good_a = 0;
            end else if (latched_b[3]) begin
                residue = 2.0 * held_b - dac * REFERENCE;
                good_residue = good_b;
                good_b = 0;
            end else begin
                good_residue = 0;
            end

            if (latched_a[4]) begin
                held_a = residue;
                good_a = good_residue;
            end
            if (latched_b[4]) begin
                held_b = residue;
                good_b = good_residue;
            end
            if (latched_a[2]) begin
                held_a = vin;
                good_a = 1;
            end
            if (latched_b[2]) begin
                held_b = vin;
                good_b = 1;
            end

            fork
                begin
                    #(HALF_PERIOD / 2);
                    check_schedule(1);
                end
                if (latched_cmp_sel)
                    decide(vin, 1);
                else
                    decide(residue, good_residue);
            join
        end
    end

    task automatic check_schedule(input bit idle_half);
        logic [11:0] seen = {role_a, role_b, ota_rst, cmp_sel};
        logic [11:0] wanted = expected_outputs(period, idle_half);
        if (seen !== wanted) begin
            schedule_failures++;
            report($sformatf("period %0d %s half: outputs %b, schedule %b", period,
                             idle_half ? "idle" : "amplify", seen, wanted));
        end
        if (valid !== (period == 11 && expecting)) begin
            schedule_failures++;
            report($sformatf("period %0d: valid %b", period, valid));
        end
    endtask

    task automatic check_code();
        int ideal = ideal_code(expected_vin);
        int tolerance = (expected_offset_hi != 0.0 || expected_offset_lo != 0.0 ||
                         on_transition(expected_vin)) ? 1 : 0;
        int error;
        checked++;
        if (^code === 1'bx) begin
            failures++;
            report($sformatf("vin %f: code unknown", expected_vin));
            return;
        end
        error = int'(code) - ideal;
        if (!expected_chain_good) begin
            failures++;
            report($sformatf("vin %f: residue chain broken by the role words", expected_vin));
        end else if (code != expected_code) begin
            failures++;
            report($sformatf("vin %f: code %0d, decisions give %0d", expected_vin, code,
                             expected_code));
        end else if (error > tolerance || error < -tolerance) begin
            failures++;
            report($sformatf("vin %f offsets %f %f: code %0d, ideal %0d", expected_vin,
                             expected_offset_hi, expected_offset_lo, code, ideal));
        end
        if (checked == vin_list.size())
            finish();
    endtask

    // launch edges
    always @(role_a[1:0] or role_b[1:0] or ota_rst) begin
        if (!rst && !($realtime == last_rise && clk === 1'b1)) begin
            schedule_failures++;
            report("idle bits changed away from a rising edge");
        end
    end

    always @(role_a[4:2] or role_b[4:2] or cmp_sel) begin
        if (!rst && !($realtime == last_fall && clk === 1'b0)) begin
            schedule_failures++;
            report("amplify bits changed away from a falling edge");
        end
    end

    always @(code or valid) begin
        if (!rst && !($realtime == last_rise && clk === 1'b1)) begin
            schedule_failures++;
            report("code or valid changed away from a rising edge");
        end
    end

    // the analog reset follows rst_n through the two-stage synchroniser
    int release_edges = -1;

    always @(posedge clk) begin
        if (rst_n && release_edges >= 0 && rst === 1'b1)
            release_edges++;
        if (!rst_n)
            release_edges = 0;
    end

    always @(negedge rst) begin
        if (release_edges != 2) begin
            schedule_failures++;
            report($sformatf("rst released %0d rising edges after rst_n", release_edges));
        end
    end

    always @(rst) begin
        if (rst_n && !($realtime == last_rise && clk === 1'b1)) begin
            schedule_failures++;
            report("rst changed away from a rising edge");
        end
    end

    task automatic finish();
        $display("failures = %0d", failures + schedule_failures);
        $display("checked_conversions = %0d", checked);
        $display("schedule failures: %0d", schedule_failures);
        $finish;
    endtask

    initial begin
        build_list();
        $display("conversions planned: %0d", vin_list.size());
        latched_a = 5'b00001;
        latched_b = 5'b00001;
        latched_ota_rst = 1;
        latched_cmp_sel = 0;
        latched_dhi = 0;
        latched_dlo = 0;
        vin = 0.0;
        offset_hi = 0.0;
        offset_lo = 0.0;

        #1 rst_n = 1'b0;

        // release reset inside an amplify half
        #(5 * HALF_PERIOD + HALF_PERIOD / 3 - 1);
        rst_n = 1'b1;

        // watchdog by cycle count
        repeat ((vin_list.size() + 3) * 12) @(posedge clk);
        $display("FAIL: bench ran out of cycles");
        failures++;
        finish();
    end

endmodule
