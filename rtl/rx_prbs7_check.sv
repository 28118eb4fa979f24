module rx_prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        valid,
  input  logic        restart,
  output logic        checked,
  output logic [4:0]  errors
);

  logic [6:0]  history;
  logic        primed;
  logic [22:0] stream;
  logic [15:0] flags;
  logic [4:0]  count;

  // every bit against b[n-6] ^ b[n-7] of the received stream
  assign stream = {word, history};

  always_comb begin
    count = '0;
    for (int i = 0; i < 16; i++) begin
      flags[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
      count = count + 5'(flags[i]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      primed  <= 1'b0;
      checked <= 1'b0;
      errors  <= '0;
    end else if (restart) begin
      primed  <= 1'b0;
      checked <= 1'b0;
      errors  <= '0;
    end else begin
      checked <= valid && primed;

      // a zero word passes the recurrence but never occurs in prbs7, so it counts as all wrong
      errors <= (word == 16'h0000) ? 5'd16 : count;

      if (valid) begin
        history <= word[15:9];
        primed  <= 1'b1;
      end else
        primed <= 1'b0;
    end

endmodule
