// kuscal_ctrl logic testbench

`timescale 1ns/1ps

module kuscal_ctrl_tb;

    localparam real PERIOD = 10.0;
    localparam logic [25:0] REFERENCE_CELLS = 26'h3FF8000;
    localparam int PRINT_LIMIT = 8;

    // Busy cycles of each command
    localparam int TRIM_CYCLES = 530;
    localparam int HOLD_CYCLES = 16;
    localparam int WORD_CYCLES = 444;
    localparam int ALL_CYCLES  = TRIM_CYCLES + HOLD_CYCLES + 15 * WORD_CYCLES;

    // Clock and stimulus
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [9:0]  code = '0;
    logic [1:0]  cmd = '0;
    logic [3:0]  cmd_code = '0;
    logic        cmd_start = 1'b0;
    logic        load_en = 1'b0;
    logic [4:0]  load_addr = '0;
    logic [5:0]  load_data = '0;
    logic [4:0]  rd_addr = '0;
    logic        cmp = 1'b0;

    wire  [5:0]  rd_data;
    wire         busy, cal_clip;
    wire  [25:0] cells;
    wire  [6:0]  caldac;
    wire         cal, sela, selb, pre, stb, en;
    wire  [4:0]  trim;

    always #(PERIOD / 2) clk = ~clk;

    kuscal_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .code      (code),
        .cmd       (cmd),
        .cmd_code  (cmd_code),
        .cmd_start (cmd_start),
        .load_en   (load_en),
        .load_addr (load_addr),
        .load_data (load_data),
        .rd_addr   (rd_addr),
        .rd_data   (rd_data),
        .busy      (busy),
        .cal_clip  (cal_clip),
        .cells     (cells),
        .caldac    (caldac),
        .cal       (cal),
        .sela      (sela),
        .selb      (selb),
        .pre       (pre),
        .stb       (stb),
        .en        (en),
        .trim      (trim),
        .cmp       (cmp)
    );

    // Planted cell currents in units of I_u
    real msb_error [0:14];
    real msb_gain;
    real ulsb_cell [0:6];
    real llsb_cell [0:2];
    real dummy_cell;
    real caldac_cell [0:5];
    real rounding_cell;
    real offset;

    // Bookkeeping
    int failures = 0;
    int unknown_outputs = 0;
    int case_failures;
    int printed;
    string case_name;

    // Shadow of the register file
    int shadow_trim;
    int shadow_word [0:15];

    // Reference model results
    int model_trim;
    int model_word [0:15];
    bit model_clip;

    // Count and report one mismatch
    task automatic fail(input string message);
        failures++;
        case_failures++;
        if (printed < PRINT_LIMIT)
            $display("    FAIL %t: %s", $realtime, message);
        printed++;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        printed = 0;
        $display("case %s", name);
    endtask

    task automatic end_case();
        $display("  %s: %0d mismatches", case_failures == 0 ? "pass" : "FAIL", case_failures);
    endtask

    // Cell currents
    function automatic real lsb_scale(input int trim_code);
        return (0.95 + 0.10 * trim_code / 31.0) / (0.95 + 0.10 * 16 / 31.0);
    endfunction

    function automatic real msb_current(input int i);
        return 64.0 * (1.0 + msb_gain) * (1.0 + msb_error[i]);
    endfunction

    function automatic real reference_current(input int trim_code);
        real total;
        total = dummy_cell;
        for (int i = 0; i < 7; i++)
            total += ulsb_cell[i];
        for (int i = 0; i < 3; i++)
            total += llsb_cell[i];
        return total * lsb_scale(trim_code);
    endfunction

    function automatic real caldac_current(input int word, input int trim_code);
        real total;
        total = 0.0;
        for (int k = 0; k < 6; k++)
            if (word & (1 << k))
                total += caldac_cell[k];
        return total * lsb_scale(trim_code);
    endfunction

    function automatic real array_current(input logic [25:0] on, input logic [6:0] dac,
                                          input int trim_code);
        real msb_total, lsb_total;
        msb_total = 0.0;
        lsb_total = 0.0;
        for (int i = 0; i < 15; i++)
            if (on[i])
                msb_total += msb_current(i);
        for (int i = 0; i < 7; i++)
            if (on[15 + i])
                lsb_total += ulsb_cell[i];
        for (int i = 0; i < 3; i++)
            if (on[22 + i])
                lsb_total += llsb_cell[i];
        if (on[25])
            lsb_total += dummy_cell;
        for (int k = 0; k < 6; k++)
            if (dac[k])
                lsb_total += caldac_cell[k];
        if (dac[6])
            lsb_total += rounding_cell;
        return msb_total + lsb_total * lsb_scale(trim_code);
    endfunction

    // Behavioural comparator
    // Charge is taken at the falling edge, half a cycle after the outputs
    // change, which is where the analog latches pass them on.
    real charge_a = 0.0;
    real charge_b = 0.0;

    always @(negedge clk) begin
        if (pre) begin
            charge_a = 0.0;
            charge_b = 0.0;
        end
        if (sela)
            charge_a += array_current(cells, caldac, trim);
        if (selb)
            charge_b += array_current(cells, caldac, trim);
        if (stb)
            cmp <= charge_a / 15.0 + offset > charge_b / 15.0;
    end

    // Reference model
    function automatic bit model_compare(input real window_a, input real window_b);
        return window_a + offset > window_b;
    endfunction

    function automatic real msb_mean();
        real total;
        total = 0.0;
        for (int i = 0; i < 15; i++)
            total += msb_current(i);
        return total / 15.0;
    endfunction

    task automatic model_trim_search(output int result, inout bit clip);
        int ends [0:1];
        int trial;
        real x, y;
        bit decision, keep;
        for (int swapped = 0; swapped < 2; swapped++) begin
            ends[swapped] = 0;
            for (int b = 4; b >= 0; b--) begin
                trial = ends[swapped] | (1 << b);
                x = msb_mean() + rounding_cell * lsb_scale(trial) * 12.0 / 15.0;
                y = reference_current(trial);
                decision = swapped ? model_compare(y, x) : model_compare(x, y);
                keep = swapped ? !decision : decision;
                if (keep)
                    ends[swapped] = trial;
            end
            if (ends[swapped] == 0 || ends[swapped] == 31)
                clip = 1'b1;
        end
        result = (ends[0] + ends[1] + 1) / 2;
    endtask

    task automatic model_word_search(input int j, input int trim_code, input int previous,
                                     output int result, inout bit clip);
        int ends [0:1];
        int trial;
        real x, y;
        bit decision, keep;
        for (int swapped = 0; swapped < 2; swapped++) begin
            ends[swapped] = 0;
            for (int b = 5; b >= 0; b--) begin
                trial = ends[swapped] | (1 << b);
                x = msb_current(j - 1) + caldac_current(trial, trim_code);
                y = reference_current(trim_code) + caldac_current(previous, trim_code)
                    + rounding_cell * lsb_scale(trim_code);
                decision = swapped ? model_compare(y, x) : model_compare(x, y);
                keep = swapped ? decision : !decision;
                if (keep)
                    ends[swapped] = trial;
            end
            if (ends[swapped] == 0 || ends[swapped] == 63)
                clip = 1'b1;
        end
        result = (ends[0] + ends[1] + 1) / 2;
    endtask

    // Predict a command from the shadow register file
    task automatic model_command(input int command, input int j);
        int result;
        model_clip = 1'b0;
        model_trim = shadow_trim;
        for (int i = 0; i < 16; i++)
            model_word[i] = shadow_word[i];
        if (command == 1 || command == 3)
            model_trim_search(model_trim, model_clip);
        if (command == 3)
            for (int i = 1; i < 16; i++) begin
                model_word_search(i, model_trim, model_word[i - 1], result, model_clip);
                model_word[i] = result;
            end
        if (command == 2) begin
            model_word_search(j, model_trim, model_word[j - 1], result, model_clip);
            model_word[j] = result;
        end
    endtask

    // Planted cell sets
    task automatic plant_cells(input real gain);
        real spread [0:14];
        spread = '{0.006, -0.009, 0.003, -0.002, 0.011, -0.005, 0.0, 0.004,
                   -0.012, 0.008, -0.003, 0.002, -0.007, 0.009, -0.004};
        for (int i = 0; i < 15; i++)
            msb_error[i] = spread[i];
        msb_gain = gain;
        ulsb_cell = '{8.08, 7.96, 8.016, 7.936, 8.032, 8.0, 7.976};
        llsb_cell = '{1.01, 1.98, 4.03};
        dummy_cell = 0.99;
        caldac_cell = '{0.255, 0.495, 1.005, 1.97, 4.04, 7.968};
        rounding_cell = 0.0625 * 1.03;
    endtask

    // Clock helpers
    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // Load and read back
    task automatic load(input int address, input int data);
        @(negedge clk);
        load_en = 1'b1;
        load_addr = address[4:0];
        load_data = data[5:0];
        @(negedge clk);
        load_en = 1'b0;
        if (!busy) begin
            if (address == 16)
                shadow_trim = data & 31;
            else if (address >= 1 && address <= 15)
                shadow_word[address] = data & 63;
        end
    endtask

    task automatic read_register(input int address, output logic [5:0] data);
        rd_addr = address[4:0];
        #0.01;
        data = rd_data;
    endtask

    task automatic check_register_file(input string what);
        logic [5:0] data;
        read_register(16, data);
        if (data !== shadow_trim)
            fail($sformatf("%s trim reads %0d, expected %0d", what, data, shadow_trim));
        for (int i = 0; i < 16; i++) begin
            read_register(i, data);
            if (data !== shadow_word[i])
                fail($sformatf("%s word %0d reads %0d, expected %0d", what, i, data, shadow_word[i]));
        end
    endtask

    // Expected conversion outputs
    function automatic logic [25:0] decode_cells(input logic [9:0] value);
        logic [25:0] on;
        on = '0;
        for (int i = 0; i < 15; i++)
            on[i] = value[9:6] > i;
        for (int i = 0; i < 7; i++)
            on[15 + i] = value[5:3] > i;
        on[24:22] = value[2:0];
        return on;
    endfunction

    task automatic check_conversion(input logic [9:0] value, input string what);
        logic [6:0] expected_caldac;
        expected_caldac = {1'b0, 6'(shadow_word[value[9:6]])};
        if (cells !== decode_cells(value) || caldac !== expected_caldac)
            fail($sformatf("%s code %0d: cells %h caldac %0d, expected %h %0d", what, value,
                           cells, caldac, decode_cells(value), expected_caldac));
        if ({cal, sela, selb, pre, stb, en} !== 6'b000100 || busy !== 1'b0)
            fail($sformatf("%s code %0d: controls cal sela selb pre stb en = %b, busy %b", what,
                           value, {cal, sela, selb, pre, stb, en}, busy));
        if (trim !== shadow_trim)
            fail($sformatf("%s trim output %0d, expected %0d", what, trim, shadow_trim));
    endtask

    // Cycle checker for one comparison
    task automatic check_comparison(input bit trim_search, input bit swapped, input int j,
                                    input int trial, output bit decision);
        logic [25:0] x_cells, want_cells;
        logic [6:0]  x_caldac, y_caldac, want_caldac;
        logic [5:0]  want_controls;
        bit          window_a, window_b;
        int          slot;

        y_caldac = trim_search ? 7'd0 : {1'b1, 6'(shadow_word[j - 1])};

        for (int phase = 0; phase < 37; phase++) begin
            window_a = phase >= 2 && phase <= 16;
            window_b = phase >= 19 && phase <= 33;
            slot = window_a ? phase - 2 : phase - 19;

            // Expected array configuration
            x_cells = trim_search ? 26'(1) << slot : 26'(1) << (j - 1);
            x_caldac = trim_search ? {slot < 12, 6'd0} : {1'b0, 6'(trial)};
            want_cells = '0;
            want_caldac = '0;
            if ((window_a && !swapped) || (window_b && swapped)) begin
                want_cells = x_cells;
                want_caldac = x_caldac;
            end else if (window_a || window_b) begin
                want_cells = REFERENCE_CELLS;
                want_caldac = y_caldac;
            end

            // Expected controls cal sela selb pre stb en
            want_controls = {1'b1, phase >= 1 && phase <= 16, phase >= 18 && phase <= 33,
                             phase == 0, phase == 35, 1'b1};

            if (busy !== 1'b1 || {cal, sela, selb, pre, stb, en} !== want_controls)
                fail($sformatf("%s cycle %0d: busy %b controls %b, expected %b", case_name,
                               phase, busy, {cal, sela, selb, pre, stb, en}, want_controls));
            if (cells !== want_cells || caldac !== want_caldac)
                fail($sformatf("%s cycle %0d: cells %h caldac %b, expected %h %b", case_name,
                               phase, cells, caldac, want_cells, want_caldac));
            if (trim !== (trim_search ? trial : shadow_trim))
                fail($sformatf("%s cycle %0d: trim %0d, expected %0d", case_name, phase, trim,
                               trim_search ? trial : shadow_trim));

            if (phase == 35) begin
                @(posedge clk);
                decision = cmp;
            end
            @(negedge clk);
        end
    endtask

    // Cycle checker for a hold on one trim, array idle
    task automatic check_settle(input int trim_code, input string what);
        for (int n = 0; n < HOLD_CYCLES; n++) begin
            if (busy !== 1'b1 || {cal, sela, selb, pre, stb, en} !== 6'b100101)
                fail($sformatf("%s %s %0d: busy %b controls %b", case_name, what, n, busy,
                               {cal, sela, selb, pre, stb, en}));
            if (cells !== '0 || caldac !== '0 || trim !== trim_code)
                fail($sformatf("%s %s %0d: cells %h caldac %b trim %0d, expected %0d", case_name,
                               what, n, cells, caldac, trim, trim_code));
            @(negedge clk);
        end
    endtask

    // Cycle checker for one search pair, tracking the SAR from the comparator
    task automatic check_search(input bit trim_search, input int j);
        int ends [0:1];
        int trial, top, full;
        bit decision, keep;
        top = trim_search ? 4 : 5;
        full = trim_search ? 31 : 63;
        for (int swapped = 0; swapped < 2; swapped++) begin
            ends[swapped] = 0;
            for (int b = top; b >= 0; b--) begin
                trial = ends[swapped] | (1 << b);
                if (trim_search)
                    check_settle(trial, "trial hold");
                check_comparison(trim_search, swapped, j, trial, decision);
                keep = decision ^ swapped ^ !trim_search;
                if (keep)
                    ends[swapped] = trial;
            end
        end
        if (trim_search)
            shadow_trim = (ends[0] + ends[1] + 1) / 2;
        else
            shadow_word[j] = (ends[0] + ends[1] + 1) / 2;
    endtask

    // Run one command with the cycle checker and count busy cycles
    int busy_cycles;

    always @(negedge clk)
        if (busy === 1'b1)
            busy_cycles++;

    task automatic run_command(input int command, input int j, input int expected_cycles);
        @(negedge clk);
        cmd = command[1:0];
        cmd_code = j[3:0];
        cmd_start = 1'b1;
        busy_cycles = 0;
        @(negedge clk);
        cmd_start = 1'b0;
        cmd = '0;
        cmd_code = '0;

        if (command == 1 || command == 3)
            check_search(1'b1, 0);
        if (command == 3) begin
            check_settle(shadow_trim, "stored trim hold");
            for (int i = 1; i < 16; i++)
                check_search(1'b0, i);
        end
        if (command == 2 && j != 0)
            check_search(1'b0, j);

        if (busy !== 1'b0)
            fail($sformatf("%s busy still high after the command", case_name));
        check_conversion(code, "after command");
        if (busy_cycles != expected_cycles)
            fail($sformatf("%s busy for %0d cycles, expected %0d", case_name, busy_cycles,
                           expected_cycles));
        $display("  busy for %0d cycles", busy_cycles);
    endtask

    // Compare the stored results against the reference model
    task automatic compare_with_model();
        logic [5:0] data;
        read_register(16, data);
        if (data !== model_trim)
            fail($sformatf("stored trim %0d, model %0d", data, model_trim));
        for (int i = 0; i < 16; i++) begin
            read_register(i, data);
            if (data !== model_word[i])
                fail($sformatf("stored word %0d = %0d, model %0d", i, data, model_word[i]));
        end
        if (cal_clip !== model_clip)
            fail($sformatf("cal_clip %b, model %b", cal_clip, model_clip));
        $display("  trim %0d, clip %b, words %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 model_trim, model_clip, model_word[1], model_word[2], model_word[3],
                 model_word[4], model_word[5], model_word[6], model_word[7], model_word[8],
                 model_word[9], model_word[10], model_word[11], model_word[12], model_word[13],
                 model_word[14], model_word[15]);
    endtask

    // Calibrate with the cycle checker and the model side by side
    task automatic calibrate(input int command, input int j);
        int expected_cycles;
        expected_cycles = command == 2 ? WORD_CYCLES : command == 1 ? TRIM_CYCLES : ALL_CYCLES;
        model_command(command, j);
        run_command(command, j, expected_cycles);
        compare_with_model();
    endtask

    // Watch TRIM from the trim search's last strobe to word 1's first window
    // The precharge cycle of word 1 also shows the stored trim with the array
    // idle, so it is taken off the count.
    task automatic measure_trim_hold(output int last_trial, output int stored, output int held);
        int strobes, idle_cycles;
        strobes = 0;
        while (strobes < 10) begin
            @(negedge clk);
            if (stb === 1'b1)
                strobes++;
        end
        last_trial = trim;

        // Step past the decision cycle
        @(negedge clk);
        @(negedge clk);
        stored = trim;
        idle_cycles = 0;
        while (sela !== 1'b1) begin
            if (trim === stored && cells === '0 && caldac === '0
                && {cal, sela, selb, pre, stb, en} === 6'b100101)
                idle_cycles++;
            else
                fail($sformatf("%s: trim %0d cells %h caldac %b controls %b before word 1",
                               case_name, trim, cells, caldac, {cal, sela, selb, pre, stb, en}));
            @(negedge clk);
        end
        held = idle_cycles - 1;
    endtask

    // Count x and z on every output
    task automatic count_unknown(input string what);
        int found;
        logic [5:0] data;
        found = $countbits({busy, cal_clip, cells, caldac, cal, sela, selb, pre, stb, en, trim},
                           1'bx, 1'bz);
        for (int i = 0; i < 32; i++) begin
            read_register(i, data);
            found += $countbits(data, 1'bx, 1'bz);
        end
        if (found != 0)
            $display("    %s: %0d unknown output bits", what, found);
        unknown_outputs += found;
    endtask

    task automatic check_reset_values(input string what);
        if (cells !== '0 || caldac !== 7'd32 || trim !== 5'd16 || busy !== 1'b0 || cal_clip !== 1'b0)
            fail($sformatf("%s: cells %h caldac %0d trim %0d busy %b clip %b", what, cells, caldac,
                           trim, busy, cal_clip));
        if ({cal, sela, selb, pre, stb, en} !== 6'b000100)
            fail($sformatf("%s: controls %b", what, {cal, sela, selb, pre, stb, en}));
    endtask

    task automatic reset_shadow();
        shadow_trim = 16;
        for (int i = 0; i < 16; i++)
            shadow_word[i] = 32;
    endtask

    // Test sequence
    integer seed = 1729;
    logic [9:0] stream [0:127];
    int stream_length;
    logic [5:0] data;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        reset_shadow();
        plant_cells(0.0);
        offset = 0.0;

        // Reset before any command
        begin_case("reset");
        #1 rst_n = 1'b0;
        #1;
        check_reset_values("asynchronous reset");
        count_unknown("in reset");
        cycles(3);
        rst_n = 1'b1;
        for (int n = 0; n < 8; n++) begin
            cycles(1);
            count_unknown($sformatf("cycle %0d after reset", n));
        end
        check_reset_values("after reset");
        check_register_file("after reset");
        end_case();

        // Load and read back
        begin_case("load and read back");
        for (int i = 0; i < 16; i++)
            load(i, (i * 23 + 7) % 64);
        load(16, 9);
        load(17, 5);
        load(31, 44);
        check_register_file("loaded");

        // Loads reach the outputs on the load edge
        code = 10'(5 * 64 + 3);
        cycles(3);
        load(5, 17);
        check_conversion(code, "load under a held code");
        load(16, 11);
        check_conversion(code, "trim load");
        for (int i = 17; i < 32; i += 7) begin
            read_register(i, data);
            if (data !== 6'd0)
                fail($sformatf("unused address %0d reads %0d", i, data));
        end
        end_case();

        // Conversion with latency and word lookup
        begin_case("conversion");
        stream_length = 0;
        stream[stream_length++] = 0;
        stream[stream_length++] = 1023;
        for (int j = 1; j < 16; j++) begin
            stream[stream_length++] = 10'(64 * j - 1);
            stream[stream_length++] = 10'(64 * j);
        end
        while (stream_length < 96)
            stream[stream_length++] = 10'($random(seed));
        @(negedge clk);
        for (int n = 0; n < stream_length + 2; n++) begin
            if (n < stream_length)
                code = stream[n];
            @(negedge clk);
            if (n >= 1)
                check_conversion(stream[n - 1 < stream_length ? n - 1 : stream_length - 1],
                                 "two-cycle latency");
        end
        end_case();

        // Trim search only
        begin_case("trim search, gain +1.5 %, offset +0.37");
        reset_shadow();
        load(16, 16);
        for (int i = 1; i < 16; i++)
            load(i, 32);
        plant_cells(0.015);
        offset = 0.37;
        calibrate(1, 0);
        end_case();

        // All codes
        begin_case("all codes, gain +1.5 %, offset +0.37");
        calibrate(3, 0);
        end_case();

        begin_case("all codes, gain -2.2 %, offset -0.52");
        plant_cells(-0.022);
        offset = -0.52;
        calibrate(3, 0);
        end_case();

        // Single word on stored trim and words
        begin_case("one code j = 6, offset +0.9");
        offset = 0.9;
        calibrate(2, 6);
        end_case();

        begin_case("one code j = 1 on loaded trim");
        load(16, 3);
        offset = -0.2;
        calibrate(2, 1);
        end_case();

        begin_case("one code j = 15 on loaded word 14");
        load(14, 50);
        calibrate(2, 15);
        end_case();

        // Trim out of range
        begin_case("trim clip, MSB mean above L at trim 31");
        plant_cells(0.08);
        offset = 0.1;
        calibrate(1, 0);
        if (cal_clip !== 1'b1 || shadow_trim != 31)
            fail($sformatf("expected trim 31 with clip, got trim %0d clip %b", shadow_trim, cal_clip));
        end_case();

        begin_case("trim clip, MSB mean below L at trim 0");
        plant_cells(-0.07);
        calibrate(1, 0);
        if (cal_clip !== 1'b1 || shadow_trim != 0)
            fail($sformatf("expected trim 0 with clip, got trim %0d clip %b", shadow_trim, cal_clip));
        end_case();

        // Word clamps
        begin_case("word clip low, MSB cell 8 at +25 %");
        plant_cells(0.0);
        msb_error[7] = 0.25;
        offset = 0.25;
        calibrate(3, 0);
        if (cal_clip !== 1'b1 || shadow_word[8] != 0)
            fail($sformatf("expected word 8 = 0 with clip, got %0d clip %b", shadow_word[8], cal_clip));
        end_case();

        begin_case("word clip high, MSB cell 4 at -15 %");
        plant_cells(0.0);
        msb_error[3] = -0.15;
        load(16, 16);
        load(3, 32);
        calibrate(2, 4);
        if (cal_clip !== 1'b1 || shadow_word[4] != 63)
            fail($sformatf("expected word 4 = 63 with clip, got %0d clip %b", shadow_word[4], cal_clip));
        end_case();

        begin_case("clip cleared by the next command");
        plant_cells(0.0);
        load(4, 32);
        calibrate(2, 5);
        if (cal_clip !== 1'b0)
            fail("cal_clip not cleared");
        end_case();

        // Port activity while busy
        begin_case("loads and starts ignored while busy");
        plant_cells(0.01);
        offset = -0.3;
        model_command(3, 0);
        fork
            run_command(3, 0, ALL_CYCLES);
            begin
                cycles(40);
                load(16, 2);
                load(5, 1);
                cycles(700);
                load(16, 7);
                load(9, 60);
                @(negedge clk);
                cmd = 2'd2;
                cmd_code = 4'd3;
                cmd_start = 1'b1;
                @(negedge clk);
                cmd_start = 1'b0;
                cmd = 2'd1;
                cmd_start = 1'b1;
                @(negedge clk);
                cmd_start = 1'b0;
                cmd = '0;
                cycles(2050);
                load(5, 1);
                load(0, 9);
            end
        join
        compare_with_model();

        model_command(2, 6);
        fork
            run_command(2, 6, WORD_CYCLES);
            begin
                cycles(100);
                load(10, 5);
                load(16, 30);
            end
        join
        compare_with_model();
        end_case();

        // Conversion after calibration
        begin_case("conversion on calibrated words");
        @(negedge clk);
        for (int n = 0; n < 66; n++) begin
            if (n < 64)
                code = 10'(n * 16 + 5);
            @(negedge clk);
            if (n >= 1)
                check_conversion(10'((n - 1 < 64 ? n - 1 : 63) * 16 + 5), "after calibration");
        end
        end_case();

        // Hold of the stored trim
        begin_case("stored trim held before word 1");
        plant_cells(0.015);
        offset = 0.9;
        fork
            calibrate(3, 0);
            begin
                int last_trial, stored, held;
                measure_trim_hold(last_trial, stored, held);
                $display("  trim moves from trial %0d to stored %0d, held %0d cycles before word 1",
                         last_trial, stored, held);
                if (stored == last_trial)
                    fail("the last trial equals the stored trim, so the hold goes unseen");
                if (stored != model_trim)
                    fail($sformatf("held trim %0d, model %0d", stored, model_trim));
                if (held != HOLD_CYCLES)
                    fail($sformatf("stored trim held %0d cycles, expected %0d", held, HOLD_CYCLES));
            end
        join
        end_case();

        // Reset during a calibration
        begin_case("reset while busy");
        plant_cells(0.0);
        @(negedge clk);
        cmd = 2'd3;
        cmd_start = 1'b1;
        @(negedge clk);
        cmd_start = 1'b0;
        cmd = '0;
        cycles(1300);
        #2 rst_n = 1'b0;
        #1;
        check_reset_values("asynchronous reset while busy");
        count_unknown("reset while busy");
        code = '0;
        cycles(2);
        rst_n = 1'b1;
        reset_shadow();
        cycles(3);
        count_unknown("after reset while busy");
        check_reset_values("after reset while busy");
        check_register_file("after reset while busy");
        end_case();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // Watchdog
    initial begin
        #5ms;
        $display("watchdog expired");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
