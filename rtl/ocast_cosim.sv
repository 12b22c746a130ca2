// ============================================================================
// ocast_cosim.sv          Controller wrapper with one input and one output vector
// ============================================================================

`timescale 1ns / 1ps

// The co-simulation sees one input vector and one output vector, so that no
// tool can reorder the ports.
//
//   inputs[0]      clk1         outputs[0]     pd
//   inputs[1]      rst_n        outputs[1]     rst_int
//   inputs[2]      start        outputs[2]     ready
//   inputs[3]      dout         outputs[9:3]   count[6:0]

module ocast_cosim (
    input  wire [3:0] inputs,
    output wire [9:0] outputs
);

  wire       pd;
  wire       rst_int;
  wire       ready;
  wire [6:0] count;

  ocast_ctrl ctrl (
      .clk1   (inputs[0]),
      .rst_n  (inputs[1]),
      .start  (inputs[2]),
      .dout   (inputs[3]),
      .pd     (pd),
      .rst_int(rst_int),
      .ready  (ready),
      .count  (count)
  );

  assign outputs = {count, ready, rst_int, pd};

endmodule
