module rx_aligner (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hunt,
  input  logic [15:0] word_raw,
  output logic [15:0] word,
  output logic        word_valid
);

  // sync byte 0xb8 behind two zero bytes of hs-zero, earliest bit lowest. The zeros keep the random
  // decisions of lp-00 from matching when the hunt starts early.
  localparam logic [23:0] PATTERN = 24'hB80000;

  logic [15:0] previous, older, oldest;
  logic [63:0] window;
  logic [3:0]  position, found_position, use_position;
  logic        locked, found;

  assign window = {word_raw, previous, older, oldest};

  // earliest match wins
  always_comb begin
    found = 1'b0;
    found_position = '0;
    for (int i = 15; i >= 0; i--)
      if (window[i +: 24] == PATTERN) begin
        found = 1'b1;
        found_position = 4'(i);
      end
  end

  assign use_position = locked ? position : found_position;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous   <= '0;
      older      <= '0;
      oldest     <= '0;
      locked     <= 1'b0;
      position   <= '0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      previous <= word_raw;
      older    <= previous;
      oldest   <= older;

      if (!hunt)
        locked <= 1'b0;
      else if (!locked && found) begin
        locked   <= 1'b1;
        position <= found_position;
      end

      // zero between bursts, whatever the lanes carry
      word       <= (hunt && (locked || found)) ? window[{2'b0, use_position} + 6'd24 +: 16] : '0;
      word_valid <= hunt && (locked || found);
    end

endmodule
