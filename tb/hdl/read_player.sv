// rd_train with a word buffer that the cocotb bench fills ahead of the core clock.
`timescale 1ns/1ps
module read_player #(
  parameter int DQ        = 8,
  parameter int DEPTH     = 64,
  parameter int ACK_DELAY = 3,
  parameter int PERIOD_PS = 8000
);

  logic                  clk;
  logic                  rst_n;
  logic                  start;
  logic                  busy;
  logic                  done;
  logic [DQ-1:0]         rx_valid;
  logic [16*DQ-1:0]      rx_data;
  logic [6:0]            dqs_code;
  logic                  dqs_swap;
  logic [3*DQ-1:0]       boost;
  logic [6*DQ-1:0]       vref;
  logic                  marker_req;
  logic                  marker_ack;
  logic [DQ-1:0]         slip;
  logic [DQ-1:0]         bit_fail;
  logic [DQ-1:0]         slip_fail;
  logic                  byte_fail;
  logic                  timeout;
  logic [DQ-1:0]         bit_clipped;
  logic [8*DQ-1:0]       bit_width;
  logic [7*DQ-1:0]       bit_height;
  logic [7:0]            byte_width;
  logic [16*DQ-1:0]      monitor_errors;

  // CORE CLOCK
  // Kept in the simulator, so that Python wakes only when the codes move.
  initial clk = 1'b0;
  always #(PERIOD_PS / 2 * 1ps) clk = ~clk;

  // WORD BUFFER
  // The word at rising edge n (counted from reset release) is slot (n - 1) % DEPTH, and slot s sits
  // at bit 16*DQ*s. The buffer is one vector, so that the bench fills it with one write.
  logic [16*DQ*DEPTH-1:0] words;
  logic [31:0]           edges;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= '0;
    else
      edges <= edges + 32'd1;

  assign rx_data = words[16*DQ*(edges % DEPTH) +: 16*DQ];

  // DRAM ANSWER
  // The DRAM acknowledges the marker request a few cycles late.
  logic [ACK_DELAY-1:0]  ack_line;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ack_line <= '0;
    else
      ack_line <= {ack_line, marker_req};

  assign marker_ack = ack_line[ACK_DELAY-1];

  // Everything the bench answers to, in one vector to watch.
  logic [7+1+9*DQ+DQ+2-1:0] watch;
  assign watch = {dqs_code, dqs_swap, boost, vref, slip, marker_ack, done};

  rd_train #(.DQ(DQ)) train (
    .clk, .rst_n, .start, .busy, .done, .rx_data, .rx_valid, .dqs_code, .dqs_swap, .boost, .vref,
    .marker_req, .marker_ack, .slip, .bit_fail, .slip_fail, .byte_fail, .timeout, .bit_clipped,
    .bit_width, .bit_height, .byte_width, .monitor(1'b0), .monitor_clear(1'b0), .monitor_errors
  );

endmodule
