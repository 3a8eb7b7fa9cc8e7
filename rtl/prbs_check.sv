// Self-synchronising PRBS7 checker on sixteen-bit words with a run-length guard.
module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        valid,
  input  logic [15:0] data,     // bit 0 earliest
  output logic [15:0] errors,   // saturating, three cycles behind the word
  output logic [15:0] checked,  // saturating, three cycles behind the word
  output logic        settled   // no word in flight
);

  logic [6:0] history;  // last seven bits, bit 6 the latest
  logic       primed;   // history holds real bits

  // FLAGS OF ONE WORD
  // Bit 7 + k of each stream is word bit k. Unknown history reads as zero
  // where it must not extend a run of ones and as one where it must not
  // extend a run of zeros.
  function automatic logic [47:0] word_flags(input logic [15:0] word, input logic [6:0] last,
                                             input logic known);
    logic [22:0] ones;
    logic [22:0] zeros;

    // RUNS: PRBS7 holds at most 7 ones or 6 zeros in a row
    ones  = {word, known ? last : 7'h00};
    zeros = {word, known ? last : 7'h7f};
    ones  = ones & ones >> 1;
    ones  = ones & ones >> 2;
    zeros = zeros | zeros >> 1;
    zeros = zeros | zeros >> 2;

    // PREDICTION: b[n] = b[n-6] ^ b[n-7]
    return {(word ^ {word[9:0], last[6:1]} ^ {word[8:0], last}) & (known ? 16'hffff : 16'hff80),
            16'(ones & ones >> 4), ~16'((zeros | zeros >> 3) >> 1)};
  endfunction

  function automatic logic [15:0] saturate(input logic [16:0] sum);
    return sum[16] ? 16'hffff : sum[15:0];
  endfunction

  // PIPELINE
  // The word is registered, its flags are counted in three groups, and the
  // count is added, so that no core cycle holds the whole sum. A restart
  // clears the totals at once; its word is added three cycles later.
  logic        word_valid;
  logic        word_known;
  logic [15:0] word_data;
  logic [6:0]  word_last;
  logic        count_valid;
  logic        count_known;
  logic [4:0]  count_group [3];
  logic        sum_valid;
  logic        sum_known;
  logic [5:0]  sum;
  logic [47:0] flags;
  logic [15:0] group [3];

  // Icarus miscounts $countones of an expression, so each group is a variable.
  assign flags    = word_flags(word_data, word_last, word_known);
  assign group[0] = flags[15:0];
  assign group[1] = flags[31:16];
  assign group[2] = flags[47:32];
  assign settled  = !(word_valid || count_valid || sum_valid);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      primed      <= 1'b0;
      word_valid  <= 1'b0;
      word_known  <= 1'b0;
      word_data   <= '0;
      word_last   <= '0;
      count_valid <= 1'b0;
      count_known <= 1'b0;
      for (int g = 0; g < 3; g++)
        count_group[g] <= '0;
      sum_valid   <= 1'b0;
      sum_known   <= 1'b0;
      sum         <= '0;
      errors      <= '0;
      checked     <= '0;
    end else begin
      word_valid <= valid;
      if (valid) begin
        history    <= data[15:9];
        primed     <= 1'b1;
        word_known <= primed && !restart;
        word_data  <= data;
        word_last  <= history;
      end else if (restart) begin
        history <= '0;
        primed  <= 1'b0;
      end

      count_valid <= word_valid;
      count_known <= word_known;
      if (word_valid)
        for (int g = 0; g < 3; g++)
          count_group[g] <= 5'($countones(group[g]));

      sum_valid <= count_valid;
      sum_known <= count_known;
      if (count_valid)
        sum <= 6'(count_group[0]) + 6'(count_group[1]) + 6'(count_group[2]);

      if (restart) begin
        errors  <= '0;
        checked <= '0;
      end else if (sum_valid) begin
        errors  <= saturate({1'b0, errors} + 17'(sum));
        checked <= saturate({1'b0, checked} + (sum_known ? 17'd16 : 17'd9));
      end
    end
  end

endmodule
