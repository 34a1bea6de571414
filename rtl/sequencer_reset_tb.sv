// Reset test of the wake-up sequencer, which fails on any unknown output.
`timescale 1ns/1ps
module sequencer_reset_tb;

  parameter int N_WAKE = 6;

  localparam real PERIOD  = 200.0;  // 5 MHz
  localparam int  COPIES  = 3;      // each starts from its own reset state at time zero
  localparam int  OUTPUTS = 10;

  logic              clk;
  logic [COPIES-1:0] pd;
  logic [COPIES-1:0] bias_ok;
  logic              disc;
  logic              hold;
  logic [3:0]        gain;

  wire [COPIES*OUTPUTS-1:0] outputs;  // copy 0 in the low bits, trig lowest

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    sequencer #(.N_WAKE(N_WAKE)) dut (
      .clk      (clk),
      .pd       (pd[copy]),
      .bias_ok  (bias_ok[copy]),
      .disc     (disc),
      .hold     (hold),
      .gain     (gain),
      .gain_held(outputs[copy*OUTPUTS+6 +: 4]),
      .bias_en  (outputs[copy*OUTPUTS+5]),
      .filt     (outputs[copy*OUTPUTS+4]),
      .arm      (outputs[copy*OUTPUTS+3]),
      .track    (outputs[copy*OUTPUTS+2]),
      .ready    (outputs[copy*OUTPUTS+1]),
      .trig     (outputs[copy*OUTPUTS+0])
    );
  end

  // UNKNOWN OUTPUTS
  int unknown_outputs = 0;
  int checks          = 0;

  function automatic string output_name(int index);
    case (index)
      0:       return "trig";
      1:       return "ready";
      2:       return "track";
      3:       return "arm";
      4:       return "filt";
      5:       return "bias_en";
      default: return $sformatf("gain_held[%0d]", index - 6);
    endcase
  endfunction

  task automatic check_known(string when);
    for (int copy = 0; copy < COPIES; copy++)
      for (int index = 0; index < OUTPUTS; index++) begin
        checks++;
        if (outputs[copy*OUTPUTS+index] === 1'bx || outputs[copy*OUTPUTS+index] === 1'bz) begin
          unknown_outputs++;
          $display("%t  %s: copy %0d %s is %b", $realtime, when, copy, output_name(index),
                   outputs[copy*OUTPUTS+index]);
        end
      end
  endtask

  // The first look is 1 ps after the reset edge, as the cell models have no delay.
  task automatic check_after_reset(string when);
    #0.001 check_known({when, ", at once"});
    #(PERIOD / 4) check_known({when, ", a quarter cycle later"});
    @(posedge clk);
    #1 check_known({when, ", after the next clock edge"});
    @(posedge clk);
    #1 check_known({when, ", after two clock edges"});
  endtask

  // STIMULUS HELPERS
  task automatic after_edge(real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic wake();
    after_edge(50);
    pd      = '0;
    bias_ok = '1;
    repeat (N_WAKE + 4) @(posedge clk);
    #30 disc = 1'b0;
    #20 disc = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // TIME ZERO
    // Copy 0 starts in PD, copy 1 without BIAS_OK, copy 2 with both.
    clk     = 1'b0;
    pd      = 3'b101;
    bias_ok = 3'b001;
    disc    = 1'b1;
    hold    = 1'b1;
    gain    = 4'b1010;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    check_after_reset("time zero");

    // PD WHILE AWAKE
    wake();
    after_edge(50);
    pd = '1;
    check_after_reset("PD while awake, clock high");
    wake();
    after_edge(150);
    disc = 1'b0;
    pd   = '1;
    check_after_reset("PD while awake, clock low");

    // BIAS_OK LOST WHILE AWAKE
    wake();
    after_edge(50);
    bias_ok = '0;
    check_after_reset("BIAS_OK low while awake, clock high");
    wake();
    after_edge(150);
    hold    = 1'b0;
    bias_ok = '0;
    check_after_reset("BIAS_OK low while awake, clock low");

    // RESET DURING THE COUNT
    after_edge(50);
    pd      = '0;
    bias_ok = '1;
    repeat (N_WAKE) @(posedge clk);
    #150 pd = '1;
    check_after_reset("PD during the count");
    after_edge(50);
    pd = '0;
    repeat (N_WAKE) @(posedge clk);
    #50 bias_ok = '0;
    check_after_reset("BIAS_OK low during the count");
    after_edge(50);
    pd = '1;
    check_after_reset("PD with BIAS_OK low");

    $display("N_WAKE %0d: %0d output checks", N_WAKE, checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
