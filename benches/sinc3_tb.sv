// Checks every sinc3 output sample against a direct-form sinc3 FIR of the same bitstream.
module sinc3_tb;
    localparam int RATIO = 32;
    localparam int TAPS = 3 * RATIO - 2;
    localparam int OUT_MAX = 32767;
    localparam int OUT_MIN = -32768;
    localparam int RESET_CLOCKS = 4;
    localparam int REPORTED = 10;          // mismatch lines printed before going quiet

    // Sample q is registered on edge 32q + 31 (edge 0 is the first with rst low) and is the
    // 94-tap FIR over the bits taken on edges 32q - 65 to 32q + 28, newest bit on tap 0, so it
    // lags its newest bit by three clocks. Samples 0 to 2 reach back before reset and are not
    // checked.
    localparam int SKIPPED = 3;
    localparam int NEWEST = RATIO - 4;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic din = 1'b0;
    logic signed [15:0] dout;
    logic valid;

    int taps[TAPS];
    int levels[$];
    int clocks = 0;
    int edges = 0;                         // edges with rst low
    int checked = 0;
    int failures = 0;
    int trace = 0;
    bit running = 1'b1;

    sinc3 dut (.clk, .rst, .din, .dout, .valid);

    // REFERENCE
    function automatic void make_taps();
        int pair[2 * RATIO - 1];
        foreach (pair[i]) pair[i] = 0;
        foreach (taps[i]) taps[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                pair[i + j] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                taps[i + j] += pair[i];
    endfunction

    function automatic int filtered(int sample);
        int newest = RATIO * sample + NEWEST;
        int sum = 0;
        for (int i = 0; i < TAPS; i++)
            sum += taps[i] * levels[newest - i];
        return sum;
    endfunction

    function automatic int saturated(int value);
        if (value > OUT_MAX)
            return OUT_MAX;
        if (value < OUT_MIN)
            return OUT_MIN;
        return value;
    endfunction

    // STIMULUS FILE
    task automatic read_bits();
        string path;
        string text;
        int file;
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "no +bits=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while ($fgets(text, file) > 0) begin
            if (text == "1\n" || text == "1")
                levels.push_back(1);
            else if (text == "0\n" || text == "0")
                levels.push_back(-1);
            else
                $fatal(1, "%s line %0d is neither 0 nor 1", path, levels.size() + 1);
        end
        $fclose(file);
        clocks = levels.size();
    endtask

    // CLOCK
    initial begin
        while (running)
            #5 clk = ~clk;
    end

    // DRIVE
    initial begin
        string trace_path;
        int wanted;
        make_taps();
        read_bits();
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "cannot open %s", trace_path);
        end

        repeat (RESET_CLOCKS) @(negedge clk);
        rst = 1'b0;
        for (int k = 0; k < clocks; k++) begin
            din = levels[k] > 0;
            @(negedge clk);
        end
        @(negedge clk);                    // lets the checker see the last edge's outputs

        wanted = clocks / RATIO - SKIPPED;
        if (wanted < 1) begin
            $display("error: %0d clocks give no checked sample", clocks);
            failures += 1;
        end else if (checked < wanted) begin
            $display("error: %0d samples checked, %0d expected", checked, wanted);
            failures += wanted - checked;
        end
        $display("clocks = %0d", clocks);
        $display("samples = %0d", checked);
        $display("failures = %0d", failures);
        if (trace != 0)
            $fclose(trace);
        running = 1'b0;
        $finish(0);
    end

    // CHECK
    // Read on the rising edge, before the design's own updates, so what is seen here was
    // registered on the edge before (edges - 1).
    always @(posedge clk) begin
        if (!rst) begin
            int edge_seen;
            int sample;
            int raw;
            int expected;
            edge_seen = edges - 1;
            if (edge_seen >= 0) begin
                if (valid !== (edge_seen % RATIO == RATIO - 1)) begin
                    failures += 1;
                    if (failures <= REPORTED)
                        $display("mismatch: valid %b after edge %0d", valid, edge_seen);
                end
                if (valid === 1'b1 && edge_seen % RATIO == RATIO - 1) begin
                    sample = edge_seen / RATIO;
                    if (sample >= SKIPPED) begin
                        raw = filtered(sample);
                        expected = saturated(raw);
                        checked += 1;
                        if (dout !== 16'(expected)) begin
                            failures += 1;
                            if (failures <= REPORTED)
                                $display("mismatch: sample %0d dout %0d expected %0d", sample,
                                         dout, expected);
                        end
                        if (trace != 0)
                            $fdisplay(trace, "%0d %0d %0d %0d", sample, raw, expected, dout);
                    end
                end
            end
            edges += 1;
        end
    end
endmodule
