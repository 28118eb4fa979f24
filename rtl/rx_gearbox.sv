module rx_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  data,
  output logic [15:0] word_raw
);

  logic [7:0] early;

  // half-word a on the falling edge, b on the next rising edge. The falling-edge half has no reset,
  // so that the reset release does not need to meet recovery in half a cycle.
  always_ff @(negedge clk)
    early <= data;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word_raw <= '0;
    else        word_raw <= {data, early};

endmodule
