// Two-flop synchronizer of an active-low reset, asserted at once and released on the clock.
module reset_synchronizer (
    input  logic clk,
    input  logic rstn,
    output logic rstn_sync
);
    logic stage;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            stage <= 1'b0;
            rstn_sync <= 1'b0;
        end else begin
            stage <= 1'b1;
            rstn_sync <= stage;
        end
    end
endmodule
