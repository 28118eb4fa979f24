module rx_delay_search
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        in_burst,
  input  logic        retune_enable,
  input  logic        checked,
  input  logic [4:0]  errors,
  input  logic        write_setting,
  input  logic [4:0]  write_data,
  output logic [4:0]  setting,
  output logic [15:0] delay_therm,
  output logic        shift_up,
  output logic        shift_down,
  output logic [3:0]  offset_margin,
  output logic        restart,
  output logic        busy,
  output logic        done,
  output logic        found,
  output logic        at_end,
  output logic [1:0]  passes,
  output logic        retune_busy,
  output logic [7:0]  retunes,
  output logic [4:0]  window_first,
  output logic [5:0]  window_length
);

  localparam int COUNT_BITS = $clog2(RUN_WORDS > DELAY_SETTLE_WORDS ? RUN_WORDS : DELAY_SETTLE_WORDS) + 1;
  localparam int PERIOD_BITS = $clog2(DELAY_RETUNE_PERIOD_WORDS + 1);
  localparam int CLEAN_BITS = $clog2(DELAY_RETUNE_CLEAN_WORDS + 1);

  typedef enum logic [2:0] {DELAY_IDLE, DELAY_MOVE, DELAY_SETTLE, DELAY_RUN, DELAY_WALK} delay_state_t;
  typedef enum logic [2:0] {LOW_OUTSIDE, LOW_INSIDE, HIGH_INSIDE, HIGH_OUTSIDE, CONFIRM} edge_trial_t;

  delay_state_t state;
  edge_trial_t  edge_trial;
  logic [4:0] target, trial, saved, run_first, best_first, any_first;
  logic [5:0] run_length, best_length, any_length;
  logic [3:0] margin, kept_margin;
  logic [1:0] pass_index;
  logic       lower, failed, aborted, retuning, tracking;
  logic [COUNT_BITS-1:0] count;
  logic [PERIOD_BITS-1:0] period_count;
  logic [CLEAN_BITS-1:0]  clean_count;

  // single unit for odd settings, pairs 1 to s/2
  function automatic logic [15:0] therm(input logic [4:0] value);
    logic [15:0] code;
    code[0] = value[0];
    for (int pair = 1; pair < 16; pair++)
      code[pair] = 4'(pair) <= value[4:1];
    return code;
  endfunction

  logic [4:0] setting_next;
  always_comb
    if (setting < target)
      setting_next = setting + 5'd1;
    else if (setting > target)
      setting_next = setting - 5'd1;
    else
      setting_next = setting;

  // trial margins, up then down
  logic trial_active, confirming;
  assign confirming = retuning && edge_trial == CONFIRM;
  assign trial_active = (state == DELAY_MOVE || state == DELAY_SETTLE || state == DELAY_RUN) && !confirming;
  assign busy = trial_active && !retuning;
  assign retune_busy = retuning;
  assign shift_up = trial_active && !lower;
  assign shift_down = trial_active && lower;
  assign offset_margin = busy ? margin : kept_margin;

  // checker restart, also once an aborted retune is back
  assign restart = (state == DELAY_SETTLE && count == COUNT_BITS'(DELAY_SETTLE_WORDS - 1))
                || (state == DELAY_WALK && retuning && setting == target);

  logic last_word, pass, trial_over;
  assign last_word = state == DELAY_RUN && checked && count == COUNT_BITS'(RUN_WORDS - 1);
  assign pass = !failed && errors == 5'd0;
  assign trial_over = last_word && (lower || confirming);

  // run closed by this trial
  logic       closes, close_inside;
  logic [4:0] close_first;
  logic [5:0] close_length;
  assign close_first = (pass && run_length == 6'd0) ? trial : run_first;
  assign close_length = pass ? run_length + 6'd1 : run_length;
  assign closes = pass ? trial == 5'd31 : run_length != 6'd0;
  assign close_inside = !pass && run_first != 5'd0;

  // longest inner run and longest run, first on a tie
  logic       inside_longer, any_longer;
  logic [4:0] best_first_next, any_first_next;
  logic [5:0] best_length_next, any_length_next;
  assign inside_longer = closes && close_inside && close_length > best_length;
  assign any_longer = closes && close_length > any_length;
  assign best_first_next = inside_longer ? close_first : best_first;
  assign best_length_next = inside_longer ? close_length : best_length;
  assign any_first_next = any_longer ? close_first : any_first;
  assign any_length_next = any_longer ? close_length : any_length;

  // retune trials
  logic [4:0] low_edge, high_edge;
  assign low_edge = window_first;
  assign high_edge = window_first + window_length[4:0] - 5'd1;

  function automatic logic [4:0] trial_setting(input edge_trial_t which, input logic [4:0] low, input logic [4:0] high,
                                               input logic [4:0] home);
    case (which)
      LOW_OUTSIDE:  return low - 5'd1;
      LOW_INSIDE:   return low;
      HIGH_INSIDE:  return high;
      HIGH_OUTSIDE: return high + 5'd1;
      default:      return home;
    endcase
  endfunction

  edge_trial_t first_trial, next_trial;
  always_comb begin
    if (low_edge == 5'd0)
      first_trial = LOW_INSIDE;
    else
      first_trial = LOW_OUTSIDE;
    case (edge_trial)
      LOW_OUTSIDE: next_trial = LOW_INSIDE;
      LOW_INSIDE:  next_trial = HIGH_INSIDE;
      HIGH_INSIDE:
        if (high_edge == 5'd31)
          next_trial = CONFIRM;
        else
          next_trial = HIGH_OUTSIDE;
      default:     next_trial = CONFIRM;
    endcase
  end

  // edges after the retune
  logic       low_outside_pass, low_inside_pass, high_inside_pass, high_outside_pass;
  logic [5:0] new_low, new_high, new_length, new_middle_low, new_middle_high;
  logic       new_valid;
  assign new_low = low_outside_pass ? {1'b0, low_edge} - 6'd1
                 : !low_inside_pass ? {1'b0, low_edge} + 6'd1 : {1'b0, low_edge};
  assign new_high = high_outside_pass ? {1'b0, high_edge} + 6'd1
                  : !high_inside_pass ? {1'b0, high_edge} - 6'd1 : {1'b0, high_edge};
  assign new_valid = new_high >= new_low && new_high <= 6'd31;
  assign new_length = new_high - new_low + 6'd1;
  assign new_middle_low = new_low + ((new_length - 6'd1) >> 1);
  assign new_middle_high = new_low + (new_length >> 1);

  logic [4:0] step_target;
  // both middle settings of an even run hold, so the setting does not dither between them
  assign step_target = ({1'b0, saved} < new_middle_low) ? saved + 5'd1
                     : ({1'b0, saved} > new_middle_high) ? saved - 5'd1 : saved;

  logic retune_start, retune_abort;
  assign retune_start = state == DELAY_IDLE && !start && !abort && retune_enable && tracking && in_burst
                        && setting == target && period_count == PERIOD_BITS'(DELAY_RETUNE_PERIOD_WORDS)
                        && clean_count == CLEAN_BITS'(DELAY_RETUNE_CLEAN_WORDS);
  assign retune_abort = retuning && state != DELAY_WALK && (abort || !in_burst);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= DELAY_IDLE;
      edge_trial <= LOW_OUTSIDE;
      setting <= DELAY_RESET;
      delay_therm <= therm(DELAY_RESET);
      target <= DELAY_RESET;
      trial <= '0;
      saved <= '0;
      run_first <= '0;
      run_length <= '0;
      best_first <= '0;
      best_length <= '0;
      any_first <= '0;
      any_length <= '0;
      window_first <= '0;
      window_length <= '0;
      margin <= '0;
      kept_margin <= '0;
      low_outside_pass <= 1'b0;
      low_inside_pass <= 1'b0;
      high_inside_pass <= 1'b0;
      high_outside_pass <= 1'b0;
      pass_index <= '0;
      passes <= '0;
      lower <= 1'b0;
      failed <= 1'b0;
      aborted <= 1'b0;
      retuning <= 1'b0;
      tracking <= 1'b0;
      count <= '0;
      period_count <= '0;
      clean_count <= '0;
      retunes <= '0;
      done <= 1'b0;
      found <= 1'b0;
      at_end <= 1'b0;
    end else begin
      done <= 1'b0;

      // one setting a word, code registered with it
      setting <= setting_next;
      delay_therm <= therm(setting_next);

      // retune period and clean run, this burst only
      if (!in_burst || state != DELAY_IDLE || retuning) begin
        period_count <= '0;
        clean_count <= '0;
      end else if (checked) begin
        if (period_count != PERIOD_BITS'(DELAY_RETUNE_PERIOD_WORDS))
          period_count <= period_count + 1'b1;
        if (errors != 5'd0)
          clean_count <= '0;
        else if (clean_count != CLEAN_BITS'(DELAY_RETUNE_CLEAN_WORDS))
          clean_count <= clean_count + 1'b1;
      end

      case (state)
        DELAY_IDLE:
          if (start) begin
            saved <= target;
            target <= '0;
            trial <= '0;
            run_length <= '0;
            best_length <= '0;
            any_length <= '0;
            window_first <= '0;
            window_length <= '0;
            margin <= '0;
            kept_margin <= '0;
            pass_index <= '0;
            passes <= 2'd1;
            lower <= 1'b0;
            failed <= 1'b0;
            aborted <= 1'b0;
            tracking <= 1'b0;
            retunes <= '0;
            found <= 1'b0;
            at_end <= 1'b0;
            state <= DELAY_MOVE;
          end else if (retune_start) begin
            retuning <= 1'b1;
            saved <= setting;
            low_outside_pass <= 1'b0;
            low_inside_pass <= 1'b0;
            high_inside_pass <= 1'b0;
            high_outside_pass <= 1'b0;
            edge_trial <= first_trial;
            target <= trial_setting(first_trial, low_edge, high_edge, setting);
            lower <= 1'b0;
            failed <= 1'b0;
            state <= DELAY_MOVE;
          end else if (write_setting) begin
            // a written setting is held, so the retune waits for the next search
            target <= write_data;
            tracking <= 1'b0;
          end

        DELAY_MOVE:
          if (setting == target) begin
            count <= '0;
            state <= DELAY_SETTLE;
          end

        DELAY_SETTLE:
          if (restart) begin
            count <= '0;
            state <= DELAY_RUN;
          end else
            count <= count + 1'b1;

        DELAY_RUN:
          if (checked) begin
            if (errors != 5'd0)
              failed <= 1'b1;
            count <= count + 1'b1;

            if (last_word && !trial_over) begin
              lower <= 1'b1;
              count <= '0;
              state <= DELAY_SETTLE;
            end else if (trial_over && confirming) begin
              // confirmed: new edges kept, one step toward their middle
              retuning <= 1'b0;
              failed <= 1'b0;
              state <= DELAY_IDLE;
              if (pass && new_valid) begin
                window_first <= new_low[4:0];
                window_length <= new_length;
                target <= step_target;
                if (retunes != 8'hFF)
                  retunes <= retunes + 8'd1;
              end
            end else if (trial_over && retuning) begin
              case (edge_trial)
                LOW_OUTSIDE: low_outside_pass <= pass;
                LOW_INSIDE:  low_inside_pass <= pass;
                HIGH_INSIDE: high_inside_pass <= pass;
                default:     high_outside_pass <= pass;
              endcase
              edge_trial <= next_trial;
              target <= trial_setting(next_trial, low_edge, high_edge, saved);
              lower <= 1'b0;
              failed <= 1'b0;
              state <= DELAY_MOVE;
            end else if (trial_over) begin
              run_first <= close_first;
              run_length <= pass ? close_length : 6'd0;
              best_first <= best_first_next;
              best_length <= best_length_next;
              any_first <= any_first_next;
              any_length <= any_length_next;
              lower <= 1'b0;
              failed <= 1'b0;

              if (trial != 5'd31) begin
                trial <= trial + 5'd1;
                target <= trial + 5'd1;
                state <= DELAY_MOVE;
              end else if (best_length_next != 6'd0) begin
                // inner run, lower middle for an even length
                window_first <= best_first_next;
                window_length <= best_length_next;
                kept_margin <= margin;
                found <= 1'b1;
                at_end <= 1'b0;
                target <= best_first_next + 5'((best_length_next - 6'd1) >> 1);
                state <= DELAY_WALK;
              end else if (any_length_next != 6'd0 && pass_index != 2'(SEARCH_PASSES - 1)) begin
                // every run at an end: kept, next pass
                window_first <= any_first_next;
                window_length <= any_length_next;
                kept_margin <= margin;
                margin <= margin + 4'(OFFSET_MARGIN_STEPS);
                pass_index <= pass_index + 2'd1;
                passes <= passes + 2'd1;
                trial <= '0;
                target <= '0;
                run_length <= '0;
                best_length <= '0;
                any_length <= '0;
                state <= DELAY_MOVE;
              end else if (any_length_next != 6'd0 || window_length != 6'd0) begin
                // fall-back to the last pass's longest run
                if (any_length_next != 6'd0) begin
                  window_first <= any_first_next;
                  window_length <= any_length_next;
                  kept_margin <= margin;
                  target <= any_first_next + 5'((any_length_next - 6'd1) >> 1);
                end else
                  target <= window_first + 5'((window_length - 6'd1) >> 1);
                found <= 1'b1;
                at_end <= 1'b1;
                state <= DELAY_WALK;
              end else begin
                found <= 1'b0;
                target <= saved;
                state <= DELAY_WALK;
              end
            end
          end

        DELAY_WALK:
          if (setting == target) begin
            state <= DELAY_IDLE;
            if (retuning)
              retuning <= 1'b0;
            else begin
              done <= !aborted;
              tracking <= found && !aborted;
            end
          end

        default: state <= DELAY_IDLE;
      endcase

      if (abort && busy) begin
        target <= saved;
        lower <= 1'b0;
        aborted <= 1'b1;
        found <= 1'b0;
        at_end <= 1'b0;
        state <= DELAY_WALK;
      end

      // retune aborted
      if (retune_abort) begin
        target <= saved;
        lower <= 1'b0;
        failed <= 1'b0;
        state <= DELAY_WALK;
      end
    end

endmodule
