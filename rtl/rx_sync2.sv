module rx_sync2 (
  input  logic clk,
  input  logic rst_n,
  input  logic in,
  output logic out
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {out, stage} <= 2'b00;
    else        {out, stage} <= {stage, in};

endmodule
