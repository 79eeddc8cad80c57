// Counts unknown rc_search outputs and outputs off their reset values around an asynchronous reset.
module rc_search_reset;
    localparam int UNKNOWN_CLOCKS = 3;     // rstn low, inputs x
    localparam int KNOWN_CLOCKS = 3;       // rstn low, inputs defined
    localparam int SLEEP_CLOCKS = 65;      // edges after release before the first step
    localparam int SYNCHRONIZER_CLOCKS = 2;
    localparam int CHECKED_CLOCKS = 400;
    localparam logic [15:0] PATTERN_SEED = 16'hACE1;

    logic clk = 1'b0;
    logic rstn;
    logic manual;
    logic [3:0] trim;
    logic decision;
    logic [3:0] code;
    logic [3:0] found;
    logic done;
    logic tuner_en;
    logic tuner_rst;
    logic tuner_chg;
    logic tuner_strobe;
    logic tuner_swap;
    logic [3:0] tuner_code;

    logic [15:0] pattern = PATTERN_SEED;
    int unknown = 0;
    int wrong = 0;
    int clocks = 0;
    bit started = 1'b0;
    bit running = 1'b1;

    rc_search dut (.clk, .rstn, .manual, .trim, .decision, .code, .found, .done, .tuner_en,
                   .tuner_rst, .tuner_chg, .tuner_strobe, .tuner_swap, .tuner_code);

    function automatic int unknown_bits();
        return $countbits({code, found, done, tuner_en, tuner_rst, tuner_chg, tuner_strobe,
                           tuner_swap, tuner_code}, 1'bx, 1'bz);
    endfunction

    // Code is left out while manual is unknown, since the pins drive it then.
    function automatic int off_reset(bit with_code);
        int count = 0;
        count += found !== 4'd0;
        count += done !== 1'b0;
        count += tuner_en !== 1'b0;
        count += tuner_rst !== 1'b0;
        count += tuner_chg !== 1'b0;
        count += tuner_strobe !== 1'b0;
        count += tuner_swap !== 1'b0;
        count += tuner_code !== 4'd0;
        if (with_code)
            count += code !== 4'b1000;
        return count;
    endfunction

    // CLOCK
    initial begin
        wait (started);
        while (running)
            #5 clk = ~clk;
    end

    // DRIVE
    // The reset is asserted before the clock runs, so only its asynchronous path can clear the
    // flops. After release the decision follows a 16-bit LFSR on the falling edge.
    initial begin
        {rstn, manual, trim, decision} = 'x;
        #1 rstn = 1'b0;
        #1 wrong += off_reset(1'b0);
        started = 1'b1;
        repeat (UNKNOWN_CLOCKS) @(negedge clk);
        {manual, trim, decision} = '0;
        repeat (KNOWN_CLOCKS) begin
            @(negedge clk);
            wrong += off_reset(1'b1);
            unknown += unknown_bits();
        end
        rstn = 1'b1;
        repeat (SYNCHRONIZER_CLOCKS) begin
            @(negedge clk);
            wrong += off_reset(1'b1);
        end

        // Through the wait only tuner_en leaves its reset value, to let the divider settle.
        repeat (SLEEP_CLOCKS - SYNCHRONIZER_CLOCKS) begin
            @(negedge clk);
            wrong += off_reset(1'b1) - (tuner_en === 1'b1);
        end
        repeat (CHECKED_CLOCKS) begin
            decision = pattern[0];
            pattern = {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[15:1]};
            @(negedge clk);
        end

        $display("clocks_checked = %0d", clocks);
        $display("wrong_reset_values = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        running = 1'b0;
        $finish(0);
    end

    // CHECK
    always @(posedge clk) begin
        if (rstn === 1'b1) begin
            unknown += unknown_bits();
            clocks += 1;
        end
    end
endmodule
