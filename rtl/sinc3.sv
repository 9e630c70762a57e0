// sinc3 decimator by 64 for the SKYCID bitstream.
// Three integrators run at the modulator clock on +1/-1 and three combs run
// once every 64 clocks (Hogenauer CIC). Every register is 20 bits of two's
// complement and wraps by design: the combs undo the integrators' overflow,
// and 20 bits hold the full output range of +-2^18.

module sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    output logic signed [19:0] data,
    output logic               valid
);

    logic signed [19:0] sample;
    logic signed [19:0] integ1, integ2, integ3;
    logic signed [19:0] delay1, delay2, delay3;
    logic signed [19:0] comb1, comb2, comb3;
    logic        [5:0]  phase;

    assign sample = bs ? 20'sd1 : -20'sd1;

    // combs at the output rate
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            phase  <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 6'd1;
            valid  <= 1'b0;

            if (phase == 6'd63) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
                valid  <= 1'b1;
            end
        end
    end

endmodule
