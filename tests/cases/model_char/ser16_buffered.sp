* ser16 with an inverter on y behind its last stage
.subckt ser16 txd0 txd1 ck0 ck1 ck2 ck3 clk_word y yb ym ymb vdd vss
xmain s0 s1 s2 s3 ck0 ck1 ck2 ck3 yb y vdd vss ser_mux4
nbuf_p yo y vdd vdd pmos_lvt l=20n nfin=4
.ends ser16
