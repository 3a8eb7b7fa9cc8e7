// Register bank: controls, trained codes with overrides, flags and counters.
module regs #(
  parameter int DQ         = 8,
  parameter int CODE_WIDTH = 7
) (
  input  logic                         clk,
  input  logic                         rst_n,

  input  logic [7:0]                   reg_addr,
  input  logic [31:0]                  reg_wdata,
  input  logic                         reg_write,
  output logic [31:0]                  reg_rdata,

  // controls
  output logic                         lfeq_en,
  output logic                         odt_en,
  output logic                         drv_oe,
  output logic                         prbs_tx,
  output logic                         prbs_rx,
  output logic                         zq_start,
  output logic                         train_start,
  output logic                         monitor_clear,

  // ZQ calibration
  input  logic                         zq_busy,
  input  logic                         zq_done,
  input  logic                         zq_fail,
  input  logic [5:0]                   zq_pu_code,
  input  logic [5:0]                   zq_pd_code,

  // read training
  input  logic                         train_busy,
  input  logic                         train_done,
  input  logic                         byte_fail,
  input  logic                         timeout,
  input  logic [DQ-1:0]                bit_fail,
  input  logic [DQ-1:0]                slip_fail,
  input  logic [CODE_WIDTH-1:0]        train_dqs_code,
  input  logic                         train_dqs_swap,
  input  logic [CODE_WIDTH:0]          byte_width,
  input  logic [3*DQ-1:0]              train_boost,
  input  logic [6*DQ-1:0]              train_vref,
  input  logic [DQ-1:0]                bit_clipped,
  input  logic [(CODE_WIDTH+1)*DQ-1:0] bit_width,
  input  logic [7*DQ-1:0]              bit_height,
  input  logic [16*DQ-1:0]             monitor_errors,

  // codes in use
  output logic [5:0]                   pu_trim,
  output logic [5:0]                   pd_trim,
  output logic [CODE_WIDTH-1:0]        dqs_code,
  output logic                         dqs_swap,
  output logic [3*DQ-1:0]              boost,
  output logic [6*DQ-1:0]              vref
);

  // ADDRESS MAP
  localparam logic [7:0] ADDR_CONTROL      = 8'h00;
  localparam logic [7:0] ADDR_COMMAND      = 8'h01;
  localparam logic [7:0] ADDR_STATUS       = 8'h02;
  localparam logic [7:0] ADDR_ZQ           = 8'h03;
  localparam logic [7:0] ADDR_ZQ_OVERRIDE  = 8'h04;
  localparam logic [7:0] ADDR_DQS          = 8'h05;
  localparam logic [7:0] ADDR_DQS_OVERRIDE = 8'h06;
  localparam logic [7:0] ADDR_CYCLES       = 8'h07;
  localparam logic [7:0] ADDR_BIT          = 8'h10;
  localparam logic [7:0] ADDR_BIT_OVERRIDE = 8'h18;
  localparam logic [7:0] ADDR_ERRORS       = 8'h20;

  initial begin
    if (DQ > 8 || CODE_WIDTH > 8)
      $fatal(1, "regs: the map holds at most 8 DQ and an 8-bit delay code");
  end

  // WRITABLE REGISTERS
  logic [4:0]            control;
  logic                  zq_override;
  logic [5:0]            pu_override;
  logic [5:0]            pd_override;
  logic                  dqs_override;
  logic [CODE_WIDTH-1:0] dqs_code_override;
  logic                  dqs_swap_override;
  logic [DQ-1:0]         bit_override;
  logic [2:0]            boost_override [DQ];
  logic [5:0]            vref_override  [DQ];
  logic [23:0]           cycles;

  assign {prbs_rx, prbs_tx, drv_oe, odt_en, lfeq_en} = control;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control           <= 5'b00001;
      zq_override       <= 1'b0;
      pu_override       <= '0;
      pd_override       <= '0;
      dqs_override      <= 1'b0;
      dqs_code_override <= '0;
      dqs_swap_override <= 1'b0;
      bit_override      <= '0;
      zq_start          <= 1'b0;
      train_start       <= 1'b0;
      monitor_clear     <= 1'b0;
      for (int i = 0; i < DQ; i++) begin
        boost_override[i] <= '0;
        vref_override[i]  <= '0;
      end
    end else begin
      zq_start      <= reg_write && reg_addr == ADDR_COMMAND && reg_wdata[0];
      train_start   <= reg_write && reg_addr == ADDR_COMMAND && reg_wdata[1];
      monitor_clear <= reg_write && reg_addr == ADDR_COMMAND && reg_wdata[2];
      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL:
            control <= reg_wdata[4:0];
          ADDR_ZQ_OVERRIDE: begin
            zq_override <= reg_wdata[31];
            pu_override <= reg_wdata[5:0];
            pd_override <= reg_wdata[13:8];
          end
          ADDR_DQS_OVERRIDE: begin
            dqs_override      <= reg_wdata[31];
            dqs_code_override <= reg_wdata[CODE_WIDTH-1:0];
            dqs_swap_override <= reg_wdata[8];
          end
          default: ;
        endcase
        for (int i = 0; i < DQ; i++) begin
          if (reg_addr == ADDR_BIT_OVERRIDE + 8'(i)) begin
            bit_override[i]   <= reg_wdata[31];
            boost_override[i] <= reg_wdata[2:0];
            vref_override[i]  <= reg_wdata[13:8];
          end
        end
      end
    end
  end

  // TRAINING CYCLE COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cycles <= '0;
    else if (train_start)
      cycles <= '0;
    else if (train_busy && cycles != '1)
      cycles <= cycles + 24'd1;
  end

  // CODES IN USE
  assign pu_trim  = zq_override ? pu_override : zq_pu_code;
  assign pd_trim  = zq_override ? pd_override : zq_pd_code;
  assign dqs_code = dqs_override ? dqs_code_override : train_dqs_code;
  assign dqs_swap = dqs_override ? dqs_swap_override : train_dqs_swap;

  for (genvar i = 0; i < DQ; i++) begin : g_bit
    assign boost[3*i +: 3] = bit_override[i] ? boost_override[i] : train_boost[3*i +: 3];
    assign vref[6*i +: 6]  = bit_override[i] ? vref_override[i] : train_vref[6*i +: 6];
  end

  // READ BACK
  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    case (reg_addr)
      ADDR_CONTROL:      read_value[4:0] = control;
      ADDR_STATUS: begin
        read_value[6:0]       = {timeout, byte_fail, train_done, train_busy, zq_fail, zq_done, zq_busy};
        read_value[8 +: DQ]   = bit_fail;
        read_value[16 +: DQ]  = slip_fail;
      end
      ADDR_ZQ:           read_value[13:0] = {2'b00, pd_trim, 2'b00, pu_trim};
      ADDR_ZQ_OVERRIDE:  read_value = {zq_override, 17'd0, pd_override, 2'b00, pu_override};
      ADDR_DQS: begin
        read_value[CODE_WIDTH-1:0]  = dqs_code;
        read_value[8]               = dqs_swap;
        read_value[16 +: CODE_WIDTH+1] = byte_width;
      end
      ADDR_DQS_OVERRIDE: begin
        read_value[CODE_WIDTH-1:0] = dqs_code_override;
        read_value[8]              = dqs_swap_override;
        read_value[31]             = dqs_override;
      end
      ADDR_CYCLES:       read_value[23:0] = cycles;
      default: begin
        for (int i = 0; i < DQ; i++) begin
          if (reg_addr == ADDR_BIT + 8'(i)) begin
            read_value[2:0]                 = boost[3*i +: 3];
            read_value[13:8]                = vref[6*i +: 6];
            read_value[16 +: CODE_WIDTH+1]  = bit_width[(CODE_WIDTH+1)*i +: CODE_WIDTH+1];
            read_value[30:24]               = bit_height[7*i +: 7];
            read_value[31]                  = bit_clipped[i];
          end
          if (reg_addr == ADDR_BIT_OVERRIDE + 8'(i)) begin
            read_value[2:0]  = boost_override[i];
            read_value[13:8] = vref_override[i];
            read_value[31]   = bit_override[i];
          end
          if (reg_addr == ADDR_ERRORS + 8'(i))
            read_value[15:0] = monitor_errors[16*i +: 16];
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule
