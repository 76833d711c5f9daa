* Transmit die of the lane with its forwarded-clock replica
.subckt lane_tx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word zpu_en0 zpu_en1 zpu_en2 zpu_en3 zpu_en4 zpu_en5 zpu_en6
+ zpd_en0 zpd_en1 zpd_en2 zpd_en3 zpd_en4 zpd_en5 zpd_en6 dm_en
+ czpu_en0 czpu_en1 czpu_en2 czpu_en3 czpu_en4 czpu_en5 czpu_en6
+ czpd_en0 czpd_en1 czpd_en2 czpd_en3 czpd_en4 czpd_en5 czpd_en6 cdm_en
+ deemph0 deemph1 deemph2 deemph3 txp txn tckp tckn vdd vddc vss

* data path
* ser16's ym, ymb carry the previous bit true, and de-emphasis needs it
* inverted, so ym goes to dmb and ymb to dm.
Xser txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word d db dmb dm vdd vss ser16
Xdrv d db dm dmb zpu_en0 zpu_en1 zpu_en2 zpu_en3 zpu_en4 zpu_en5 zpu_en6
+ zpd_en0 zpd_en1 zpd_en2 zpd_en3 zpd_en4 zpd_en5 zpd_en6 dm_en
+ deemph0 deemph1 deemph2 deemph3 txp txn vdd vss sst_driver

* clock lane replica on vddc
Xmuxc vddc vss vddc vss ck0 ck1 ck2 ck3 cd cdb vddc vss ser_mux4
* Its de-emphasis units stay on cd and cdb, so the dm inputs sit at the rails.
Xdrvc cd cdb vss vss czpu_en0 czpu_en1 czpu_en2 czpu_en3 czpu_en4 czpu_en5 czpu_en6
+ czpd_en0 czpd_en1 czpd_en2 czpd_en3 czpd_en4 czpd_en5 czpd_en6 cdm_en
+ vss vss vss vss tckp tckn vddc vss sst_driver

* pads
Cpad_txp txp vss {150f*cscale}
Cpad_txn txn vss {150f*cscale}
Cpad_tckp tckp vss {150f*cscale}
Cpad_tckn tckn vss {150f*cscale}

* driver to pad, 20 um
Cw_txp txp vss {0.2f*20*cscale*wire_scale}
Cw_txn txn vss {0.2f*20*cscale*wire_scale}
Cw_tckp tckp vss {0.2f*20*cscale*wire_scale}
Cw_tckn tckn vss {0.2f*20*cscale*wire_scale}

* pre-driver to driver, 30 um
Cw_d d vss {0.2f*30*cscale*wire_scale}
Cw_db db vss {0.2f*30*cscale*wire_scale}
Cw_dm dm vss {0.2f*30*cscale*wire_scale}
Cw_dmb dmb vss {0.2f*30*cscale*wire_scale}
Cw_cd cd vss {0.2f*30*cscale*wire_scale}
Cw_cdb cdb vss {0.2f*30*cscale*wire_scale}

* phases to both muxes, 100 um
Cw_ck0 ck0 vss {0.2f*100*cscale*wire_scale}
Cw_ck1 ck1 vss {0.2f*100*cscale*wire_scale}
Cw_ck2 ck2 vss {0.2f*100*cscale*wire_scale}
Cw_ck3 ck3 vss {0.2f*100*cscale*wire_scale}

* codes to each driver, 100 um
Cw_zpu_en0 zpu_en0 vss {0.2f*100*cscale*wire_scale}
Cw_zpu_en1 zpu_en1 vss {0.2f*100*cscale*wire_scale}
Cw_zpu_en2 zpu_en2 vss {0.2f*100*cscale*wire_scale}
Cw_zpu_en3 zpu_en3 vss {0.2f*100*cscale*wire_scale}
Cw_zpu_en4 zpu_en4 vss {0.2f*100*cscale*wire_scale}
Cw_zpu_en5 zpu_en5 vss {0.2f*100*cscale*wire_scale}
Cw_zpu_en6 zpu_en6 vss {0.2f*100*cscale*wire_scale}
Cw_zpd_en0 zpd_en0 vss {0.2f*100*cscale*wire_scale}
Cw_zpd_en1 zpd_en1 vss {0.2f*100*cscale*wire_scale}
Cw_zpd_en2 zpd_en2 vss {0.2f*100*cscale*wire_scale}
Cw_zpd_en3 zpd_en3 vss {0.2f*100*cscale*wire_scale}
Cw_zpd_en4 zpd_en4 vss {0.2f*100*cscale*wire_scale}
Cw_zpd_en5 zpd_en5 vss {0.2f*100*cscale*wire_scale}
Cw_zpd_en6 zpd_en6 vss {0.2f*100*cscale*wire_scale}
Cw_czpu_en0 czpu_en0 vss {0.2f*100*cscale*wire_scale}
Cw_czpu_en1 czpu_en1 vss {0.2f*100*cscale*wire_scale}
Cw_czpu_en2 czpu_en2 vss {0.2f*100*cscale*wire_scale}
Cw_czpu_en3 czpu_en3 vss {0.2f*100*cscale*wire_scale}
Cw_czpu_en4 czpu_en4 vss {0.2f*100*cscale*wire_scale}
Cw_czpu_en5 czpu_en5 vss {0.2f*100*cscale*wire_scale}
Cw_czpu_en6 czpu_en6 vss {0.2f*100*cscale*wire_scale}
Cw_czpd_en0 czpd_en0 vss {0.2f*100*cscale*wire_scale}
Cw_czpd_en1 czpd_en1 vss {0.2f*100*cscale*wire_scale}
Cw_czpd_en2 czpd_en2 vss {0.2f*100*cscale*wire_scale}
Cw_czpd_en3 czpd_en3 vss {0.2f*100*cscale*wire_scale}
Cw_czpd_en4 czpd_en4 vss {0.2f*100*cscale*wire_scale}
Cw_czpd_en5 czpd_en5 vss {0.2f*100*cscale*wire_scale}
Cw_czpd_en6 czpd_en6 vss {0.2f*100*cscale*wire_scale}

* enables and de-emphasis from the logic, 50 um
Cw_deemph0 deemph0 vss {0.2f*50*cscale*wire_scale}
Cw_deemph1 deemph1 vss {0.2f*50*cscale*wire_scale}
Cw_deemph2 deemph2 vss {0.2f*50*cscale*wire_scale}
Cw_deemph3 deemph3 vss {0.2f*50*cscale*wire_scale}
Cw_dm_en dm_en vss {0.2f*50*cscale*wire_scale}
Cw_cdm_en cdm_en vss {0.2f*50*cscale*wire_scale}

* word bus and word clock to the logic, 50 um
Cw_txd0 txd0 vss {0.2f*50*cscale*wire_scale}
Cw_txd1 txd1 vss {0.2f*50*cscale*wire_scale}
Cw_txd2 txd2 vss {0.2f*50*cscale*wire_scale}
Cw_txd3 txd3 vss {0.2f*50*cscale*wire_scale}
Cw_txd4 txd4 vss {0.2f*50*cscale*wire_scale}
Cw_txd5 txd5 vss {0.2f*50*cscale*wire_scale}
Cw_txd6 txd6 vss {0.2f*50*cscale*wire_scale}
Cw_txd7 txd7 vss {0.2f*50*cscale*wire_scale}
Cw_txd8 txd8 vss {0.2f*50*cscale*wire_scale}
Cw_txd9 txd9 vss {0.2f*50*cscale*wire_scale}
Cw_txd10 txd10 vss {0.2f*50*cscale*wire_scale}
Cw_txd11 txd11 vss {0.2f*50*cscale*wire_scale}
Cw_txd12 txd12 vss {0.2f*50*cscale*wire_scale}
Cw_txd13 txd13 vss {0.2f*50*cscale*wire_scale}
Cw_txd14 txd14 vss {0.2f*50*cscale*wire_scale}
Cw_txd15 txd15 vss {0.2f*50*cscale*wire_scale}
Cw_clk_word clk_word vss {0.2f*50*cscale*wire_scale}
.ends lane_tx
