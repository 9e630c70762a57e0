// Self-checking bench of rtl/sinc3.sv against a direct-form sinc3 FIR.

`timescale 1ns / 1ps

module decimator_tb;

    localparam int RATIO = 64;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int FULL_SCALE = RATIO ** 3;
    localparam int HISTORY = 256;
    localparam int MAX_REPORTS = 20;

    // The output that valid marks after rising edge k is the FIR at input
    // sample k - 3, because each of the three integrators is a register. The
    // bench holds the CIC to exactly this alignment.
    localparam int LAG = 3;

    // streams
    localparam int STREAMS = 9;
    typedef enum int {ONE, ZERO, ALTERNATE, SQUARE, RANDOM, FILE_SINE, FILE_DC} source_t;
    localparam int SQUARE_HALF_PERIOD = 97;
    localparam int SINE_BITS = 16384;
    localparam int DC_BITS = 8192;

    string   names       [STREAMS];
    int      lengths     [STREAMS];
    int      resets      [STREAMS];
    source_t sources     [STREAMS];
    int      outputs     [STREAMS];
    int      failures    [STREAMS];
    int      unknowns    [STREAMS];

    logic sine_bits [SINE_BITS];
    logic dc_bits   [DC_BITS];
    string sine_file, dc_file;
    int seed = 7;

    // clock and device
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bs = 1'bx;
    logic signed [19:0] data;
    logic valid;

    always #24.414 clk = ~clk;

    sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .data  (data),
        .valid (valid)
    );

    // reference model
    int taps    [TAPS];
    int history [HISTORY];
    int count;
    int stream;
    int reports;
    int total_failures;
    int total_unknowns;

    // what the next rising edge must leave on the outputs
    logic armed;
    logic expect_valid;
    int   expect_data;
    int   expect_level;
    int   expect_stream;
    int   expect_output;
    int   expect_sample;

    task automatic make_taps;
        int pair [2 * RATIO - 1];
        for (int k = 0; k < 2 * RATIO - 1; k++)
            pair[k] = (k < RATIO ? k : 2 * RATIO - 2 - k) + 1;
        for (int k = 0; k < TAPS; k++) begin
            taps[k] = 0;
            for (int j = 0; j < RATIO; j++)
                if (k - j >= 0 && k - j < 2 * RATIO - 1)
                    taps[k] += pair[k - j];
        end
    endtask

    task automatic report(input string text);
        string where;
        if (expect_sample < 0)
            where = "in reset";
        else
            where = $sformatf("sample %0d", expect_sample);
        if (reports < MAX_REPORTS)
            $display("mismatch: %s %s: %s", names[expect_stream], where, text);
        reports++;
    endtask

    task automatic check;
        if (!armed)
            return;

        // Icarus 13 can return 1 from $isunknown on a concatenation once
        // $sformatf has printed one of its parts, so each output is tested alone.
        if ($isunknown(data) || $isunknown(valid)) begin
            unknowns[expect_stream]++;
            report($sformatf("unknown output, data %b valid %b", data, valid));
        end

        if (expect_valid)
            outputs[expect_stream]++;

        if (valid !== expect_valid) begin
            failures[expect_stream]++;
            report($sformatf("valid %b, expected %b", valid, expect_valid));
        end else if (expect_valid && data !== expect_data) begin
            failures[expect_stream]++;
            report($sformatf("output %0d is %0d, reference %0d", expect_output, data, expect_data));
        end else if (expect_valid && expect_level != 0 && data !== expect_level) begin
            failures[expect_stream]++;
            report($sformatf("output %0d is %0d, full scale %0d", expect_output, data, expect_level));
        end
    endtask

    task automatic predict(input int level);
        int sum;
        expect_stream = stream;
        expect_sample = rst_n ? count : -1;
        if (!rst_n) begin
            armed = 1'b1;
            count = 0;
            expect_valid = 1'b0;
            return;
        end

        history[count % HISTORY] = bs ? 1 : -1;
        expect_valid = (count % RATIO == RATIO - 1);
        expect_output = count / RATIO;
        expect_level = (count - LAG >= TAPS - 1) ? level : 0;
        if (expect_valid) begin
            sum = 0;
            for (int j = 0; j < TAPS && count - LAG - j >= 0; j++)
                sum += taps[j] * history[(count - LAG - j) % HISTORY];
            expect_data = sum;
        end
        count++;
    endtask

    // Check the last edge's outputs, then set up the next edge.
    task automatic cycle(input logic reset_n, input logic value, input int level);
        @(negedge clk);
        check;
        rst_n = reset_n;
        bs = value;
        predict(level);
    endtask

    task automatic add(input int index, input string name, input source_t source, input int length,
                       input int reset_cycles);
        names[index] = name;
        sources[index] = source;
        lengths[index] = length;
        resets[index] = reset_cycles;
        outputs[index] = 0;
        failures[index] = 0;
        unknowns[index] = 0;
    endtask

    function automatic logic next_bit(input source_t source, input int n);
        case (source)
            ONE:       return 1'b1;
            ZERO:      return 1'b0;
            ALTERNATE: return n % 2 == 0;
            SQUARE:    return (n / SQUARE_HALF_PERIOD) % 2 == 0;
            RANDOM:    return $random(seed) & 1;
            FILE_SINE: return sine_bits[n];
            FILE_DC:   return dc_bits[n];
            default:   return 1'bx;
        endcase
    endfunction

    initial begin
        int level;
        int bad_bits;

        // Every stream starts with a reset, which cuts the one before it in
        // mid-run. The two cut streams put that reset at phase 37 and on an
        // output edge (phase 63).
        add(0, "constant_one",  ONE,       RATIO * 32,      3);
        add(1, "constant_zero", ZERO,      RATIO * 32,      2);
        add(2, "alternating",   ALTERNATE, RATIO * 32,      2);
        add(3, "square",        SQUARE,    RATIO * 64,      2);
        add(4, "random",        RANDOM,    RATIO * 256,     2);
        add(5, "random_cut_37", RANDOM,    RATIO * 5 + 37,  1);
        add(6, "random_cut_63", RANDOM,    RATIO * 7 + 63,  1);
        add(7, "sine",          FILE_SINE, SINE_BITS,       1);
        add(8, "dc",            FILE_DC,   DC_BITS,         2);

        reports = 0;
        bad_bits = 0;
        armed = 1'b0;
        stream = 0;
        expect_stream = 0;
        make_taps;

        // model-made streams
        if (!$value$plusargs("sine=%s", sine_file) || !$value$plusargs("dc=%s", dc_file)) begin
            $display("mismatch: the bench needs +sine=FILE and +dc=FILE");
            $finish(0);
        end
        $readmemb(sine_file, sine_bits);
        $readmemb(dc_file, dc_bits);
        for (int n = 0; n < SINE_BITS; n++)
            bad_bits += $isunknown(sine_bits[n]);
        for (int n = 0; n < DC_BITS; n++)
            bad_bits += $isunknown(dc_bits[n]);
        if (bad_bits > 0) begin
            $display("mismatch: %0d stimulus bits are not 0 or 1", bad_bits);
            failures[7] += bad_bits;
        end

        // X on bs during reset must not reach the registers.
        for (stream = 0; stream < STREAMS; stream++) begin
            // A constant stream must also settle at exactly +-2^18, which
            // a register one bit short wraps to -2^18.
            level = sources[stream] == ONE ? FULL_SCALE : sources[stream] == ZERO ? -FULL_SCALE : 0;
            repeat (resets[stream])
                cycle(1'b0, 1'bx, 0);
            for (int n = 0; n < lengths[stream]; n++)
                cycle(1'b1, next_bit(sources[stream], n), level);
        end
        @(negedge clk);
        check;

        // summary
        total_failures = 0;
        total_unknowns = 0;
        for (int k = 0; k < STREAMS; k++) begin
            $display("stream %s bits %0d outputs %0d failures %0d unknown %0d",
                     names[k], lengths[k], outputs[k], failures[k], unknowns[k]);
            total_failures += failures[k];
            total_unknowns += unknowns[k];
        end
        $display("done failures %0d unknown_outputs %0d", total_failures, total_unknowns);
        $finish(0);
    end

endmodule
