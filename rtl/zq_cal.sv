// ZQ calibration of the pull-up and pull-down trim codes against the 240 ohm resistor.
module zq_cal #(
  parameter int SETTLE = 32   // cycles after each code
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic       busy,
  output logic       done,
  output logic       fail,
  input  logic       cmp,       // asynchronous, 1 above VDDQ/2
  output logic       cmp_sel,   // 0 ZQ pin, 1 replica node
  output logic       pu_en,
  output logic       pd_en,
  output logic [5:0] pu_code,
  output logic [5:0] pd_code
);

  localparam int         COUNT_BITS = $clog2(SETTLE + 1);
  localparam logic [5:0] CODE_MID   = 6'd32;

  initial begin
    if (SETTLE < 6)
      $fatal(1, "zq_cal: SETTLE must cover the synchroniser and the three samples");
  end

  typedef enum logic [1:0] {S_IDLE, S_PULL_UP, S_PULL_DOWN, S_DONE} state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] wait_count;

  // COMPARATOR SYNCHRONISER AND VOTE
  logic       cmp_meta;
  logic       cmp_sync;
  logic [2:0] samples;
  logic       above;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
      samples  <= '0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
      samples  <= {samples[1:0], cmp_sync};
    end
  end

  assign above = (samples[0] & samples[1]) | (samples[1] & samples[2]) | (samples[0] & samples[2]);

  // SEARCH
  // Each phase steps its code up from 0 and stops at the first code whose
  // vote crosses. A comparator that never crosses, or has crossed already at
  // code 0, fails the calibration after at most 64 codes.
  logic settled;

  assign settled = wait_count == COUNT_BITS'(1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      wait_count <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      cmp_sel    <= 1'b0;
      pu_en      <= 1'b0;
      pd_en      <= 1'b0;
      pu_code    <= CODE_MID;
      pd_code    <= CODE_MID;
    end else begin
      if (!settled && wait_count != '0)
        wait_count <= wait_count - 1'b1;

      case (state)

        S_IDLE: begin
          if (start) begin
            busy       <= 1'b1;
            done       <= 1'b0;
            fail       <= 1'b0;
            cmp_sel    <= 1'b0;
            pu_en      <= 1'b1;
            pd_en      <= 1'b0;
            pu_code    <= '0;
            wait_count <= COUNT_BITS'(SETTLE);
            state      <= S_PULL_UP;
          end
        end

        S_PULL_UP: begin
          if (settled) begin
            if (above && pu_code != '0) begin
              cmp_sel    <= 1'b1;
              pd_en      <= 1'b1;
              pd_code    <= '0;
              wait_count <= COUNT_BITS'(SETTLE);
              state      <= S_PULL_DOWN;
            end else if (above || pu_code == '1) begin
              fail  <= 1'b1;
              state <= S_DONE;
            end else begin
              pu_code    <= pu_code + 6'd1;
              wait_count <= COUNT_BITS'(SETTLE);
            end
          end
        end

        S_PULL_DOWN: begin
          if (settled) begin
            if (!above && pd_code != '0) begin
              state <= S_DONE;
            end else if (!above || pd_code == '1) begin
              fail  <= 1'b1;
              state <= S_DONE;
            end else begin
              pd_code    <= pd_code + 6'd1;
              wait_count <= COUNT_BITS'(SETTLE);
            end
          end
        end

        default: begin  // S_DONE
          if (fail) begin
            pu_code <= CODE_MID;
            pd_code <= CODE_MID;
          end
          wait_count <= '0;
          cmp_sel    <= 1'b0;
          pu_en      <= 1'b0;
          pd_en      <= 1'b0;
          busy       <= 1'b0;
          done       <= 1'b1;
          state      <= S_IDLE;
        end

      endcase
    end
  end

endmodule
