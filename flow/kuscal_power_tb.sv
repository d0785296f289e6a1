// kuscal_ctrl activity testbench

`timescale 1ns/1ps

module kuscal_power_tb;

    localparam real PERIOD = 10.0;
    localparam int TONE_SAMPLES = 128;
    localparam int TONE_PERIODS = 4;
    localparam int CAL_LIMIT = 10000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [9:0]  code = '0;
    logic [1:0]  cmd = '0;
    logic        cmd_start = 1'b0;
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
        .cmd_code  (4'd0),
        .cmd_start (cmd_start),
        .load_en   (1'b0),
        .load_addr (5'd0),
        .load_data (6'd0),
        .rd_addr   (5'd0),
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

    // Comparator
    // Each decision is a fixed-seed random bit. It settles 0.7 ns after the
    // falling edge of the strobe cycle and is held to the next strobe, as the
    // comparator's SR latch holds it.
    integer seed = 37;
    int comparisons = 0;

    always @(negedge clk)
        if (stb === 1'b1) begin
            cmp <= #0.7 $random(seed) & 1;
            comparisons++;
        end

    // Count x and z on the outputs
    function automatic int unknown_bits();
        return $countbits({rd_data, busy, cal_clip, cells, caldac, cal, sela, selb, pre, stb, en,
                           trim}, 1'bx, 1'bz);
    endfunction

    // Record the ports of every cell
    string window, dump_file;

    task automatic start_dump();
        $display("recording the %s window from %0t", window, $time);
        $dumpfile(dump_file);
        $dumpvars(2, dut);
        comparisons = 0;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // Run command 3 to its end
    task automatic calibrate(input bit record, output int busy_cycles);
        @(negedge clk);
        cmd = 2'd3;
        cmd_start = 1'b1;
        @(negedge clk);
        cmd_start = 1'b0;
        cmd = '0;
        if (record)
            start_dump();
        busy_cycles = 0;
        while (busy === 1'b1 && busy_cycles < CAL_LIMIT) begin
            busy_cycles++;
            @(negedge clk);
        end
        if (busy !== 1'b0)
            $fatal(1, "command 3 still busy after %0d cycles", busy_cycles);
    endtask

    string code_file;
    logic [9:0] tone [0:TONE_SAMPLES - 1];
    int busy_cycles;
    int recorded;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("dump=%s", dump_file))
            $fatal(1, "give +window=tone or cal, and +dump=FILE");

        // Reset
        cycles(3);
        rst_n = 1'b1;
        cycles(2);

        if (window == "cal") begin
            // Record command 3 from its first busy cycle
            calibrate(1'b1, busy_cycles);
            recorded = busy_cycles;
        end else if (window == "tone") begin
            if (!$value$plusargs("codes=%s", code_file))
                $fatal(1, "give +codes=FILE for the tone");
            $readmemh(code_file, tone);
            for (int n = 0; n < TONE_SAMPLES; n++)
                if ($isunknown(tone[n]))
                    $fatal(1, "%s holds no code for sample %0d", code_file, n);

            // Convert on the words that calibration stored
            calibrate(1'b0, busy_cycles);

            // Convert the tone, recording whole periods after the first
            recorded = 0;
            for (int n = 0; n < (TONE_PERIODS + 1) * TONE_SAMPLES; n++) begin
                if (n == TONE_SAMPLES)
                    start_dump();
                if (n >= TONE_SAMPLES)
                    recorded++;
                code = tone[n % TONE_SAMPLES];
                @(negedge clk);
            end

            // Apply the next sample on the closing edge. The sample applied on
            // the opening edge went into the dump's initial values.
            code = tone[0];
        end else
            $fatal(1, "unknown window %s", window);

        $dumpflush;
        $display("window = %s", window);
        $display("cycles = %0d", recorded);
        $display("comparisons = %0d", comparisons);
        $display("unknown_outputs = %0d", unknown_bits());
        $finish(0);
    end

endmodule
