// kuscal_cosim smoke testbench

`timescale 1ns/1ps

module kuscal_cosim_tb;

    reg         clk = 1'b0;
    reg         cmp = 1'b0;
    wire [25:0] cells_out;
    wire [17:0] aux_out;

    always #5 clk = ~clk;

    kuscal_cosim cosim (
        .din       ({cmp, clk}),
        .cells_out (cells_out),
        .aux_out   (aux_out)
    );

    wire [6:0] caldac = aux_out[6:0];
    wire       sela   = aux_out[8];
    wire       selb   = aux_out[9];
    wire       pre    = aux_out[10];
    wire       stb    = aux_out[11];
    wire [4:0] trim   = aux_out[17:13];

    // Cell currents in units of I_u
    real msb_error [0:14];
    real offset = 0.3;
    integer i;

    initial begin
        for (i = 0; i < 15; i = i + 1)
            msb_error[i] = 0.004 * ((i * 7) % 11 - 5);
    end

    function real current;
        input [25:0] on;
        input [6:0]  dac;
        input [4:0]  code;
        real lsb;
        integer k;
        begin
            current = 0.0;
            lsb = 0.0;
            for (k = 0; k < 15; k = k + 1)
                if (on[k])
                    current = current + 64.0 * (1.012 + msb_error[k]);
            for (k = 15; k < 22; k = k + 1)
                if (on[k])
                    lsb = lsb + 8.0;
            for (k = 0; k < 3; k = k + 1)
                if (on[22 + k])
                    lsb = lsb + (1 << k);
            if (on[25])
                lsb = lsb + 1.0;
            for (k = 0; k < 6; k = k + 1)
                if (dac[k])
                    lsb = lsb + 0.25 * (1 << k);
            if (dac[6])
                lsb = lsb + 0.0625;
            current = current + lsb * (0.95 + 0.1 * code / 31.0) / (0.95 + 0.1 * 16 / 31.0);
        end
    endfunction

    // Behavioural comparator
    real charge_a = 0.0;
    real charge_b = 0.0;

    always @(negedge clk) begin
        if (pre) begin
            charge_a = 0.0;
            charge_b = 0.0;
        end
        if (sela)
            charge_a = charge_a + current(cells_out, caldac, trim);
        if (selb)
            charge_b = charge_b + current(cells_out, caldac, trim);
        if (stb)
            cmp <= charge_a / 15.0 + offset > charge_b / 15.0;
    end

    // Check for unknown outputs right after time zero
    initial begin
        #1;
        if ((^{cells_out, aux_out}) === 1'bx)
            $display("smoke: unknown outputs at 1 ns");
    end

    // Stop once the command file has run
    initial begin
        wait (cosim.done === 1'b1);
        #100;
        $finish(0);
    end

    initial begin
        #2ms;
        $display("smoke: timeout");
        $finish(0);
    end

endmodule
