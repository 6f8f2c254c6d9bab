// Sinc3 decimator by 16 for the modulator's bitstream.
module atrivo_decim (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               bs,
  output logic signed [12:0] dout,
  output logic               dout_valid
);

  // The sinc3 sum spans -4096 to +4096, so the integrators and combs carry 14 bits. They wrap
  // modulo 2^14, which leaves every comb output exact because each true sum fits in 14 bits.
  localparam int Width = 14;

  logic                    sampled;
  logic signed [Width-1:0] step;
  logic signed [Width-1:0] integ1, integ2, integ3;
  logic signed [Width-1:0] delay1, delay2, delay3;
  logic signed [Width-1:0] comb1, comb2, comb3;
  logic signed [12:0]      limited;
  logic [3:0]              phase;

  // INPUT SAMPLE
  // The comparator changes bs shortly after the rising edge of clk and holds it until its next decision,
  // so bs is taken on the falling edge, in the middle of that window. A data register needs no reset.
  always_ff @(negedge clk) sampled <= bs;

  // INTEGRATORS
  assign step = sampled ? Width'(1) : -Width'(1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + step;
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // COMBS
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // SATURATION
  // Only +4096 leaves 13 bits. It shows as bits 13 and 12 differing, and is held at +4095.
  assign limited = (comb3[13] != comb3[12]) ? {comb3[13], {12{~comb3[13]}}} : comb3[12:0];

  // DECIMATION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= '0;
      delay1     <= '0;
      delay2     <= '0;
      delay3     <= '0;
      dout       <= '0;
      dout_valid <= 1'b0;
    end else begin
      phase      <= phase + 4'd1;
      dout_valid <= (phase == 4'd15);
      if (phase == 4'd15) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        dout   <= limited;
      end
    end
  end

endmodule
