module tb_rx_logic;

  logic        clk_word = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data = 'x;
  logic        lp_dp = 1'b1, lp_dn = 1'b1;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic        data_bias_en, term_en, cal_en, lp_mode;
  logic [1:0]  boost;
  logic [4:0]  offset;
  logic [3:0]  trim_even, trim_odd;
  logic [15:0] delay_therm;
  logic [15:0] word;
  logic        word_valid;

  always #4 clk_word = ~clk_word;

  rx_logic dut (.*);

  // slice model: offsets in mV at the sampler inputs, 5 mV a code step, eye half-height against setting
  real ctle_mv = 10.0;
  real sampler_mv[2] = '{22.0, -22.0};
  real eye_centre = 20.3;
  real eye_width = 12.0;
  real eye_mv = 60.0;
  integer seed = 7;

  bit tx_hs = 1'b0;
  bit tx[$];
  int failures = 0;

  function automatic real total_offset(input int sampler);
    real trim = (sampler == 0) ? trim_even : trim_odd;
    return 5.0 * (offset - 15.5) + ctle_mv + 5.0 * (trim - 7.5) + sampler_mv[sampler];
  endfunction

  // setting of a segmented delay code, -1 for a code that no setting gives
  function automatic int setting_of(input logic [15:0] code);
    int units = code[0];
    for (int pair = 1; pair < 16; pair++)
      units += code[pair] ? 2 : 0;
    for (int pair = 1; pair < 16; pair++)
      if (code[pair] !== (pair <= units / 2)) return -1;
    return units;
  endfunction

  function automatic real eye_half(input int setting);
    real distance = setting - eye_centre;
    if (distance < 0) distance = -distance;
    return eye_mv * (1.0 - distance / eye_width);
  endfunction

  task automatic drive_half();
    bit  sent;
    real level;
    for (int i = 0; i < 8; i++) begin
      sent = (tx_hs && tx.size() > 0) ? tx.pop_front() : 1'b0;
      // an unbiased data path gives unknown lanes
      if (!data_bias_en)
        data[i] = 1'bx;
      else if (cal_en)
        data[i] = total_offset(i % 2) + $dist_normal(seed, 0, 1000) / 1000.0 > 0.0;
      else if (tx_hs) begin
        level = sent ? eye_half(setting_of(delay_therm)) : -eye_half(setting_of(delay_therm));
        data[i] = level + total_offset(i % 2) + $dist_normal(seed, 0, 1000) / 1000.0 > 0.0;
      end else
        data[i] = 1'b0;
    end
  endtask

  always @(posedge clk_word) begin #1 drive_half(); end
  always @(negedge clk_word) begin #1 drive_half(); end

  // the delay moves by at most one setting a word, always on a valid code
  int last_setting = -1;
  int largest_move = 0;
  int bad_codes = 0;
  int now_setting;
  always @(posedge clk_word) begin
    #2;
    now_setting = setting_of(delay_therm);
    if (dut.reset_n === 1'b1 && now_setting < 0)
      bad_codes++;
    if (last_setting >= 0 && (now_setting - last_setting > largest_move || last_setting - now_setting > largest_move))
      largest_move = (now_setting > last_setting) ? now_setting - last_setting : last_setting - now_setting;
    last_setting = now_setting;
  end

  // no output may go unknown at any time after reset, idle lanes included
  int unknown_words = 0;
  always @(posedge clk_word) begin
    #2;
    if (dut.reset_n === 1'b1
        && (^{reg_rdata, data_bias_en, term_en, cal_en, lp_mode, boost, offset, trim_even, trim_odd, delay_therm,
              word, word_valid}) === 1'bx)
      unknown_words++;
  end

  task automatic write_reg(input logic [3:0] address, input logic [15:0] value);
    @(posedge clk_word);
    #1;
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(posedge clk_word);
    #1;
    reg_write = 1'b0;
  endtask

  logic [15:0] status, timeouts, window, error_count, bits_low, bits_high, control;

  // reads settle within the cycle, so all registers are fetched together
  task automatic read_all();
    reg_addr = 4'h0; #0.1 control = reg_rdata;
    reg_addr = 4'h6; #0.1 status = reg_rdata;
    reg_addr = 4'h7; #0.1 timeouts = reg_rdata;
    reg_addr = 4'h8; #0.1 error_count = reg_rdata;
    reg_addr = 4'h9; #0.1 bits_low = reg_rdata;
    reg_addr = 4'hA; #0.1 bits_high = reg_rdata;
    reg_addr = 4'hB; #0.1 window = reg_rdata;
  endtask

  task automatic wait_state(input int state, input int words);
    int count = 0;
    read_all();
    while (status >> 8 != state && count < words) begin
      @(posedge clk_word);
      #1;
      read_all();
      count++;
    end
    if (count >= words) begin
      $display("state %0d not reached in %0d words, state %0d", state, words, status >> 8);
      failures++;
    end
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  // burst: lp-01, lp-00, hs-zero, sync, prbs7, hs-trail, back to lp-11
  realtime wake_start, wake_ns;

  always @(posedge clk_word)
    if (word_valid && wake_ns < 0) wake_ns = $realtime - wake_start;

  task automatic burst(input int prbs_bits, input int flip_period = 0, input bit sync = 1'b1,
                       input int zero_bits = 800);
    logic [6:0] state;
    state = 7'h7F;
    wake_start = $realtime;
    wake_ns = -1;
    {lp_dp, lp_dn} = 2'b01;
    #60;
    {lp_dp, lp_dn} = 2'b00;
    #60;
    for (int i = 0; i < zero_bits; i++) tx.push_back(1'b0);
    if (sync)
      for (int i = 0; i < 8; i++) tx.push_back(8'hB8 >> i);
    for (int i = 0; i < prbs_bits; i++) begin
      tx.push_back((state[6] ^ state[5]) ^ (flip_period > 0 && i % flip_period == flip_period - 1));
      state = {state[5:0], state[6] ^ state[5]};
    end
    // hs-trail, the complement of the last bit, for 60 ns
    for (int i = 0; i < 120; i++) tx.push_back(!state[0]);
    tx_hs = 1'b1;
    while (tx.size() > 0) @(posedge clk_word);
    tx_hs = 1'b0;
    {lp_dp, lp_dn} = 2'b11;
  endtask

  initial begin
    #1ms;
    $display("FAIL simulation limit reached");
    $finish;
  end

  logic [67:0] outputs;
  logic [15:0] reset_values [16] = '{16'h0008, {12'h000, rx_pkg::BOOST_DEFAULT_1G, rx_pkg::BOOST_DEFAULT_2G}, 16'h0020, 16'h0010, 16'h0088, 16'h0010, 16'h0000,
                                     16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0001, 16'h0000,
                                     16'h0000, 16'h0000};
  int unknown_bits, missed;
  real residual_even, residual_odd, midpoint;
  int  setting;
  logic [15:0] bits_before;

  initial begin
    // reset
    repeat (3) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    #1;
    outputs = {reg_rdata, data_bias_en, term_en, cal_en, lp_mode, boost, offset, trim_even, trim_odd, delay_therm,
               word, word_valid};
    unknown_bits = 0;
    for (int i = 0; i < 68; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
    $display("reset unknown bits = %0d", unknown_bits);
    check(unknown_bits == 0, "X on an output after reset");
    check(boost == rx_pkg::BOOST_DEFAULT_2G && offset == 5'd16 && trim_even == 4'd8 && trim_odd == 4'd8
          && setting_of(delay_therm) == 16, "reset codes");
    for (int address = 0; address < 16; address++) begin
      reg_addr = address;
      #0.1;
      if (reg_rdata !== reset_values[address]) begin
        $display("register %h reads %h after reset, expected %h", address, reg_rdata, reset_values[address]);
        failures++;
      end
    end

    // power-up calibration
    wait_state(2, 3000);
    residual_even = total_offset(0);
    residual_odd = total_offset(1);
    $display("calibration: offset %0d, trims %0d %0d, residuals %.1f %.1f mV, cal_fail %b", offset,
             trim_even, trim_odd, residual_even, residual_odd, status[3:0]);
    check(offset == 13 || offset == 14, "ctle code at the midpoint of the two nulls");
    check(residual_even < 3.5 && residual_even > -3.5 && residual_odd < 3.5 && residual_odd > -3.5,
          "residual offsets within a half step and noise");
    check((status & 4'hF) == 0, "no cal_fail on ordinary mismatch");
    @(posedge clk_word);
    #1;
    check(!data_bias_en && !term_en && !cal_en, "idle drops the bias and termination");

    // training burst with k = 2
    write_reg(4'h0, 16'h0009);
    burst(24000);
    wait_state(2, 1000);
    setting = setting_of(delay_therm);
    $display("training: setting %0d, window first %0d length %0d, status %h, largest move %0d",
             setting, window & 5'h1F, (window >> 5) & 6'h3F, status, largest_move);
    check((status & 16'h0030) == 16'h0010, "trained, no train_fail");
    check(setting >= 19 && setting <= 21, "setting within one step of the eye centre");
    check(largest_move <= 1, "delay moved one setting a word");
    check((control & 1) == 0, "training request cleared");

    // plain burst, counted
    write_reg(4'h8, 16'h0);
    burst(4000);
    wait_state(2, 1000);
    $display("burst: %0d errors in %0d bits, first aligned word %.0f ns after lp-01", error_count,
             {bits_high, bits_low}, wake_ns);
    check(wake_ns > 0 && wake_ns < 2000, "aligned words within 2 us of lp-01");
    check(error_count == 0 && bits_low > 3000, "error-free burst with bits counted");

    // one bit in 100 sent wrong gives three errors each
    write_reg(4'h8, 16'h0);
    burst(4000, 100);
    wait_state(2, 1000);
    $display("flipped bits: %0d errors in %0d bits", error_count, {bits_high, bits_low});
    check(error_count >= 3 * ({bits_high, bits_low} / 100 - 2) && error_count <= 3 * ({bits_high, bits_low} / 100 + 2),
          "three errors for every flipped bit");

    // a wake 150 ns into the retune
    write_reg(4'h8, 16'h0);
    burst(2000);
    #150;
    read_all();
    check(status >> 8 == 6, "retune running at the next lp-01");
    bits_before = bits_low;
    burst(4000);
    wait_state(2, 1000);
    $display("short gap: %0d errors in %0d bits", error_count, {bits_high, bits_low});
    check(error_count == 0 && bits_low > bits_before + 3000, "burst after a short gap received");
    check(timeouts == 0, "no time-out in normal operation");

    // wakes swept across the end of the retune
    missed = 0;
    for (int gap = 560; gap <= 760; gap += 1) begin
      burst(400);
      #(gap);
      burst(400);
      if (wake_ns < 0) missed++;
    end
    wait_state(2, 1000);
    check(missed == 0, "every wake across the end of the retune received");

    // lp-00 never comes
    {lp_dp, lp_dn} = 2'b01;
    wait_state(3, 10);
    wait_state(2, 1000);
    check((timeouts & 16'h0008) != 0, "wake time-out");
    {lp_dp, lp_dn} = 2'b11;
    write_reg(4'h7, 16'h00FF);
    read_all();
    check(timeouts == 0, "time-out bits clear on write");

    // samplers 44 mV apart either way, with the ctle offset either side
    for (int sign = -1; sign <= 1; sign += 2)
      for (int ctle_sign = -1; ctle_sign <= 1; ctle_sign += 2) begin
        sampler_mv[0] = 22.0 * sign;
        sampler_mv[1] = -22.0 * sign;
        ctle_mv = 10.0 * ctle_sign;
        write_reg(4'h0, 16'h0020);
        wait_state(1, 100);
        wait_state(2, 3000);
        midpoint = 15.5 - (ctle_mv + 2.5) / 5.0 - (sampler_mv[0] + sampler_mv[1]) / 10.0;
        residual_even = total_offset(0);
        residual_odd = total_offset(1);
        $display("spread case %0d %0d: offset %0d against midpoint %.1f, residuals %.1f %.1f mV, cal_fail %b",
                 sign, ctle_sign, offset, midpoint, residual_even, residual_odd, status[3:0]);
        check(offset >= midpoint - 1.0 && offset <= midpoint + 1.0, "ctle code within a step of the midpoint");
        check(residual_even < 3.5 && residual_even > -3.5 && residual_odd < 3.5 && residual_odd > -3.5,
              "residuals within a half step and noise");
        check(status[3:0] == 0, "no cal_fail");
      end
    ctle_mv = 10.0;

    // calibration that cannot succeed on the even sampler, whose rail code then pulls the mean too far for the odd trim
    sampler_mv[0] = 100.0;
    write_reg(4'h0, 16'h0020);
    wait_state(1, 100);
    wait_state(2, 3000);
    $display("failing calibration: offset %0d, trims %0d %0d, cal_fail %b", offset, trim_even, trim_odd,
             status[3:0]);
    check((status & 4'hF) == 4'b1101, "cal_fail on every search but the odd ctle search");
    check(offset == 9 && trim_even == 0 && trim_odd == 15, "codes left at the rails");

    // lp_mode forces boost 0
    write_reg(4'h0, 16'h0002);
    repeat (2) @(posedge clk_word);
    check(lp_mode && boost == 0, "lp_mode with boost 0");
    write_reg(4'h0, 16'h0000);
    sampler_mv[0] = 22.0;

    // no sync byte in 10 us of hs-zero
    burst(0, 0, 1'b0, 20000);
    wait_state(2, 1000);
    read_all();
    check(timeouts == 16'h0010, "hs entry time-out alone");
    write_reg(4'h7, 16'h00FF);

    // lp-10 held in idle
    {lp_dp, lp_dn} = 2'b10;
    #9us;
    read_all();
    check(timeouts == 16'h0004 && status >> 8 == 2, "idle time-out, still idle");
    {lp_dp, lp_dn} = 2'b11;
    write_reg(4'h7, 16'h00FF);

    // power-up without lp-11, then calibration on request
    rst_n = 1'b0;
    {lp_dp, lp_dn} = 2'b00;
    #100;
    rst_n = 1'b1;
    #9us;
    read_all();
    check(timeouts == 16'h0001 && status >> 8 == 2, "power-up time-out to idle");
    {lp_dp, lp_dn} = 2'b11;
    write_reg(4'h0, 16'h0020);
    wait_state(1, 100);
    wait_state(2, 3000);
    read_all();
    check(status[3:0] == 0 && offset != 16, "calibration on request after a power-up time-out");

    $display("words with an unknown output after reset: %0d", unknown_words);
    check(unknown_words == 0, "outputs known throughout");
    check(bad_codes == 0, "every delay code a setting's own");

    if (failures == 0) $display("PASS rx_logic sequence");
    else $display("FAIL %0d checks", failures);
    $finish;
  end

endmodule
