* Both dies of the lane, pads exposed for the channels, each die on its own supplies
.subckt lane txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word
+ zpu_en0 zpu_en1 zpu_en2 zpu_en3 zpu_en4 zpu_en5 zpu_en6
+ zpd_en0 zpd_en1 zpd_en2 zpd_en3 zpd_en4 zpd_en5 zpd_en6 dm_en
+ czpu_en0 czpu_en1 czpu_en2 czpu_en3 czpu_en4 czpu_en5 czpu_en6
+ czpd_en0 czpd_en1 czpd_en2 czpd_en3 czpd_en4 czpd_en5 czpd_en6 cdm_en
+ deemph0 deemph1 deemph2 deemph3 ck_en
+ txp txn tckp tckn rxp rxn rckp rckn term_en
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15
+ rclk_word vdd_tx vddc_tx vdd_rx vddc_rx vss

Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word
+ zpu_en0 zpu_en1 zpu_en2 zpu_en3 zpu_en4 zpu_en5 zpu_en6
+ zpd_en0 zpd_en1 zpd_en2 zpd_en3 zpd_en4 zpd_en5 zpd_en6 dm_en
+ czpu_en0 czpu_en1 czpu_en2 czpu_en3 czpu_en4 czpu_en5 czpu_en6
+ czpd_en0 czpd_en1 czpd_en2 czpd_en3 czpd_en4 czpd_en5 czpd_en6 cdm_en
+ deemph0 deemph1 deemph2 deemph3 txp txn tckp tckn vdd_tx vddc_tx vss lane_tx

Xrx rxp rxn rckp rckn term_en ck_en
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15
+ rclk_word vdd_rx vddc_rx vss lane_rx
.ends lane
