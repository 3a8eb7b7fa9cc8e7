// PRBS7 word generator, x^7 + x^6 + 1, sixteen bits a cycle.
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] data  // bit 0 earliest
);

  // Fibonacci LFSR as in dqslice.prbs: the new bit is s[6] ^ s[5] and
  // shifts in at bit 0, so bit 5 is six bits back and bit 6 seven back.
  function automatic logic [22:0] step_word(input logic [6:0] seed);
    logic [6:0]  state;
    logic [15:0] word;
    logic        next;
    state = seed;
    for (int i = 0; i < 16; i++) begin
      next    = state[6] ^ state[5];
      state   = {state[5:0], next};
      word[i] = next;
    end
    return {state, word};
  endfunction

  localparam logic [6:0]  SEED  = 7'h7f;
  localparam logic [22:0] FIRST = step_word(SEED);

  logic [6:0] state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= FIRST[22:16];
      data  <= FIRST[15:0];
    end else if (enable) begin
      {state, data} <= step_word(state);
    end
  end

endmodule
