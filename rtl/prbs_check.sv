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

  // ERRORS IN ONE WORD
  // Bit 7 + k of each stream is word bit k. Unknown history reads as zero
  // where it must not extend a run of ones and as one where it must not
  // extend a run of zeros.
  function automatic logic [5:0] word_errors(input logic [15:0] word, input logic [6:0] last,
                                             input logic known);
    logic [22:0] ones;
    logic [22:0] zeros;
    logic [47:0] flags;

    // RUNS: PRBS7 holds at most 7 ones or 6 zeros in a row
    ones  = {word, known ? last : 7'h00};
    zeros = {word, known ? last : 7'h7f};
    ones  = ones & ones >> 1;
    ones  = ones & ones >> 2;
    zeros = zeros | zeros >> 1;
    zeros = zeros | zeros >> 2;

    // PREDICTION: b[n] = b[n-6] ^ b[n-7]
    flags = {(word ^ {word[9:0], last[6:1]} ^ {word[8:0], last}) & (known ? 16'hffff : 16'hff80),
             16'(ones & ones >> 4), ~16'((zeros | zeros >> 3) >> 1)};

    // Icarus miscounts $countones of an expression here, so it takes a variable.
    return 6'($countones(flags));
  endfunction

  function automatic logic [15:0] saturate(input logic [16:0] sum);
    return sum[16] ? 16'hffff : sum[15:0];
  endfunction

  // The word checks sit in the clocked block rather than in continuous
  // assignments, so that a simulator evaluates them on valid words alone.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      primed  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end else if (valid) begin
      history <= data[15:9];
      primed  <= 1'b1;
      errors  <= saturate((restart ? 17'd0 : {1'b0, errors}) +
                          17'(word_errors(data, history, primed && !restart)));
      checked <= saturate((restart ? 17'd0 : {1'b0, checked}) + (primed && !restart ? 17'd16 : 17'd9));
    end else if (restart) begin
      history <= '0;
      primed  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end
  end

endmodule
