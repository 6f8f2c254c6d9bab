`timescale 1ns / 1ps

module atrivo_decim_tb;

  localparam int Ratio       = 16;
  localparam int Taps        = 46;
  localparam int Latency     = 3;     // the newest bit of a word was integrated three rising edges before its strobe
  localparam real DriveDelay = 2.0;   // ns after the rising edge, as the comparator and a reset synchroniser give
  localparam int ModelWords  = 4096;
  localparam int ResetClocks = 8;
  localparam int MaxReports  = 10;

  // RUNS AFTER THE SECOND RESET
  // Levels and lengths of the runs, and the words they give from a cleared decimator. Each word is the sum
  // of the kernel's taps with the signs of the bits in its window (zero before the release), with +4096
  // held at +4095. The words were worked out apart from this bench, not by its convolution.
  localparam int Runs       = 5;
  localparam int TypedWords = 36;

  logic run_level  [Runs] = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b0};
  int   run_length [Runs] = '{128, 128, 100, 100, 128};
  int   typed [TypedWords] = '{
    -455, -3130, -4095, -4096, -4096, -4096, -4096, -4096,
    -3186, 2164, 4094, 4095, 4095, 4095, 4095, 4095,
    3186, -2164, -4094, -4096, -4096, -4096, -3766, 764,
    4026, 4095, 4095, 4095, 4026, 764, -3766, -4096,
    -4096, -4096, -4096, -4096
  };

  logic               clk;
  logic               rst_n;
  logic               model_reset;
  logic               model_bs;
  logic               bs;
  logic signed [12:0] dout;
  logic               dout_valid;

  int kernel [Taps];
  int history [Taps + Latency];   // newest first, +1 or -1, and 0 before the reset release
  int clocks;                     // rising edges since the reset release
  logic sampled_bit;              // bs as the decimator took it on the last falling edge
  logic reset_at_edge;            // rst_n as the decimator saw it on the last rising edge
  int typed_index = -1;
  int words = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int unknown_inputs = 0;
  int reports = 0;

  initial begin
    clk = 1'b0;
    forever #31.25 clk = ~clk;
  end

  atrivo_model model (
    .clk   (clk),
    .reset (model_reset),
    .bs    (model_bs)
  );

  atrivo_decim dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .bs         (bs),
    .dout       (dout),
    .dout_valid (dout_valid)
  );

  // REFERENCE
  function automatic void build_kernel();
    int box2 [2 * Ratio - 1];
    foreach (box2[i]) box2[i] = 0;
    foreach (kernel[i]) kernel[i] = 0;
    for (int i = 0; i < Ratio; i++)
      for (int j = 0; j < Ratio; j++)
        box2[i + j] += 1;
    for (int i = 0; i < 2 * Ratio - 1; i++)
      for (int j = 0; j < Ratio; j++)
        kernel[i + j] += box2[i];
  endfunction

  function automatic int convolution();
    int sum = 0;
    for (int tap = 0; tap < Taps; tap++)
      sum += kernel[tap] * history[tap + Latency];
    return (sum > 4095) ? 4095 : sum;
  endfunction

  // CHECKS AT EACH FALLING EDGE
  // The outputs then show the rising edge just passed. It integrated the bit taken on the falling edge
  // before it.
  task automatic complain(input string what, input int expected);
    if (reports < MaxReports)
      $display("%0t ns: %s, got %0d (valid %b), expected %0d", $time, what, dout, dout_valid, expected);
    reports++;
  endtask

  task automatic check_edge();
    logic [13:0] outputs;
    bit          wrong;
    int          expected;

    outputs = {dout_valid, dout};
    for (int i = 0; i < 14; i++)
      if ($isunknown(outputs[i])) unknown_outputs++;
    if ($isunknown(bs)) unknown_inputs++;

    // An asynchronous reset since the rising edge has cleared its word too.
    if (reset_at_edge !== 1'b1 || rst_n !== 1'b1) begin
      if (dout_valid !== 1'b0) begin
        failures++;
        complain("strobe in reset", 0);
      end
      clocks = 0;
      foreach (history[i]) history[i] = 0;
      return;
    end

    for (int i = Taps + Latency - 1; i > 0; i--) history[i] = history[i - 1];
    history[0] = sampled_bit ? 1 : -1;

    if (dout_valid !== (clocks % Ratio == Ratio - 1)) begin
      failures++;
      complain(dout_valid === 1'b1 ? "extra strobe" : "missing strobe", 0);
    end else if (dout_valid) begin
      words++;
      wrong = 1'b0;
      expected = convolution();
      if (int'(dout) !== expected) begin
        wrong = 1'b1;
        complain("word differs from the convolution", expected);
      end
      if (typed_index >= 0 && typed_index < TypedWords) begin
        if (int'(dout) !== typed[typed_index]) begin
          wrong = 1'b1;
          complain($sformatf("word %0d of the runs differs from its typed-in value", typed_index),
                   typed[typed_index]);
        end
        typed_index++;
      end
      if (wrong) failures++;
    end
    clocks++;
  endtask

  task automatic cycle(input logic next_rst_n, input bit from_model, input logic level);
    @(posedge clk);
    reset_at_edge = rst_n;
    #(DriveDelay);
    rst_n = next_rst_n;
    bs = from_model ? model_bs : level;
    @(negedge clk);
    check_edge();
    sampled_bit = bs;
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    model_reset = 1'b1;
    bs = 1'b0;
    build_kernel();

    repeat (ResetClocks) cycle(1'b0, 1'b0, 1'b0);
    model_reset = 1'b0;
    repeat (ModelWords * Ratio) cycle(1'b1, 1'b1, 1'b0);

    repeat (ResetClocks) cycle(1'b0, 1'b0, 1'b0);
    typed_index = 0;
    for (int run = 0; run < Runs; run++)
      repeat (run_length[run]) cycle(1'b1, 1'b0, run_level[run]);
    repeat (2 * Ratio) cycle(1'b1, 1'b0, 1'b0);

    if (typed_index != TypedWords) begin
      $display("only %0d of %0d typed-in words were seen", typed_index, TypedWords);
      failures += TypedWords - typed_index;
    end
    if (reports > MaxReports) $display("%0d more mismatches not shown", reports - MaxReports);

    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_inputs = %0d", unknown_inputs);
    $finish;
  end

endmodule
