`timescale 1ns/1ps
// Self-checking bench of the sleep-and-wake sequencer around the real-number model of tcam_core
// (tcam_core_model, parameters from +model_params=FILE). Run by tools/sequencer_sim.py; prints
// "failures = N" and the number of checked searches.
//
// Checks, at every cycle of every scenario:
//   - PD and READY change only at a CLK fall (RST_N low excepted: it clears them at once);
//   - PD after each CLK fall equals SLEEP at the CLK rise before it (power-down and release within a cycle);
//   - READY rises exactly N_WAKE CLK falls after the release of PD (or after RST_N rises), and is low in
//     power-down and during the count (N_WAKE from the datasheet: 1);
//   - WE and SEARCH reach the core only while READY is high, and never with the model's bias unsettled;
//     a request while READY is high always reaches it;
//   - every search the core takes gives VALID and the MATCH of the bench's own reference table at the
//     CLK fall; no other cycle raises VALID;
//   - the sequencer's own clock does not run once power-down has settled with SLEEP still high.
// Scenarios: reset with unknown inputs and requests during reset; a table written and searched; SLEEP
// during a write and during a search; writes and searches asked in sleep and during the wake count;
// back-to-back sleep and wake; a wake request in the low phase and a short SLEEP glitch in sleep; reset in
// sleep; and 400 cycles of random requests (fixed seed).
module sequencer_tb;
    localparam int    N_WAKE = 1;      // the datasheet's wake count (CLK cycles from release to READY)
    localparam real   T = 25.0;        // CLK period, ns (40 MHz)

    logic CLK = 1'b0, RST_N, SLEEP, WE_REQ, SRCH_REQ;
    logic PD, READY, WE_G, SEARCH_G;
    logic [3:0]  WADDR;
    logic [15:0] WD, WX, KEY, KMASK;
    logic [15:0] MATCH;
    logic        VALID, bias_ok;
    real         e_search_pj, t_search_ns;

    always #(T / 2) CLK = ~CLK;

    sequencer dut (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .WE_REQ(WE_REQ), .SRCH_REQ(SRCH_REQ),
                   .PD(PD), .READY(READY), .WE(WE_G), .SEARCH(SEARCH_G));

    tcam_core_model core (.CLK(CLK), .SEARCH(SEARCH_G), .WE(WE_G), .PD(PD), .WADDR(WADDR), .WD(WD), .WX(WX),
                          .KEY(KEY), .KMASK(KMASK), .MATCH(MATCH), .VALID(VALID),
                          .e_search_pj(e_search_pj), .t_search_ns(t_search_ns), .bias_ok(bias_ok));

    int failures = 0;
    int searches = 0;    // searches taken by the core and checked
    int blocked = 0;     // requests made while READY was low
    int writes = 0;
    task automatic fail(input string msg);
        failures++;
        if (failures <= 50) $display("FAIL at %0.1f ns: %s", $realtime, msg);
    endtask

    // ---- the bench's reference table: stored data and X mask per word
    logic [15:0] ref_d [16];
    logic [15:0] ref_x [16];
    logic        ref_w [16];
    function automatic logic [15:0] expected(input logic [15:0] k, input logic [15:0] m);
        for (int i = 0; i < 16; i++)
            expected[i] = ref_w[i] && ((m | ref_x[i] | ~(ref_d[i] ^ k)) == 16'hffff);
    endfunction

    // ---- monitors
    realtime t_fall = -1.0;
    logic    sleep_at_rise = 1'b0;   // SLEEP at the last CLK rise with RST_N high; 0 after reset
    logic    pd_before;
    int      k_wake = 0;             // CLK falls since the release (or reset), while PD stays low
    logic    search_now = 1'b0, seen_search = 1'b0;
    logic [15:0] exp_match;
    int      pd_high_falls = 0;      // CLK falls in a row with PD high after them, SLEEP high throughout
    logic    stop_expected = 1'b0;

    always @(negedge RST_N) begin
        sleep_at_rise = 1'b0;
        k_wake = 0;
        pd_high_falls = 0;
        stop_expected = 1'b0;
    end
    always @(negedge SLEEP) begin
        pd_high_falls = 0;
        stop_expected = 1'b0;
    end

    // PD and READY move only at a CLK fall
    always @(PD or READY)
        if (RST_N === 1'b1 && !(CLK === 1'b0 && $realtime == t_fall))
            fail($sformatf("PD=%b READY=%b changed away from a CLK fall", PD, READY));

    // at the CLK rise: what the core takes
    always @(posedge CLK) begin
        if (RST_N === 1'b1) sleep_at_rise = SLEEP;
        search_now = 1'b0;
        if (RST_N === 1'b1 && ((WE_G !== 1'b0 && WE_G !== 1'b1) || (SEARCH_G !== 1'b0 && SEARCH_G !== 1'b1)))
            fail("WE or SEARCH to the core unknown");
        if (WE_G === 1'b1 || SEARCH_G === 1'b1) begin
            if (READY !== 1'b1 || PD !== 1'b0)
                fail($sformatf("WE=%b SEARCH=%b reached the core with READY=%b PD=%b", WE_G, SEARCH_G, READY, PD));
            if (bias_ok !== 1'b1)
                fail("WE or SEARCH reached the core before the model's bias settled");
            if ((WE_G === 1'b1 && WE_REQ !== 1'b1) || (SEARCH_G === 1'b1 && SRCH_REQ !== 1'b1))
                fail("WE or SEARCH reached the core without a request");
        end
        if (READY === 1'b1 && ((WE_REQ === 1'b1 && WE_G !== 1'b1) || (SRCH_REQ === 1'b1 && SEARCH_G !== 1'b1)))
            fail("a request made while READY was high did not reach the core");
        if (READY !== 1'b1 && (WE_REQ === 1'b1 || SRCH_REQ === 1'b1)) blocked++;
        if (SEARCH_G === 1'b1) begin
            search_now = 1'b1;
            exp_match = expected(KEY, KMASK);
        end
        if (WE_G === 1'b1) begin
            ref_d[WADDR] = WD & ~WX;
            ref_x[WADDR] = WX;
            ref_w[WADDR] = 1'b1;
            writes++;
        end
    end

    // at the CLK fall: PD, READY, the search's result
    always @(negedge CLK) begin
        t_fall = $realtime;
        pd_before = PD;
        #0.5;
        if (RST_N === 1'b1) begin
            if (PD !== sleep_at_rise)
                fail($sformatf("PD=%b after the CLK fall, SLEEP was %b at the rise", PD, sleep_at_rise));
            if (PD !== 1'b0) k_wake = 0;
            else if (pd_before === 1'b1) k_wake = 0;
            else k_wake++;
            if (READY !== (PD === 1'b0 && k_wake >= N_WAKE))
                fail($sformatf("READY=%b, %0d CLK falls after the release (N_WAKE=%0d)", READY, k_wake, N_WAKE));
            if (PD === 1'b1 && SLEEP === 1'b1) pd_high_falls++;
            else pd_high_falls = 0;
            stop_expected = (pd_high_falls >= 2);
        end else if (READY !== 1'b0 || PD !== 1'b0)
            fail($sformatf("PD=%b READY=%b in reset", PD, READY));
        if (search_now) begin
            searches++;
            seen_search = 1'b1;
            if (VALID !== 1'b1 || MATCH !== exp_match)
                fail($sformatf("search KEY=%h KMASK=%h: VALID=%b MATCH=%h, expected %h",
                               KEY, KMASK, VALID, MATCH, exp_match));
        end else if (seen_search && VALID !== 1'b0)
            fail($sformatf("VALID=%b in a cycle without a search", VALID));
    end

    // the sequencer's own clock stops in sleep
    always @(posedge dut.gclk)
        if (stop_expected && SLEEP === 1'b1 && RST_N === 1'b1)
            fail("the sequencer's own clock ran in power-down");

    // ---- driving: inputs change 2 ns after a CLK rise and are taken at the next one
    task automatic idle_inputs();
        WE_REQ = 1'b0; SRCH_REQ = 1'b0;
    endtask
    task automatic next();
        @(posedge CLK);
        #2;
    endtask
    task automatic ask_write(input logic [3:0] a, input logic [15:0] d, input logic [15:0] x);
        WE_REQ = 1'b1; SRCH_REQ = 1'b0; WADDR = a; WD = d; WX = x;
    endtask
    task automatic ask_search(input logic [15:0] k, input logic [15:0] m);
        WE_REQ = 1'b0; SRCH_REQ = 1'b1; KEY = k; KMASK = m;
    endtask
    // search each word's own stored pattern (X bits given random values)
    task automatic search_table(input int n);
        for (int i = 0; i < n; i++) begin
            logic [15:0] k;
            k = (ref_d[i % 16] & ~ref_x[i % 16]) | ($urandom & ref_x[i % 16]);
            next(); ask_search(k, (i % 5 == 0) ? 16'h8001 : 16'h0);
        end
        next(); idle_inputs();
    endtask
    task automatic wait_ready();
        int n = 0;
        while (READY !== 1'b1 && n < 20) begin next(); n++; end
        if (READY !== 1'b1) fail("READY never rose");
    endtask

    int seed = 20261223;
    initial begin
        void'($urandom(seed));
        for (int i = 0; i < 16; i++) ref_w[i] = 1'b0;
        WADDR = '0; WD = '0; WX = '0; KEY = '0; KMASK = '0;

        // 1. reset with every request unknown, then requests held through reset and release
        RST_N = 1'b0; SLEEP = 1'bx; WE_REQ = 1'bx; SRCH_REQ = 1'bx;
        repeat (3) next();
        SLEEP = 1'b0; ask_write(4'd0, 16'h1234, 16'h0);
        next();
        RST_N = 1'b1;
        wait_ready();

        // 2. the table: 16 words with X bits, then searches of every word, masked, random and all-masked keys
        for (int i = 0; i < 16; i++) begin
            next(); ask_write(i[3:0], $urandom, $urandom & $urandom & $urandom);
        end
        search_table(32);
        for (int i = 0; i < 16; i++) begin next(); ask_search($urandom, $urandom & $urandom); end
        next(); ask_search(16'h0, 16'hffff);
        next(); idle_inputs();

        // 3. SLEEP during a write: the write completes, PD rises at its CLK fall, requests in sleep are
        //    ignored (word 4 keeps its data), and requests every cycle of the wake are taken from READY on
        next(); SLEEP = 1'b1; ask_write(4'd3, 16'hbeef, 16'h0);
        next(); ask_write(4'd4, 16'h0f0f, 16'h0);
        repeat (6) begin next(); ask_search($urandom, 16'h0); end
        next(); SLEEP = 1'b0; ask_write(4'd4, 16'hf0f0, 16'h0);
        repeat (4) begin next(); ask_search(16'hbeef, 16'h0); end
        search_table(16);

        // 4. SLEEP during a search: the search's result is latched before PD rises
        next(); SLEEP = 1'b1; ask_search(16'hbeef, 16'h0);
        repeat (4) begin next(); ask_search(16'hbeef, 16'h0); end
        next(); SLEEP = 1'b0;
        repeat (3) begin next(); ask_search(16'hbeef, 16'h0); end
        next(); idle_inputs();

        // 5. back-to-back sleep and wake, with a search asked every cycle
        for (int i = 0; i < 12; i++) begin
            next(); SLEEP = (i % 2 == 0); ask_search(ref_d[i], ref_x[i]);
        end
        for (int i = 0; i < 12; i++) begin
            next(); SLEEP = (i % 3 != 2); ask_write(4'd9, 16'h5a5a, 16'h0);
        end
        next(); SLEEP = 1'b0; idle_inputs();
        wait_ready();
        search_table(16);

        // 6. a wake request taken in the CLK low phase, and a SLEEP glitch in sleep that wakes nothing
        next(); SLEEP = 1'b1; idle_inputs();
        repeat (4) next();
        @(negedge CLK); #3 SLEEP = 1'b0; #2 SLEEP = 1'b1;   // glitch, between two CLK rises
        repeat (3) next();
        @(negedge CLK); #3 SLEEP = 1'b0;                    // wake request in the low phase
        wait_ready();
        search_table(4);

        // 7. reset in sleep: the sequencer leaves power-down only through its reset state, goes back to
        //    sleep at the next CLK fall while SLEEP is high, and the table survives
        next(); SLEEP = 1'b1;
        repeat (4) next();
        @(negedge CLK); #4 RST_N = 1'b0;
        repeat (2) next();
        ask_search(16'hbeef, 16'h0);
        RST_N = 1'b1;
        repeat (4) next();
        SLEEP = 1'b0;
        wait_ready();
        search_table(16);

        // 8. random requests and sleep, fixed seed
        for (int i = 0; i < 400; i++) begin
            int r;
            r = $urandom % 100;
            next();
            if (r < 4) SLEEP = ~SLEEP;
            r = $urandom % 100;
            if (r < 30) ask_write($urandom, $urandom, $urandom & $urandom & $urandom);
            else if (r < 80) begin
                int w;
                w = $urandom % 16;
                ask_search((ref_d[w] & ~ref_x[w]) | ($urandom & ref_x[w]), $urandom & $urandom & $urandom);
            end else idle_inputs();
        end
        next(); SLEEP = 1'b0; idle_inputs();
        wait_ready();
        search_table(16);
        repeat (2) next();

        if (searches < 100) fail($sformatf("only %0d searches checked", searches));
        if (blocked < 20) fail($sformatf("only %0d requests made before READY", blocked));
        $display("searches_checked = %0d", searches);
        $display("writes_taken = %0d", writes);
        $display("requests_before_ready = %0d", blocked);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
