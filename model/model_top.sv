// Clock, reset and bitstream record around the modulator model.
`timescale 1ns / 1ps

module model_top;

  logic clk = 1'b0;
  logic reset = 1'b1;
  logic bs;
  integer cycles = 263168;
  integer file;
  string out = "bitstream.txt";
  real peak1 = 0.0, peak2 = 0.0;

  atrivo_model model (.clk(clk), .reset(reset), .bs(bs));

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("out=%s", out));
    file = $fopen(out, "w");
    if (file == 0) begin
      $display("cannot open %s", out);
      $fatal(1);
    end

    // RESET
    repeat (2) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    reset = 1'b0;

    // RECORD
    repeat (cycles) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $fwrite(file, "%0d\n", bs);
      if (model.x1 > peak1) peak1 = model.x1;
      if (-model.x1 > peak1) peak1 = -model.x1;
      if (model.x2 > peak2) peak2 = model.x2;
      if (-model.x2 > peak2) peak2 = -model.x2;
    end
    $fclose(file);
    $display("peak_x1_fs = %.6f", peak1);
    $display("peak_x2_fs = %.6f", peak2);
    $finish;
  end

endmodule
