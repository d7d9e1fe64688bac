// ============================================================================
// trim_search_tb.sv - self-checking bench of the trim search
// ============================================================================

`timescale 1us / 1ns

module trim_search_tb;

    // ------------------------------------------------------------ model
    // The tap sets the lower divider, vout goes as 1/Rlower, and the die
    // offset is the output error at code 16. Settling is not modelled.
    localparam real VNOM         = 1.2;        // V
    localparam real RL_MID       = 120.0e3;    // lower divider at code 16, ohm
    localparam real RUNIT        = 258.0;      // ladder unit, ohm
    localparam real HALF_STEP    = 1.25e-3;    // tester's half step, V
    localparam real VTHR         = VNOM + HALF_STEP;
    localparam real CHATTER_BAND = 0.5e-3;     // V, below half the smallest step
    localparam real PERIOD       = 10.0;       // us, one strobe every 10 us
    localparam int  SEED         = 20240611;

    function automatic real rlower(input int c);
        return RL_MID - (c - 16) * RUNIT;
    endfunction

    function automatic real vout_of(input int c, input real offset);
        return (VNOM + offset) * RL_MID / rlower(c);
    endfunction

    // step from code c to c + 1 by the closed form of the 1/Rlower law
    function automatic real step_of(input int c, input real offset);
        return (VNOM + offset) * RL_MID * RUNIT / (rlower(c) * rlower(c + 1));
    endfunction

    // the code the die needs: the highest code whose output is not above
    // the threshold, or 0 when every code is above it
    function automatic int ideal_code(input real offset);
        int c, best;
        best = 0;
        for (c = 0; c < 32; c++)
            if (vout_of(c, offset) <= VTHR) best = c;
        return best;
    endfunction

    // offset that puts vout(c) at v
    function automatic real offset_for(input int c, input real v);
        return v * rlower(c) / RL_MID - VNOM;
    endfunction

    // ------------------------------------------------------------ DUT
    `include "trim_search_dut.svh"

    // ------------------------------------------------------------ tester
    real    die_offset = 0.0;
    bit     chatter    = 1'b0;
    integer seed       = SEED;
    int     chatter_answers = 0;     // random answers given
    int     failures   = 0;
    int     printed    = 0;
    real    err_low    = 0.0;        // extremes of the error after a search in range
    real    err_high   = 0.0;

    // compare, read at the falling edge from the code now on the pins
    always @(negedge clk) begin
        real v;
        if ($isunknown(code)) begin
            cmp <= 1'bx;
        end else begin
            v = vout_of(int'(code), die_offset);
            if (chatter && (v - VTHR < CHATTER_BAND) && (VTHR - v < CHATTER_BAND)) begin
                cmp <= $random(seed) & 1;
                chatter_answers++;
            end else begin
                cmp <= (v > VTHR);
            end
        end
    end

    task automatic fail(input string what);
        failures++;
        if (printed < 40) begin
            $display("FAIL: %s (offset %0.3f mV, code %b, done %b, t = %0t us)",
                     what, die_offset * 1e3, code, done, $time);
            printed++;
        end
    endtask

    task automatic do_reset();
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(negedge clk);
        if (code !== 5'd16) fail($sformatf("code after reset is %b, not 10000", code));
        if (done !== 1'b0)  fail("done after reset is not 0");
        rst_n = 1'b1;
        @(negedge clk);
        if (code !== 5'd16 || done !== 1'b0) fail("code or done moved after reset without start");
    endtask

    // one search; returns the final code, or -1 when it did not finish
    task automatic search(output int result);
        int k;
        bit [4:0] held;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);                       // the start edge has passed
        start = 1'b0;
        result = -1;
        for (k = 1; k <= 5; k++) begin
            if (k < 5 && done !== 1'b0) fail($sformatf("done is %b during the search, %0d strobes after start", done, k - 1));
            @(negedge clk);                   // strobe k has passed
        end
        if (done !== 1'b1) begin
            fail("done is not high after the fifth strobe");
            // wait a while for a late done, so that the next die starts clean
            for (k = 0; k < 20 && done !== 1'b1; k++) @(negedge clk);
            return;
        end
        if ($isunknown(code)) begin
            fail("code has unknown bits after done");
            return;
        end
        // the code stays on the pins while the compare keeps answering
        held = code;
        for (k = 0; k < 6; k++) begin
            @(negedge clk);
            if (code !== held || done !== 1'b1) begin
                fail($sformatf("code or done moved after the search (held %b)", held));
                break;
            end
        end
        result = int'(held);
    endtask

    // checks the result against the model; slack = codes allowed off ideal
    task automatic judge(input int got, input int slack, input string label);
        int  want;
        real err, lo, hi;
        if (got < 0) return;                  // already counted
        want = ideal_code(die_offset);
        if (got > want + slack || got < want - slack) begin
            fail($sformatf("%s: code %0d, the die needs %0d", label, got, want));
            return;
        end
        if (slack != 0) return;
        // error window of the step law: vout(code) not above the threshold,
        // vout(code + 1) above it; at the ends of the range only one side holds
        err = vout_of(got, die_offset) - VNOM;
        hi  = HALF_STEP;
        lo  = (got < 31) ? HALF_STEP - step_of(got, die_offset) : -1.0;
        if (got == 0 && err > hi) return;     // beyond the low end: code 0 is all there is
        if (got == 31 && err < HALF_STEP - step_of(30, die_offset)) return;  // beyond the high end
        if (err < err_low)  err_low  = err;
        if (err > err_high) err_high = err;
        if (!(err <= hi + 1e-9 && err > lo - 1e-9))
            fail($sformatf("%s: error %0.4f mV outside the step window (%0.4f, %0.4f] mV",
                           label, err * 1e3, lo * 1e3, hi * 1e3));
    endtask

    // ------------------------------------------------------------ run
    initial begin
        int c, got, n, dies, rep, off_ideal;
        real offs[$];
        real v;
        real beyond_low[$];
        real beyond_high[$];

        rst_n = 1'b0;
        start = 1'b0;
        cmp   = 1'b0;
        dies  = 0;

        // the model itself against the ladder's figures
        if (vout_of(0, 0.0) - VNOM > -0.039 || vout_of(0, 0.0) - VNOM < -0.041)
            fail("model: code 0 is not near -40 mV");
        if (vout_of(31, 0.0) - VNOM < 0.039 || vout_of(31, 0.0) - VNOM > 0.041)
            fail("model: code 31 is not near +40 mV");
        if (step_of(0, 0.0) < 2.40e-3 || step_of(0, 0.0) > 2.44e-3)
            fail("model: the step at code 0 is not 2.42 mV");
        if (step_of(30, 0.0) < 2.73e-3 || step_of(30, 0.0) > 2.77e-3)
            fail("model: the step into code 31 is not 2.75 mV");

        // every code the die can need: centre and both edges of its window
        for (c = 0; c < 32; c++) begin
            offs.delete();
            offs.push_back(offset_for(c, VTHR - 50e-6));                        // top of the window
            if (c < 31) begin
                offs.push_back(offset_for(c + 1, VTHR + 50e-6));                // bottom of the window
                offs.push_back(offset_for(c, VTHR - 0.5 * step_of(c, offset_for(c, VTHR))));
            end else begin
                offs.push_back(offset_for(c, VTHR - 2.0e-3));
            end
            foreach (offs[i]) begin
                die_offset = offs[i];
                if (ideal_code(die_offset) != c)
                    fail($sformatf("bench: offset %0.3f mV was meant to need code %0d", die_offset * 1e3, c));
                do_reset();
                search(got);
                judge(got, 0, $sformatf("code %0d", c));
                dies++;
            end
        end

        // beyond both ends of the range: the search must end at 0 or 31
        beyond_low  = '{45e-3, 60e-3, 100e-3, 300e-3};
        beyond_high = '{-45e-3, -60e-3, -100e-3, -300e-3};
        foreach (beyond_low[i]) begin
            die_offset = beyond_low[i];
            do_reset();
            search(got);
            if (got >= 0 && got != 0) fail($sformatf("output high beyond the range: code %0d, not 0", got));
            dies++;
        end
        foreach (beyond_high[i]) begin
            die_offset = beyond_high[i];
            do_reset();
            search(got);
            if (got >= 0 && got != 31) fail($sformatf("output low beyond the range: code %0d, not 31", got));
            dies++;
        end

        // searches restarted without a reset, as on a re-trim
        do_reset();
        for (c = 0; c < 32; c += 3) begin
            die_offset = offset_for(c, VTHR - 0.6e-3);
            search(got);
            judge(got, 0, $sformatf("restarted, code %0d", c));
            dies++;
        end

        // chattering compare near the threshold: within one code of ideal
        chatter   = 1'b1;
        off_ideal = 0;
        for (c = 0; c < 32; c++) begin
            offs.delete();
            offs.push_back(offset_for(c, VTHR - 0.2e-3));
            if (c < 31) offs.push_back(offset_for(c + 1, VTHR + 0.2e-3));
            foreach (offs[i]) begin
                for (rep = 0; rep < 4; rep++) begin
                    die_offset = offs[i];
                    do_reset();
                    search(got);
                    judge(got, 1, $sformatf("chatter, code %0d", c));
                    if (got >= 0 && got != ideal_code(die_offset)) off_ideal++;
                    dies++;
                end
            end
        end
        chatter = 1'b0;
        // the chatter case must have been exercised, or it proves nothing
        if (chatter_answers == 0) fail("bench: the compare never chattered");
        if (off_ideal == 0) fail("bench: chatter never moved a result off the ideal code");

        $display("dies %0d, chattered answers %0d, chatter results one code off %0d",
                 dies, chatter_answers, off_ideal);
        $display("error after the search, dies in range: %0.3f to %0.3f mV",
                 err_low * 1e3, err_high * 1e3);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog: a bench that hangs still prints its count
    initial begin
        #(PERIOD * 20000);
        fail("watchdog: the bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
