// Counts unknown sinc3 outputs after a synchronous reset from an unknown state.
module sinc3_reset;
    localparam int UNKNOWN_CLOCKS = 3;     // rst asserted, din x
    localparam int KNOWN_CLOCKS = 3;       // rst asserted, din defined
    localparam int CHECKED_CLOCKS = 400;
    localparam logic [15:0] PATTERN_SEED = 16'hACE1;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic din;
    logic signed [15:0] dout;
    logic valid;

    logic [15:0] pattern = PATTERN_SEED;
    int unknown = 0;
    int clocks = 0;
    int pulses = 0;
    bit running = 1'b1;

    sinc3 dut (.clk, .rst, .din, .dout, .valid);

    // CLOCK
    initial begin
        while (running)
            #5 clk = ~clk;
    end

    // DRIVE
    // din changes on the falling edge. After release it follows a 16-bit LFSR, so every
    // integrator sees both signs and the combs see varied sums.
    initial begin
        din = 1'bx;
        repeat (UNKNOWN_CLOCKS) @(negedge clk);
        din = 1'b0;
        repeat (KNOWN_CLOCKS) @(negedge clk);
        rst = 1'b0;
        repeat (CHECKED_CLOCKS) begin
            din = pattern[0];
            pattern = {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[15:1]};
            @(negedge clk);
        end

        $display("clocks_checked = %0d", clocks);
        $display("valid_pulses = %0d", pulses);
        $display("unknown_outputs = %0d", unknown);
        running = 1'b0;
        $finish(0);
    end

    // CHECK
    // Read on the rising edge, so the first check after release sees what the last reset edge left.
    always @(posedge clk) begin
        if (!rst) begin
            unknown += $countbits(dout, 1'bx, 1'bz) + $countbits(valid, 1'bx, 1'bz);
            pulses += valid === 1'b1;
            clocks += 1;
        end
    end
endmodule
