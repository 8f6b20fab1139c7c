// sequencer: the sleep-and-wake sequencer of tenon_match (architecture, sections 2 and 4; design review
// R6, R7, R8, F5).
//
// SLEEP high asks for power-down. PD rises at the CLK fall after a CLK rise has seen the request: a write
// or search accepted at that rise runs its whole high phase and ends at that fall, so PD never cuts one
// (design review R6). READY falls with PD; WE and SEARCH reach the core only while READY is high, so a
// request made in sleep or during the wake count is ignored, not half done.
//
// SLEEP low releases PD at a CLK fall, and READY rises N_WAKE CLK cycles after that fall, at a CLK fall,
// so the first request the core may take is sampled at the CLK rise half a cycle later (design review R7).
//
// In sleep the sequencer's own clock stops (design review R8, F5): once PD is high, a clock-gating latch
// holds its internal clock low. The wake request is taken asynchronously: SLEEP low clears the stop at
// once, and SLEEP is then synchronised by the flop sleep_s on the restarted clock. sleep_s has the rest
// of the high phase (12.5 ns at 40 MHz, against a resolution time constant of tens of picoseconds for the
// kit's flops) to settle before any state flop samples it at the CLK fall.
//
// RST_N (asynchronous, active low) puts the sequencer in its power-up state: PD low, READY low, the wake
// count at zero. READY then rises N_WAKE CLK falls after RST_N has risen, as after a release.
//
// Ports:
//   CLK      the macro's clock (40 MHz nominal); PD and READY change only at its falling edge
//   RST_N    asynchronous reset, active low
//   SLEEP    power-down request (high: sleep)
//   WE_REQ   write request from the macro's WE pin
//   SRCH_REQ search request from the macro's SEARCH pin
//   PD       power-down to tcam_core
//   READY    high when the core may take a write or search
//   WE       WE to tcam_core: WE_REQ while READY
//   SEARCH   SEARCH to tcam_core: SRCH_REQ while READY
`timescale 1ns / 1ps
module sequencer #(
    // N_WAKE: CLK cycles from the release of PD to READY. The worst measured wake, from the release of PD
    // to the strobe of the first correct search, is 17.3 ns (ss_cold, IBIAS at either end of its range,
    // extracted sense path, CI run of 2026-12-23): the first search the core can start after a release
    // (at the CLK rise 12.5 ns after it) already matched correctly. One cycle puts the first search the
    // chip may issue 37.5 ns after the release, a whole cycle more than the bias was shown to need, and
    // its strobe at about 45 ns against the wake row's 150 ns (architecture, section 4: N_WAKE <= 4).
    parameter int N_WAKE = 1
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    input  logic WE_REQ,
    input  logic SRCH_REQ,
    output logic PD,
    output logic READY,
    output logic WE,
    output logic SEARCH
);
    localparam int CW = (N_WAKE > 1) ? $clog2(N_WAKE) : 1;

    logic          asleep;   // PD high and the sleep request still seen: the internal clock stops
    logic          gclk;     // the sequencer's own clock
    logic          sleep_s;  // SLEEP synchronised at the CLK rise
    logic [CW-1:0] cnt;      // CLK falls since the release, until READY

    // Clock gate: the enable passes only while CLK is low, so the gated clock has whole pulses. Synthesis
    // takes the kit's integrated clock gate, which is this latch and AND gate in one cell and is timed as
    // a gate (enable before the CLK rise); simulation takes the same function written out.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_clock_gate (.CLK(CLK), .GATE(!asleep), .GCLK(gclk));
`else
    logic run_l;   // clock-gating latch, transparent while CLK is low
    always_latch
        if (!CLK) run_l = !asleep;
    assign gclk = CLK & run_l;
`endif

    // The sleep request, sampled at the CLK rise. Reset to "no request".
    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N) sleep_s <= 1'b0;
        else        sleep_s <= SLEEP;

    // PD, READY and the wake count change at the CLK fall.
    always_ff @(negedge gclk or negedge RST_N)
        if (!RST_N) begin
            PD    <= 1'b0;
            READY <= 1'b0;
            cnt   <= '0;
        end else if (!PD) begin
            if (sleep_s) begin
                PD    <= 1'b1;
                READY <= 1'b0;
                cnt   <= '0;
            end else if (!READY) begin
                if (cnt == CW'(N_WAKE - 1)) READY <= 1'b1;
                else                        cnt   <= cnt + 1'b1;
            end
        end else if (!sleep_s) begin
            PD  <= 1'b0;
            cnt <= '0;
        end

    // The clock stops at the CLK fall after PD rose; SLEEP low (the wake request) or RST_N clears the stop
    // asynchronously.
    logic stop_clr_n;
    assign stop_clr_n = RST_N & SLEEP;
    always_ff @(negedge gclk or negedge stop_clr_n)
        if (!stop_clr_n) asleep <= 1'b0;
        else             asleep <= PD & sleep_s;

    assign WE     = WE_REQ & READY;
    assign SEARCH = SRCH_REQ & READY;
endmodule
