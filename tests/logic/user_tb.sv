`timescale 1ns / 1ps
// user_tb: a chip's own testbench of tenon_match, written from the datasheet alone (pins, functions,
// timing): the top module tenon_match (model/tenon_match_top.sv, the sequencer around tcam_core_model),
// parameters from its PARAMS_FILE parameter or +model_params=FILE. Run by tools/user_bench.tcl, compiled
// alone and with one more module, in each installed simulator; prints "failures = N" and "checks = N".
//
// Inputs change at the CLK fall; every output is read at the next CLK fall, half a cycle after the rise
// that took the request (clock to VALID is within half a 40 MHz cycle at every corner, datasheet, Timing).
// Steps: reset, READY; a 16-word table with X bits written; searches with and without masks, checked
// against the bench's own table; a write and a search asked in one cycle (the write is done, VALID stays
// low, MATCH holds); sleep with the table kept, a search asked before READY (ignored), then searches
// after READY on the kept table; 60 random searches (fixed seed).
module user_tb;
  localparam real T = 25.0;                    // 40 MHz
  logic CLK = 1'b0, RST_N = 1'b0, SLEEP = 1'b0, WE = 1'b0, SEARCH = 1'b0;
  logic [3:0]  WADDR = '0;
  logic [15:0] WD = '0, WX = '0, KEY = '0, KMASK = '0;
  wire  [15:0] MATCH;
  wire         VALID, READY;

  always #(T / 2) CLK = ~CLK;

  tenon_match dut (.VDD(1'b1), .VSS(1'b0), .IBIAS(1'b1), .VREF(1'b1), .CLK(CLK), .RST_N(RST_N),
                   .SLEEP(SLEEP), .WE(WE), .SEARCH(SEARCH), .WADDR(WADDR), .WD(WD), .WX(WX), .KEY(KEY),
                   .KMASK(KMASK), .MATCH(MATCH), .VALID(VALID), .READY(READY));

  int failures = 0, checks = 0;
  int seed = 7;                                 // the random searches' fixed seed
  logic [15:0] tab_d [16];
  logic [15:0] tab_x [16];

  function automatic logic [15:0] expect_match(input logic [15:0] k, input logic [15:0] m);
    logic [15:0] r;
    for (int w = 0; w < 16; w++) r[w] = ((m | tab_x[w] | ~(tab_d[w] ^ k)) == 16'hffff);
    return r;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic idle(input int n);
    repeat (n) @(negedge CLK);
  endtask

  task automatic write_word(input logic [3:0] a, input logic [15:0] d, input logic [15:0] x);
    WE = 1'b1; WADDR = a; WD = d; WX = x;
    @(negedge CLK);
    WE = 1'b0;
    tab_d[a] = d; tab_x[a] = x;
  endtask

  task automatic search(input logic [15:0] k, input logic [15:0] m);
    logic [15:0] e;
    SEARCH = 1'b1; KEY = k; KMASK = m;
    e = expect_match(k, m);
    @(negedge CLK);
    SEARCH = 1'b0;
    check(VALID === 1'b1, "VALID not 1 after a search");
    check(MATCH === e, $sformatf("key %h mask %h: MATCH %h, expected %h", k, m, MATCH, e));
  endtask

  initial begin
    logic [15:0] held;
    // ---- reset: READY rises N_WAKE = 1 CLK falls after RST_N rises
    idle(2);
    RST_N = 1'b1;
    idle(1);
    check(READY === 1'b1, "READY not 1 one CLK fall after reset");
    // ---- a table with X bits in both segments
    for (int w = 0; w < 16; w++)
      write_word(w[3:0], 16'h1000 * w[3:0] + 16'h0111 * (15 - w), (w % 4 == 3) ? 16'h0f00 >> (w % 3) : 16'h0000);
    // ---- searches: each stored word, unmasked; then masked in segment 1 and in segment 2
    for (int w = 0; w < 16; w++) search(tab_d[w], 16'h0000);
    search(tab_d[5], 16'hfc00);
    search(tab_d[9] ^ 16'h0003, 16'h0003);
    search(16'h0000, 16'hffff);                          // all masked: every word matches
    search(tab_d[2] ^ 16'h0001, 16'h0000);               // one second-segment mismatch
    search(tab_d[2] ^ 16'h8000, 16'h0000);               // one first-segment mismatch
    // ---- a write and a search asked in one cycle: the write is done, VALID low, MATCH held
    held = MATCH;
    WE = 1'b1; WADDR = 4'd3; WD = 16'habcd; WX = 16'h0000; SEARCH = 1'b1; KEY = 16'habcd; KMASK = 16'h0;
    @(negedge CLK);
    WE = 1'b0; SEARCH = 1'b0;
    tab_d[3] = 16'habcd; tab_x[3] = 16'h0000;
    check(VALID === 1'b0, "VALID rose on a write-and-search cycle");
    check(MATCH === held, "MATCH moved on a write-and-search cycle");
    search(16'habcd, 16'h0000);                          // the write was done
    // ---- sleep: PD rises at the CLK fall after the CLK rise that saw SLEEP, READY falls with it
    SLEEP = 1'b1;
    idle(1);
    #1 check(READY === 1'b0, "READY still 1 one CLK fall after SLEEP");
    idle(4);
    SEARCH = 1'b1; KEY = tab_d[0]; KMASK = 16'h0;        // a request in sleep: ignored
    @(negedge CLK);
    SEARCH = 1'b0;
    check(VALID === 1'b0, "a search asked in sleep gave VALID");
    // ---- wake: PD is released at the next CLK fall, READY N_WAKE = 1 cycle after that
    SLEEP = 1'b0;
    SEARCH = 1'b1; KEY = tab_d[0]; KMASK = 16'h0;        // asked before READY: ignored
    @(negedge CLK);
    #1 check(VALID === 1'b0, "a search asked before READY gave VALID");
    check(READY === 1'b0, "READY 1 at the release");
    @(negedge CLK);                                      // still asked, READY still low at this rise
    SEARCH = 1'b0;
    #1 check(VALID === 1'b0, "a search asked before READY gave VALID");
    check(READY === 1'b1, "READY not 1 one CLK cycle after the release");
    for (int w = 0; w < 16; w++) search(tab_d[w], 16'h0000);   // the kept table
    // ---- random searches: half of them a stored word with one bit flipped
    for (int i = 0; i < 60; i++) begin
      logic [15:0] k, m;
      k = $random(seed);
      m = (i % 3 == 0) ? ($random(seed) & 16'h0421) : 16'h0000;
      if (i % 2 == 0) k = tab_d[i % 16] ^ (16'h0001 << (i % 16));
      search(k, m);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
