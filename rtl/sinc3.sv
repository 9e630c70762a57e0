// sinc3 decimator of the SKYCID bitstream by R = 32, 64, 128 or 256, chosen
// by osr while rst_n is low. Three integrators run at the modulator clock on
// +1/-1 and three combs run once every R clocks (Hogenauer CIC). Every
// register is 26 bits and wraps by design, since the combs undo the
// integrators' overflow. The word is scaled to +-2^22 in every mode, and the
// three words after reset that hold a partly filled filter are withheld.

module sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [1:0]         osr,
    input  logic               bs,
    output logic signed [23:0] data,
    output logic               valid
);

    logic signed [25:0] sample;
    logic signed [25:0] integ1, integ2, integ3;
    logic signed [25:0] delay1, delay2, delay3;
    logic signed [25:0] comb1, comb2, comb3;
    logic signed [23:0] scaled;
    logic        [1:0]  ratio;
    logic        [7:0]  phase;
    logic        [1:0]  words;
    logic               last;
    logic               filled;

    assign sample = bs ? 26'sd1 : -26'sd1;

    // combs at the output rate
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // last clock of a word, and the CIC word scaled to +-2^22
    assign last = ratio == 2'd0 ? &phase[4:0]
                : ratio == 2'd1 ? &phase[5:0]
                : ratio == 2'd2 ? &phase[6:0]
                : &phase;

    assign scaled = ratio == 2'd0 ? {comb3[16:0], 7'd0}
                  : ratio == 2'd1 ? {comb3[19:0], 4'd0}
                  : ratio == 2'd2 ? {comb3[22:0], 1'd0}
                  : comb3[25:2];

    // The first three words hold a partly filled filter.
    assign filled = words == 2'd3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ratio  <= osr;
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            phase  <= '0;
            words  <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 8'd1;
            valid  <= 1'b0;

            if (last) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                if (filled) begin
                    data  <= scaled;
                    valid <= 1'b1;
                end else begin
                    words <= words + 2'd1;
                end
            end
        end
    end

endmodule
