// synchroniser flops as OpenROAD writes them, with a hold buffer between the stages of dp_sync
module rx_logic (clk_word, lp_dp, lp_dn, rst_n);
 sg13g2_dfrbpq_1 \dn_sync.out$_DFF_PN0_  (.RESET_B(net666),
    .D(\dn_sync.stage ),
    .Q(\dn_sync.out ),
    .CLK(clknet_leaf_3_clk_word));
 sg13g2_dfrbpq_1 \dn_sync.stage$_DFF_PN0_  (.RESET_B(net666),
    .D(net17),
    .Q(\dn_sync.stage ),
    .CLK(clknet_leaf_3_clk_word));
 sg13g2_dfrbpq_1 \dp_sync.out$_DFF_PN0_  (.RESET_B(net666),
    .D(net794),
    .Q(\dp_sync.out ),
    .CLK(clknet_leaf_3_clk_word));
 sg13g2_dfrbpq_1 \dp_sync.stage$_DFF_PN0_  (.RESET_B(net666),
    .D(net18),
    .Q(\dp_sync.stage ),
    .CLK(clknet_leaf_3_clk_word));
 sg13g2_dfrbpq_1 \reset_sync.rst_sync_n$_DFF_PN0_  (.RESET_B(net19),
    .D(\reset_sync.stage ),
    .Q(\aligner.rst_n ),
    .CLK(clknet_leaf_3_clk_word));
 sg13g2_dfrbpq_1 \reset_sync.stage$_DFF_PN0_  (.RESET_B(net19),
    .D(_2702_),
    .Q(\reset_sync.stage ),
    .CLK(clknet_leaf_3_clk_word));
 sg13g2_dlygate4sd3_1 hold795 (.A(\dp_sync.stage ),
    .X(net794));
endmodule
