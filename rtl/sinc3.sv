// Sinc3 decimator from the 2.56 MHz modulator bitstream to 16-bit samples at 80 kS/s.
module sinc3 #(
    parameter int RATIO_LOG2 = 5,
    parameter int OUT_BITS = 16
) (
    input  logic                       clk,
    input  logic                       rst,         // synchronous, active high
    input  logic                       din,         // 1 for +full scale, 0 for -full scale
    output logic signed [OUT_BITS-1:0] dout,
    output logic                       valid        // one clock per output sample
);
    // Three integrators and three combs gain 2^(3 * RATIO_LOG2); one sign bit and one more for
    // the input's +-1 give the register width. Wrap-around in the integrators is harmless
    // because the combs difference it away.
    localparam int WIDTH = 3 * RATIO_LOG2 + 2;
    localparam logic signed [WIDTH-1:0] OUT_MAX = (1 <<< (OUT_BITS - 1)) - 1;
    localparam logic signed [WIDTH-1:0] OUT_MIN = -(1 <<< (OUT_BITS - 1));

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [RATIO_LOG2-1:0] phase;

    assign sample = din ? WIDTH'(1) : -WIDTH'(1);

    // INTEGRATORS AT THE MODULATOR RATE
    always_ff @(posedge clk) begin
        if (rst) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            phase <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase <= phase + 1'b1;
        end
    end

    // COMBS AT THE OUTPUT RATE
    always_comb begin
        comb1 = integ3 - comb1_delay;
        comb2 = comb1 - comb2_delay;
        comb3 = comb2 - comb3_delay;
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            dout <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (phase == '1) begin
                comb1_delay <= integ3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                valid <= 1'b1;
                // exact full scale is 2^15, one count above the largest code
                if (comb3 > OUT_MAX)
                    dout <= OUT_MAX[OUT_BITS-1:0];
                else if (comb3 < OUT_MIN)
                    dout <= OUT_MIN[OUT_BITS-1:0];
                else
                    dout <= comb3[OUT_BITS-1:0];
            end
        end
    end
endmodule
