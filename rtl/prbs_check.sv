// Self-synchronising PRBS7 checker on sixteen-bit words with a run-length guard.
module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        valid,
  input  logic [15:0] data,     // bit 0 earliest
  output logic [15:0] errors,   // saturating
  output logic [15:0] checked   // saturating
);

  logic [6:0] history;  // last seven bits, bit 6 the latest
  logic       primed;   // history holds real bits

  // STREAM VIEWS
  // Bit 7 + k of each view is data bit k. Unknown history reads as zero
  // where it must not extend a run of ones and as one where it must not
  // extend a run of zeros.
  logic        known;
  logic [22:0] stream;
  logic [22:0] stream_ones;
  logic [22:0] stream_zeros;
  logic [22:0] stream_known;

  assign known        = primed && !restart;
  assign stream       = {data, history};
  assign stream_ones  = {data, known ? history : 7'h00};
  assign stream_zeros = {data, known ? history : 7'h7f};
  assign stream_known = {16'hffff, {7{known}}};

  // PREDICTION: b[n] = b[n-6] ^ b[n-7]
  logic [15:0] usable;
  logic [15:0] mismatch;

  assign usable   = stream_known[16:1] & stream_known[15:0];
  assign mismatch = (data ^ stream[16:1] ^ stream[15:0]) & usable;

  // RUNS: PRBS7 holds at most 7 ones or 6 zeros in a row
  logic [15:0] long_ones;
  logic [15:0] long_zeros;

  assign long_ones  = stream_ones[22:7] & stream_ones[21:6] & stream_ones[20:5] &
                      stream_ones[19:4] & stream_ones[18:3] & stream_ones[17:2] &
                      stream_ones[16:1] & stream_ones[15:0];
  assign long_zeros = ~(stream_zeros[22:7] | stream_zeros[21:6] | stream_zeros[20:5] |
                        stream_zeros[19:4] | stream_zeros[18:3] | stream_zeros[17:2] |
                        stream_zeros[16:1]);

  // COUNTS
  logic [5:0]  word_errors;
  logic [4:0]  word_checked;
  logic [16:0] error_sum;
  logic [16:0] checked_sum;

  assign word_errors  = 6'($countones(mismatch)) + 6'($countones(long_ones)) +
                        6'($countones(long_zeros));
  assign word_checked = 5'($countones(usable));
  assign error_sum    = (restart ? 17'd0 : {1'b0, errors}) + 17'(word_errors);
  assign checked_sum  = (restart ? 17'd0 : {1'b0, checked}) + 17'(word_checked);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      primed  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end else if (valid) begin
      history <= data[15:9];
      primed  <= 1'b1;
      errors  <= error_sum[16] ? 16'hffff : error_sum[15:0];
      checked <= checked_sum[16] ? 16'hffff : checked_sum[15:0];
    end else if (restart) begin
      history <= '0;
      primed  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end
  end

endmodule
