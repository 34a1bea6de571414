// Clock-edge model of the wake-up sequencer for its testbenches.
module sequencer_model #(
  parameter int N_WAKE = 6
) (
  input  logic clk,
  input  logic pd,
  input  logic bias_ok,
  input  logic disc,
  input  logic hold,
  input  logic [3:0] gain,
  output logic [3:0] gain_held,
  output logic bias_en,
  output logic filt,
  output logic arm,
  output logic track,
  output logic ready,
  output logic trig
);

  // TIMELINE
  // Rising edges are counted from the reset release. Two synchronise the release, and FILT_H
  // and READY then rise on gated edges N_WAKE-2 and N_WAKE.
  localparam int SYNC_EDGES  = 2;
  localparam int FILT_EDGE   = SYNC_EDGES + N_WAKE - 2;
  localparam int READY_EDGE  = SYNC_EDGES + N_WAKE;

  int   edges = 0;  // rising clock edges since the release, up to READY_EDGE
  logic armed = 1'b0;
  logic asleep;

  assign asleep = pd | ~bias_ok;

  always @(posedge clk or posedge asleep)
    if (asleep)                     edges <= 0;
    else if (edges < READY_EDGE)    edges <= edges + 1;

  // OUTPUTS
  assign bias_en = ~pd;
  assign filt    = edges >= FILT_EDGE;
  assign ready   = edges >= READY_EDGE;
  assign arm     = filt;
  assign track   = filt & ~(hold & ready);

  // TRIGGER
  always_latch
    if (!ready)     armed = 1'b0;
    else if (!disc) armed = 1'b1;

  assign trig = disc & armed;

  // GAIN CODE
  always_latch
    if (!ready) gain_held = gain;

endmodule
