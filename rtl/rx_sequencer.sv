module rx_sequencer
  import rx_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       lp_dp,
  input  logic       lp_dn,
  input  logic [7:0] settle_wait,
  input  logic       train_request,
  input  logic       cal_request,
  input  logic       offset_done,
  input  logic       aligned,
  input  logic       hs_zero,
  input  logic       train_busy,
  input  logic       retune_busy,
  output state_t     state,
  output logic       data_bias_en,
  output logic       term_en,
  output logic       cal_en,
  output logic       hunt,
  output logic       start_full,
  output logic       start_retune,
  output logic       abort_offset,
  output logic       start_train,
  output logic       abort_train,
  output logic       abort_delay_retune,
  output logic       cal_started,
  output logic [7:0] timeouts
);

  localparam int TIMER_BITS = 13;

  state_t next;
  logic [TIMER_BITS-1:0] timer;
  logic lp11, lp01, lp00, armed, settled, skip_settle, expired;
  logic timeout_power_up, timeout_cal, timeout_idle, timeout_wake, timeout_hs_entry, timeout_retune, timeout_train;
  logic timeout_delay_retune;

  assign lp11 = lp_dp && lp_dn;
  assign lp01 = !lp_dp && lp_dn;
  assign lp00 = !lp_dp && !lp_dn;
  assign settled = skip_settle || timer >= TIMER_BITS'(settle_wait);

  function automatic logic [TIMER_BITS-1:0] limit(input state_t s, input logic searching);
    case (s)
      ST_POWER_UP: return TIMER_BITS'(TIMEOUT_POWER_UP);
      ST_CAL:      return TIMER_BITS'(TIMEOUT_CAL);
      ST_IDLE:     return TIMER_BITS'(TIMEOUT_IDLE);
      ST_WAKE:     return TIMER_BITS'(TIMEOUT_WAKE);
      ST_HS_ENTRY: return TIMER_BITS'(TIMEOUT_HS_ENTRY);
      ST_HS_DATA:  return TIMER_BITS'(searching ? TIMEOUT_TRAIN : TIMEOUT_DELAY_RETUNE);
      default:     return TIMER_BITS'(TIMEOUT_RETUNE);
    endcase
  endfunction

  // in hs data only a delay search or a delay retune can time out, and the timer runs only while one does
  logic hs_data_timed;
  assign hs_data_timed = train_busy || retune_busy;
  assign expired = timer == limit(state, train_busy) && !(state == ST_HS_DATA && !hs_data_timed);

  always_comb begin
    next = state;
    start_full = 1'b0;
    start_retune = 1'b0;
    abort_offset = 1'b0;
    start_train = 1'b0;
    abort_train = 1'b0;
    abort_delay_retune = 1'b0;
    cal_started = 1'b0;
    timeout_power_up = 1'b0;
    timeout_cal = 1'b0;
    timeout_idle = 1'b0;
    timeout_wake = 1'b0;
    timeout_hs_entry = 1'b0;
    timeout_retune = 1'b0;
    timeout_train = 1'b0;
    timeout_delay_retune = 1'b0;

    case (state)
      ST_POWER_UP:
        if (settled && lp11) begin
          next = ST_CAL;
          start_full = 1'b1;
          cal_started = 1'b1;
        end else if (expired) begin
          next = ST_IDLE;
          timeout_power_up = 1'b1;
        end

      ST_CAL:
        if (offset_done)
          next = ST_IDLE;
        else if (expired) begin
          next = ST_IDLE;
          abort_offset = 1'b1;
          timeout_cal = 1'b1;
        end

      ST_IDLE:
        if (armed && cal_request)
          next = ST_POWER_UP;
        else if (armed && lp01)
          next = ST_WAKE;
        else if (expired)
          timeout_idle = 1'b1;

      ST_WAKE:
        if (lp11)
          next = ST_IDLE;
        else if (settled && lp00)
          next = ST_HS_ENTRY;
        else if (expired) begin
          next = ST_IDLE;
          timeout_wake = 1'b1;
        end

      ST_HS_ENTRY:
        if (lp11) begin
          next = ST_RETUNE;
          start_retune = 1'b1;
        end else if (aligned) begin
          next = ST_HS_DATA;
          start_train = train_request;
        end else if (train_request && timer >= TIMER_BITS'(RAW_SEARCH_WORDS) && !hs_zero) begin
          // the search needs no alignment, so a missed sync byte does not lose a training burst
          next = ST_HS_DATA;
          start_train = 1'b1;
        end else if (expired) begin
          next = ST_IDLE;
          timeout_hs_entry = 1'b1;
        end

      ST_HS_DATA:
        if (lp11) begin
          next = ST_RETUNE;
          start_retune = 1'b1;
          abort_train = train_busy;
          abort_delay_retune = retune_busy;
        end else if (expired && train_busy) begin
          abort_train = 1'b1;
          timeout_train = 1'b1;
        end else if (expired) begin
          abort_delay_retune = 1'b1;
          timeout_delay_retune = 1'b1;
        end

      ST_RETUNE:
        if (offset_done)
          next = ST_IDLE;
        else if (lp01) begin
          next = ST_WAKE;
          abort_offset = 1'b1;
        end else if (expired) begin
          next = ST_IDLE;
          abort_offset = 1'b1;
          timeout_retune = 1'b1;
        end

      default: next = ST_IDLE;
    endcase
  end

  assign timeouts = {timeout_delay_retune, timeout_train, timeout_retune, timeout_hs_entry, timeout_wake,
                     timeout_idle, timeout_cal, timeout_power_up};
  assign hunt = state == ST_HS_ENTRY || state == ST_HS_DATA;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= ST_POWER_UP;
      timer <= '0;
      armed <= 1'b0;
      skip_settle <= 1'b0;
      data_bias_en <= 1'b0;
      term_en <= 1'b0;
      cal_en <= 1'b0;
    end else begin
      state <= next;

      // the idle timer runs only while the pins have not been back at lp-11
      if (next != state || (state == ST_IDLE && armed) || (state == ST_HS_DATA && !hs_data_timed))
        timer <= '0;
      else if (!expired && timer != '1)
        timer <= timer + 1'b1;

      // lp-01 counts only after lp-11, so an escape entry or a stuck pin disarms. The arm is kept through
      // calibration and retune, so that an lp-01 in the cycle a retune ends still wakes.
      if (state == ST_WAKE || state == ST_HS_ENTRY || state == ST_HS_DATA)
        armed <= 1'b0;
      else if (lp11)
        armed <= 1'b1;
      else if (!lp01)
        armed <= 1'b0;

      // the bias stays on when a wake cuts a retune short, so that wake skips the settle wait
      if (next != state)
        skip_settle <= state == ST_RETUNE;

      data_bias_en <= next != ST_IDLE;
      term_en <= next == ST_HS_ENTRY || next == ST_HS_DATA;
      cal_en <= next == ST_CAL || next == ST_RETUNE;
    end

endmodule
