// Wake-up sequencer that releases the readout channel once the bias has settled.
module sequencer #(
  parameter int N_WAKE = 6  // gated clock edges from reset release to ready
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

  localparam int WIDTH = (N_WAKE > 1) ? $clog2(N_WAKE) : 1;

  // FILT_H rises at count N_WAKE - 3, which an unsigned count never reaches below 3
  if (N_WAKE < 3) begin : n_wake_check
    $error("N_WAKE must be 3 or more, so that FILT_H rises ahead of READY");
  end

  logic reset_n;
  logic sync_first;
  logic run_n;
  logic gate;
  logic gated_clk;
  logic [WIDTH-1:0] count;
  logic armed;

  assign bias_en = ~pd;
  assign reset_n = ~pd & bias_ok;

  // RESET RELEASE SYNCHRONISER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync_first <= 1'b0;
      run_n      <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      run_n      <= sync_first;
    end

  // FILTER RELEASE
  // The bias-line filters leave bypass, and the slow cell's servo its wake mode, two
  // gated edges ahead of ready. Bypass lasts until the preamplifier lines and the
  // servo have settled; the two edges after it let the track-and-hold, which starts
  // tracking here, settle before ready.
  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n)                    filt <= 1'b0;
    else if (count >= N_WAKE - 3)  filt <= 1'b1;

  // CLOCK GATE
  // The gate opens one clock after run_n rises, so no gated edge comes near the
  // reset release, and closes again once ready is set.
  assign gate = run_n & ~ready;

  sg13g2_lgcp_1 clock_gate (
    .CLK (clk),
    .GATE(gate),
    .GCLK(gated_clk)
  );

  // WAKE COUNTER
  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      if (count == N_WAKE - 1) ready <= 1'b1;
      else count <= count + 1'b1;
    end

  // OUTPUT GATING
  // The track-and-hold leaves reset and tracks from the filter release, two gated
  // edges ahead of ready, so the kick of its switches has settled when ready rises;
  // HOLD acts only once ready is high.
  assign arm   = filt;
  assign track = filt & ~(hold & ready);

  // TRIGGER ARMING
  // The latch sets without a clock once ready is high and disc is low, so a
  // pulse already running at ready is dropped and the next one passes at once.
  sg13g2_dlhrq_1 arm_latch (
    .D      (1'b1),
    .GATE   (ready & ~disc),
    .RESET_B(ready),
    .Q      (armed)
  );

  assign trig = disc & armed;

  // GAIN CODE LATCH
  // The code reaches the level shifters only while ready is low, so a change
  // while awake waits for the next wake instead of stepping the mirror array.
  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : gain_latch
    sg13g2_dlhq_1 latch (
      .D   (gain[bit_index]),
      .GATE(~ready),
      .Q   (gain_held[bit_index])
    );
  end

endmodule
