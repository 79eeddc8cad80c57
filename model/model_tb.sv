// Runs the loop model for a number of clocks and writes its bitstream, one decision a line.
module model_tb;
    logic clk = 1'b0;
    real vin_dc = 0.0, vin_amp = 0.0, vin_hz = 1e3;
    logic [3:0] trim = 4'd0;
    logic dout, tripped;
    longint clocks = 0;
    string out_path;
    int out_fd;
    longint trips = 0;
    int start_code = -1;      // the params' own trim_code unless +trim=K
    int step_code = -1;       // +trim_step=K at clock +trim_step_clock=N
    longint step_clock = -1;

    yermod_model dut (.clk, .vin_dc, .vin_amp, .vin_hz, .trim, .dout, .tripped);

    initial begin
        if (!$value$plusargs("clocks=%d", clocks) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: +clocks=N and +out=FILE are needed");
        void'($value$plusargs("dc=%f", vin_dc));
        void'($value$plusargs("amp=%f", vin_amp));
        void'($value$plusargs("hz=%f", vin_hz));
        void'($value$plusargs("trim=%d", start_code));
        void'($value$plusargs("trim_step=%d", step_code));
        void'($value$plusargs("trim_step_clock=%d", step_clock));
        if ((step_code >= 0) != (step_clock >= 0))
            $fatal(1, "model_tb: +trim_step=K and +trim_step_clock=N go together");
        if (start_code > 15 || step_code > 15)
            $fatal(1, "model_tb: a trim code runs from 0 to 15");
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "model_tb: cannot write %s", out_path);

        // The model reads its params at time 0, so their trim_code is taken one unit later.
        #1 trim = (start_code >= 0) ? 4'(start_code) : 4'($rtoi(dut.trim_code));

        for (longint n = 0; n < clocks; n++) begin
            if (n == step_clock) trim = 4'(step_code);
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fwrite(out_fd, "%0d\n", dout);
            if (tripped) trips++;
        end
        $fclose(out_fd);
        $display("model_tb: %0d clocks, %0d detector trips, trim code %0d", clocks, trips, trim);
        $finish;
    end
endmodule
