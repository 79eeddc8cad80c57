// Runs the loop model for a number of clocks and writes its bitstream, one decision a line.
module model_tb;
    logic clk = 1'b0;
    real vin_dc = 0.0, vin_amp = 0.0, vin_hz = 1e3;
    real over_v = 0.0;
    logic dout, tripped;
    real v1_peak, vg_peak;
    longint clocks = 0, over_clocks = 0;
    string out_path, peaks_path;
    int out_fd, peaks_fd = 0;
    longint trips = 0;

    yermod_model dut (.clk, .vin_dc, .vin_amp, .vin_hz, .dout, .v1_peak, .vg_peak, .tripped);

    initial begin
        if (!$value$plusargs("clocks=%d", clocks) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: +clocks=N and +out=FILE are needed");
        void'($value$plusargs("dc=%f", vin_dc));
        void'($value$plusargs("amp=%f", vin_amp));
        void'($value$plusargs("hz=%f", vin_hz));
        void'($value$plusargs("over=%f", over_v));
        void'($value$plusargs("over_clocks=%d", over_clocks));
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        if ($value$plusargs("peaks=%s", peaks_path)) begin
            peaks_fd = $fopen(peaks_path, "w");
            if (peaks_fd == 0) $fatal(1, "model_tb: cannot write %s", peaks_path);
        end

        // the overload, if any, is added to the DC input for its first clocks
        if (over_clocks > 0) vin_dc = vin_dc + over_v;
        for (longint n = 0; n < clocks; n++) begin
            if (over_clocks > 0 && n == over_clocks) vin_dc = vin_dc - over_v;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fwrite(out_fd, "%0d\n", dout);
            if (peaks_fd != 0) $fwrite(peaks_fd, "%g %g %0d\n", v1_peak, vg_peak, tripped);
            if (tripped) trips++;
        end
        $fclose(out_fd);
        if (peaks_fd != 0) $fclose(peaks_fd);
        $display("model_tb: %0d clocks, %0d detector trips", clocks, trips);
        $finish;
    end
endmodule
