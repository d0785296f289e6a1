// kuscal control logic

`timescale 1ns/1ps

module kuscal_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [9:0]  code,

    input  logic [1:0]  cmd,
    input  logic [3:0]  cmd_code,
    input  logic        cmd_start,

    input  logic        load_en,
    input  logic [4:0]  load_addr,
    input  logic [5:0]  load_data,

    input  logic [4:0]  rd_addr,
    output logic [5:0]  rd_data,

    output logic        busy,
    output logic        cal_clip,

    output logic [25:0] cells,
    output logic [6:0]  caldac,
    output logic        cal,
    output logic        sela,
    output logic        selb,
    output logic        pre,
    output logic        stb,
    output logic        en,
    output logic [4:0]  trim,

    input  logic        cmp
);

    logic [9:0]  code_q;
    logic [24:0] code_cells;

    logic        busy_next, trim_search_next, settle_next, swapped_next;
    logic [5:0]  phase_next, trial_next;
    logic [3:0]  word_index_next;

    logic        cal_write;
    logic [4:0]  cal_address;
    logic [5:0]  cal_data;

    logic        write_enable;
    logic [4:0]  write_address;
    logic [5:0]  write_data;

    logic [3:0]  lookup_index;
    logic [5:0]  lookup_word;
    logic [4:0]  trim_next;

    logic [25:0] cells_d;
    logic [6:0]  caldac_d;
    logic        cal_d, sela_d, selb_d, pre_d, stb_d, en_d;
    logic [4:0]  trim_d;

    // Input code register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= '0;
        else
            code_q <= code;
    end

    kuscal_decode decode (
        .code  (code_q),
        .cells (code_cells)
    );

    kuscal_sequencer sequencer (
        .clk              (clk),
        .rst_n            (rst_n),
        .cmd              (cmd),
        .cmd_code         (cmd_code),
        .cmd_start        (cmd_start),
        .cmp              (cmp),
        .busy             (busy),
        .cal_clip         (cal_clip),
        .busy_next        (busy_next),
        .trim_search_next (trim_search_next),
        .settle_next      (settle_next),
        .phase_next       (phase_next),
        .swapped_next     (swapped_next),
        .trial_next       (trial_next),
        .word_index_next  (word_index_next),
        .write_enable     (cal_write),
        .write_address    (cal_address),
        .write_data       (cal_data)
    );

    // Load port is closed while calibrating
    assign write_enable  = busy ? cal_write   : load_en;
    assign write_address = busy ? cal_address : load_addr;
    assign write_data    = busy ? cal_data    : load_data;

    // One lookup port serves conversion and the search reference
    assign lookup_index = busy_next ? word_index_next - 4'd1 : code_q[9:6];

    kuscal_regfile regfile (
        .clk           (clk),
        .rst_n         (rst_n),
        .write_enable  (write_enable),
        .write_address (write_address),
        .write_data    (write_data),
        .lookup_index  (lookup_index),
        .lookup_word   (lookup_word),
        .read_address  (rd_addr),
        .read_data     (rd_data),
        .trim_next     (trim_next)
    );

    kuscal_pattern pattern (
        .busy           (busy_next),
        .trim_search    (trim_search_next),
        .settle         (settle_next),
        .phase          (phase_next),
        .swapped        (swapped_next),
        .trial          (trial_next),
        .word_index     (word_index_next),
        .reference_word (lookup_word),
        .stored_trim    (trim_next),
        .code_cells     (code_cells),
        .code_word      (lookup_word),
        .cells          (cells_d),
        .caldac         (caldac_d),
        .cal            (cal_d),
        .sela           (sela_d),
        .selb           (selb_d),
        .pre            (pre_d),
        .stb            (stb_d),
        .en             (en_d),
        .trim           (trim_d)
    );

    // Output registers
    // The pattern is decoded from the next sequencer state, so every analog
    // control leaves a flop on the same edge as the state it belongs to.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cells  <= '0;
            caldac <= 7'd32;
            cal    <= 1'b0;
            sela   <= 1'b0;
            selb   <= 1'b0;
            pre    <= 1'b1;
            stb    <= 1'b0;
            en     <= 1'b0;
            trim   <= 5'd16;
        end else begin
            cells  <= cells_d;
            caldac <= caldac_d;
            cal    <= cal_d;
            sela   <= sela_d;
            selb   <= selb_d;
            pre    <= pre_d;
            stb    <= stb_d;
            en     <= en_d;
            trim   <= trim_d;
        end
    end

endmodule
