// Array code decoder

`timescale 1ns/1ps

module kuscal_decode (
    input  logic [9:0]  code,
    output logic [24:0] cells
);

    logic [3:0] msb;
    logic [2:0] ulsb;

    assign msb  = code[9:6];
    assign ulsb = code[5:3];

    always @* begin
        // MSB thermometer
        for (int i = 0; i < 15; i++)
            cells[i] = msb > 4'(i);

        // ULSB thermometer
        for (int i = 0; i < 7; i++)
            cells[15 + i] = ulsb > 3'(i);

        // LLSB binary
        cells[24:22] = code[2:0];
    end

endmodule
