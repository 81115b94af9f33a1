// CNT_CLK tree as the flow writes it, with a clock gate opened from REF_CLK before two of its flops

module dobrix_ctrl (cnt_clk,
    ref_clk,
    rst_n,
    count);
 input cnt_clk;
 input ref_clk;
 input rst_n;
 output [1:0] count;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire clknet_0_cnt_clk;
 wire clknet_1_0__leaf_cnt_clk;
 wire clknet_1_1__leaf_cnt_clk;
 wire \counter.binary[0] ;
 wire \counter.binary[1] ;
 wire \counter.gray[0] ;
 wire \watchdog.starved ;
 wire net1;
 wire gated_cnt_clk;

 sg13g2_antennanp ANTENNA_clkbuf_0_cnt_clk_A (.A(cnt_clk));
 sg13g2_buf_8 clkbuf_0_cnt_clk (.A(cnt_clk),
    .X(clknet_0_cnt_clk));
 sg13g2_buf_8 clkbuf_1_0__f_cnt_clk (.A(clknet_0_cnt_clk),
    .X(clknet_1_0__leaf_cnt_clk));
 sg13g2_inv_4 clkload0 (.A(clknet_0_cnt_clk),
    .Y(clknet_1_1__leaf_cnt_clk));
 sg13g2_dfrbp_1 \counter.binary[0]$_DFF_PN0_  (.CLK(clknet_1_0__leaf_cnt_clk),
    .D(_000_),
    .RESET_B(rst_n),
    .Q(\counter.binary[0] ),
    .Q_N(_000_));
 sg13g2_dfrbp_1 \counter.binary[1]$_DFF_PN0_  (.CLK(clknet_1_0__leaf_cnt_clk),
    .D(_001_),
    .RESET_B(rst_n),
    .Q(\counter.binary[1] ),
    .Q_N());
 sg13g2_xor2_1 _010_ (.A(\counter.binary[0] ),
    .B(\counter.binary[1] ),
    .X(_001_));
 sg13g2_lgcp_1 clock_gate (.CLK(clknet_1_1__leaf_cnt_clk),
    .GATE(net1),
    .GCLK(gated_cnt_clk));
 sg13g2_dfrbp_1 \counter.gray[0]$_DFF_PN0_  (.CLK(gated_cnt_clk),
    .D(_001_),
    .RESET_B(rst_n),
    .Q(\counter.gray[0] ),
    .Q_N(_002_));
 sg13g2_dfrbp_1 \watchdog.starved$_DFF_PN0_  (.CLK(gated_cnt_clk),
    .D(_002_),
    .RESET_B(rst_n),
    .Q(\watchdog.starved ),
    .Q_N(_003_));
 sg13g2_dfrbp_1 \counter.gray_sync.first[0]$_DFF_PN0_  (.CLK(ref_clk),
    .D(\counter.gray[0] ),
    .RESET_B(rst_n),
    .Q(net1),
    .Q_N());
 sg13g2_buf_1 output1 (.A(net1),
    .X(count[0]));
 assign count[1] = \watchdog.starved ;
endmodule
