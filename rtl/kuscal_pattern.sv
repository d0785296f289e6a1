// Array and comparator pattern

`timescale 1ns/1ps

module kuscal_pattern (
    input  logic        busy,
    input  logic        trim_search,
    input  logic        settle,
    input  logic [5:0]  phase,
    input  logic        swapped,
    input  logic [5:0]  trial,
    input  logic [3:0]  word_index,
    input  logic [5:0]  reference_word,
    input  logic [4:0]  stored_trim,
    input  logic [24:0] code_cells,
    input  logic [5:0]  code_word,

    output logic [25:0] cells,
    output logic [6:0]  caldac,
    output logic        cal,
    output logic        sela,
    output logic        selb,
    output logic        pre,
    output logic        stb,
    output logic        en,
    output logic [4:0]  trim
);

    logic       window_a, window_b, show_x;
    logic [3:0] slot, msb_cell;

    assign window_a = phase >= 6'd2  && phase <= 6'd16;
    assign window_b = phase >= 6'd19 && phase <= 6'd33;
    assign slot     = window_a ? 4'(phase - 6'd2) : 4'(phase - 6'd19);
    assign show_x   = window_a ^ swapped;

    // The trim search steps through the MSB cells, one per cycle
    assign msb_cell = trim_search ? slot : word_index - 4'd1;

    always @* begin
        cells  = '0;
        caldac = '0;
        cal    = 1'b0;
        sela   = 1'b0;
        selb   = 1'b0;
        pre    = 1'b1;
        stb    = 1'b0;
        en     = 1'b0;
        trim   = stored_trim;

        if (!busy) begin
            // Conversion
            cells[24:0] = code_cells;
            caldac[5:0] = code_word;
        end else begin
            cal = 1'b1;
            en  = 1'b1;
            if (trim_search)
                trim = trial[4:0];

            if (!settle) begin
                // Comparator sequence
                pre  = phase == 6'd0;
                sela = phase >= 6'd1  && phase <= 6'd16;
                selb = phase >= 6'd18 && phase <= 6'd33;
                stb  = phase == 6'd35;

                // MSB side of the comparison
                if ((window_a || window_b) && show_x) begin
                    cells[5'(msb_cell)] = 1'b1;

                    // The rounding cell stays in the trim's X for 12 of the 15
                    // cycles, so it adds 0.24 of a trim step rather than 0.30
                    if (trim_search)
                        caldac[6] = slot < 4'd12;
                    else
                        caldac[5:0] = trial;
                end

                // Reference side
                if ((window_a || window_b) && !show_x) begin
                    cells[25:15] = '1;
                    if (!trim_search)
                        caldac = {1'b1, reference_word};
                end
            end
        end
    end

endmodule
