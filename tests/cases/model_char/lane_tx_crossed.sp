* lane_tx with two phases crossed on their way to ser16
.subckt lane_tx txd0 txd1 ck0 ck1 ck2 ck3 clk_word zpu_en0 txp txn vdd vss
Xser txd0 txd1 ck1 ck0 ck2 ck3 clk_word d db dmb dm vdd vss ser16
Xdrv d db dm dmb zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0
+ zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0 zpu_en0
+ zpu_en0 zpu_en0 zpu_en0 zpu_en0 txp txn vdd vss sst_driver
.ends lane_tx
