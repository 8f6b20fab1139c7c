`timescale 1ns/1ps
// Reset test of the sleep-and-wake sequencer in Icarus: every output bit that is X or Z at a sample taken
// after RST_N has fallen counts in reset_unknowns. Run by tools/sequencer_sim.py.
//
// The sequencer powers up with every input unknown and CLK high (its clock-gating latch closed and
// unknown), then low; reset is held with the requests unknown and CLK running; released with defined
// inputs, 40 cycles of random requests and sleep follow (fixed seed); reset is then asserted in sleep,
// with the sequencer's own clock stopped, and with CLK high. Outputs are sampled 1 ns after every CLK
// edge and 1 ns after every change of RST_N.
module sequencer_reset_tb;
    logic CLK, RST_N, SLEEP, WE_REQ, SRCH_REQ;
    logic PD, READY, WE, SEARCH;
    logic clk_on = 1'b0;

    sequencer dut (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .WE_REQ(WE_REQ), .SRCH_REQ(SRCH_REQ),
                   .PD(PD), .READY(READY), .WE(WE), .SEARCH(SEARCH));

    int unknowns = 0;
    int samples = 0;
    logic armed = 1'b0;   // set once RST_N has first fallen

    task automatic sample(input string where);
        logic [3:0] o;
        o = {PD, READY, WE, SEARCH};
        samples++;
        for (int i = 0; i < 4; i++)
            if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("unknown output at %0.1f ns (%s): PD=%b READY=%b WE=%b SEARCH=%b",
                             $realtime, where, PD, READY, WE, SEARCH);
            end
    endtask

    always #12.5 if (clk_on) CLK = ~CLK;
    always @(CLK)   if (armed) begin #1 sample("CLK edge"); end
    always @(RST_N) if (armed) begin #1 sample("RST_N change"); end

    int seed = 7;
    initial begin
        void'($urandom(seed));
        // power-up: all unknown, CLK high
        CLK = 1'b1; RST_N = 1'bx; SLEEP = 1'bx; WE_REQ = 1'bx; SRCH_REQ = 1'bx;
        #5 RST_N = 1'b0;
        armed = 1'b1;
        #5 CLK = 1'b0;
        #5 CLK = 1'b1;
        #2.5 CLK = 1'b0;
        // reset held with CLK running and the requests unknown
        clk_on = 1'b1;
        repeat (4) @(posedge CLK);
        #2 SLEEP = 1'b0; WE_REQ = 1'b0; SRCH_REQ = 1'b0;
        @(posedge CLK);
        #2 RST_N = 1'b1;
        // random requests and sleep
        repeat (40) begin
            @(posedge CLK);
            #2;
            if ($urandom % 8 == 0) SLEEP = ~SLEEP;
            WE_REQ = $urandom; SRCH_REQ = $urandom;
        end
        // reset in sleep, the sequencer's own clock stopped, requests unknown
        @(posedge CLK); #2 SLEEP = 1'b1; WE_REQ = 1'b0; SRCH_REQ = 1'b0;
        repeat (4) @(posedge CLK);
        #2 RST_N = 1'b0; WE_REQ = 1'bx; SRCH_REQ = 1'bx;
        repeat (3) @(posedge CLK);
        #2 RST_N = 1'b1; WE_REQ = 1'b0; SRCH_REQ = 1'b0;
        repeat (4) @(posedge CLK);
        // reset with CLK high, SLEEP unknown
        #3 RST_N = 1'b0; SLEEP = 1'bx;
        repeat (2) @(posedge CLK);
        #2 SLEEP = 1'b0; RST_N = 1'b1;
        repeat (6) @(posedge CLK);
        #2;
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
