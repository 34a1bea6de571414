// Self-checking testbench of the wake-up sequencer against its clock-edge model.
`timescale 1ns/1ps
module sequencer_tb;

  parameter int N_WAKE = 6;

  localparam real PERIOD        = 200.0;  // 5 MHz
  localparam real SETTLE        = 1.0;    // outputs are sampled this long after each change
  localparam int  FILT_EDGE     = N_WAKE;
  localparam int  READY_EDGE    = N_WAKE + 2;
  localparam int  RANDOM_CYCLES = 2000;
  localparam int  RANDOM_SEED   = 1;
  localparam int  MAX_PRINTED   = 20;

  logic       clk;
  logic       pd;
  logic       bias_ok;
  logic       disc;
  logic       hold;
  logic [3:0] gain;

  logic [3:0] gain_held, model_gain_held;
  logic       bias_en, model_bias_en;
  logic       filt, model_filt;
  logic       arm, model_arm;
  logic       track, model_track;
  logic       ready, model_ready;
  logic       trig, model_trig;

  sequencer #(.N_WAKE(N_WAKE)) dut (
    .clk      (clk),
    .pd       (pd),
    .bias_ok  (bias_ok),
    .disc     (disc),
    .hold     (hold),
    .gain     (gain),
    .gain_held(gain_held),
    .bias_en  (bias_en),
    .filt     (filt),
    .arm      (arm),
    .track    (track),
    .ready    (ready),
    .trig     (trig)
  );

  sequencer_model #(.N_WAKE(N_WAKE)) model (
    .clk      (clk),
    .pd       (pd),
    .bias_ok  (bias_ok),
    .disc     (disc),
    .hold     (hold),
    .gain     (gain),
    .gain_held(model_gain_held),
    .bias_en  (model_bias_en),
    .filt     (model_filt),
    .arm      (model_arm),
    .track    (model_track),
    .ready    (model_ready),
    .trig     (model_trig)
  );

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // COMPARISON
  int    failures = 0;
  int    checks   = 0;
  string scenario = "start";

  function automatic string differences();
    string text;
    text = "";
    if (gain_held !== model_gain_held)
      text = {text, $sformatf(" gain_held %b (model %b)", gain_held, model_gain_held)};
    if (bias_en !== model_bias_en) text = {text, $sformatf(" bias_en %b", bias_en)};
    if (filt !== model_filt)       text = {text, $sformatf(" filt %b", filt)};
    if (arm !== model_arm)         text = {text, $sformatf(" arm %b", arm)};
    if (track !== model_track)     text = {text, $sformatf(" track %b", track)};
    if (ready !== model_ready)     text = {text, $sformatf(" ready %b", ready)};
    if (trig !== model_trig)       text = {text, $sformatf(" trig %b", trig)};
    return text;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= MAX_PRINTED) $display("%t  %s: %s", $realtime, scenario, what);
  endtask

  task automatic compare(string cause);
    checks++;
    if ({gain_held, bias_en, filt, arm, track, ready, trig} !==
        {model_gain_held, model_bias_en, model_filt, model_arm, model_track, model_ready, model_trig})
      fail({"after ", cause, ", differs from the model:", differences()});
  endtask

  task automatic expect_that(bit condition, string what);
    checks++;
    if (!condition) fail(what);
  endtask

  always @(clk) #SETTLE compare("a clock edge");
  always @(pd or bias_ok or disc or hold or gain) #SETTLE compare("an input change");

  int trig_pulses  = 0;
  int ready_rises  = 0;
  always @(posedge trig) trig_pulses++;
  always @(posedge model_ready) ready_rises++;

  // STIMULUS HELPERS
  // Inputs change only between clock edges, 30 ns or more away from them.
  task automatic edges(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edge(real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic sleep();
    after_edge(150);
    pd = 1'b1;
    edges(2);
  endtask

  task automatic release_reset();
    after_edge(50);
    pd      = 1'b0;
    bias_ok = 1'b1;
  endtask

  task automatic disc_pulse(real width);
    after_edge(30);
    disc = 1'b1;
    #(width) disc = 1'b0;
  endtask

  // RANDOM INPUTS
  int seed = RANDOM_SEED;

  function automatic bit chance(int per_mille);
    return ($unsigned($random(seed)) % 1000) < per_mille;
  endfunction

  task automatic random_step();
    if (pd) begin
      if (chance(200)) pd = 1'b0;
    end else if (chance(8)) pd = 1'b1;

    if (!bias_ok) begin
      if (chance(250)) bias_ok = 1'b1;
    end else if (chance(5)) bias_ok = 1'b0;

    if (chance(200)) disc = ~disc;
    if (chance(80))  hold = ~hold;
    if (chance(40))  gain = $unsigned($random(seed)) % 16;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (N_WAKE < 3) $fatal(1, "N_WAKE must be 3 or more, so that FILT_H has a gated edge");

    pd      = 1'b1;
    bias_ok = 1'b1;
    disc    = 1'b0;
    hold    = 1'b0;
    gain    = 4'd5;
    edges(3);

    // WAKE FROM PD
    scenario = "wake from PD";
    release_reset();
    #40 gain = 4'd9;
    edges(FILT_EDGE);
    #30;
    expect_that(model_filt && !model_ready, "the model has not raised FILT_H alone");
    edges(4);
    expect_that(model_ready, "the model is not ready");
    disc_pulse(60);

    // SLEEP DURING THE COUNT
    scenario = "sleep during the count";
    sleep();
    release_reset();
    edges(2 + N_WAKE / 2);
    #150 pd = 1'b1;
    edges(2);
    release_reset();
    edges(FILT_EDGE);
    #30;
    expect_that(model_filt && !model_ready, "the model has not raised FILT_H alone");
    pd = 1'b1;
    edges(2);
    release_reset();
    edges(READY_EDGE + 2);
    expect_that(model_ready, "the model is not ready after the count restarted");

    // BIAS_OK LOST WHILE AWAKE
    scenario = "BIAS_OK lost while awake";
    disc_pulse(40);
    after_edge(150);
    bias_ok = 1'b0;
    disc_pulse(20);
    edges(2);
    after_edge(50);
    bias_ok = 1'b1;
    edges(READY_EDGE + 2);
    expect_that(model_ready, "the model is not ready after BIAS_OK returned");

    scenario = "BIAS_OK lost during the count";
    sleep();
    release_reset();
    edges(2 + N_WAKE - 1);
    #150 bias_ok = 1'b0;
    edges(2);
    after_edge(50);
    bias_ok = 1'b1;
    edges(READY_EDGE + 2);

    scenario = "BIAS_OK low while PD falls";
    after_edge(150);
    bias_ok = 1'b0;
    after_edge(50);
    pd = 1'b1;
    after_edge(50);
    pd = 1'b0;
    edges(READY_EDGE + 2);
    expect_that(!model_ready, "the model wakes without BIAS_OK");
    after_edge(150);
    bias_ok = 1'b1;
    edges(READY_EDGE + 2);

    // DISC HIGH WHEN READY RISES
    // The first pulse starts 50 ns before READY and must be dropped, and the second must pass.
    scenario = "DISC high when READY rises";
    sleep();
    release_reset();
    edges(READY_EDGE - 1);
    #150 disc = 1'b1;
    trig_pulses = 0;
    edges(1);
    #80;
    expect_that(model_ready && disc, "READY did not rise during the pulse");
    disc = 1'b0;
    edges(1);
    expect_that(trig_pulses == 0, "the pulse running at READY reached TRIG");
    disc_pulse(60);
    edges(1);
    expect_that(trig_pulses == 1, "TRIG did not give exactly one pulse");

    scenario = "DISC high across the whole count";
    sleep();
    after_edge(60);
    disc = 1'b1;
    release_reset();
    trig_pulses = 0;
    edges(READY_EDGE + 3);
    #40 disc = 1'b0;
    disc_pulse(60);
    edges(1);
    expect_that(trig_pulses == 1, "TRIG did not give exactly the pulse after READY");

    // HOLD DURING THE WAKE
    scenario = "HOLD during the wake";
    sleep();
    #30 hold = 1'b1;
    release_reset();
    edges(FILT_EDGE);
    #30;
    expect_that(model_track && !model_ready, "TRACK did not rise with FILT_H under HOLD");
    edges(3);
    #30;
    expect_that(model_ready && !model_track, "HOLD did not act once ready");
    hold = 1'b0;
    after_edge(60);
    hold = 1'b1;
    #40 hold = 1'b0;

    // GAIN CODE CHANGED WHILE READY
    scenario = "gain code changed while ready";
    sleep();
    #30 gain = 4'd3;
    release_reset();
    edges(READY_EDGE + 1);
    #60 gain = 4'd12;
    edges(3);
    #70 gain = 4'd7;
    edges(2);
    expect_that(gain_held === 4'd3, "the code changed while ready reached gain_held");
    sleep();
    #30 gain = 4'd1;
    release_reset();
    #90 gain = 4'd14;
    edges(READY_EDGE + 1);
    #60 gain = 4'd2;
    edges(2);
    expect_that(gain_held === 4'd14, "the code at the second wake was not held");

    // RANDOM INPUTS
    scenario = "random inputs";
    trig_pulses = 0;
    ready_rises = 0;
    repeat (RANDOM_CYCLES) begin
      @(posedge clk);
      #30 random_step();
      #40 random_step();
      #60 random_step();
      #40 random_step();
    end
    expect_that(ready_rises >= 20 && trig_pulses >= 20, "the random inputs woke or triggered too seldom");
    $display("random inputs: %0d wakes, %0d trigger pulses", ready_rises, trig_pulses);

    edges(2);
    $display("N_WAKE %0d: %0d checks", N_WAKE, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
