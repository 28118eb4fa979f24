module rx_delay_search
  import rx_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       checked,
  input  logic [4:0] errors,
  input  logic       write_setting,
  input  logic [4:0] write_data,
  output logic [4:0] setting,
  output logic       shift_up,
  output logic       shift_down,
  output logic       restart,
  output logic       busy,
  output logic       done,
  output logic       found,
  output logic [4:0] window_first,
  output logic [5:0] window_length
);

  localparam int COUNT_BITS = $clog2(RUN_WORDS > DELAY_SETTLE_WORDS ? RUN_WORDS : DELAY_SETTLE_WORDS) + 1;

  typedef enum logic [2:0] {SEARCH_IDLE, SEARCH_MOVE, SEARCH_SETTLE, SEARCH_RUN, SEARCH_WALK} search_t;

  search_t state;
  logic [4:0] target, trial, saved, run_first;
  logic [5:0] run_length;
  logic       lower, failed, aborted;
  logic [COUNT_BITS-1:0] count;

  assign busy = state != SEARCH_IDLE && state != SEARCH_WALK;
  assign shift_up = busy && !lower;
  assign shift_down = busy && lower;
  assign restart = state == SEARCH_SETTLE && count == COUNT_BITS'(DELAY_SETTLE_WORDS - 1);

  // this trial passes, both runs clean
  logic       last_word, pass;
  logic [5:0] next_length;
  logic [4:0] next_first;
  assign last_word = state == SEARCH_RUN && checked && count == COUNT_BITS'(RUN_WORDS - 1);
  assign pass = !failed && errors == 5'd0;
  assign next_length = run_length + 6'd1;
  assign next_first = (run_length == 6'd0) ? trial : run_first;

  // longest run including this trial
  logic       longer;
  logic [4:0] final_first;
  logic [5:0] final_length;
  assign longer = pass && next_length > window_length;
  assign final_first = longer ? next_first : window_first;
  assign final_length = longer ? next_length : window_length;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= SEARCH_IDLE;
      setting <= DELAY_RESET;
      target <= DELAY_RESET;
      trial <= '0;
      saved <= '0;
      run_first <= '0;
      run_length <= '0;
      window_first <= '0;
      window_length <= '0;
      lower <= 1'b0;
      failed <= 1'b0;
      aborted <= 1'b0;
      count <= '0;
      done <= 1'b0;
      found <= 1'b0;
    end else begin
      done <= 1'b0;

      // one setting per word
      if (setting < target)
        setting <= setting + 5'd1;
      else if (setting > target)
        setting <= setting - 5'd1;

      case (state)
        SEARCH_IDLE:
          if (start) begin
            saved <= target;
            target <= '0;
            trial <= '0;
            run_length <= '0;
            window_first <= '0;
            window_length <= '0;
            lower <= 1'b0;
            failed <= 1'b0;
            aborted <= 1'b0;
            found <= 1'b0;
            state <= SEARCH_MOVE;
          end else if (write_setting)
            target <= write_data;

        SEARCH_MOVE:
          if (setting == target) begin
            count <= '0;
            state <= SEARCH_SETTLE;
          end

        SEARCH_SETTLE:
          if (restart) begin
            count <= '0;
            state <= SEARCH_RUN;
          end else
            count <= count + 1'b1;

        SEARCH_RUN:
          if (checked) begin
            if (errors != 5'd0)
              failed <= 1'b1;
            count <= count + 1'b1;

            if (last_word && !lower) begin
              lower <= 1'b1;
              count <= '0;
              state <= SEARCH_SETTLE;
            end else if (last_word) begin
              // longest passing run, first one on a tie
              if (pass) begin
                run_first <= next_first;
                run_length <= next_length;
              end else
                run_length <= '0;
              window_first <= final_first;
              window_length <= final_length;

              lower <= 1'b0;
              failed <= 1'b0;
              if (trial == 5'd31) begin
                // centre of the window, upper middle for an even length, or back where it was
                found <= final_length != 6'd0;
                target <= (final_length != 6'd0) ? final_first + final_length[5:1] : saved;
                state <= SEARCH_WALK;
              end else begin
                trial <= trial + 5'd1;
                target <= trial + 5'd1;
                state <= SEARCH_MOVE;
              end
            end
          end

        SEARCH_WALK:
          if (setting == target) begin
            state <= SEARCH_IDLE;
            done <= !aborted;
          end

        default: state <= SEARCH_IDLE;
      endcase

      if (abort && busy) begin
        target <= saved;
        lower <= 1'b0;
        aborted <= 1'b1;
        found <= 1'b0;
        state <= SEARCH_WALK;
      end
    end

endmodule
