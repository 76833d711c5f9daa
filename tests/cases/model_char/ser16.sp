* ser16 cut down to its last stage and its loads
.subckt ser16 txd0 txd1 ck0 ck1 ck2 ck3 clk_word y yb ym ymb vdd vss
xmain s0 s1 s2 s3 ck0 ck1 ck2 ck3 yb y vdd vss ser_mux4
xdm s0 s1 s2 s3 ck1 ck2 ck3 ck0 ymb ym vdd vss ser_mux4
cwck0 ck0 vss {0.2f*20*cscale*wire_scale}
cwck2 vss ck2 {0.2f*20*cscale*wire_scale}
cws0 s0 vss {0.2f*15*cscale*wire_scale}
.ends ser16
