* Transmit die of the lane with its forwarded-clock replica
.subckt lane_tx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6
+ deemph0 deemph1 deemph2 deemph3 drv_en drv_en_clk txp txn tckp tckn vdd vddc vss

* data path
* ser16's ym, ymb carry the previous bit true, and de-emphasis needs it
* inverted, so ym goes to dmb and ymb to dm.
Xser txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word d db dmb dm vdd vss ser16
Xdrv d db dm dmb zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6
+ deemph0 deemph1 deemph2 deemph3 drv_en txp txn vdd vss sst_driver

* clock lane replica on vddc
Xmuxc vddc vss vddc vss ck0 ck1 ck2 ck3 cd cdb vddc vss ser_mux4
Xdrvc cd cdb cd cdb zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6
+ vss vss vss vss drv_en_clk tckp tckn vddc vss sst_driver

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

* codes to both drivers, 100 um
Cw_zpu0 zpu0 vss {0.2f*100*cscale*wire_scale}
Cw_zpu1 zpu1 vss {0.2f*100*cscale*wire_scale}
Cw_zpu2 zpu2 vss {0.2f*100*cscale*wire_scale}
Cw_zpu3 zpu3 vss {0.2f*100*cscale*wire_scale}
Cw_zpu4 zpu4 vss {0.2f*100*cscale*wire_scale}
Cw_zpu5 zpu5 vss {0.2f*100*cscale*wire_scale}
Cw_zpu6 zpu6 vss {0.2f*100*cscale*wire_scale}
Cw_zpd0 zpd0 vss {0.2f*100*cscale*wire_scale}
Cw_zpd1 zpd1 vss {0.2f*100*cscale*wire_scale}
Cw_zpd2 zpd2 vss {0.2f*100*cscale*wire_scale}
Cw_zpd3 zpd3 vss {0.2f*100*cscale*wire_scale}
Cw_zpd4 zpd4 vss {0.2f*100*cscale*wire_scale}
Cw_zpd5 zpd5 vss {0.2f*100*cscale*wire_scale}
Cw_zpd6 zpd6 vss {0.2f*100*cscale*wire_scale}

* enables and de-emphasis from the logic, 50 um
Cw_deemph0 deemph0 vss {0.2f*50*cscale*wire_scale}
Cw_deemph1 deemph1 vss {0.2f*50*cscale*wire_scale}
Cw_deemph2 deemph2 vss {0.2f*50*cscale*wire_scale}
Cw_deemph3 deemph3 vss {0.2f*50*cscale*wire_scale}
Cw_drv_en drv_en vss {0.2f*50*cscale*wire_scale}
Cw_drv_en_clk drv_en_clk vss {0.2f*50*cscale*wire_scale}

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
