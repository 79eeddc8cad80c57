// Successive-approximation search of the RC trim code on the rc_tuner replica after reset.
module rc_search #(
    parameter bit SYNCHRONIZE = 1'b1     // 0 when rstn already comes from a synchronizer
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       manual,             // 1: the TRIM pins drive the code
    input  logic [3:0] trim,
    input  logic       decision,           // rc_tuner DOUT
    output logic [3:0] code,               // second integrator T3..T0
    output logic [3:0] found,
    output logic       done,
    output logic       tuner_en,
    output logic       tuner_rst,
    output logic       tuner_chg,
    output logic       tuner_strobe,
    output logic       tuner_swap,
    output logic [3:0] tuner_code
);
    localparam int WAIT_CLOCKS = 64;
    localparam logic [3:0] MIDDLE = 4'b1000;

    // CYCLES OF ONE STEP
    // A search step charges seven clocks, which reach the tap at RC = 1.105 times the value at
    // c = 1. The ready check charges fourteen, which reach it at twice that, so with settled
    // references code 0 passes the check at every corner, slow passives on a hot die too (r c
    // up to 1.13 at code 0 there), and the check stops a search on absent references.
    localparam logic [5:0] CHARGE_START = 6'd1;    // CHG rises at the edge after this cycle
    localparam logic [5:0] SEARCH_CHARGE = 6'd7;
    localparam logic [5:0] CHECK_CHARGE = 6'd14;

    typedef enum logic [1:0] {SLEEP, CHECK, SEARCH, FINISHED} state_t;

    logic       reset_n;
    state_t     state;
    logic [5:0] count;                     // clocks of a wait, or the cycle of a step
    logic [3:0] trial_bit;                 // one-hot bit under trial
    logic       first;                     // first decision, then the step's verdict
    logic       passed;
    logic       agreed;
    logic [3:0] next_bit;
    logic [5:0] charge_end;                // cycle at whose end CHG falls

    // RESET
    if (SYNCHRONIZE) begin : synchronized
        reset_synchronizer synchronizer (.clk, .rstn, .rstn_sync(reset_n));
    end else begin : direct
        assign reset_n = rstn;
    end

    // VERDICT
    // Read at the second decision, with SWAP high. A bit is dropped only when both decisions
    // agree that the replica fell short, while the ready check needs both to agree it passed.
    assign passed = first | ~decision;
    assign agreed = first & ~decision;
    assign next_bit = trial_bit >> 1;

    // STEP
    assign charge_end = CHARGE_START + (state == CHECK ? CHECK_CHARGE : SEARCH_CHARGE);

    // STATE MACHINE
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= SLEEP;
            count <= '0;
            trial_bit <= MIDDLE;
            first <= 1'b0;
            found <= '0;
            done <= 1'b0;
            tuner_en <= 1'b0;
            tuner_rst <= 1'b0;
            tuner_chg <= 1'b0;
            tuner_strobe <= 1'b0;
            tuner_swap <= 1'b0;
            tuner_code <= '0;
        end else begin
            count <= count + 1'b1;
            case (state)
                // The tuner wakes for the wait, because its divider tap needs about ten
                // clocks to settle before the first charge is compared with it.
                SLEEP: begin
                    tuner_en <= 1'b1;
                    if (count == 6'(WAIT_CLOCKS - 1)) begin
                        state <= CHECK;
                        count <= '0;
                        tuner_rst <= 1'b1;
                        tuner_code <= '0;
                    end
                end

                CHECK, SEARCH:
                    case (count)
                        6'd0:
                            tuner_rst <= 1'b0;
                        CHARGE_START:
                            tuner_chg <= 1'b1;
                        charge_end: begin
                            tuner_chg <= 1'b0;
                            tuner_strobe <= 1'b1;
                        end
                        charge_end + 6'd1: begin
                            first <= decision;
                            tuner_swap <= 1'b1;
                        end
                        charge_end + 6'd2: begin
                            tuner_strobe <= 1'b0;
                            tuner_swap <= 1'b0;
                            first <= state == CHECK ? agreed : passed;
                            if (state == SEARCH && passed)
                                found <= tuner_code;
                        end
                        charge_end + 6'd3:
                            if (state == CHECK && !first) begin
                                state <= SLEEP;
                                count <= '0;
                            end else if (state == SEARCH && trial_bit[0]) begin
                                state <= FINISHED;
                                done <= 1'b1;
                                tuner_en <= 1'b0;
                            end else begin
                                state <= SEARCH;
                                count <= '0;
                                tuner_rst <= 1'b1;
                                if (state == CHECK) begin
                                    trial_bit <= MIDDLE;
                                    tuner_code <= MIDDLE;
                                end else begin
                                    trial_bit <= next_bit;
                                    tuner_code <= found | next_bit;
                                end
                            end
                        default: ;
                    endcase

                FINISHED:
                    count <= count;
            endcase
        end
    end

    // CODE TO THE SECOND INTEGRATOR
    assign code = manual ? trim : done ? found : MIDDLE;
endmodule
