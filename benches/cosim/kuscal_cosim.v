// kuscal co-simulation wrapper

`timescale 1ns/1ps

module kuscal_cosim #(
    parameter string SEQUENCE = "kuscal.seq",
    parameter string LOG = "kuscal_seq.log"
) (
    input  [1:0]  din,
    output [25:0] cells_out,
    output [17:0] aux_out
);

    wire        clk = din[0];
    wire        cmp = din[1];

    reg         rst_n;
    reg  [9:0]  code = 10'd0;
    reg  [1:0]  cmd = 2'd0;
    reg  [3:0]  cmd_code = 4'd0;
    reg         cmd_start = 1'b0;
    reg         load_en = 1'b0;
    reg  [4:0]  load_addr = 5'd0;
    reg  [5:0]  load_data = 6'd0;
    reg  [4:0]  rd_addr = 5'd0;
    reg         round_on = 1'b0;

    wire [5:0]  rd_data;
    wire        busy, cal_clip;
    wire [25:0] cells;
    wire [6:0]  caldac;
    wire        cal, sela, selb, pre, stb, en;
    wire [4:0]  trim;

    kuscal_ctrl ctrl (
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

    assign cells_out = cells;
    // The rounding cell reaches IOUTP only when the bench steers it there,
    // so that a DC run can measure it
    assign aux_out   = {trim, en, stb, pre, selb, sela, cal, caldac[6] | round_on, caldac[5:0]};

    // Hold the logic in reset until the first command
    // The #0 lets the flops arm on negedge rst_n first, so the outputs are
    // known from time zero instead of from the first clock edge.
    initial begin
        rst_n = 1'b1;
        #0 rst_n = 1'b0;
    end

    // Command file sequencer
    localparam integer MAX_TOKENS = 6;
    localparam integer CAL_TIMEOUT = 100000;

    string  seq_path, log_path, line, text, tokens [0:MAX_TOKENS-1];
    integer seq_file, log_file, line_number, token_count;
    integer value_a, value_b, count;
    bit     done = 1'b0;

    task automatic log_line(input string message);
        $fdisplay(log_file, "%s", message);
        $fflush(log_file);
    endtask

    task automatic stop(input string message);
        $display("kuscal_cosim: error: %s:%0d: %s", seq_path, line_number, message);
        $fatal(1, "kuscal_cosim: bad command file");
    endtask

    // Split a line into words, dropping the comment and line end
    // Control characters are compared by code because Icarus reads "\r" as r.
    localparam [7:0] TAB = 8'd9, LINE_FEED = 8'd10, RETURN = 8'd13;

    task automatic split(input string source);
        string word;
        bit    in_comment;
        token_count = 0;
        text = "";
        word = "";
        in_comment = 1'b0;
        for (integer i = 0; i < source.len(); i = i + 1) begin
            if (source[i] == LINE_FEED || source[i] == RETURN)
                break;
            if (source[i] == "#")
                in_comment = 1'b1;
            text = {text, source.substr(i, i)};
            if (!in_comment && source[i] != " " && source[i] != TAB) begin
                word = {word, source.substr(i, i)};
            end else if (word.len() > 0) begin
                if (token_count == MAX_TOKENS)
                    stop("too many fields");
                tokens[token_count] = word;
                token_count = token_count + 1;
                word = "";
            end
        end
        if (word.len() > 0) begin
            if (token_count == MAX_TOKENS)
                stop("too many fields");
            tokens[token_count] = word;
            token_count = token_count + 1;
        end
    endtask

    // Parse a decimal field and check its range
    task automatic number(input integer index, input integer low, input integer high,
                          output integer value);
        string field;
        field = tokens[index];
        value = 0;
        if (field.len() == 0 || field.len() > 9)
            stop($sformatf("bad number '%s'", field));
        for (integer i = 0; i < field.len(); i = i + 1) begin
            if (field[i] < "0" || field[i] > "9")
                stop($sformatf("bad number '%s'", field));
            value = value * 10 + (field[i] - "0");
        end
        if (value < low || value > high)
            stop($sformatf("%s is outside %0d..%0d", field, low, high));
    endtask

    task automatic fields(input integer expected);
        if (token_count != expected + 1)
            stop($sformatf("'%s' takes %0d fields, found %0d", tokens[0], expected,
                           token_count - 1));
    endtask

    // Present a calibration command for one cycle
    task automatic start_command();
        fields(2);
        number(1, 0, 3, value_a);
        number(2, 0, 15, value_b);
        cmd <= value_a[1:0];
        cmd_code <= value_b[3:0];
        cmd_start <= 1'b1;
        @(posedge clk);
        cmd_start <= 1'b0;
    endtask

    initial begin : sequencer
        // Open files
        // ngspice lowers the case of sim_args and reads '=' in them as a
        // parameter, so decks pick their command file by parameter or by the
        // run folder's own kuscal.seq; +seq= and +log= serve plain Icarus runs.
        seq_path = SEQUENCE;
        log_path = LOG;
        void'($value$plusargs("seq=%s", seq_path));
        void'($value$plusargs("log=%s", log_path));
        seq_file = $fopen(seq_path, "r");
        if (seq_file == 0) begin
            $display("kuscal_cosim: error: cannot open command file '%s'", seq_path);
            $fatal(1, "kuscal_cosim: missing command file");
        end
        log_file = $fopen(log_path, "w");
        if (log_file == 0) begin
            $display("kuscal_cosim: error: cannot open log file '%s'", log_path);
            $fatal(1, "kuscal_cosim: bad log file");
        end

        line_number = 0;
        @(posedge clk);

        while ($fgets(line, seq_file) > 0) begin
            line_number = line_number + 1;
            split(line);
            if (token_count > 0) begin
                log_line($sformatf("start %0.3f %s", $realtime, text));
                rst_n <= 1'b1;

                if (tokens[0] == "reset") begin
                    fields(1);
                    number(1, 1, 1000000, count);
                    rst_n <= 1'b0;
                    repeat (count) @(posedge clk);
                end else if (tokens[0] == "code") begin
                    fields(3);
                    number(1, 0, 1023, value_a);
                    number(2, 1, 100000000, count);
                    code <= value_a[9:0];
                    @(posedge clk);
                    log_line($sformatf("code %s %0d %0.3f %0d", tokens[3], value_a, $realtime,
                                       count));
                    repeat (count - 1) @(posedge clk);
                end else if (tokens[0] == "load") begin
                    fields(2);
                    number(1, 0, 31, value_a);
                    number(2, 0, 63, value_b);
                    load_en <= 1'b1;
                    load_addr <= value_a[4:0];
                    load_data <= value_b[5:0];
                    @(posedge clk);
                    load_en <= 1'b0;
                end else if (tokens[0] == "cal") begin
                    start_command();

                    // Wait for busy to fall
                    count = 0;
                    @(posedge clk);
                    while (busy) begin
                        count = count + 1;
                        if (count > CAL_TIMEOUT)
                            stop("calibration did not finish");
                        @(posedge clk);
                    end
                    log_line($sformatf("cal_done %0.3f cycles=%0d clip=%0d", $realtime, count,
                                       cal_clip));
                end else if (tokens[0] == "issue") begin
                    start_command();
                end else if (tokens[0] == "dump") begin
                    fields(0);

                    // Read one register a cycle
                    rd_addr <= 5'd16;
                    @(posedge clk);
                    log_line($sformatf("trim %0d", rd_data));
                    for (value_a = 0; value_a < 16; value_a = value_a + 1) begin
                        rd_addr <= value_a[4:0];
                        @(posedge clk);
                        log_line($sformatf("word %0d %0d", value_a, rd_data));
                    end
                    log_line($sformatf("clip %0d", cal_clip));
                    log_line($sformatf("busy %0d", busy));
                end else if (tokens[0] == "round") begin
                    fields(1);
                    number(1, 0, 1, value_a);
                    round_on <= value_a[0];
                    @(posedge clk);
                end else if (tokens[0] == "idle") begin
                    fields(1);
                    number(1, 0, 100000000, count);
                    repeat (count) @(posedge clk);
                end else begin
                    stop($sformatf("unknown command '%s'", tokens[0]));
                end
            end
        end

        // Hold the last code for as long as the analog side runs
        rst_n <= 1'b1;
        log_line($sformatf("end %0.3f", $realtime));
        $fclose(seq_file);
        done = 1'b1;
    end

endmodule
