module rx_logic (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic        lp_dp, lp_dn,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic        data_bias_en, term_en, cal_en, lp_mode,
  output logic [1:0]  boost,
  output logic [4:0]  offset,
  output logic [3:0]  trim_even, trim_odd,
  output logic [2:0]  delay,
  output logic [1:0]  delay_coarse,
  output logic [15:0] word,
  output logic        word_valid
);

  assign reg_rdata = '0;
  assign data_bias_en = 1'b0;
  assign term_en = 1'b0;
  assign cal_en = 1'b0;
  assign lp_mode = 1'b0;
  assign boost = rx_pkg::BOOST_DEFAULT_2G;
  assign offset = rx_pkg::OFFSET_MID;
  assign trim_even = rx_pkg::TRIM_MID;
  assign trim_odd = rx_pkg::TRIM_MID;
  assign delay = '0;
  assign delay_coarse = '0;
  assign word = '0;
  assign word_valid = 1'b0;

endmodule
