// Self-checking bench of rtl/sinc3.sv in its four modes against the direct-form sinc3 FIR.

`timescale 1ns / 1ps

module decimator_tb;

    localparam int MODES = 4;
    localparam int MAX_RATIO = 256;
    localparam int MAX_TAPS = 3 * (MAX_RATIO - 1) + 1;
    localparam int HISTORY = 1024;
    localparam int FULL_SCALE = 1 << 22;
    localparam int MAX_REPORTS = 20;

    // The word that valid marks after rising edge k is the FIR at input
    // sample k - 3, because each of the three integrators is a register. The
    // bench holds the CIC to exactly this alignment.
    localparam int LAG = 3;

    // streams, run once in each mode
    localparam int STREAMS = 10;
    typedef enum int {ONE, ZERO, ALTERNATE, SQUARE, RANDOM, FILE_SINE, FILE_DC} source_t;
    localparam int SQUARE_HALF_PERIOD = 97;
    localparam int SINE_BITS = 16384;
    localparam int DC_BITS = 8192;

    // The ratio falls and rises across a reset in this order.
    int order [MODES] = '{1, 0, 3, 2};

    string   names    [STREAMS];
    int      resets   [STREAMS];
    source_t sources  [STREAMS];
    logic    moving   [STREAMS];
    int      lengths  [MODES][STREAMS];
    int      outputs  [MODES][STREAMS];
    int      failures [MODES][STREAMS];
    int      unknowns [MODES][STREAMS];

    logic sine_bits [SINE_BITS];
    logic dc_bits   [DC_BITS];
    string sine_file, dc_file;
    int seed = 7;

    // clock and device
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] osr = 2'bxx;
    logic bs = 1'bx;
    logic signed [23:0] data;
    logic valid;

    always #24.414 clk = ~clk;

    sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .osr   (osr),
        .bs    (bs),
        .data  (data),
        .valid (valid)
    );

    // reference model
    int taps    [MAX_TAPS];
    int history [HISTORY];
    int tap_count;
    int mode;
    int ratio;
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
    int   expect_mode;
    int   expect_stream;
    int   expect_word;
    int   expect_sample;

    task automatic make_taps;
        int pair [2 * MAX_RATIO - 1];
        tap_count = 3 * (ratio - 1) + 1;
        for (int k = 0; k < 2 * ratio - 1; k++)
            pair[k] = (k < ratio ? k : 2 * ratio - 2 - k) + 1;
        for (int k = 0; k < tap_count; k++) begin
            taps[k] = 0;
            for (int j = 0; j < ratio; j++)
                if (k - j >= 0 && k - j < 2 * ratio - 1)
                    taps[k] += pair[k - j];
        end
    endtask

    // FIR sum (full scale +-ratio^3) to the output word (full scale +-2^22)
    function automatic int scale(input int sum, input int code);
        case (code)
            0:       return sum << 7;
            1:       return sum << 4;
            2:       return sum << 1;
            default: return sum >>> 2;
        endcase
    endfunction

    task automatic report(input string text);
        string where;
        if (expect_sample < 0)
            where = "in reset";
        else
            where = $sformatf("sample %0d", expect_sample);
        if (reports < MAX_REPORTS)
            $display("mismatch: %s osr %0d %s: %s", names[expect_stream], expect_mode, where, text);
        reports++;
    endtask

    task automatic check;
        if (!armed)
            return;

        // Icarus 13 can return 1 from $isunknown on a concatenation once
        // $sformatf has printed one of its parts, so each output is tested alone.
        if ($isunknown(data) || $isunknown(valid)) begin
            unknowns[expect_mode][expect_stream]++;
            report($sformatf("unknown output, data %b valid %b", data, valid));
        end

        if (expect_valid)
            outputs[expect_mode][expect_stream]++;

        if (valid !== expect_valid) begin
            failures[expect_mode][expect_stream]++;
            report($sformatf("valid %b, expected %b", valid, expect_valid));
        end else if (expect_valid && data !== expect_data) begin
            failures[expect_mode][expect_stream]++;
            report($sformatf("word %0d is %0d, reference %0d", expect_word, data, expect_data));
        end else if (expect_valid && expect_level != 0 && data !== expect_level) begin
            failures[expect_mode][expect_stream]++;
            report($sformatf("word %0d is %0d, full scale %0d", expect_word, data, expect_level));
        end
    endtask

    task automatic predict(input int level);
        int sum;
        expect_mode = mode;
        expect_stream = stream;
        expect_sample = rst_n ? count : -1;
        if (!rst_n) begin
            armed = 1'b1;
            count = 0;
            expect_valid = 1'b0;
            return;
        end

        // A word is valid once the oldest tap of its window lies at or
        // after the first sample since reset.
        history[count % HISTORY] = bs ? 1 : -1;
        expect_word = count / ratio;
        expect_valid = count % ratio == ratio - 1 && count - LAG - (tap_count - 1) >= 0;
        expect_level = level;
        if (expect_valid) begin
            sum = 0;
            for (int j = 0; j < tap_count; j++)
                sum += taps[j] * history[(count - LAG - j) % HISTORY];
            expect_data = scale(sum, mode);
        end
        count++;
    endtask

    // Check the last edge's outputs, then set up the next edge.
    task automatic cycle(input logic reset_n, input logic [1:0] code, input logic value, input int level);
        @(negedge clk);
        check;
        rst_n = reset_n;
        osr = code;
        bs = value;
        predict(level);
    endtask

    task automatic add(input int index, input string name, input source_t source, input int length,
                       input int reset_cycles, input logic osr_moves);
        names[index] = name;
        sources[index] = source;
        lengths[mode][index] = length;
        resets[index] = reset_cycles;
        moving[index] = osr_moves;
        outputs[mode][index] = 0;
        failures[mode][index] = 0;
        unknowns[mode][index] = 0;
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

    // osr outside reset: the three other codes and X in turn, a word each
    function automatic logic [1:0] stray_code(input int n);
        int step;
        step = (n / ratio) % 4;
        return step == 3 ? 2'bxx : 2'((mode + 1 + step) % 4);
    endfunction

    initial begin
        int level;
        int bad_bits;
        logic [1:0] code;

        reports = 0;
        bad_bits = 0;
        armed = 1'b0;
        mode = order[0];
        stream = 0;
        expect_mode = mode;
        expect_stream = 0;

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

        for (int m = 0; m < MODES; m++) begin
            mode = order[m];
            ratio = 32 << mode;
            make_taps;

            // Every stream starts with a reset, which cuts the one before it
            // in mid-run. The two cut streams put that reset in mid-word and
            // on an output edge, and the last stream of a mode is cut by the
            // next mode's reset. While osr_held runs, osr takes the other
            // codes and X, which must change nothing.
            add(0, "constant_one",   ONE,       32 * ratio,                 3, 1'b0);
            add(1, "constant_zero",  ZERO,      32 * ratio,                 2, 1'b0);
            add(2, "alternating",    ALTERNATE, 32 * ratio,                 2, 1'b0);
            add(3, "square",         SQUARE,    64 * ratio,                 2, 1'b0);
            add(4, "random",         RANDOM,    256 * ratio,                2, 1'b0);
            add(5, "random_cut_mid", RANDOM,    5 * ratio + ratio / 2 + 5,  1, 1'b0);
            add(6, "random_cut_end", RANDOM,    8 * ratio - 1,              1, 1'b0);
            add(7, "sine",           FILE_SINE, SINE_BITS,                  1, 1'b0);
            add(8, "dc",             FILE_DC,   DC_BITS,                    2, 1'b0);
            add(9, "osr_held",       RANDOM,    12 * ratio + ratio / 4,     2, 1'b1);

            if (m == 0 && bad_bits > 0) begin
                $display("mismatch: %0d stimulus bits are not 0 or 1", bad_bits);
                failures[mode][7] += bad_bits;
            end

            // X on bs, and on osr before the last reset cycle, must not
            // reach the registers.
            for (stream = 0; stream < STREAMS; stream++) begin
                // A constant stream must also settle at exactly +-2^22,
                // which a register one bit short wraps to -2^22.
                level = sources[stream] == ONE ? FULL_SCALE : sources[stream] == ZERO ? -FULL_SCALE : 0;
                for (int r = 1; r <= resets[stream]; r++)
                    cycle(1'b0, r == resets[stream] ? 2'(mode) : 2'bxx, 1'bx, 0);
                for (int n = 0; n < lengths[mode][stream]; n++) begin
                    code = moving[stream] ? stray_code(n) : 2'(mode);
                    cycle(1'b1, code, next_bit(sources[stream], n), level);
                end
            end
        end
        @(negedge clk);
        check;

        // summary
        total_failures = 0;
        total_unknowns = 0;
        for (int m = 0; m < MODES; m++)
            for (int k = 0; k < STREAMS; k++) begin
                mode = order[m];
                $display("stream %s osr %0d bits %0d outputs %0d failures %0d unknown %0d",
                         names[k], mode, lengths[mode][k], outputs[mode][k], failures[mode][k],
                         unknowns[mode][k]);
                total_failures += failures[mode][k];
                total_unknowns += unknowns[mode][k];
            end
        $display("done failures %0d unknown_outputs %0d", total_failures, total_unknowns);
        $finish(0);
    end

endmodule
