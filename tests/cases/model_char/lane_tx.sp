* lane_tx cut down to the data path
.subckt lane_tx txd0 txd1 ck0 ck1 ck2 ck3 clk_word zpu_en0 txp txn vdd vss
Xser txd0 txd1 ck0 ck1 ck2 ck3 clk_word d db dmb dm vdd vss ser16
Xdrv d db dm dmb zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0
+ zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0
+ zpu_en0 zpu_en0 zpu_en0 zpu_en0 txp txn vdd vss sst_driver
Cpad_txp txp vss {150f*cscale}
Cw_txn txn vss {0.2f*20*cscale*wire_scale}
Cw_d d vss {0.2f*30*cscale*wire_scale}
Cw_dm dm vss {0.2f*30*cscale*wire_scale}
Cw_ck1 ck1 vss {0.2f*100*cscale*wire_scale}
Cw_zpu_en0 zpu_en0 vss {0.2f*100*cscale*wire_scale}
.ends lane_tx
