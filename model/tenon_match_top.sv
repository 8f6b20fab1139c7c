`timescale 1ns / 1ps

// tenon_match: the macro's top as a chip integrates it (datasheet, "Using the model in a chip's testbench"):
// the sleep-and-wake sequencer (rtl/sequencer.sv) around tcam_core_model. Compile the three files; choose
// the corner with the parameter PARAMS_FILE (or +model_params=FILE), e.g. model/params_ss_cold.txt.
//
// The analog pins are logic levels here: VDD = 1 and VSS = 0 power the macro; IBIAS = 1 means the bias
// current flows and VREF = 1 that the reference is in range. Anything else is taken as power-down of the
// core (the bias settles again, wake_ns, once all four are good), and MATCH and VALID read x while the
// supplies are not 1 and 0.
module tenon_match #(
  parameter PARAMS_FILE = "",
  parameter int    N_WAKE = 1        // CLK cycles from the release of PD to READY (datasheet, sequencer)
) (
  input  wire         VDD, VSS, IBIAS, VREF,
  input  logic        CLK, RST_N, SLEEP, WE, SEARCH,
  input  logic [3:0]  WADDR,
  input  logic [15:0] WD, WX, KEY, KMASK,
  output logic [15:0] MATCH,
  output logic        VALID,
  output logic        READY
);
  logic pd, we_g, search_g, valid_i, bias_ok;
  logic [15:0] match_i;
  real e_search_pj, t_search_ns;
  wire powered = (VDD === 1'b1) && (VSS === 1'b0);
  wire biased  = powered && (IBIAS === 1'b1) && (VREF === 1'b1);

  sequencer #(.N_WAKE(N_WAKE)) seq (.CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP), .WE_REQ(WE), .SRCH_REQ(SEARCH),
                                    .PD(pd), .READY(READY), .WE(we_g), .SEARCH(search_g));
  tcam_core_model #(.PARAMS(PARAMS_FILE)) core (.CLK(CLK), .SEARCH(search_g), .WE(we_g), .PD(pd | !biased),
                                           .WADDR(WADDR), .WD(WD), .WX(WX), .KEY(KEY), .KMASK(KMASK),
                                           .MATCH(match_i), .VALID(valid_i), .e_search_pj(e_search_pj),
                                           .t_search_ns(t_search_ns), .bias_ok(bias_ok));
  assign MATCH = powered ? match_i : 16'hxxxx;
  assign VALID = powered ? valid_i : 1'bx;
endmodule
