// Sinc3 decimator by 64 for the modulator's one-bit stream.
module sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        din,     // 1 = +1, 0 = -1
  output logic [19:0] dout,    // two's complement, +-262144 at full scale
  output logic        valid
);

  // Modulo-2^20 arithmetic: every word the filter can produce fits 20 bits, so the
  // integrators may wrap.
  localparam int W = 20;

  logic [W-1:0] acc1, acc2, acc3;
  logic [W-1:0] acc1_next, acc2_next, acc3_next;
  logic [W-1:0] dly1, dly2, dly3;
  logic [W-1:0] diff1, diff2, diff3;
  logic [5:0]   phase;

  // INTEGRATORS
  always_comb begin
    acc1_next = acc1 + (din ? W'(1) : {W{1'b1}});
    acc2_next = acc2 + acc1_next;
    acc3_next = acc3 + acc2_next;
  end

  // COMBS
  always_comb begin
    diff1 = acc3_next - dly1;
    diff2 = diff1 - dly2;
    diff3 = diff2 - dly3;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1  <= '0;
      acc2  <= '0;
      acc3  <= '0;
      dly1  <= '0;
      dly2  <= '0;
      dly3  <= '0;
      phase <= '0;
      dout  <= '0;
      valid <= 1'b0;
    end else begin
      acc1  <= acc1_next;
      acc2  <= acc2_next;
      acc3  <= acc3_next;
      phase <= phase + 6'd1;
      valid <= (phase == 6'd63);
      if (phase == 6'd63) begin
        dly1 <= acc3_next;
        dly2 <= diff1;
        dly3 <= diff2;
        dout <= diff3;
      end
    end
  end

endmodule
