// Runs the loop model for a number of clocks and writes its bitstream, one decision a line.
module model_tb;
    logic clk = 1'b0;
    real vin_dc = 0.0, vin_amp = 0.0, vin_hz = 1e3;
    logic dout, tripped;
    longint clocks = 0;
    string out_path;
    int out_fd;
    longint trips = 0;

    yermod_model dut (.clk, .vin_dc, .vin_amp, .vin_hz, .dout, .tripped);

    initial begin
        if (!$value$plusargs("clocks=%d", clocks) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: +clocks=N and +out=FILE are needed");
        void'($value$plusargs("dc=%f", vin_dc));
        void'($value$plusargs("amp=%f", vin_amp));
        void'($value$plusargs("hz=%f", vin_hz));
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "model_tb: cannot write %s", out_path);

        for (longint n = 0; n < clocks; n++) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fwrite(out_fd, "%0d\n", dout);
            if (tripped) trips++;
        end
        $fclose(out_fd);
        $display("model_tb: %0d clocks, %0d detector trips", clocks, trips);
        $finish;
    end
endmodule
