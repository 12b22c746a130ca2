// ============================================================================
// ocast_cosim_pair.sv     Two controllers in one co-simulation
// ============================================================================

`timescale 1ns / 1ps

// The swap bench runs two macros, each with its own controller on its own
// clk1, in one Icarus run behind one input and one output vector.
//
//   inputs[3:0]    first macro, as in ocast_cosim
//   inputs[4]      clk1 of the second macro
//   inputs[5]      dout of the second macro
//   outputs[9:0]   first macro, as in ocast_cosim
//   outputs[19:10] second macro, in the same order

module ocast_cosim_pair (
    input  wire [5:0]  inputs,
    output wire [19:0] outputs
);

  ocast_cosim first (
      .inputs (inputs[3:0]),
      .outputs(outputs[9:0])
  );

  ocast_cosim second (
      .inputs ({inputs[5], inputs[2], inputs[1], inputs[4]}),
      .outputs(outputs[19:10])
  );

endmodule
