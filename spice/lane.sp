* Both dies of the lane, pads exposed for the channels
.subckt lane txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6
+ deemph0 deemph1 deemph2 deemph3 drv_en drv_en_clk
+ txp txn tckp tckn rxp rxn rckp rckn term_en
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15
+ rclk_word vdd vddc vss
Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6
+ deemph0 deemph1 deemph2 deemph3 drv_en drv_en_clk txp txn tckp tckn vdd vddc vss lane_tx
Xrx rxp rxn rckp rckn term_en trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15
+ rclk_word vdd vddc vss lane_rx
.ends lane
