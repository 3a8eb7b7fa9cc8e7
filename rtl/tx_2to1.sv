// Write words from the core clock to ser8 bytes at twice the rate.
module tx_2to1 (
  input  logic        clk,      // core
  input  logic        rst_n,
  input  logic [15:0] data,     // bit 0 earliest
  input  logic        tx_clk,   // ser8 clk_div4, rising edges aligned with clk
  output logic [7:0]  d         // ser8 d0..d7, d0 earliest
);

  // CORE SIDE
  // The word and a toggle move on every core edge. tx_clk is the same
  // source at twice the rate, so the toggle is read without a synchroniser.
  logic [15:0] word;
  logic        toggle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word   <= '0;
      toggle <= 1'b0;
    end else begin
      word   <= data;
      toggle <= ~toggle;
    end
  end

  // TX RESET RELEASE
  logic [1:0] tx_reset;
  logic       tx_rst_n;

  always_ff @(posedge tx_clk or negedge rst_n) begin
    if (!rst_n)
      tx_reset <= '0;
    else
      tx_reset <= {tx_reset[0], 1'b1};
  end

  assign tx_rst_n = tx_reset[1];

  // BYTE SELECT
  logic       seen;
  logic [7:0] upper;

  always_ff @(posedge tx_clk or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      seen  <= 1'b0;
      upper <= '0;
      d     <= '0;
    end else if (toggle != seen) begin
      seen  <= toggle;
      d     <= word[7:0];
      upper <= word[15:8];
    end else begin
      d     <= upper;
    end
  end

endmodule
