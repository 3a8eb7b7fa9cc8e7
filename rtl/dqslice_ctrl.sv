// Logic of the byte: registers, ZQ calibration, read training and the word paths.
module dqslice_ctrl (
  input  logic          clk,          // core, 125 MHz
  input  logic          rst_n,

  // register bus
  input  logic [7:0]    reg_addr,
  input  logic [31:0]   reg_wdata,
  input  logic          reg_write,
  output logic [31:0]   reg_rdata,

  // write path
  input  logic          tx_clk,       // ser8 clk_div4
  input  logic [127:0]  wr_data,
  output logic [63:0]   tx_d,

  // read path
  input  logic [7:0]    rx_clk,       // deser8 clk_div4 of each DQ
  input  logic [63:0]   rx_q,
  output logic [127:0]  rd_data,
  output logic [7:0]    rd_valid,

  // analog codes
  output logic [6:0]    dqs_code,
  output logic          dqs_swap,
  output logic [23:0]   boost,
  output logic [47:0]   vref,
  output logic          lfeq_en,
  output logic          odt_en,
  output logic          drv_oe,
  output logic [5:0]    pu_trim,
  output logic [5:0]    pd_trim,

  // ZQ comparator and replicas
  input  logic          zq_cmp,
  output logic          zq_cmp_sel,
  output logic          zq_pu_en,
  output logic          zq_pd_en,

  // marker pattern request to the DRAM
  output logic          marker_req,
  input  logic          marker_ack
);

  localparam int DQ         = 8;
  localparam int CODE_WIDTH = 7;

  logic                         prbs_tx;
  logic                         prbs_rx;
  logic                         zq_start;
  logic                         train_start;
  logic                         monitor_clear;
  logic                         zq_busy;
  logic                         zq_done;
  logic                         zq_fail;
  logic [5:0]                   zq_pu_code;
  logic [5:0]                   zq_pd_code;
  logic                         train_busy;
  logic                         train_done;
  logic                         byte_fail;
  logic                         timeout;
  logic [DQ-1:0]                bit_fail;
  logic [DQ-1:0]                slip_fail;
  logic [DQ-1:0]                bit_clipped;
  logic [CODE_WIDTH-1:0]        train_dqs_code;
  logic                         train_dqs_swap;
  logic [CODE_WIDTH:0]          byte_width;
  logic [3*DQ-1:0]              train_boost;
  logic [6*DQ-1:0]              train_vref;
  logic [(CODE_WIDTH+1)*DQ-1:0] bit_width;
  logic [7*DQ-1:0]              bit_height;
  logic [16*DQ-1:0]             monitor_errors;
  logic [DQ-1:0]                slip;
  logic [15:0]                  prbs_word;

  regs #(.DQ(DQ), .CODE_WIDTH(CODE_WIDTH)) u_regs (
    .clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .lfeq_en, .odt_en, .drv_oe, .prbs_tx, .prbs_rx, .zq_start, .train_start, .monitor_clear,
    .zq_busy, .zq_done, .zq_fail, .zq_pu_code, .zq_pd_code,
    .train_busy, .train_done, .byte_fail, .timeout, .bit_fail, .slip_fail,
    .train_dqs_code, .train_dqs_swap, .byte_width, .train_boost, .train_vref,
    .bit_clipped, .bit_width, .bit_height, .monitor_errors,
    .pu_trim, .pd_trim, .dqs_code, .dqs_swap, .boost, .vref
  );

  zq_cal u_zq_cal (
    .clk, .rst_n, .start(zq_start), .busy(zq_busy), .done(zq_done), .fail(zq_fail),
    .cmp(zq_cmp), .cmp_sel(zq_cmp_sel), .pu_en(zq_pu_en), .pd_en(zq_pd_en),
    .pu_code(zq_pu_code), .pd_code(zq_pd_code)
  );

  rd_train #(.DQ(DQ), .CODE_WIDTH(CODE_WIDTH)) u_rd_train (
    .clk, .rst_n, .start(train_start), .busy(train_busy), .done(train_done),
    .rx_data(rd_data), .rx_valid(rd_valid),
    .dqs_code(train_dqs_code), .dqs_swap(train_dqs_swap), .boost(train_boost), .vref(train_vref),
    .marker_req, .marker_ack, .slip,
    .bit_fail, .slip_fail, .byte_fail, .timeout, .bit_clipped, .bit_width, .bit_height, .byte_width,
    .monitor(prbs_rx), .monitor_clear, .monitor_errors
  );

  // WRITE PATH
  prbs_gen u_prbs_gen (.clk, .rst_n, .enable(prbs_tx), .data(prbs_word));

  for (genvar i = 0; i < DQ; i++) begin : g_dq
    tx_2to1 u_tx (
      .clk, .rst_n, .data(prbs_tx ? prbs_word : wr_data[16*i +: 16]),
      .tx_clk, .d(tx_d[8*i +: 8])
    );

    rx_1to2 u_rx (
      .rx_clk(rx_clk[i]), .q(rx_q[8*i +: 8]), .clk, .rst_n, .slip(slip[i]),
      .data(rd_data[16*i +: 16]), .valid(rd_valid[i])
    );
  end

endmodule
