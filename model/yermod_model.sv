// Real-number model of the Yermod loop, stepped STEPS times a clock between rising edges of clk.
module yermod_model #(
    parameter int STEPS = 64
) (
    input  logic clk,
    input  real  vin_dc,      // V differential
    input  real  vin_amp,     // V peak differential
    input  real  vin_hz,
    input  logic [3:0] trim,  // C2 and Rg trim code, taken at each rising edge of clk
    output logic dout,        // 1 while the DAC feeds back -full scale
    output logic tripped      // the detector reset the integrators in the last clock
);
    // PARAMETERS, READ FROM +params=FILE
    // Every one but the jitter must be set there, so the values below only document their size.
    localparam int PARAMETERS = 24;
    localparam int TRIM_FIXED = 16;   // C2 and Rg units at code 0
    localparam int TRIM_NOMINAL = 20; // units at c = 1
    real fclk_hz = 2.56e6;
    real full_scale_v = 0.9;
    real t1_s = 2.025e-6;         // R1 C1
    real dac_gain = 1.0;          // DAC path against the input path
    real tg_s = 48.6e-6;          // Rg C1 at trim_code
    real t2_s = 3.12e-6;          // R2 C2 at trim_code
    real trim_code = 4.0;         // code at which t2_s and tg_s were measured
    real rz_ratio = 0.1875;       // Rz / R2
    real ugf_hz = 15e6;           // first opamp with its real loads
    real a0_db = 70.0;
    real opamp_cubic = 0.0;       // 1/V^2 on vg
    real assist_error = 0.0;      // transconductor against 1/R1
    real assist_dac_error = 0.0;  // assistant DAC against the DAC
    real assist_cubic = 0.0;      // 1/V^2 on vin
    real ota2_a0_db = 60.0;
    real ota2_ugf_hz = 10e6;
    real v1_range_v = 1.78;
    real v2_range_v = 1.74;
    real delay_s = 1.4e-9;        // clock edge to DAC edge
    real detector_v = 0.9;        // |v1| that trips the overload detector
    real reset_from = 0.5;        // fraction of the clock at which the reset starts
    real noise_v_rthz = 0.0;      // input-referred, white over the band
    real offset_v = 0.0;          // input-referred
    real seed = 1.0;
    real jitter_s = 0.0;          // rms DAC edge error, optional
    real jitter_seed = 1.0;       // optional

    // STATE, V DIFFERENTIAL
    real q;          // charge on C1 over C1
    real v1;         // first opamp output
    real vg;         // first virtual ground, q - v1
    real x2;         // second integrator's capacitor
    real lag;        // v1 through the second OTA's bandwidth
    real v2;         // comparator input
    int code;        // trim code in use
    real t2;         // R2 C2 at that code
    real tg;         // Rg C1 at that code
    longint unsigned clocks;
    logic decision;
    logic [63:0] random_state;
    real spare_gauss;
    logic has_spare;
    logic [63:0] jitter_state;
    real edge_shift;          // this clock's DAC edge error
    int trace_fd;             // every step of v1, vg, v2 and x2 with +trace=FILE

    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 7);
        random_state = random_state ^ (random_state << 17);
        return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    // A separate stream, so that the noise record is the same with and without jitter
    function automatic real jitter_gauss();
        real first, second;
        jitter_state = jitter_state ^ (jitter_state << 13);
        jitter_state = jitter_state ^ (jitter_state >> 7);
        jitter_state = jitter_state ^ (jitter_state << 17);
        first = (real'(jitter_state[63:11]) + 0.5) / 9007199254740992.0;
        jitter_state = jitter_state ^ (jitter_state << 13);
        jitter_state = jitter_state ^ (jitter_state >> 7);
        jitter_state = jitter_state ^ (jitter_state << 17);
        second = (real'(jitter_state[63:11]) + 0.5) / 9007199254740992.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // Box-Muller, both values used
    function automatic real gauss();
        real radius, angle;
        if (has_spare) begin
            has_spare = 1'b0;
            return spare_gauss;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        spare_gauss = radius * $sin(angle);
        has_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    task automatic read_params();
        string path, name, line;
        real value;
        int fd, code, found;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "yermod_model: no +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "yermod_model: cannot open %s", path);
        found = 0;
        while ($fgets(line, fd) != 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            code = $sscanf(line, "%s %f", name, value);
            if (code != 2)
                $fatal(1, "yermod_model: unreadable line in %s: %s", path, line);
            case (name)
                "fclk_hz": fclk_hz = value;
                "full_scale_v": full_scale_v = value;
                "t1_s": t1_s = value;
                "dac_gain": dac_gain = value;
                "tg_s": tg_s = value;
                "t2_s": t2_s = value;
                "trim_code": trim_code = value;
                "rz_ratio": rz_ratio = value;
                "ugf_hz": ugf_hz = value;
                "a0_db": a0_db = value;
                "opamp_cubic": opamp_cubic = value;
                "assist_error": assist_error = value;
                "assist_dac_error": assist_dac_error = value;
                "assist_cubic": assist_cubic = value;
                "ota2_a0_db": ota2_a0_db = value;
                "ota2_ugf_hz": ota2_ugf_hz = value;
                "v1_range_v": v1_range_v = value;
                "v2_range_v": v2_range_v = value;
                "delay_s": delay_s = value;
                "detector_v": detector_v = value;
                "reset_from": reset_from = value;
                "noise_v_rthz": noise_v_rthz = value;
                "offset_v": offset_v = value;
                "seed": seed = value;
                "jitter_s": jitter_s = value;
                "jitter_seed": jitter_seed = value;
                default: $fatal(1, "yermod_model: unknown parameter %s", name);
            endcase
            if (name != "jitter_s" && name != "jitter_seed")
                found++;
        end
        $fclose(fd);
        if (found != PARAMETERS)
            $fatal(1, "yermod_model: %s sets %0d parameters, %0d needed", path, found, PARAMETERS);
        if (trim_code < 0.0 || trim_code > 15.0 || trim_code != $floor(trim_code))
            $fatal(1, "yermod_model: trim_code %g in %s is not a code from 0 to 15", trim_code, path);
        if (jitter_s < 0.0)
            $fatal(1, "yermod_model: jitter_s %g in %s is negative", jitter_s, path);
    endtask

    function automatic real trim_factor(input int k);
        return real'(TRIM_FIXED + k) / real'(TRIM_NOMINAL);
    endfunction

    // CODE CHANGE
    // An added C2 unit joins with zero charge, as its plates are shorted while idle, and a removed
    // unit leaves with its own charge. With binary-weighted units the units that stay are the
    // fixed ones and the bits set in both codes. Rg follows at once.
    task automatic set_code(input int next, input logic share);
        if (share)
            x2 = x2 * real'(TRIM_FIXED + (code & next)) / real'(TRIM_FIXED + next);
        code = next;
        t2 = t2_s * trim_factor(code) / trim_factor($rtoi(trim_code));
        tg = tg_s * trim_factor(code) / trim_factor($rtoi(trim_code));
    endtask

    // START: the transistor benches' stated initial state
    string trace_path;

    initial begin
        read_params();
        q = 0.0;
        v1 = 0.0;
        vg = 0.0;
        x2 = 0.0;
        lag = 0.0;
        v2 = 0.0;
        decision = 1'b1;
        clocks = 0;
        random_state = 64'h9e3779b97f4a7c15 ^ 64'(longint'(seed));
        has_spare = 1'b0;
        jitter_state = 64'hd1b54a32d192ed03 ^ 64'(longint'(jitter_seed));
        edge_shift = 0.0;
        tripped = 1'b0;
        trace_fd = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_fd = $fopen(trace_path, "w");
            if (trace_fd == 0)
                $fatal(1, "yermod_model: cannot write %s", trace_path);
        end
    end

    // STEPS FROM start_s
    // The DAC keeps its old level for delay_s after the edge, which is shorter than a step, so
    // the first step averages both levels. From reset_step on, both integrators are held at zero.
    // A jittered edge can fall outside the first step. Its error is then kept as an area in that
    // step, with a weight below 0 or above 1, because the charge is what the loop integrates.
    task automatic integrate(input real start_s, input int count, input real dac_old,
                             input real dac_new, input int reset_step);
        real step, time_s, vin, dac, noise_rms, weight;
        real a0, a2, wu, leak, settle, follow, drive, target, vg_mean, assist;

        step = 1.0 / (fclk_hz * STEPS);
        a0 = 10.0 ** (a0_db / 20.0);
        a2 = 10.0 ** (ota2_a0_db / 20.0);
        wu = 6.283185307179586 * ugf_hz;
        leak = wu + 2.0 / t1_s + 1.0 / tg;
        settle = $exp(-leak * step);
        follow = 1.0 - $exp(-6.283185307179586 * ota2_ugf_hz * step);
        noise_rms = noise_v_rthz * $sqrt(0.5 / step);
        if (delay_s > step)
            $fatal(1, "yermod_model: the DAC delay must be shorter than a step");

        for (int n = 0; n < count; n++) begin
            time_s = start_s + (n + 0.5) * step;
            vin = vin_dc + vin_amp * $sin(6.283185307179586 * vin_hz * time_s);
            weight = (n == 0) ? (delay_s + edge_shift) / step : 0.0;
            dac = dac_gain * (weight * dac_old + (1.0 - weight) * dac_new);

            if (n >= reset_step) begin
                // v2 keeps the sign of the current through the closed switches, as the
                // comparator sees the drop across them through Rz
                q = 0.0;
                v1 = 0.0;
                vg = 0.0;
                x2 = 0.0;
                lag = 0.0;
                v2 = 1e-3 * rz_ratio * (vin + dac);
            end else begin
                // first integrator: dq/dt = (vin - vg)/t1 + (dac - vg)/t1 - (v2 + vg)/tg and
                // dv1/dt = wu (vg + c3 vg^3 - v1/a0) + assistant, so vg = q - v1 relaxes at wu
                assist = ((1.0 + assist_error) * (vin + assist_cubic * vin * vin * vin)
                          + (1.0 + assist_dac_error) * dac) / t1_s;
                drive = (vin + offset_v + noise_rms * gauss() + dac) / t1_s - v2 / tg;
                target = (drive - assist - wu * (opamp_cubic * vg * vg * vg - v1 / a0)) / leak;
                vg_mean = target + (vg - target) * (1.0 - settle) / (leak * step);
                q = q + step * (drive - vg_mean * (2.0 / t1_s + 1.0 / tg));
                vg = target + (vg - target) * settle;
                v1 = q - vg;
                if (v1 > v1_range_v || v1 < -v1_range_v) begin
                    // the opamp has clipped, so its virtual ground winds up
                    v1 = clip(v1, v1_range_v);
                    vg = q - v1;
                end

                // second integrator: C2 through R2, the direct Rz path through the OTA's bandwidth
                x2 = x2 + step * (v1 - x2 / a2) / t2;
                lag = lag + (v1 - lag) * follow;
                v2 = clip(x2 + rz_ratio * lag, v2_range_v);
            end

            if (trace_fd != 0)
                $fwrite(trace_fd, "%.10g %.10g %.10g %.10g %.10g\n", time_s + 0.5 * step,
                        v1, vg, v2, x2);
        end
    endtask

    assign dout = decision;

    // ONE CLOCK
    // The first edge comes half a period after the start, as in the transistor benches, so the
    // loop first runs that half period with the starting decision.
    always @(posedge clk) begin : loop
        real period, dac_old, dac_new;
        logic trip;

        period = 1.0 / fclk_hz;
        if (clocks == 0) begin
            set_code(int'(trim), 1'b0);
            integrate(0.0, STEPS / 2, -full_scale_v, -full_scale_v, STEPS);
        end

        dac_old = decision ? -full_scale_v : full_scale_v;
        decision = (v2 >= 0.0);
        dac_new = decision ? -full_scale_v : full_scale_v;
        edge_shift = (jitter_s > 0.0 && dac_new != dac_old) ? jitter_s * jitter_gauss() : 0.0;
        trip = (v1 > detector_v) || (v1 < -detector_v);
        tripped = trip;

        // a new code switches after the comparator has decided on this edge
        if (int'(trim) != code)
            set_code(int'(trim), 1'b1);

        integrate((real'(clocks) + 0.5) * period, STEPS, dac_old, dac_new,
                  trip ? $rtoi(reset_from * STEPS) : STEPS);
        clocks = clocks + 1;
    end
endmodule
