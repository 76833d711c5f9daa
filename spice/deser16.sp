* deser16: 2:16 deserialiser, a 1:8 tree of des_demux2 cells on each sampler
.subckt deser16 s0 s0b s1 s1b ckd ckdb rst rst_n
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15
+ rclk_word vdd vss

* divider chain, 4, 2 and 1 GHz
* rst_n holds every slave at sx = 1 while ckd is parked low. Each master then
* follows with q low, so the next divider is parked with its clock low too,
* and rclk_word sits high. The first rising edge of ckd starts the count.
Xdiv4 ckd ckdb rst_n c4i c4ib c4q c4qb vdd vss div2
Xdiv2 c4q c4qb rst_n c2i c2ib c2q c2qb vdd vss div2
Xdiv1 c2q c2qb rst_n c1i c1ib c1q rclk_word vdd vss div2

* Sampler 0's decisions change just after ck rises, so its first stage runs on
* the master outputs, which move on the falling edge of ckd. Sampler 1 is half
* a period later and takes the slave outputs.
Xe1 s0 c4q c4qb rst rst_n e0 e1 vdd vss des_demux2
Xo1 s1 c4ib c4i rst rst_n o0 o1 vdd vss des_demux2

* second stage, 2 GHz
Xe20 e0 c2q c2qb rst rst_n e00 e01 vdd vss des_demux2
Xe21 e1 c2q c2qb rst rst_n e10 e11 vdd vss des_demux2
Xo20 o0 c2q c2qb rst rst_n o00 o01 vdd vss des_demux2
Xo21 o1 c2q c2qb rst rst_n o10 o11 vdd vss des_demux2

* last stage, 1 GHz; outputs move as c1q rises, which is the falling edge of rclk_word
Xe30 e00 c1q rclk_word rst rst_n rxd0 rxd8 vdd vss des_demux2
Xe31 e01 c1q rclk_word rst rst_n rxd4 rxd12 vdd vss des_demux2
Xe32 e10 c1q rclk_word rst rst_n rxd2 rxd10 vdd vss des_demux2
Xe33 e11 c1q rclk_word rst rst_n rxd6 rxd14 vdd vss des_demux2
Xo30 o00 c1q rclk_word rst rst_n rxd1 rxd9 vdd vss des_demux2
Xo31 o01 c1q rclk_word rst rst_n rxd5 rxd13 vdd vss des_demux2
Xo32 o10 c1q rclk_word rst rst_n rxd3 rxd11 vdd vss des_demux2
Xo33 o11 c1q rclk_word rst rst_n rxd7 rxd15 vdd vss des_demux2

* divider outputs: 4 GHz 15 um, 2 GHz 25 um, 1 GHz 40 um
Cw_c4i c4i vss {0.2f*15*cscale*wire_scale}
Cw_c4ib c4ib vss {0.2f*15*cscale*wire_scale}
Cw_c4q c4q vss {0.2f*15*cscale*wire_scale}
Cw_c4qb c4qb vss {0.2f*15*cscale*wire_scale}
Cw_c2i c2i vss {0.2f*5*cscale*wire_scale}
Cw_c2ib c2ib vss {0.2f*5*cscale*wire_scale}
Cw_c2q c2q vss {0.2f*25*cscale*wire_scale}
Cw_c2qb c2qb vss {0.2f*25*cscale*wire_scale}
Cw_c1i c1i vss {0.2f*5*cscale*wire_scale}
Cw_c1ib c1ib vss {0.2f*5*cscale*wire_scale}
Cw_c1q c1q vss {0.2f*40*cscale*wire_scale}
Cw_rclk_word rclk_word vss {0.2f*40*cscale*wire_scale}

* rst and rst_n along the divider chain and the demux tree, 40 um
Cw_rst rst vss {0.2f*40*cscale*wire_scale}
Cw_rst_n rst_n vss {0.2f*40*cscale*wire_scale}

* first-stage outputs, 10 um
Cw_e0 e0 vss {0.2f*10*cscale*wire_scale}
Cw_e1 e1 vss {0.2f*10*cscale*wire_scale}
Cw_o0 o0 vss {0.2f*10*cscale*wire_scale}
Cw_o1 o1 vss {0.2f*10*cscale*wire_scale}

* second-stage outputs, 10 um
Cw_e00 e00 vss {0.2f*10*cscale*wire_scale}
Cw_e01 e01 vss {0.2f*10*cscale*wire_scale}
Cw_e10 e10 vss {0.2f*10*cscale*wire_scale}
Cw_e11 e11 vss {0.2f*10*cscale*wire_scale}
Cw_o00 o00 vss {0.2f*10*cscale*wire_scale}
Cw_o01 o01 vss {0.2f*10*cscale*wire_scale}
Cw_o10 o10 vss {0.2f*10*cscale*wire_scale}
Cw_o11 o11 vss {0.2f*10*cscale*wire_scale}
.ends deser16
