module rx_logic
  import rx_pkg::*;
(
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic        lp_dp, lp_dn,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic        data_bias_en, term_en, cal_en, lp_mode,
  output logic [1:0]  boost,
  output logic [4:0]  offset,
  output logic [3:0]  trim_even, trim_odd,
  output logic [15:0] delay_therm,
  output logic [15:0] word,
  output logic        word_valid
);

  logic reset_n;
  logic lp_dp_sync, lp_dn_sync;

  rx_reset_sync reset_sync (.clk(clk_word), .rst_n, .rst_sync_n(reset_n));

  rx_sync2 dp_sync (.clk(clk_word), .rst_n(reset_n), .in(lp_dp), .out(lp_dp_sync));
  rx_sync2 dn_sync (.clk(clk_word), .rst_n(reset_n), .in(lp_dn), .out(lp_dn_sync));

  // receive path
  logic [15:0] word_raw;
  logic        hunt, checked, restart;
  logic [4:0]  errors;

  rx_gearbox gearbox (.clk(clk_word), .rst_n(reset_n), .data, .word_raw);

  rx_aligner aligner (.clk(clk_word), .rst_n(reset_n), .hunt, .word_raw, .word, .word_valid);

  // a search started without alignment checks the raw words, which the self-synchronising checker allows
  logic        raw_search, check_valid;
  logic [15:0] check_word;
  assign check_word = raw_search ? word_raw : word;
  assign check_valid = raw_search || word_valid;

  rx_prbs7_check prbs_check (
    .clk(clk_word), .rst_n(reset_n), .word(check_word), .valid(check_valid), .restart, .checked, .errors
  );

  // control
  state_t     state;
  logic       train_request, rate_low, cal_request;
  logic [2:0] margin_steps;
  logic [1:0] boost_high_rate;
  logic [7:0] settle_wait;
  logic       write_offset, write_trims, write_setting;
  logic       start_full, start_retune, abort_offset, offset_busy, offset_done;
  logic       start_train, abort_train, train_busy, train_done, train_found;
  logic       retune_enable, retune_busy, abort_delay_retune;
  logic       cal_started;
  logic [7:0] timeouts;
  logic [3:0] cal_fail;

  rx_sequencer sequencer (
    .clk(clk_word), .rst_n(reset_n), .lp_dp(lp_dp_sync), .lp_dn(lp_dn_sync), .settle_wait,
    .train_request, .cal_request, .offset_done, .aligned(word_valid), .hs_zero(word_raw == 16'h0000),
    .train_busy, .retune_busy, .state,
    .data_bias_en, .term_en, .cal_en, .hunt,
    .start_full, .start_retune, .abort_offset, .start_train, .abort_train, .abort_delay_retune, .cal_started,
    .timeouts
  );

  // offset codes
  logic [4:0] offset_code;
  logic [3:0] trim_even_code, trim_odd_code;

  rx_offset_loop offset_loop (
    .clk(clk_word), .rst_n(reset_n), .start_full, .start_retune, .abort(abort_offset), .word_raw,
    .write_offset, .write_trims, .write_data(reg_wdata), .offset(offset_code),
    .trim_even(trim_even_code), .trim_odd(trim_odd_code), .busy(offset_busy), .done(offset_done),
    .cal_fail
  );

  // delay setting
  logic [4:0] setting, window_first;
  logic [5:0] window_length;
  logic [3:0] offset_margin;
  logic [1:0] train_passes;
  logic [7:0] retunes;
  logic       shift_up, shift_down, train_at_end, in_burst;

  assign in_burst = state == ST_HS_DATA;

  rx_delay_search delay_search (
    .clk(clk_word), .rst_n(reset_n), .start(start_train), .abort(abort_train || abort_delay_retune), .in_burst,
    .retune_enable, .checked, .errors, .write_setting, .write_data(reg_wdata[4:0]), .setting, .delay_therm,
    .shift_up, .shift_down, .offset_margin, .restart, .busy(train_busy), .done(train_done), .found(train_found),
    .at_end(train_at_end), .passes(train_passes), .retune_busy, .retunes, .window_first, .window_length
  );

  // prbs7 counts outside the delay search and the delay retune
  logic count_enable;
  assign count_enable = checked && in_burst && !train_busy && !retune_busy;

  rx_registers registers (
    .clk(clk_word), .rst_n(reset_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .train_request, .rate_low, .margin_steps, .cal_request, .boost_high_rate, .settle_wait,
    .write_offset, .write_trims, .write_setting, .cal_started, .train_started(start_train),
    .train_done, .train_found, .train_aborted(abort_train && train_busy),
    .offset, .trim_even, .trim_odd, .setting, .cal_fail, .aligned(word_valid), .state,
    .timeout_set(timeouts), .in_burst, .count_enable, .errors,
    .window_first, .window_length, .retune_enable, .train_at_end, .train_passes, .offset_margin, .retune_busy,
    .retunes
  );

  // trial margins, held at the rails
  function automatic logic [3:0] shifted(input logic [3:0] code, input logic up, input logic down,
                                         input logic [2:0] steps);
    logic [4:0] sum;
    if (up) begin
      sum = {1'b0, code} + {2'b0, steps};
      return sum[4] ? 4'd15 : sum[3:0];
    end else if (down)
      return (code > {1'b0, steps}) ? code - {1'b0, steps} : 4'd0;
    else
      return code;
  endfunction

  function automatic logic [4:0] offset_shifted(input logic [4:0] code, input logic up, input logic down,
                                                input logic [3:0] steps);
    logic [5:0] sum;
    if (up) begin
      sum = {1'b0, code} + {2'b0, steps};
      return sum[5] ? 5'd31 : sum[4:0];
    end else if (down)
      return (code > {1'b0, steps}) ? code - {1'b0, steps} : 5'd0;
    else
      return code;
  endfunction

  // search on the raw stream
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n)
      raw_search <= 1'b0;
    else if (start_train)
      raw_search <= !word_valid;
    else if (!train_busy)
      raw_search <= 1'b0;

  // codes to the slice, registered
  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      lp_mode <= 1'b0;
      boost <= BOOST_DEFAULT_2G;
      offset <= OFFSET_MID;
      trim_even <= TRIM_MID;
      trim_odd <= TRIM_MID;
    end else begin
      lp_mode <= rate_low;
      boost <= rate_low ? BOOST_DEFAULT_1G : boost_high_rate;
      offset <= offset_shifted(offset_code, shift_up, shift_down, offset_margin);
      trim_even <= shifted(trim_even_code, shift_up, shift_down, margin_steps);
      trim_odd <= shifted(trim_odd_code, shift_up, shift_down, margin_steps);
    end

endmodule
