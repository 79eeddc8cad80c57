// Decimator and RC trim search of the modulator, behind one reset synchronizer.
module yermod_digital (
    input  logic               clk,
    input  logic               rstn,
    input  logic               manual,
    input  logic [3:0]         trim,
    input  logic               decision,      // rc_tuner DOUT
    input  logic               din,           // modulator bitstream
    output logic signed [15:0] dout,
    output logic               valid,
    output logic [3:0]         code,
    output logic [3:0]         found,
    output logic               done,
    output logic               tuner_en,
    output logic               tuner_rst,
    output logic               tuner_chg,
    output logic               tuner_strobe,
    output logic               tuner_swap,
    output logic [3:0]         tuner_code
);
    logic reset_n;

    reset_synchronizer synchronizer (.clk, .rstn, .rstn_sync(reset_n));

    sinc3 decimator (.clk, .rst(!reset_n), .din, .dout, .valid);

    rc_search #(.SYNCHRONIZE(1'b0)) search (
        .clk, .rstn(reset_n), .manual, .trim, .decision, .code, .found, .done, .tuner_en,
        .tuner_rst, .tuner_chg, .tuner_strobe, .tuner_swap, .tuner_code
    );
endmodule
