// ============================================================================
// ocast_ctrl.sv           Conversion controller with start and ready handshake
// ============================================================================

`timescale 1ns / 1ps

module ocast_ctrl (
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
  // Start synchroniser
  // --------------------------------------------------------------------------

  reg start_meta;
  reg start_sync;

  always @(posedge clk1 or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
    end
  end

  // --------------------------------------------------------------------------
  // Sequencer on rising edges
  // --------------------------------------------------------------------------

  // IDLE waits for start, SETTLE holds the integrators in reset, SAMPLE counts
  // dout over 64 clocks and DONE holds ready until start falls. Power-down is
  // released on the falling edge before SETTLE begins, so SETTLE lasts 15
  // rising edges and the reset 16 clocks.
  localparam [1:0] IDLE   = 2'd0;
  localparam [1:0] SETTLE = 2'd1;
  localparam [1:0] SAMPLE = 2'd2;
  localparam [1:0] DONE   = 2'd3;

  localparam [5:0] SETTLE_LAST = 6'd14;
  localparam [5:0] SAMPLE_LAST = 6'd63;

  reg [1:0] state;
  reg [5:0] clocks;
  reg [6:0] ones;

  always @(posedge clk1 or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      clocks <= 6'd0;
      ones   <= 7'd0;
      ready  <= 1'b0;
      count  <= 7'd0;
    end else begin
      case (state)
        IDLE: begin
          clocks <= 6'd0;
          ones   <= 7'd0;
          if (start_sync) state <= SETTLE;
        end

        SETTLE: begin
          if (!start_sync) begin
            state <= IDLE;
          end else if (clocks == SETTLE_LAST) begin
            state  <= SAMPLE;
            clocks <= 6'd0;
          end else begin
            clocks <= clocks + 6'd1;
          end
        end

        // The first sample comes on the rising edge after the reset ends.
        SAMPLE: begin
          if (!start_sync) begin
            state <= IDLE;
          end else if (clocks == SAMPLE_LAST) begin
            state <= DONE;
            ready <= 1'b1;
            count <= ones + {6'd0, dout};
          end else begin
            clocks <= clocks + 6'd1;
            ones   <= ones + {6'd0, dout};
          end
        end

        DONE: begin
          if (!start_sync) begin
            state <= IDLE;
            ready <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Power-down and integrator reset on falling edges
  // --------------------------------------------------------------------------

  // Both lines change on falling edges, away from the rising edges that start
  // the detector pulses. They read the synchronised start directly, so that a
  // request or an abort acts on the first falling edge after it is seen.
  wire running  = start_sync && (state != DONE);
  wire sampling = start_sync && (state == SAMPLE);

  always @(negedge clk1 or negedge rst_n) begin
    if (!rst_n) begin
      pd      <= 1'b1;
      rst_int <= 1'b1;
    end else begin
      pd      <= !running;
      rst_int <= !sampling;
    end
  end

endmodule
