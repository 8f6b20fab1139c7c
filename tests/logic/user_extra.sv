`timescale 1ns / 1ps
// user_extra: one more module of a chip's testbench, compiled beside user_tb to show that the model's
// results do not depend on how the compile lays out the design (design review of the third landing,
// F10). It only reads two of the macro's outputs, as a chip's monitor would.
module user_extra;
  int valid_rises = 0;
  always @(posedge user_tb.VALID) valid_rises++;
  final $display("user_extra: VALID rose %0d times, last MATCH %h", valid_rises, user_tb.MATCH);
endmodule
