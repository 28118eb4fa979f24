// synchroniser flops of rx_logic as Yosys writes them, cut to the six flops and one other
module rx_logic (clk_word, lp_dp, lp_dn, rst_n);
  sg13g2_dfrbpq_1 \dn_sync.out$_DFF_PN0_  (
    .CLK(clk_word),
    .D(\dn_sync.stage ),
    .Q(\dn_sync.out ),
    .RESET_B(\aligner.rst_n )
  );
  (* src = "../../rtl/rx_sync2.sv:10.3" *)
  sg13g2_dfrbpq_1 \dn_sync.stage$_DFF_PN0_  (
    .CLK(clk_word),
    .D(lp_dn),
    .Q(\dn_sync.stage ),
    .RESET_B(\aligner.rst_n )
  );
  (* src = "../../rtl/rx_sync2.sv:10.3" *)
  sg13g2_dfrbpq_1 \dp_sync.out$_DFF_PN0_  (
    .CLK(clk_word),
    .D(\dp_sync.stage ),
    .Q(\dp_sync.out ),
    .RESET_B(\aligner.rst_n )
  );
  (* src = "../../rtl/rx_sync2.sv:10.3" *)
  sg13g2_dfrbpq_1 \dp_sync.stage$_DFF_PN0_  (
    .CLK(clk_word),
    .D(lp_dp),
    .Q(\dp_sync.stage ),
    .RESET_B(\aligner.rst_n )
  );
  sg13g2_dfrbpq_1 \reset_sync.rst_sync_n$_DFF_PN0_  (
    .CLK(clk_word),
    .D(\reset_sync.stage ),
    .Q(\aligner.rst_n ),
    .RESET_B(rst_n)
  );
  (* src = "../../rtl/rx_reset_sync.sv:9.3" *)
  sg13g2_dfrbpq_1 \reset_sync.stage$_DFF_PN0_  (
    .CLK(clk_word),
    .D(_2702_),
    .Q(\reset_sync.stage ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \gearbox.word_raw[0]$_DFF_PN0_  (
    .CLK(clk_word),
    .D(\gearbox.early[0] ),
    .Q(\word_raw[0] ),
    .RESET_B(\aligner.rst_n )
  );
endmodule
