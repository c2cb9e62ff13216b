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
    localparam int FULL_SCALE_EVERY = 5;
    localparam int FIRST_LOAD = 40;
    localparam int LOAD_CONVERSIONS = 70;
    localparam int MAX_SETS = 64;
    localparam int MAX_VECTORS = 256;
    localparam int SWITCH_EDGES = 3;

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
    logic coef_data = 1'b0;
    logic coef_shift = 1'b0;
    logic coef_load = 1'b0;

    laiqor_sequencer dut (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo),
        .role_a(role_a), .role_b(role_b), .ota_rst(ota_rst), .cmp_sel(cmp_sel),
        .rst(rst), .code(code), .valid(valid),
        .coef_data(coef_data), .coef_shift(coef_shift), .coef_load(coef_load)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // stimulus list
    real vin_list[$];
    real offset_hi_list[$];
    real offset_lo_list[$];
    int vector_list[$];
    integer seed = SEED;
    integer load_seed = SEED + 1;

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
        vector_list.push_back(-1);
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

    // Inputs of +/-0.9 V are placed between the others, so every coefficient set meets them
    // and the compensated code has to saturate.
    task automatic spread_full_scale();
        real vins[$];
        real highs[$];
        real lows[$];
        vins = vin_list;
        highs = offset_hi_list;
        lows = offset_lo_list;
        vin_list.delete();
        offset_hi_list.delete();
        offset_lo_list.delete();
        vector_list.delete();
        foreach (vins[i]) begin
            add(vins[i], highs[i], lows[i]);
            if (i % FULL_SCALE_EVERY == FULL_SCALE_EVERY - 1)
                add((i / FULL_SCALE_EVERY) % 2 ? -0.9 : 0.9, 0.0, 0.0);
        end
    endtask

    // coefficient sets, in the logic's fixed point (c_p in 1/16 LSB of D, s_p in 2^-14)
    int set_offset[MAX_SETS][27];
    int set_slope[MAX_SETS][27];
    int set_count = 1;

    function automatic int draw_load(input int range);
        return $unsigned($random(load_seed)) % range;
    endfunction

    function automatic int new_set();
        if (set_count == MAX_SETS) begin
            $display("FAIL: more than %0d coefficient sets", MAX_SETS);
            $finish;
        end
        for (int p = 0; p < 27; p++) begin
            set_offset[set_count][p] = 0;
            set_slope[set_count][p] = 0;
        end
        set_count++;
        return set_count - 1;
    endfunction

    // Full-scale sets of every sign combination alternate with random ones, so two sets in a
    // row differ in every pattern.
    function automatic int make_set(input int kind);
        int index = new_set();
        for (int p = 0; p < 27; p++) begin
            case (kind % 8)
                1: begin set_offset[index][p] = 2047; set_slope[index][p] = 2047; end
                3: begin set_offset[index][p] = -2048; set_slope[index][p] = -2048; end
                5: begin set_offset[index][p] = 2047; set_slope[index][p] = -2048; end
                7: begin set_offset[index][p] = -2048; set_slope[index][p] = 2047; end
                default: begin
                    set_offset[index][p] = draw_load(4096) - 2048;
                    set_slope[index][p] = draw_load(4096) - 2048;
                end
            endcase
        end
        return index;
    endfunction

    function automatic int pattern_of(input int d1, input int d2, input int d3);
        return 9 * (d1 + 1) + 3 * (d2 + 1) + (d3 + 1);
    endfunction

    // (D + 1024 + c_p + s_p D) / 2 rounded half up, then saturated
    function automatic int compensate(input int raw, input int pattern, input int index);
        longint total;
        longint result;
        total = (longint'(raw + 1024) <<< 14) + (longint'(set_offset[index][pattern]) <<< 10)
              + longint'(set_slope[index][pattern]) * raw;
        result = (total + 16384) >>> 15;
        if (result < 0)
            result = 0;
        if (result > 1023)
            result = 1023;
        return int'(result);
    endfunction

    // Vector file, read when present. Lines:
    //   set                  starts a new coefficient set, every term zero
    //   coef P C S           c_P = C / 16 LSB of D and s_P = S / 16384 (integers, 12-bit signed)
    //   vector d1 ... d10 K  decisions in {-1, 0, 1} and the expected code K under the last set
    // Blank lines and lines starting with # are skipped. Each set is shifted in through the
    // port during filler conversions, and its vectors then drive the decisions.
    string vector_path = "tests/cases/compensation_vectors.txt";
    bit vectors_present = 0;
    int vector_count = 0;
    int vector_decisions[MAX_VECTORS][1:10];
    int vector_code[MAX_VECTORS];
    int vector_set[MAX_VECTORS];
    int vector_failures = 0;
    int vector_checks = 0;
    int file_sets[$];
    int file_set_start[$];

    task automatic read_vectors();
        integer file;
        string line;
        string word;
        int current = -1;
        int line_number = 0;
        int fields;
        int p;
        int c;
        int sp;
        int d[1:10];
        int expected;

        if ($value$plusargs("vectors=%s", vector_path))
            $display("vector file: %s", vector_path);
        file = $fopen(vector_path, "r");
        if (file == 0)
            return;
        vectors_present = 1;

        while ($fgets(line, file) > 0) begin
            line_number++;
            word = "";
            fields = $sscanf(line, "%s", word);
            if (fields < 1 || word.len() == 0 || word.substr(0, 0) == "#")
                continue;
            if (word == "set") begin
                current = new_set();
                file_sets.push_back(current);
            end else if (word == "coef" && current >= 0) begin
                fields = $sscanf(line, "coef %d %d %d", p, c, sp);
                if (fields != 3 || p < 0 || p > 26 || c < -2048 || c > 2047 || sp < -2048 ||
                    sp > 2047) begin
                    vector_failures++;
                    $display("FAIL: %s line %0d unreadable: %s", vector_path, line_number, line);
                end else begin
                    set_offset[current][p] = c;
                    set_slope[current][p] = sp;
                end
            end else if (word == "vector" && current >= 0 && vector_count < MAX_VECTORS) begin
                fields = $sscanf(line, "vector %d %d %d %d %d %d %d %d %d %d %d", d[1], d[2],
                                 d[3], d[4], d[5], d[6], d[7], d[8], d[9], d[10], expected);
                if (fields != 11) begin
                    vector_failures++;
                    $display("FAIL: %s line %0d unreadable: %s", vector_path, line_number, line);
                end else begin
                    for (int k = 1; k <= 10; k++)
                        vector_decisions[vector_count][k] = d[k];
                    vector_code[vector_count] = expected;
                    vector_set[vector_count] = current;
                    vector_count++;
                end
            end else begin
                vector_failures++;
                $display("FAIL: %s line %0d unreadable: %s", vector_path, line_number, line);
            end
        end
        $fclose(file);
        if (vector_count == 0) begin
            vector_failures++;
            $display("FAIL: %s holds no vectors", vector_path);
        end
    endtask

    // each file set: filler conversions while it loads, then its vectors
    task automatic plan_vectors();
        foreach (file_sets[i]) begin
            file_set_start.push_back(vin_list.size());
            for (int n = 0; n < LOAD_CONVERSIONS; n++)
                add(uniform(-0.95, 0.95), 0.0, 0.0);
            for (int v = 0; v < vector_count; v++)
                if (vector_set[v] == file_sets[i]) begin
                    add(0.0, 0.0, 0.0);
                    vector_list[vector_list.size() - 1] = v;
                end
        end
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
    int pattern;
    int expected_pattern;
    int expected_raw;
    int expected_vector;
    int vector_now = -1;

    // coefficient switch-over
    int active_set = 0;
    int previous_set = 0;
    int requested_set = 0;
    bit load_waiting = 0;
    int load_edges = 0;
    int conversion_set = 0;
    int conversion_other_set = 0;
    int expected_set;
    int expected_other_set;
    int switch_overs = 0;
    int telling_apart = 0;

    // An ideal chain gives D = round(1280 vin), and halves round up, so the code steps at
    // vin * 640 + 512.75. Offsets inside the redundancy range, or a tie on a step, move it 1 LSB.
    // D stops at -1023, so the lowest uncompensated code is 1.
    function automatic int ideal_code(input real v);
        real level = v * 1024.0 / REFERENCE / 2.0 + 512.75;
        int result = $floor(level);
        if (result < 1)
            result = 1;
        if (result > 1023)
            result = 1023;
        return result;
    endfunction

    function automatic bit on_transition(input real v);
        real level = v * 1024.0 / REFERENCE / 2.0 + 512.75;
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
        if (vector_now >= 0 && period <= 9) begin
            high = vector_decisions[vector_now][period + 1] == 1;
            low = vector_decisions[vector_now][period + 1] == -1;
        end else if (good) begin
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

            // The working set takes a loaded set at the first edge that starts P0 and is at
            // least the third rising edge after coef_load rises.
            if (load_waiting) begin
                load_edges++;
                if (period == 0 && load_edges >= SWITCH_EDGES) begin
                    previous_set = active_set;
                    active_set = requested_set;
                    load_waiting = 0;
                    switch_overs++;
                end
            end
            if (period == 0) begin
                conversion_set = active_set;
                conversion_other_set = load_waiting ? requested_set : previous_set;
            end

            // next input tracks from here
            if (period == 11) begin
                if (conversion >= 0) begin
                    sum = 0;
                    for (int k = 1; k <= 10; k++)
                        sum = sum * 2 + decisions[k];
                    pattern = pattern_of(decisions[1], decisions[2], decisions[3]);
                    expected_raw = compensate(sum, pattern, 0);
                    expected_code = compensate(sum, pattern, conversion_set);
                    expected_pattern = pattern;
                    expected_set = conversion_set;
                    expected_other_set = conversion_other_set;
                    expected_vector = vector_now;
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
                    vector_now = vector_list[conversion];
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
        int other = compensate(sum, expected_pattern, expected_other_set);
        checked++;
        if (other != expected_code)
            telling_apart++;
        if (^code === 1'bx) begin
            failures++;
            report($sformatf("vin %f: code unknown", expected_vin));
        end else if (expected_vector >= 0) begin
            vector_checks++;
            if (expected_set != vector_set[expected_vector]) begin
                vector_failures++;
                report($sformatf("vector %0d ran under set %0d instead of its own set %0d",
                                 expected_vector, expected_set, vector_set[expected_vector]));
            end else if (code != vector_code[expected_vector]) begin
                vector_failures++;
                report($sformatf("vector %0d: code %0d, file gives %0d", expected_vector, code,
                                 vector_code[expected_vector]));
            end else if (expected_code != vector_code[expected_vector]) begin
                vector_failures++;
                report($sformatf("vector %0d: reference gives %0d, file gives %0d",
                                 expected_vector, expected_code, vector_code[expected_vector]));
            end
        end else begin
            error = expected_raw - ideal;
            if (!expected_chain_good) begin
                failures++;
                report($sformatf("vin %f: residue chain broken by the role words", expected_vin));
            end else if (code != expected_code) begin
                failures++;
                report($sformatf("vin %f pattern %0d D %0d: code %0d, set %0d gives %0d, set %0d gives %0d",
                                 expected_vin, expected_pattern, sum, code, expected_set,
                                 expected_code, expected_other_set, other));
            end else if (error > tolerance || error < -tolerance) begin
                failures++;
                report($sformatf("vin %f offsets %f %f: uncompensated code %0d, ideal %0d",
                                 expected_vin, expected_offset_hi, expected_offset_lo,
                                 expected_raw, ideal));
            end
        end
        if (checked == vin_list.size())
            finish();
    endtask

    // coefficient port, driven in the idle half and sampled on the rising edge
    task automatic shift_bit(input logic enable, input logic value);
        @(negedge clk);
        #(HALF_PERIOD / 2);
        coef_shift = enable;
        coef_data = value;
    endtask

    task automatic load_set(input int index);
        logic [11:0] word;

        // idle clocks with noise on coef_data test the shift enable
        for (int j = 0; j < 54; j++) begin
            word = (j % 2 == 0) ? set_offset[index][j / 2] : set_slope[index][j / 2];
            for (int b = 11; b >= 0; b--) begin
                while (draw_load(16) == 0)
                    shift_bit(1'b0, draw_load(2));
                shift_bit(1'b1, word[b]);
            end
        end
        shift_bit(1'b0, draw_load(2));

        // raise load-done anywhere in a conversion, never on an edge
        repeat (draw_load(12)) @(posedge clk);
        #(HALF_PERIOD * (1 + draw_load(19)) / 10);
        coef_load = 1'b1;
        requested_set = index;
        load_edges = 0;
        load_waiting = 1;

        wait (!load_waiting);
        repeat (1 + draw_load(4)) @(posedge clk);
        #(HALF_PERIOD / 3);
        coef_load = 1'b0;
    endtask

    // New sets are loaded one after another while the list converts, the first at
    // FIRST_LOAD so that the converter first runs on the reset set.
    task automatic run_loads();
        int kind = 0;
        int start;
        int main_end = file_set_start.size() ? file_set_start[0] : vin_list.size();

        wait (conversion >= FIRST_LOAD);
        while (conversion + LOAD_CONVERSIONS < main_end) begin
            load_set(make_set(kind));
            kind++;
        end
        // a queue element in a wait expression crashes vvp
        foreach (file_sets[i]) begin
            start = file_set_start[i];
            wait (conversion >= start);
            load_set(file_sets[i]);
        end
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
        $display("failures = %0d", failures + schedule_failures + vector_failures);
        $display("checked_conversions = %0d", checked);
        $display("schedule failures: %0d", schedule_failures);
        $display("coefficient sets loaded: %0d, switch-overs: %0d", set_count - 1, switch_overs);
        $display("conversions whose code differs between their set and the other: %0d",
                 telling_apart);
        if (vectors_present) begin
            $display("vector failures: %0d", vector_failures);
            $display("compensation_vectors = %0d", vector_checks);
        end else begin
            $display("compensation vectors not run: %s absent", vector_path);
            $display("compensation_vectors = not run");
        end
        $finish;
    endtask

    initial begin
        build_list();
        spread_full_scale();
        read_vectors();
        plan_vectors();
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

        fork
            run_loads();
        join_none

        // watchdog by cycle count
        repeat ((vin_list.size() + 3) * 12) @(posedge clk);
        $display("FAIL: bench ran out of cycles");
        failures++;
        finish();
    end

endmodule
