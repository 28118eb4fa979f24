module tb_align_check;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data = '0;
  logic        hunt = 1'b0;
  logic        restart = 1'b0;
  logic [15:0] word_raw, word;
  logic        word_valid, checked;
  logic [4:0]  errors;

  always #4 clk = ~clk;

  rx_gearbox gearbox (.clk, .rst_n, .data, .word_raw);
  rx_aligner aligner (.clk, .rst_n, .hunt, .word_raw, .word, .word_valid);
  rx_prbs7_check prbs_check (.clk, .rst_n, .word, .valid(word_valid), .restart, .checked, .errors);

  localparam int PRBS_BITS = 1200;
  localparam int FLIPPED = 16 * 40 + 5;

  bit prbs[PRBS_BITS];
  bit stream[$];
  int failures = 0;

  task automatic make_prbs();
    logic [6:0] state;
    state = 7'h7F;
    for (int i = 0; i < PRBS_BITS; i++) begin
      prbs[i] = state[6] ^ state[5];
      state = {state[5:0], prbs[i]};
    end
  endtask

  // half-word a before the falling edge, b before the rising edge
  task automatic drive_half();
    for (int i = 0; i < 8; i++)
      data[i] = (stream.size() > 0) ? stream.pop_front() : 1'b0;
  endtask

  always @(posedge clk) begin #1 drive_half(); end
  always @(negedge clk) begin #1 drive_half(); end

  task automatic run_offset(input int offset);
    int words, error_sum, mismatches, first_bad;
    stream.delete();
    hunt = 1'b0;
    repeat (4) @(posedge clk);
    for (int i = 0; i < 64 + offset; i++) stream.push_back(1'b0);
    for (int i = 0; i < 8; i++) stream.push_back(8'hB8 >> i);
    for (int i = 0; i < PRBS_BITS; i++) stream.push_back(prbs[i] ^ (i == FLIPPED));
    hunt = 1'b1;

    words = 0;
    error_sum = 0;
    mismatches = 0;
    first_bad = -1;
    while (words < 60) begin
      @(posedge clk);
      #2;
      if (checked) error_sum += errors;
      if (word_valid) begin
        for (int i = 0; i < 16; i++)
          if (word[i] != prbs[16 * words + i]) begin
            mismatches++;
            if (first_bad < 0) first_bad = 16 * words + i;
          end
        words++;
      end
    end
    repeat (3) @(posedge clk);
    #2;
    if (checked) error_sum += errors;

    if (mismatches != 1 || first_bad != FLIPPED || error_sum != 3) begin
      $display("offset %0d: %0d mismatches, first at %0d, %0d checker errors (expected 1, %0d, 3)",
               offset, mismatches, first_bad, error_sum, FLIPPED);
      failures++;
    end
  endtask

  initial begin
    make_prbs();
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    for (int offset = 0; offset < 16; offset++)
      run_offset(offset);

    // restart discards the history, so the next word is not checked
    @(posedge clk);
    restart <= 1'b1;
    @(posedge clk);
    restart <= 1'b0;
    @(posedge clk);
    #2;
    if (checked) begin
      $display("word checked right after a restart");
      failures++;
    end

    if (failures == 0) $display("PASS aligner and prbs7 checker at 16 offsets");
    else $display("FAIL %0d cases", failures);
    $finish;
  end

endmodule
