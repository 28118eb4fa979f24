module rx_offset_loop
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_full,
  input  logic        start_retune,
  input  logic        abort,
  input  logic [15:0] word_raw,
  input  logic        write_offset,
  input  logic        write_trims,
  input  logic [15:0] write_data,
  output logic [4:0]  offset,
  output logic [3:0]  trim_even,
  output logic [3:0]  trim_odd,
  output logic        busy,
  output logic        done,
  output logic [3:0]  cal_fail
);

  localparam int ONES_BITS = $clog2(8 * DECISION_WORDS + 1);
  localparam logic [ONES_BITS-1:0] HALF = ONES_BITS'(4 * DECISION_WORDS);
  localparam int COUNT_BITS = $clog2(CODE_SETTLE_WORDS > DECISION_WORDS ? CODE_SETTLE_WORDS : DECISION_WORDS) + 1;

  typedef enum logic [1:0] {CTLE_EVEN, CTLE_ODD, TRIM_EVEN, TRIM_ODD} phase_t;
  typedef enum logic [1:0] {STEP_IDLE, STEP_SETTLE, STEP_MEASURE, STEP_DECIDE} step_t;

  phase_t phase;
  step_t  step;
  logic   retune, first, down;
  logic [4:0] code, low, high;
  logic [ONES_BITS-1:0] ones, previous_ones;
  logic [COUNT_BITS-1:0] count;

  // committed codes, and the nulls that centre each retune window
  logic [4:0] offset_kept, null_even_kept, null_odd_kept;
  logic [3:0] trim_even_kept, trim_odd_kept;

  // results of the search in progress
  logic [4:0] null_even_new, null_odd_new, offset_new;
  logic [3:0] trim_even_new;

  logic [3:0] code_trim;
  assign code_trim = code[3:0];

  // ones of the sampler under search in this word
  logic [3:0] word_ones;
  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 8; i++)
      word_ones = word_ones + 4'(word_raw[2 * i + ((phase == CTLE_ODD || phase == TRIM_ODD) ? 1 : 0)]);
  end

  // codes at the outputs
  always_comb begin
    offset    = offset_kept;
    trim_even = trim_even_kept;
    trim_odd  = trim_odd_kept;
    if (busy)
      case (phase)
        CTLE_EVEN, CTLE_ODD: begin
          offset    = code;
          trim_even = TRIM_MID;
          trim_odd  = TRIM_MID;
        end
        TRIM_EVEN: begin
          offset    = offset_new;
          trim_even = code_trim;
          trim_odd  = TRIM_MID;
        end
        TRIM_ODD: begin
          offset    = offset_new;
          trim_even = trim_even_new;
          trim_odd  = code_trim;
        end
      endcase
  end

  function automatic logic [4:0] code_max(input phase_t p);
    return (p == CTLE_EVEN || p == CTLE_ODD) ? 5'd31 : 5'd15;
  endfunction

  // start code and window of a search
  logic [4:0] start_code, start_max;
  phase_t     start_phase;
  logic       start_retune_mode;

  always_comb begin
    case (start_phase)
      CTLE_EVEN: start_code = start_retune_mode ? null_even_kept : OFFSET_MID;
      CTLE_ODD:  start_code = start_retune_mode ? null_odd_kept : OFFSET_MID;
      TRIM_EVEN: start_code = start_retune_mode ? {1'b0, trim_even_kept} : {1'b0, TRIM_MID};
      default:   start_code = start_retune_mode ? {1'b0, trim_odd_kept} : {1'b0, TRIM_MID};
    endcase
    start_max = code_max(start_phase);
  end

  // closer to an even split of ones
  function automatic logic [ONES_BITS-1:0] distance(input logic [ONES_BITS-1:0] n);
    return (n > HALF) ? n - HALF : HALF - n;
  endfunction

  logic at_limit, at_rail, flipped, keep_new;
  assign at_limit = down ? (code == low) : (code == high);
  assign at_rail  = down ? (code == 5'd0) : (code == code_max(phase));
  assign flipped  = (ones == HALF) || ((ones > HALF) != down);
  assign keep_new = distance(ones) <= distance(previous_ones);

  // end of a search
  logic       finish, fail;
  logic [4:0] final_code;

  always_comb begin
    finish = 1'b0;
    fail = 1'b0;
    final_code = code;
    if (step == STEP_DECIDE) begin
      if (first) begin
        if (ones == HALF)
          finish = 1'b1;
        else if ((ones > HALF) ? (code == low) : (code == high)) begin
          finish = 1'b1;
          fail = (ones > HALF) ? (code == 5'd0) : (code == code_max(phase));
        end
      end else if (flipped) begin
        finish = 1'b1;
        if (!keep_new)
          final_code = down ? code + 5'd1 : code - 5'd1;
      end else if (at_limit) begin
        finish = 1'b1;
        fail = at_rail;
      end
    end
  end

  always_comb begin
    start_phase = CTLE_EVEN;
    start_retune_mode = retune;
    if (start_full || start_retune) begin
      start_phase = CTLE_EVEN;
      start_retune_mode = start_retune;
    end else
      case (phase)
        CTLE_EVEN: start_phase = CTLE_ODD;
        CTLE_ODD:  start_phase = TRIM_EVEN;
        default:   start_phase = TRIM_ODD;
      endcase
  end

  logic [5:0] mean_sum;
  assign mean_sum = {1'b0, null_even_new} + {1'b0, final_code} + 6'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= CTLE_EVEN;
      step <= STEP_IDLE;
      retune <= 1'b0;
      first <= 1'b0;
      down <= 1'b0;
      code <= '0;
      low <= '0;
      high <= '0;
      ones <= '0;
      previous_ones <= '0;
      count <= '0;
      offset_kept <= OFFSET_MID;
      null_even_kept <= OFFSET_MID;
      null_odd_kept <= OFFSET_MID;
      trim_even_kept <= TRIM_MID;
      trim_odd_kept <= TRIM_MID;
      null_even_new <= OFFSET_MID;
      null_odd_new <= OFFSET_MID;
      offset_new <= OFFSET_MID;
      trim_even_new <= TRIM_MID;
      busy <= 1'b0;
      done <= 1'b0;
      cal_fail <= '0;
    end else begin
      done <= 1'b0;

      if (start_full || start_retune || (busy && finish && phase != TRIM_ODD)) begin
        // launch a search
        busy <= 1'b1;
        phase <= start_phase;
        retune <= start_retune_mode;
        code <= start_code;
        low <= (start_retune_mode && start_code > 5'(RETUNE_STEPS)) ? start_code - 5'(RETUNE_STEPS) : 5'd0;
        high <= (start_retune_mode && {1'b0, start_code} + 6'(RETUNE_STEPS) < {1'b0, start_max})
              ? start_code + 5'(RETUNE_STEPS) : start_max;
        first <= 1'b1;
        step <= STEP_SETTLE;
        count <= '0;
        ones <= '0;
      end

      if (start_full)
        cal_fail <= '0;

      if (busy && finish) begin
        if (fail)
          cal_fail[phase] <= 1'b1;
        case (phase)
          CTLE_EVEN: null_even_new <= final_code;
          CTLE_ODD: begin
            null_odd_new <= final_code;
            offset_new <= mean_sum[5:1];
          end
          TRIM_EVEN: trim_even_new <= final_code[3:0];
          TRIM_ODD: begin
            busy <= 1'b0;
            done <= 1'b1;
            step <= STEP_IDLE;
            offset_kept <= offset_new;
            trim_even_kept <= trim_even_new;
            trim_odd_kept <= final_code[3:0];
            null_even_kept <= null_even_new;
            null_odd_kept <= null_odd_new;
          end
        endcase
      end

      // settle, measure, decide, step
      if (busy && !(start_full || start_retune) && !finish)
        case (step)
          STEP_SETTLE:
            if (count == COUNT_BITS'(CODE_SETTLE_WORDS - 1)) begin
              step <= STEP_MEASURE;
              count <= '0;
              ones <= '0;
            end else
              count <= count + 1'b1;
          STEP_MEASURE: begin
            ones <= ones + ONES_BITS'(word_ones);
            if (count == COUNT_BITS'(DECISION_WORDS - 1))
              step <= STEP_DECIDE;
            else
              count <= count + 1'b1;
          end
          STEP_DECIDE: begin
            if (first)
              down <= ones > HALF;
            first <= 1'b0;
            previous_ones <= ones;
            code <= (first ? (ones > HALF) : down) ? code - 5'd1 : code + 5'd1;
            step <= STEP_SETTLE;
            count <= '0;
          end
          default: ;
        endcase

      if (abort && busy) begin
        busy <= 1'b0;
        step <= STEP_IDLE;
      end

      // codes written while the loop is idle
      if (!busy && write_offset) begin
        offset_kept <= write_data[4:0];
        null_even_kept <= write_data[4:0];
        null_odd_kept <= write_data[4:0];
      end
      if (!busy && write_trims) begin
        trim_even_kept <= write_data[3:0];
        trim_odd_kept <= write_data[7:4];
      end
    end

endmodule
