* ser16: 16:1 serialiser with the de-emphasis mux

.subckt ser16 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15
+ ck0 ck1 ck2 ck3 clk_word y yb ym ymb vdd vss

* clock dividers
* xdiv4 runs on ck1 and ck3 rather than ck0 and ck2. That places the 4 Gb/s
* streams midway between the edges that retime them in both ser_mux4, which
* capture each stream one phase apart.
* no reset on the transmit side, rst_n held high
xdiv4 ck1 ck3 vdd c2i c2ib c2q c2qb vdd vss div2
xdiv2 c2i c2ib vdd c1i clk_word c1q c1qb vdd vss div2

* 16:8 at 1 GHz, captured on the rising edge of c1q
xa0 txd0 txd8 c1q c1qb sa0 vdd vss ser_mux2
xa1 txd1 txd9 c1q c1qb sa1 vdd vss ser_mux2
xa2 txd2 txd10 c1q c1qb sa2 vdd vss ser_mux2
xa3 txd3 txd11 c1q c1qb sa3 vdd vss ser_mux2
xb0 txd4 txd12 c1q c1qb sb0 vdd vss ser_mux2
xb1 txd5 txd13 c1q c1qb sb1 vdd vss ser_mux2
xb2 txd6 txd14 c1q c1qb sb2 vdd vss ser_mux2
xb3 txd7 txd15 c1q c1qb sb3 vdd vss ser_mux2

* 8:4 at 2 GHz, streams 2 and 3 a quarter period after streams 0 and 1
xs0 sa0 sb0 c2i c2ib s0b vdd vss ser_mux2
xs1 sa1 sb1 c2i c2ib s1b vdd vss ser_mux2
xs2 sa2 sb2 c2q c2qb s2b vdd vss ser_mux2
xs3 sa3 sb3 c2q c2qb s3b vdd vss ser_mux2

* stream buffers
* The AOI of ser_mux2 is too weak for the 15 um run to both ser_mux4, and with
* doubled wire loads s0 and s2 missed the ck3 and ck1 captures. Each stream is
* inverted next to its 8:4 cell, so both ser_mux4 swap their outputs.
nbuf0_p s0 s0b vdd vdd pmos_lvt l=20n nfin=16
nbuf0_n s0 s0b vss vss nmos_lvt l=20n nfin=14
nbuf1_p s1 s1b vdd vdd pmos_lvt l=20n nfin=16
nbuf1_n s1 s1b vss vss nmos_lvt l=20n nfin=14
nbuf2_p s2 s2b vdd vdd pmos_lvt l=20n nfin=16
nbuf2_n s2 s2b vss vss nmos_lvt l=20n nfin=14
nbuf3_p s3 s3b vdd vdd pmos_lvt l=20n nfin=16
nbuf3_n s3 s3b vss vss nmos_lvt l=20n nfin=14

* 4:1 main mux and the de-emphasis mux one phase later
xmain s0 s1 s2 s3 ck0 ck1 ck2 ck3 yb y vdd vss ser_mux4
xdm s0 s1 s2 s3 ck1 ck2 ck3 ck0 ymb ym vdd vss ser_mux4

* The driver's de-emphasis column buffers are a seventh of the main ones, so
* ym and ymb carry dummy gates that make up the difference. Without them the
* de-emphasis stream leads by 1.9 ps at ss.
ndum_ym_p vdd ym vdd vdd pmos_lvt l=20n nfin=24
ndum_ym_n vss ym vss vss nmos_lvt l=20n nfin=21
ndum_ymb_p vdd ymb vdd vdd pmos_lvt l=20n nfin=24
ndum_ymb_n vss ymb vss vss nmos_lvt l=20n nfin=21

* wire loads, length in um
cwtxd0 txd0 vss {0.2f*10*cscale*wire_scale}
cwtxd1 txd1 vss {0.2f*10*cscale*wire_scale}
cwtxd2 txd2 vss {0.2f*10*cscale*wire_scale}
cwtxd3 txd3 vss {0.2f*10*cscale*wire_scale}
cwtxd4 txd4 vss {0.2f*10*cscale*wire_scale}
cwtxd5 txd5 vss {0.2f*10*cscale*wire_scale}
cwtxd6 txd6 vss {0.2f*10*cscale*wire_scale}
cwtxd7 txd7 vss {0.2f*10*cscale*wire_scale}
cwtxd8 txd8 vss {0.2f*10*cscale*wire_scale}
cwtxd9 txd9 vss {0.2f*10*cscale*wire_scale}
cwtxd10 txd10 vss {0.2f*10*cscale*wire_scale}
cwtxd11 txd11 vss {0.2f*10*cscale*wire_scale}
cwtxd12 txd12 vss {0.2f*10*cscale*wire_scale}
cwtxd13 txd13 vss {0.2f*10*cscale*wire_scale}
cwtxd14 txd14 vss {0.2f*10*cscale*wire_scale}
cwtxd15 txd15 vss {0.2f*10*cscale*wire_scale}
* 4 GHz phases to both ser_mux4, ck1 and ck3 also to xdiv4: 20 um
cwck0 ck0 vss {0.2f*20*cscale*wire_scale}
cwck1 ck1 vss {0.2f*20*cscale*wire_scale}
cwck2 ck2 vss {0.2f*20*cscale*wire_scale}
cwck3 ck3 vss {0.2f*20*cscale*wire_scale}
* 2 GHz: c2i and c2ib to xs0, xs1 and xdiv2 (20 um), c2q and c2qb to xs2, xs3 (15 um)
cwc2i c2i vss {0.2f*20*cscale*wire_scale}
cwc2ib c2ib vss {0.2f*20*cscale*wire_scale}
cwc2q c2q vss {0.2f*15*cscale*wire_scale}
cwc2qb c2qb vss {0.2f*15*cscale*wire_scale}
* 1 GHz to the eight 16:8 cells: 40 um, c1i is a stub of 2 um
cwc1q c1q vss {0.2f*40*cscale*wire_scale}
cwc1qb c1qb vss {0.2f*40*cscale*wire_scale}
cwc1i c1i vss {0.2f*2*cscale*wire_scale}
* clk_word inside ser16: 5 um to the port
cwclkw clk_word vss {0.2f*5*cscale*wire_scale}
* 16:8 outputs to 8:4 inputs: 10 um
cwsa0 sa0 vss {0.2f*10*cscale*wire_scale}
cwsa1 sa1 vss {0.2f*10*cscale*wire_scale}
cwsa2 sa2 vss {0.2f*10*cscale*wire_scale}
cwsa3 sa3 vss {0.2f*10*cscale*wire_scale}
cwsb0 sb0 vss {0.2f*10*cscale*wire_scale}
cwsb1 sb1 vss {0.2f*10*cscale*wire_scale}
cwsb2 sb2 vss {0.2f*10*cscale*wire_scale}
cwsb3 sb3 vss {0.2f*10*cscale*wire_scale}
* 8:4 cells to their stream buffers: 2 um
cws0b s0b vss {0.2f*2*cscale*wire_scale}
cws1b s1b vss {0.2f*2*cscale*wire_scale}
cws2b s2b vss {0.2f*2*cscale*wire_scale}
cws3b s3b vss {0.2f*2*cscale*wire_scale}
* stream buffers to both ser_mux4: 15 um
cws0 s0 vss {0.2f*15*cscale*wire_scale}
cws1 s1 vss {0.2f*15*cscale*wire_scale}
cws2 s2 vss {0.2f*15*cscale*wire_scale}
cws3 s3 vss {0.2f*15*cscale*wire_scale}
.ends ser16
