`timescale 1ns / 1fs

module band_select_tb;

    localparam real CLK_NS        = 31.25;
    localparam real SETTLE_NS     = 8000.0;
    localparam real GUARD_NS      = 500.0;
    localparam int  WINDOW_CYCLES = 512;
    localparam int  DRAIN_CYCLES  = 8;
    localparam real BIT_MIN_NS    = 100.0;
    localparam real BIT_MAX_NS    = 200.0;
    localparam int  MAX_WINDOWS   = 5;
    localparam int  COUNT_SLACK   = 2;
    localparam real TIE_MHZ       = 2.0;
    localparam real HOLD_V        = 0.6;
    localparam real SEARCH_NS     = 200000.0;
    localparam real SAMPLE_NS     = 100.0;

    localparam logic [1:0] BIT_ON  = 2'b10;  // {gate, bias}
    localparam logic [1:0] BIT_OFF = 2'b01;
    localparam logic [1:0] BIT_MID = 2'b11;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic [11:0] chan_mhz = '0;
    logic        div16;
    logic [2:0]  gate, bias;
    logic        hold_vtune, busy, done, error;

    band_select dut (.*);

    vco_behaviour vco (.gate, .bias, .hold_vtune, .div16);

    always #(CLK_NS / 2) clk_ref = ~clk_ref;

    int failures = 0;

    task automatic fail(string text);
        failures++;
        $display("failed at %0.1f ns: %s", $realtime, text);
    endtask

    // SEARCH STATE
    bit      searching = 1'b0;
    int      resets = 0;          // reset assertions so far, to drop a check that a reset cut short
    int      windows;
    int      channel;
    realtime hold_rise_ns = -1.0;
    int      kept;                // the testbench's own SAR, fed with the counts that the design read
    int      next_bit;

    always @(posedge hold_vtune) hold_rise_ns = $realtime;

    always @(negedge rst_n) resets++;

    // BIT ORDER AND DELAY
    for (genvar i = 0; i < 3; i++) begin : bit_order
        logic [1:0] was = 2'bxx;
        logic [1:0] mid_from;
        realtime    mid_ns;

        always @(gate[i], bias[i]) begin
            logic [1:0] now;

            #0;
            now = {gate[i], bias[i]};
            if (now !== was) begin
                if (^now === 1'bx)
                    fail($sformatf("bit %0d has gate %b and bias %b", i, now[1], now[0]));
                else if (now == 2'b00)
                    fail($sformatf("bit %0d has gate and bias both low", i));
                else if (rst_n !== 1'b1 || ^was === 1'bx || now == BIT_MID) begin
                    // A reset may set every bit at once, and a change starts here
                end else if (was != BIT_MID)
                    fail($sformatf("bit %0d went from %b to %b in one step", i, was, now));
                else if (now == mid_from)
                    fail($sformatf("bit %0d went back to %b without finishing its change", i, now));
                else if ($realtime - mid_ns < BIT_MIN_NS || $realtime - mid_ns > BIT_MAX_NS)
                    fail($sformatf("bit %0d turned %s %0.1f ns after its %s", i, now == BIT_ON ? "on" : "off",
                                   $realtime - mid_ns, now == BIT_ON ? "gate rose" : "bias rose"));
                if (now == BIT_MID) begin
                    mid_from = was;
                    mid_ns   = $realtime;
                end
                was = now;
            end
        end
    end

    // WINDOWS
    realtime window_rise_ns;
    realtime code_moved_ns;
    int      trial;
    real     sum_mhz;
    int      samples;

    always @(posedge dut.window) begin
        window_rise_ns = $realtime;
        windows++;
        trial = int'(gate & ~bias);
        if (hold_vtune !== 1'b1)
            fail("a window opened while the tuning line was not held");
        else if ($realtime - hold_rise_ns < SETTLE_NS)
            fail($sformatf("a window opened %0.1f ns after hold_vtune rose", $realtime - hold_rise_ns));
        if (gate !== ~bias)
            fail($sformatf("a window opened on gate %b and bias %b", gate, bias));
        else if ($realtime - code_moved_ns < GUARD_NS)
            fail($sformatf("a window opened %0.1f ns after the code last moved", $realtime - code_moved_ns));
        if (windows > MAX_WINDOWS)
            fail($sformatf("window %0d in one search", windows));
        if (expected_trial() < 0)
            fail($sformatf("window %0d after the search had its answer", windows));
        else if (trial != expected_trial())
            fail($sformatf("window %0d counts code %0d where the search should try code %0d",
                           windows, trial, expected_trial()));
    end

    // Code 0 gets a fourth window only when no trial bit was kept.
    function automatic int expected_trial();
        if (windows <= 3) return kept | (1 << next_bit);
        if (windows == 4 && kept == 0) return 0;
        return -1;
    endfunction

    // The count must equal f / 16 over 16 us, that is the mean frequency in MHz.
    always @(posedge dut.window) begin
        sum_mhz = 0.0;
        samples = 0;
        #(SAMPLE_NS / 2);
        while (dut.window === 1'b1) begin
            sum_mhz += vco.running_mhz($realtime);
            samples++;
            #(SAMPLE_NS);
        end
    end

    always @(negedge dut.window) begin : window_close
        int      epoch, count, trial_here;
        real     expected;
        realtime length_ns;

        epoch      = resets;
        length_ns  = $realtime - window_rise_ns;
        trial_here = trial;
        if (rst_n === 1'b1) begin
            if (length_ns < WINDOW_CYCLES * CLK_NS - 0.01 || length_ns > WINDOW_CYCLES * CLK_NS + 0.01)
                fail($sformatf("window of %0.2f clk_ref cycles", length_ns / CLK_NS));
            repeat (DRAIN_CYCLES + 2) @(posedge clk_ref);
            #1;
            if (epoch == resets) begin
                count    = int'(dut.count_ref);
                expected = samples > 0 ? sum_mhz / samples : 0.0;
                if (count - expected > COUNT_SLACK || expected - count > COUNT_SLACK)
                    fail($sformatf("code %0d counted %0d where f / 16 over the window gives %0.2f",
                                   trial_here, count, expected));
                if (windows <= 3) begin
                    if (count >= channel) kept = trial_here;
                    next_bit--;
                end
            end
        end
    end

    // HANDSHAKE
    // hold_vtune and busy stay high and done and error low for the whole
    // search, and all four change together at its end, where a dead core
    // raises error instead of done.
    always @(hold_vtune, busy, done, error) begin
        #0;
        if (rst_n === 1'b1 && searching && !(hold_vtune === 1'b1 && busy === 1'b1 && done === 1'b0 && error === 1'b0)
                && !(hold_vtune === 1'b0 && busy === 1'b0 && done === !vco.dead && error === vco.dead))
            fail($sformatf("hold_vtune %b, busy %b, done %b, error %b during a search", hold_vtune, busy, done,
                           error));
        if (rst_n === 1'b1 && !searching && (hold_vtune !== 1'b0 || busy !== 1'b0))
            fail($sformatf("hold_vtune %b and busy %b while idle", hold_vtune, busy));
    end

    always @(error) begin
        #0;
        if (rst_n === 1'b1 && !searching)
            fail($sformatf("error went to %b while idle", error));
    end

    always @(gate, bias) begin
        code_moved_ns = $realtime;
        #0;
        if (rst_n === 1'b1 && !searching && busy === 1'b0)
            fail($sformatf("code moved to gate %b, bias %b while idle", gate, bias));
    end

    // EXPECTED ANSWER
    // The highest code at or above the channel and the next one bracket it;
    // near a tie either is accepted, because the counts carry a count of error.
    function automatic bit accepted(int code, int channel_mhz);
        int  above;
        real to_above, to_below;

        above = -1;
        for (int c = 0; c < 8; c++)
            if (vco.frequency_mhz(c, HOLD_V) >= channel_mhz) above = c;
        if (above < 0) return code == 0;
        if (above == 7) return code == 7;
        to_above = vco.frequency_mhz(above, HOLD_V) - channel_mhz;
        to_below = channel_mhz - vco.frequency_mhz(above + 1, HOLD_V);
        if (to_above - to_below <= TIE_MHZ && to_below - to_above <= TIE_MHZ)
            return code == above || code == above + 1;
        return code == (to_below < to_above ? above + 1 : above);
    endfunction

    task automatic check_reset(string when);
        if (gate !== 3'b111 || bias !== 3'b000 || hold_vtune !== 1'b0 || busy !== 1'b0 || done !== 1'b0
                || error !== 1'b0)
            fail($sformatf("%s: gate %b, bias %b, hold_vtune %b, busy %b, done %b, error %b", when,
                           gate, bias, hold_vtune, busy, done, error));
    endtask

    task automatic reset_after_timeout();
        rst_n = 1'b0;
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
    endtask

    // Starts a search and returns once it is done, or has timed out.
    task automatic begin_search(int channel_mhz, real start_v);
        vco.start_v = start_v;
        chan_mhz    = 12'(channel_mhz);
        channel     = channel_mhz;
        windows     = 0;
        kept        = 0;
        next_bit    = 2;
        @(negedge clk_ref);
        start     = 1'b1;
        searching = 1'b1;
        repeat (2) @(negedge clk_ref);
        if (hold_vtune !== 1'b1 || busy !== 1'b1 || done !== 1'b0 || error !== 1'b0)
            fail($sformatf("two cycles after start: hold_vtune %b, busy %b, done %b, error %b", hold_vtune, busy,
                           done, error));
        start = 1'b0;
    endtask

    task automatic search(int channel_mhz, real start_v, bit report);
        realtime began_ns;
        int      code;

        begin_search(channel_mhz, start_v);
        began_ns = $realtime;
        while (done !== 1'b1 && $realtime - began_ns < SEARCH_NS) @(posedge clk_ref);
        #1;
        searching = 1'b0;
        if (done !== 1'b1) begin
            fail($sformatf("search for %0d MHz from %0.2f V did not finish", channel_mhz, start_v));
            reset_after_timeout();
            return;
        end

        code = int'(gate);
        if (gate !== ~bias)
            fail($sformatf("done with gate %b and bias %b", gate, bias));
        if (hold_vtune !== 1'b0 || busy !== 1'b0 || error !== 1'b0)
            fail($sformatf("done with hold_vtune %b, busy %b and error %b", hold_vtune, busy, error));
        if (!accepted(code, channel_mhz))
            fail($sformatf("search for %0d MHz from %0.2f V ended on code %0d (%0.1f MHz at %0.1f V)",
                           channel_mhz, start_v, code, vco.frequency_mhz(code, HOLD_V), HOLD_V));
        if (report)
            $display("search channel=%0d start=%0.3f code=%0d windows=%0d", channel_mhz, start_v, code, windows);

        // The code must stay put while idle, so look before the next start.
        repeat (32) @(posedge clk_ref);
    endtask

    // DEAD CORE
    // The first window counts 0, so the search must stop there, put back the
    // code it started from and raise error, which holds until the next start.
    task automatic dead_search(int channel_mhz, string when);
        logic [2:0] gate_before, bias_before;
        realtime    began_ns;

        gate_before = gate;
        bias_before = bias;
        vco.dead    = 1'b1;
        begin_search(channel_mhz, HOLD_V);
        began_ns = $realtime;
        while (done !== 1'b1 && error !== 1'b1 && $realtime - began_ns < SEARCH_NS) @(posedge clk_ref);
        #1;
        searching = 1'b0;
        vco.dead  = 1'b0;
        if (done !== 1'b1 && error !== 1'b1) begin
            fail($sformatf("search with a dead core %s did not finish", when));
            reset_after_timeout();
            return;
        end

        if (error !== 1'b1 || done !== 1'b0 || hold_vtune !== 1'b0 || busy !== 1'b0)
            fail($sformatf("dead core %s ended with error %b, done %b, hold_vtune %b, busy %b", when,
                           error, done, hold_vtune, busy));
        if (gate !== gate_before || bias !== bias_before)
            fail($sformatf("dead core %s left gate %b and bias %b, not gate %b and bias %b", when,
                           gate, bias, gate_before, bias_before));
        if (windows != 1)
            fail($sformatf("dead core %s counted %0d windows", when, windows));

        // div16 runs again while idle, and error must hold
        repeat (32) @(posedge clk_ref);
    endtask

    // RUN
    initial begin : run
        string table_path, search_path;
        int    file, found, channel_mhz;
        real   start_v;

        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("searches=%s", search_path)) begin
            $display("usage error: give +table=FILE and +searches=FILE");
            $finish(0);
        end
        if (vco.load(table_path) != 0) $finish(0);

        // Reset before the first clock edge
        #1 rst_n = 1'b0;
        #1 check_reset("in reset");
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        check_reset("after reset");

        // Dead core on the reset code
        dead_search(2440, "after reset");

        // Requested searches
        file = $fopen(search_path, "r");
        if (file == 0) begin
            $display("usage error: cannot open %s", search_path);
            $finish(0);
        end
        while (!$feof(file)) begin
            found = $fscanf(file, "%d %f\n", channel_mhz, start_v);
            if (found != 2) begin
                if (found > 0 || !$feof(file)) begin
                    $display("usage error: unreadable line in %s", search_path);
                    $finish(0);
                end
                break;
            end
            search(channel_mhz, start_v, 1'b1);
        end
        $fclose(file);

        // Reset in the second window, then a whole search again
        begin_search(2440, 0.2);
        wait (windows == 2);
        #1000;
        searching = 1'b0;
        rst_n = 1'b0;
        #1;
        check_reset("reset in a search");
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (3) @(negedge clk_ref);
        check_reset("after a reset in a search");
        search(2440, 0.2, 1'b0);

        // Dead core on a searched code, then a search that clears error
        dead_search(2440, "after a search");
        search(2440, 1.0, 1'b0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
