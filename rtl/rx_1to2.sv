// Read bytes from a deser8 clock domain to core words, with bit slip.
module rx_1to2 (
  input  logic        rx_clk,   // deser8 clk_div4
  input  logic [7:0]  q,        // deser8 q0..q7, q0 earliest
  input  logic        clk,      // core
  input  logic        rst_n,
  input  logic        slip,     // one-cycle pulse, boundary one bit later
  output logic [15:0] data,     // bit 0 earliest
  output logic        valid
);

  localparam int DEPTH_BITS = 2;

  function automatic logic [DEPTH_BITS:0] to_gray(input logic [DEPTH_BITS:0] value);
    return value ^ (value >> 1);
  endfunction

  // RX RESET RELEASE
  logic [1:0] rx_reset;
  logic       rx_rst_n;

  always_ff @(posedge rx_clk or negedge rst_n) begin
    if (!rst_n)
      rx_reset <= '0;
    else
      rx_reset <= {rx_reset[0], 1'b1};
  end

  assign rx_rst_n = rx_reset[1];

  // WRITE SIDE: TWO BYTES MAKE A WORD
  logic [15:0]           memory [2**DEPTH_BITS];
  logic                  half;
  logic [7:0]            first;
  logic [DEPTH_BITS:0]   write_ptr;
  logic [DEPTH_BITS:0]   write_gray;
  logic [DEPTH_BITS:0]   read_gray_meta;
  logic [DEPTH_BITS:0]   read_gray_sync;
  logic [DEPTH_BITS:0]   read_gray;
  logic                  full;

  assign full = write_gray == {~read_gray_sync[DEPTH_BITS:DEPTH_BITS-1],
                               read_gray_sync[DEPTH_BITS-2:0]};

  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      half           <= 1'b0;
      first          <= '0;
      write_ptr      <= '0;
      write_gray     <= '0;
      read_gray_meta <= '0;
      read_gray_sync <= '0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
      half           <= ~half;
      if (!half) begin
        first <= q;
      end else if (!full) begin
        write_ptr  <= write_ptr + 1'b1;
        write_gray <= to_gray(write_ptr + 1'b1);
      end
    end
  end

  // memory has no reset, so it is written from its own process
  always_ff @(posedge rx_clk)
    if (rx_rst_n && half && !full)
      memory[write_ptr[DEPTH_BITS-1:0]] <= {q, first};

  // READ SIDE
  logic [DEPTH_BITS:0] read_ptr;
  logic [DEPTH_BITS:0] write_gray_meta;
  logic [DEPTH_BITS:0] write_gray_sync;
  logic                empty;

  assign empty = read_gray == write_gray_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_ptr        <= '0;
      read_gray       <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      if (!empty) begin
        read_ptr  <= read_ptr + 1'b1;
        read_gray <= to_gray(read_ptr + 1'b1);
      end
    end
  end

  // BIT SLIP
  // The output word starts offset bits into the previous word. Moving past
  // bit 15 wraps to 0 and drops one word, so the boundary still moves by one bit.
  logic [15:0] previous;
  logic [15:0] current;
  logic [31:0] stream;
  logic [3:0]  offset;
  logic        drop;

  assign current = memory[read_ptr[DEPTH_BITS-1:0]];
  assign stream  = {current, previous};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      offset   <= '0;
      drop     <= 1'b0;
      data     <= '0;
      valid    <= 1'b0;
    end else begin
      if (slip) begin
        offset <= offset + 4'd1;
        if (offset == 4'd15)
          drop <= 1'b1;
      end
      valid <= 1'b0;
      if (!empty) begin
        previous <= current;
        data     <= stream[offset +: 16];
        valid    <= !drop;
        if (!slip)
          drop <= 1'b0;
      end
    end
  end

endmodule
