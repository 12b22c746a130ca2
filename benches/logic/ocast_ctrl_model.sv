// ============================================================================
// ocast_ctrl_model.sv     Reference model of the conversion controller
// ============================================================================

`timescale 1ns / 1ps

module ocast_ctrl_model (
    input  wire       clk1,
    input  wire       rst_n,
    input  wire       start,
    input  wire       dout,
    output reg        pd,
    output reg        rst_int,
    output reg        ready,
    output reg  [6:0] count
);

  // --------------------------------------------------------------------------
  // Conversion timeline
  // --------------------------------------------------------------------------

  localparam integer RESET_CLOCKS = 16;
  localparam integer SAMPLES      = 64;
  localparam integer LAST_CLOCK   = RESET_CLOCKS + SAMPLES;

  // The timeline is kept as the number of rising edges since power-down was
  // released, so every output follows from that age and the request alone.
  reg  [1:0] stages;
  wire       request = stages[1];

  reg        converting;
  reg        holding;
  integer    age;
  integer    ones;

  // --------------------------------------------------------------------------
  // Asynchronous reset
  // --------------------------------------------------------------------------

  task clear;
    begin
      stages     = 2'b00;
      converting = 1'b0;
      holding    = 1'b0;
      age        = 0;
      ones       = 0;
      pd         = 1'b1;
      rst_int    = 1'b1;
      ready      = 1'b0;
      count      = 7'd0;
    end
  endtask

  always @(negedge rst_n) clear;

  // --------------------------------------------------------------------------
  // Rising edges
  // --------------------------------------------------------------------------

  // Samples and ready use the request as it stood before this edge, and the
  // synchroniser moves last.
  always @(posedge clk1) begin
    if (rst_n === 1'b0) begin
      clear;
    end else begin
      if (converting) begin
        age = age + 1;
        if (age > RESET_CLOCKS) ones = ones + dout;
        if (age == LAST_CLOCK) begin
          count      = ones[6:0];
          ready      = 1'b1;
          converting = 1'b0;
          holding    = 1'b1;
        end
      end else if (holding && !request) begin
        holding = 1'b0;
        ready   = 1'b0;
      end

      stages = {stages[0], start};
    end
  end

  // --------------------------------------------------------------------------
  // Falling edges
  // --------------------------------------------------------------------------

  // A request seen while idle releases power-down here, and a request that
  // has fallen before ready ends the conversion here.
  always @(negedge clk1) begin
    if (rst_n === 1'b0) begin
      clear;
    end else begin
      if (!converting && !holding && request) begin
        converting = 1'b1;
        age        = 0;
        ones       = 0;
      end else if (converting && !request) begin
        converting = 1'b0;
      end

      pd      = !converting;
      rst_int = !(converting && age >= RESET_CLOCKS);
    end
  end

endmodule
