// Runs the RC trim search against a behavioural rc_tuner and checks its steps, codes and result.
module rc_search_tb;
    localparam int BITS = 4;
    localparam int CHARGE_CLOCKS = 7;
    localparam int CHECK_CHARGE_CLOCKS = 14;
    localparam int OUTSIDE_CHARGE = 5;     // step clocks besides the charge: reset, gap, two reads, last
    localparam int STEP_CLOCKS = CHARGE_CLOCKS + OUTSIDE_CHARGE;
    localparam int CHECK_CLOCKS = CHECK_CHARGE_CLOCKS + OUTSIDE_CHARGE;
    localparam int RETRY_CLOCKS = CHECK_CLOCKS + 64;
    localparam int FIRST_STEP = 66;        // edges from the rstn release, two of them in the synchronizer
    localparam int RESET_CLOCKS = 3;
    localparam int REPORTED = 20;          // mismatch lines printed before going quiet
    localparam real OFFSET = 0.8;          // codes, below the ready check's margin at code 0
    // Codes of margin that the ready check's doubled charge adds at code 0. An RC charge at
    // r c = 1.1 then ends about 0.19 of the span above the tap, some ten codes of a search
    // step's held voltage at 3.3 mV for each 1% of RC.
    localparam real CHECK_CODES = 10.0;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic manual = 1'b0;
    logic [3:0] trim = 4'd0;
    logic decision = 1'b0;
    logic [3:0] code;
    logic [3:0] found;
    logic done;
    logic tuner_en;
    logic tuner_rst;
    logic tuner_chg;
    logic tuner_strobe;
    logic tuner_swap;
    logic [3:0] tuner_code;

    rc_search dut (.clk, .rstn, .manual, .trim, .decision, .code, .found, .done, .tuner_en,
                   .tuner_rst, .tuner_chg, .tuner_strobe, .tuner_swap, .tuner_code);

    // REPLICA SETTINGS
    int true_code = 0;                     // largest code whose replica reaches the tap, below 0
                                           // when even code 0 falls short in a search step
    real offset = 0.0;                     // comparator offset in codes
    int ramp_attempts = 0;                 // ready checks made while the references ramp
    real lag = 0.0;                        // codes lost by the replica on a ramping reference

    // RESULTS
    int cases = 0;
    int steps = 0;
    int split_steps = 0;                   // steps whose two decisions disagree
    int failures = 0;
    bit running = 1'b1;

    // CASE RECORD
    bit watching = 1'b0;
    int edges = 0;                         // rising edges since the rstn release
    int phase = -1;                        // cycle of the running step, -1 before the first
    int step_length = STEP_CLOCKS;         // clocks of the running step
    int charge_run = 0;
    int checks_started = 0;
    int seen_trials[$];
    int seen_starts[$];
    int done_edge = -1;
    bit step_decisions[2];
    realtime last_rise = 0;

    function automatic void fail(string text);
        failures += 1;
        if (failures <= REPORTED)
            $display("mismatch: case %0d %s", cases, text);
    endfunction

    // STEP PATTERN
    // tuner_rst, tuner_chg, tuner_strobe and tuner_swap by cycle of a step with this charge
    function automatic logic [3:0] pattern(int cycle, int charge);
        if (cycle == 0)
            return 4'b1000;
        if (cycle >= 2 && cycle < 2 + charge)
            return 4'b0100;
        if (cycle == 2 + charge)
            return 4'b0010;
        if (cycle == 3 + charge)
            return 4'b0011;
        return 4'b0000;
    endfunction

    // REPLICA
    // The held voltage sits above the tap by (true_code + 0.5 - trial) codes after a search
    // step, and by CHECK_CODES more after the ready check, the only step at code 0. DOUT is 1
    // when the comparator's positive input wins, and SWAP puts the replica on the negative input.
    function automatic bit comparator(int trial, bit swap, bit ramping);
        real margin = true_code + 0.5 - trial + (trial == 0 ? CHECK_CODES : 0.0)
                      - (ramping ? lag : 0.0);
        return swap ? (offset - margin > 0.0) : (margin + offset > 0.0);
    endfunction

    // The latch is driven unknown once its decision has been read, so a late read shows.
    always @(negedge clk) begin
        if (tuner_strobe === 1'b1 && tuner_en === 1'b1)
            decision <= comparator(tuner_code, tuner_swap, checks_started <= ramp_attempts);
        else
            decision <= 1'bx;
    end

    // REFERENCE SEARCH
    int expected_trials[$];
    int expected_starts[$];
    int expected_found;
    int expected_done;

    task automatic reference();
        int start = FIRST_STEP;
        int attempt = 1;
        int result = 0;
        bit ready = 1'b0;
        expected_trials.delete();
        expected_starts.delete();
        while (!ready) begin
            bit ramping;
            ramping = attempt <= ramp_attempts;
            ready = comparator(0, 1'b0, ramping) && !comparator(0, 1'b1, ramping);
            expected_trials.push_back(0);
            expected_starts.push_back(start);
            if (!ready)
                start += RETRY_CLOCKS;
            attempt += 1;
        end
        start += CHECK_CLOCKS - STEP_CLOCKS;
        for (int index = BITS - 1; index >= 0; index--) begin
            int trial = result | (1 << index);
            start += STEP_CLOCKS;
            expected_trials.push_back(trial);
            expected_starts.push_back(start);
            if (comparator(trial, 1'b0, 1'b0) || !comparator(trial, 1'b1, 1'b0))
                result = trial;
        end
        expected_found = result;
        expected_done = start + STEP_CLOCKS;
    endtask

    // CLOCK
    initial begin
        while (running)
            #5 clk = ~clk;
    end

    always @(posedge clk) begin
        last_rise = $realtime;
        if (watching)
            edges += 1;
    end

    // OUTPUTS MOVE ON THE RISING EDGE
    always @(found, done, tuner_en, tuner_rst, tuner_chg, tuner_strobe, tuner_swap, tuner_code)
        if (rstn === 1'b1 && $realtime != last_rise)
            fail($sformatf("an output changed at %0t, off the clock edge", $realtime));

    // STEP MONITOR
    // Read on the falling edge, so every registered output shows the cycle that began on the
    // last rising edge.
    always @(negedge clk) begin
        if (watching && rstn === 1'b1) begin
            logic [3:0] controls;
            logic [3:0] wanted_code;
            controls = {tuner_rst, tuner_chg, tuner_strobe, tuner_swap};
            wanted_code = manual ? trim : done ? found : 4'b1000;

            if (tuner_rst === 1'b1 && (phase < 0 || phase >= step_length - 1)) begin
                phase = 0;
                step_length = tuner_code === 4'd0 ? CHECK_CLOCKS : STEP_CLOCKS;
                seen_trials.push_back(tuner_code);
                seen_starts.push_back(edges);
                steps += 1;
                if (tuner_code === 4'd0 && seen_trials.size() == checks_started + 1)
                    checks_started += 1;
            end else if (phase >= 0) begin
                phase += 1;
            end

            if (phase >= 0 && phase < step_length) begin
                if (controls !== pattern(phase, step_length - OUTSIDE_CHARGE))
                    fail($sformatf("step %0d cycle %0d rst chg strobe swap %b, expected %b",
                                   seen_trials.size(), phase, controls,
                                   pattern(phase, step_length - OUTSIDE_CHARGE)));
                if (tuner_en !== 1'b1)
                    fail($sformatf("tuner_en %b in cycle %0d of a step", tuner_en, phase));
                if (tuner_code !== 4'(seen_trials[$]))
                    fail($sformatf("tuner_code moved to %b in cycle %0d", tuner_code, phase));
                if (phase == step_length - 2)
                    step_decisions[0] = decision;
                if (phase == step_length - 1) begin
                    step_decisions[1] = decision;
                    split_steps += step_decisions[0] == step_decisions[1];
                end
            end else if (controls !== 4'b0000) begin
                fail($sformatf("rst chg strobe swap %b outside a step", controls));
            end

            if (tuner_rst === 1'b1 && tuner_chg === 1'b1)
                fail("tuner_rst and tuner_chg overlap");
            if (tuner_chg === 1'b1) begin
                charge_run += 1;
            end else begin
                if (charge_run != 0 && charge_run != step_length - OUTSIDE_CHARGE)
                    fail($sformatf("%0d clocks of charge", charge_run));
                charge_run = 0;
            end

            // The tuner is awake from the first clock after the synchronizer, so its divider
            // settles through the wait.
            if (seen_trials.size() == 0 && edges >= 3 && tuner_en !== 1'b1)
                fail($sformatf("tuner_en %b in the wait, %0d clocks after the rstn release",
                               tuner_en, edges));
            if (seen_trials.size() == 0 && edges < 3 && tuner_en !== 1'b0)
                fail($sformatf("tuner_en %b before the synchronizer has released", tuner_en));
            if (done === 1'b1) begin
                if (done_edge < 0) begin
                    done_edge = edges;
                    if (phase != STEP_CLOCKS)
                        fail($sformatf("done rose in cycle %0d of the last step", phase));
                end
                if (tuner_en !== 1'b0)
                    fail("tuner_en high after done");
            end else if (done !== 1'b0) begin
                fail($sformatf("done %b", done));
            end

            if (code !== wanted_code)
                fail($sformatf("code %b with manual %b, trim %b, done %b, found %b", code,
                               manual, trim, done, found));
        end
    end

    // CASE DRIVE
    task automatic restart();
        @(negedge clk);
        rstn = 1'b0;
        watching = 1'b0;
        repeat (RESET_CLOCKS) @(negedge clk);
        edges = 0;
        phase = -1;
        step_length = STEP_CLOCKS;
        charge_run = 0;
        checks_started = 0;
        done_edge = -1;
        seen_trials.delete();
        seen_starts.delete();
        watching = 1'b1;
        rstn = 1'b1;
    endtask

    task automatic finish_case();
        int limit;
        reference();
        limit = expected_done + STEP_CLOCKS;
        while (done !== 1'b1 && edges < limit)
            @(negedge clk);
        repeat (2) @(negedge clk);

        if (done !== 1'b1)
            fail($sformatf("no done after %0d clocks", edges));
        if (found !== 4'(expected_found))
            fail($sformatf("true code %0d offset %0.1f found %0d, expected %0d", true_code, offset,
                           found, expected_found));
        if (seen_trials.size() != expected_trials.size())
            fail($sformatf("%0d steps, expected %0d", seen_trials.size(), expected_trials.size()));
        for (int index = 0; index < expected_trials.size() && index < seen_trials.size(); index++) begin
            if (seen_trials[index] != expected_trials[index])
                fail($sformatf("step %0d tried code %0d, expected %0d", index + 1,
                               seen_trials[index], expected_trials[index]));
            if (seen_starts[index] != expected_starts[index])
                fail($sformatf("step %0d began on edge %0d, expected %0d", index + 1,
                               seen_starts[index], expected_starts[index]));
        end
        if (done_edge != expected_done)
            fail($sformatf("done rose on edge %0d, expected %0d", done_edge, expected_done));
        cases += 1;
    endtask

    task automatic run_case(int code_wanted, real offset_wanted, int attempts, real lost);
        true_code = code_wanted;
        offset = offset_wanted;
        ramp_attempts = attempts;
        lag = lost;
        restart();
        finish_case();
    endtask

    initial begin
        // EVERY CODE
        for (int k = 0; k < 16; k++)
            run_case(k, 0.0, 0, 0.0);

        // COMPARATOR OFFSET OF EITHER SIGN
        for (int k = 1; k < 16; k++) begin
            run_case(k, OFFSET, 0, 0.0);
            run_case(k, -OFFSET, 0, 0.0);
        end

        // SLOW PASSIVES ON A HOT DIE
        // Code 0 falls short in a search step but passes the ready check, so the search ends
        // at code 0.
        for (int k = -3; k < 0; k++) begin
            run_case(k, 0.0, 0, 0.0);
            run_case(k, OFFSET, 0, 0.0);
            run_case(k, -OFFSET, 0, 0.0);
        end

        // RAMPING REFERENCES
        // A lag of true_code + CHECK_CODES + 1 leaves the replica half a code short in the
        // ready check, which the offset turns into split decisions, so the check must still fail.
        run_case(5, 0.0, 1, 30.0);
        run_case(11, 0.0, 3, 30.0);
        run_case(9, OFFSET, 2, 20.0);
        run_case(3, -OFFSET, 1, 14.0);
        run_case(-2, 0.0, 2, 10.0);

        // MANUAL CODE
        true_code = 6;
        offset = 0.0;
        ramp_attempts = 0;
        lag = 0.0;
        @(posedge clk);
        #2 trim = 4'd3;
        manual = 1'b1;
        restart();
        fork
            finish_case();
            begin
                // pins moved between clock edges, since code follows them at once
                for (int index = 0; index < 30; index++) begin
                    repeat (7) @(posedge clk);
                    #2 trim = 4'(index * 5);
                    manual = index % 4 != 3;
                end
            end
        join
        @(posedge clk);
        #2 manual = 1'b0;

        // RESET DURING A SEARCH
        true_code = 13;
        restart();
        while (seen_trials.size() < 3)
            @(negedge clk);
        repeat (4) @(posedge clk);
        #3 rstn = 1'b0;
        #1;
        if (done !== 1'b0 || code !== 4'b1000 || tuner_en !== 1'b0 || tuner_chg !== 1'b0)
            fail($sformatf("rstn low left done %b code %b tuner_en %b tuner_chg %b", done, code,
                           tuner_en, tuner_chg));
        true_code = 2;
        restart();
        finish_case();

        // RESET AFTER DONE
        true_code = 10;
        restart();
        finish_case();
        true_code = 4;
        restart();
        finish_case();

        $display("cases = %0d", cases);
        $display("steps = %0d", steps);
        $display("split_steps = %0d", split_steps);
        $display("failures = %0d", failures);
        running = 1'b0;
        $finish(0);
    end
endmodule
