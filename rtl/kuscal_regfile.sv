// Calibration register file

`timescale 1ns/1ps

module kuscal_regfile (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       write_enable,
    input  logic [4:0] write_address,
    input  logic [5:0] write_data,

    input  logic [3:0] lookup_index,
    output logic [5:0] lookup_word,

    input  logic [4:0] read_address,
    output logic [5:0] read_data,

    output logic [4:0] trim_next
);

    localparam logic [5:0] WORD_CENTRE = 6'd32;
    localparam logic [4:0] TRIM_CENTRE = 5'd16;
    localparam logic [4:0] TRIM_ADDRESS = 5'd16;

    logic [15:1][5:0] words;
    logic [4:0]       trim;
    logic [15:0][5:0] table_words;

    // Store words and trim
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int j = 1; j < 16; j++)
                words[j] <= WORD_CENTRE;
            trim <= TRIM_CENTRE;
        end else if (write_enable) begin
            for (int j = 1; j < 16; j++)
                if (write_address == 5'(j))
                    words[j] <= write_data;
            if (write_address == TRIM_ADDRESS)
                trim <= write_data[4:0];
        end
    end

    // Word 0 has no register
    assign table_words = {words, WORD_CENTRE};

    // Pass a word being written straight to the lookup, as for the trim, so
    // the array never shows a stale word for a cycle after a write.
    assign lookup_word = (write_enable && write_address == {1'b0, lookup_index} && lookup_index != '0)
                         ? write_data : table_words[lookup_index];

    // Read back
    always @* begin
        if (read_address == TRIM_ADDRESS)
            read_data = {1'b0, trim};
        else if (read_address < 5'd16)
            read_data = table_words[read_address[3:0]];
        else
            read_data = '0;
    end

    // Trim as it will be after this edge
    assign trim_next = (write_enable && write_address == TRIM_ADDRESS) ? write_data[4:0] : trim;

endmodule
