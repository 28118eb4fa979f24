module rx_registers
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  output logic        train_request,
  output logic        rate_low,
  output logic [2:0]  margin_steps,
  output logic        cal_request,
  output logic [1:0]  boost_high_rate,
  output logic [7:0]  settle_wait,
  output logic        write_offset,
  output logic        write_trims,
  output logic        write_setting,
  output logic        retune_enable,

  input  logic        cal_started,
  input  logic        train_started,
  input  logic        train_done,
  input  logic        train_found,
  input  logic        train_aborted,
  input  logic [4:0]  offset,
  input  logic [3:0]  trim_even,
  input  logic [3:0]  trim_odd,
  input  logic [4:0]  setting,
  input  logic [3:0]  cal_fail,
  input  logic        aligned,
  input  state_t      state,
  input  logic [7:0]  timeout_set,
  input  logic        in_burst,
  input  logic        count_enable,
  input  logic [4:0]  errors,
  input  logic [4:0]  window_first,
  input  logic [5:0]  window_length,
  input  logic        train_at_end,
  input  logic [1:0]  train_passes,
  input  logic [3:0]  offset_margin,
  input  logic        retune_busy,
  input  logic [7:0]  retunes
);

  localparam logic [3:0] ADDR_CONTROL  = 4'h0;
  localparam logic [3:0] ADDR_BOOST    = 4'h1;
  localparam logic [3:0] ADDR_SETTLE   = 4'h2;
  localparam logic [3:0] ADDR_OFFSET   = 4'h3;
  localparam logic [3:0] ADDR_TRIM     = 4'h4;
  localparam logic [3:0] ADDR_DELAY    = 4'h5;
  localparam logic [3:0] ADDR_STATUS   = 4'h6;
  localparam logic [3:0] ADDR_TIMEOUT  = 4'h7;
  localparam logic [3:0] ADDR_ERRORS   = 4'h8;
  localparam logic [3:0] ADDR_BITS_LOW = 4'h9;
  localparam logic [3:0] ADDR_BITS_HIGH = 4'hA;
  localparam logic [3:0] ADDR_WINDOW   = 4'hB;
  localparam logic [3:0] ADDR_RETUNE   = 4'hC;

  logic        trained, train_failed;
  logic [7:0]  timeouts;
  logic [15:0] error_count;
  logic [31:0] bit_count;
  logic        clear_counts;
  logic [15:0] bits_low, bits_high;

  // words count in blocks, and a block is added only when the next one is full, so the last words ahead
  // of lp-11, which can hold the end of the burst, are dropped
  localparam int BLOCK_ERROR_BITS = $clog2(16 * BLOCK_WORDS + 1);
  localparam logic [31:0] BLOCK_BITS = 32'(16 * BLOCK_WORDS);

  logic [BLOCK_ERROR_BITS-1:0] open_errors, held_errors, next_errors;
  logic [$clog2(BLOCK_WORDS)-1:0] open_words;
  logic held_valid, block_full, commit;

  assign next_errors = open_errors + BLOCK_ERROR_BITS'(errors);
  assign block_full = count_enable && open_words == $clog2(BLOCK_WORDS)'(BLOCK_WORDS - 1);
  assign commit = in_burst && block_full && held_valid;

  assign bits_low  = bit_count[15:0];
  assign bits_high = bit_count[31:16];

  assign write_offset  = reg_write && reg_addr == ADDR_OFFSET;
  assign write_trims   = reg_write && reg_addr == ADDR_TRIM;
  assign write_setting = reg_write && reg_addr == ADDR_DELAY;
  assign clear_counts  = reg_write && (reg_addr == ADDR_ERRORS || reg_addr == ADDR_BITS_LOW
                                       || reg_addr == ADDR_BITS_HIGH);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train_request <= 1'b0;
      rate_low <= 1'b0;
      margin_steps <= MARGIN_STEPS;
      cal_request <= 1'b0;
      boost_high_rate <= BOOST_DEFAULT_2G;
      settle_wait <= SETTLE_WAIT_WORDS;
      retune_enable <= DELAY_RETUNE_RESET;
      trained <= 1'b0;
      train_failed <= 1'b0;
      timeouts <= '0;
      error_count <= '0;
      bit_count <= '0;
      open_errors <= '0;
      held_errors <= '0;
      open_words <= '0;
      held_valid <= 1'b0;
    end else begin
      // control
      if (reg_write && reg_addr == ADDR_CONTROL) begin
        train_request <= reg_wdata[0];
        rate_low <= reg_wdata[1];
        margin_steps <= reg_wdata[4:2];
        cal_request <= reg_wdata[5];
      end else begin
        if (train_done)
          train_request <= 1'b0;
        if (cal_started)
          cal_request <= 1'b0;
      end

      if (reg_write && reg_addr == ADDR_BOOST)
        boost_high_rate <= reg_wdata[1:0];
      if (reg_write && reg_addr == ADDR_SETTLE)
        settle_wait <= reg_wdata[7:0];
      if (reg_write && reg_addr == ADDR_RETUNE)
        retune_enable <= reg_wdata[0];

      // training result
      if (train_started) begin
        trained <= 1'b0;
        train_failed <= 1'b0;
      end else if (train_done) begin
        trained <= train_found;
        train_failed <= !train_found;
      end else if (train_aborted)
        train_failed <= 1'b1;

      // time-outs, sticky, write one to clear
      if (reg_write && reg_addr == ADDR_TIMEOUT)
        timeouts <= (timeouts & ~reg_wdata[7:0]) | timeout_set;
      else
        timeouts <= timeouts | timeout_set;

      // prbs7 counts, saturating
      if (!in_burst) begin
        open_errors <= '0;
        open_words <= '0;
        held_valid <= 1'b0;
      end else if (block_full) begin
        held_errors <= next_errors;
        held_valid <= 1'b1;
        open_errors <= '0;
        open_words <= '0;
      end else if (count_enable) begin
        open_errors <= next_errors;
        open_words <= open_words + 1'b1;
      end

      if (clear_counts) begin
        error_count <= '0;
        bit_count <= '0;
      end else if (commit) begin
        error_count <= ({1'b0, error_count} + 17'(held_errors) > 17'hFFFF) ? 16'hFFFF
                       : error_count + 16'(held_errors);
        bit_count <= (bit_count > 32'hFFFF_FFFF - BLOCK_BITS) ? 32'hFFFF_FFFF : bit_count + BLOCK_BITS;
      end
    end

  always_comb
    case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {10'b0, cal_request, margin_steps, rate_low, train_request};
      ADDR_BOOST:     reg_rdata = {12'b0, BOOST_DEFAULT_1G, boost_high_rate};
      ADDR_SETTLE:    reg_rdata = {8'b0, settle_wait};
      ADDR_OFFSET:    reg_rdata = {11'b0, offset};
      ADDR_TRIM:      reg_rdata = {8'b0, trim_odd, trim_even};
      ADDR_DELAY:     reg_rdata = {11'b0, setting};
      ADDR_STATUS:    reg_rdata = {4'b0, state, train_at_end, aligned, train_failed, trained, cal_fail};
      ADDR_TIMEOUT:   reg_rdata = {8'b0, timeouts};
      ADDR_ERRORS:    reg_rdata = error_count;
      ADDR_BITS_LOW:  reg_rdata = bits_low;
      ADDR_BITS_HIGH: reg_rdata = bits_high;
      ADDR_WINDOW:    reg_rdata = {5'b0, window_length, window_first};
      ADDR_RETUNE:    reg_rdata = {retunes, offset_margin, train_passes, retune_busy, retune_enable};
      default:        reg_rdata = '0;
    endcase

endmodule
