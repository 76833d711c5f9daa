* deser16: 2:16 deserialiser, a 1:8 tree of des_demux2 cells on each sampler
.subckt deser16 s0 s0b s1 s1b ckd ckdb rst rst_n
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15
+ rclk_word vdd vss

* Word clock start. ck_en low parks ckd at once, but raised at a random
* phase of the running clock its first pulse can be cut to any width. The
* dividers therefore count a gated copy of ckd (div_ck, div_ckb), and a
* two-stage synchroniser on ckd opens the gate. rst clears both stages at
* once. After ck_en rises each stage takes a 1 on a falling edge of ckd, and
* stage 2 opens the gate while ckd is low, so the first pulse that reaches
* the dividers is a whole one. A cut first pulse can only reach stage 1,
* which has a whole ckd period to settle.

* local clock for the synchroniser, so ckd carries only one small inverter
Nsckb_p sckb ckd vdd vdd pmos_lvt l=20n nfin=3
Nsckb_n sckb ckd vss vss nmos_lvt l=20n nfin=3
Nsck_p sck sckb vdd vdd pmos_lvt l=20n nfin=2
Nsck_n sck sckb vss vss nmos_lvt l=20n nfin=2

* Each stage is a falling-edge flip-flop of clocked inverters. rst clears it
* through the NOR after each latch, so a running ckd never fights the reset.
* Stage 1 has a whole period to settle, so its latches are 1 fin, and its
* output drives the dividers' resets along the chain.
* stage 1
Nm1p1 m1_p rst_n vdd vdd pmos_lvt l=20n nfin=1
Nm1p2 m1 sckb m1_p vdd pmos_lvt l=20n nfin=1
Nm1n2 m1 sck m1_n vss nmos_lvt l=20n nfin=1
Nm1n1 m1_n rst_n vss vss nmos_lvt l=20n nfin=1
Nmx1p1 mx1_p rst vdd vdd pmos_lvt l=20n nfin=2
Nmx1p2 mx1 m1 mx1_p vdd pmos_lvt l=20n nfin=2
Nmx1n1 mx1 m1 vss vss nmos_lvt l=20n nfin=1
Nmx1n2 mx1 rst vss vss nmos_lvt l=20n nfin=1
Nmk1p1 mk1_p mx1 vdd vdd pmos_lvt l=20n nfin=1
Nmk1p2 m1 sck mk1_p vdd pmos_lvt l=20n nfin=1
Nmk1n2 m1 sckb mk1_n vss nmos_lvt l=20n nfin=1
Nmk1n1 mk1_n mx1 vss vss nmos_lvt l=20n nfin=1
Nsl1p1 sl1_p mx1 vdd vdd pmos_lvt l=20n nfin=1
Nsl1p2 sl1 sck sl1_p vdd pmos_lvt l=20n nfin=1
Nsl1n2 sl1 sckb sl1_n vss nmos_lvt l=20n nfin=1
Nsl1n1 sl1_n mx1 vss vss nmos_lvt l=20n nfin=1
Nq1p1 q1_p rst vdd vdd pmos_lvt l=20n nfin=4
Nq1p2 sync1 sl1 q1_p vdd pmos_lvt l=20n nfin=4
Nq1n1 sync1 sl1 vss vss nmos_lvt l=20n nfin=2
Nq1n2 sync1 rst vss vss nmos_lvt l=20n nfin=2
Nsk1p1 sk1_p sync1 vdd vdd pmos_lvt l=20n nfin=1
Nsk1p2 sl1 sckb sk1_p vdd pmos_lvt l=20n nfin=1
Nsk1n2 sl1 sck sk1_n vss nmos_lvt l=20n nfin=1
Nsk1n1 sk1_n sync1 vss vss nmos_lvt l=20n nfin=1

* Stage 2 must open the gate within the low half of ckd after the edge that
* sets it: at ss the gate opened 9 ps after ckd rose with 1-fin latches and
* the divider resets on its output, which cut the first div_ckb pulse to
* 54 ps. Its slave is 4 fins and drives the gate alone.
* stage 2
Nm2p1 m2_p sync1 vdd vdd pmos_lvt l=20n nfin=1
Nm2p2 m2 sckb m2_p vdd pmos_lvt l=20n nfin=1
Nm2n2 m2 sck m2_n vss nmos_lvt l=20n nfin=1
Nm2n1 m2_n sync1 vss vss nmos_lvt l=20n nfin=1
Nmx2p1 mx2_p rst vdd vdd pmos_lvt l=20n nfin=8
Nmx2p2 mx2 m2 mx2_p vdd pmos_lvt l=20n nfin=8
Nmx2n1 mx2 m2 vss vss nmos_lvt l=20n nfin=4
Nmx2n2 mx2 rst vss vss nmos_lvt l=20n nfin=4
Nmk2p1 mk2_p mx2 vdd vdd pmos_lvt l=20n nfin=1
Nmk2p2 m2 sck mk2_p vdd pmos_lvt l=20n nfin=1
Nmk2n2 m2 sckb mk2_n vss nmos_lvt l=20n nfin=1
Nmk2n1 mk2_n mx2 vss vss nmos_lvt l=20n nfin=1
Nsl2p1 sl2_p mx2 vdd vdd pmos_lvt l=20n nfin=4
Nsl2p2 sl2 sck sl2_p vdd pmos_lvt l=20n nfin=4
Nsl2n2 sl2 sckb sl2_n vss nmos_lvt l=20n nfin=4
Nsl2n1 sl2_n mx2 vss vss nmos_lvt l=20n nfin=4
Nq2p1 q2_p rst vdd vdd pmos_lvt l=20n nfin=2
Nq2p2 sync2 sl2 q2_p vdd pmos_lvt l=20n nfin=2
Nq2n1 sync2 sl2 vss vss nmos_lvt l=20n nfin=1
Nq2n2 sync2 rst vss vss nmos_lvt l=20n nfin=1
Nsk2p1 sk2_p sync2 vdd vdd pmos_lvt l=20n nfin=1
Nsk2p2 sl2 sckb sk2_p vdd pmos_lvt l=20n nfin=1
Nsk2n2 sl2 sck sk2_n vss nmos_lvt l=20n nfin=1
Nsk2n1 sk2_n sync2 vss vss nmos_lvt l=20n nfin=1

* Clock gate, a NAND and a NOR. The NOR takes stage 2's slave node, which
* falls a gate before sync2 rises. The NAND's pmos and the NOR's nmos move the
* first divider's master as ckd falls; with 3 fins they cut the first stage's
* hold at ss with doubled wire loads from 30 to 15 ps, and 6 fins give 25 ps.
Ngb_p1 div_ckb ckd vdd vdd pmos_lvt l=20n nfin=6
Ngb_p2 div_ckb sync2 vdd vdd pmos_lvt l=20n nfin=1
Ngb_n2 div_ckb ckd gb_n vss nmos_lvt l=20n nfin=4
Ngb_n1 gb_n sync2 vss vss nmos_lvt l=20n nfin=4
Ng_p1 g_p sl2 vdd vdd pmos_lvt l=20n nfin=4
Ng_p2 div_ck ckdb g_p vdd pmos_lvt l=20n nfin=4
Ng_n1 div_ck ckdb vss vss nmos_lvt l=20n nfin=6
Ng_n2 div_ck sl2 vss vss nmos_lvt l=20n nfin=1

* divider chain, 4, 2 and 1 GHz
* sync1 low holds every slave at sx = 1 while div_ck is parked low. Each
* master then follows with q low, so the next divider is parked with its
* clock low too, and rclk_word sits high. sync1 lets go a ckd period before
* the gate opens, so the reset never fights the first edge, and the first
* rising edge of div_ck starts the count.
Xdiv4 div_ck div_ckb sync1 c4i c4ib c4q c4qb vdd vss div2
Xdiv2 c4q c4qb sync1 c2i c2ib c2q c2qb vdd vss div2
Xdiv1 c2q c2qb sync1 c1i c1ib c1q rclk_word vdd vss div2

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

* synchroniser and clock gate, local nets
Cl_sckb sckb vss {0.15f*cscale*wire_scale}
Cl_sck sck vss {0.15f*cscale*wire_scale}
Cl_m1_p m1_p vss {0.15f*cscale*wire_scale}
Cl_m1_n m1_n vss {0.15f*cscale*wire_scale}
Cl_m1 m1 vss {0.15f*cscale*wire_scale}
Cl_mx1_p mx1_p vss {0.15f*cscale*wire_scale}
Cl_mx1 mx1 vss {0.15f*cscale*wire_scale}
Cl_mk1_p mk1_p vss {0.15f*cscale*wire_scale}
Cl_mk1_n mk1_n vss {0.15f*cscale*wire_scale}
Cl_sl1_p sl1_p vss {0.15f*cscale*wire_scale}
Cl_sl1_n sl1_n vss {0.15f*cscale*wire_scale}
Cl_sl1 sl1 vss {0.15f*cscale*wire_scale}
Cl_q1_p q1_p vss {0.15f*cscale*wire_scale}
Cl_sk1_p sk1_p vss {0.15f*cscale*wire_scale}
Cl_sk1_n sk1_n vss {0.15f*cscale*wire_scale}
Cl_m2_p m2_p vss {0.15f*cscale*wire_scale}
Cl_m2_n m2_n vss {0.15f*cscale*wire_scale}
Cl_m2 m2 vss {0.15f*cscale*wire_scale}
Cl_mx2_p mx2_p vss {0.15f*cscale*wire_scale}
Cl_mx2 mx2 vss {0.15f*cscale*wire_scale}
Cl_mk2_p mk2_p vss {0.15f*cscale*wire_scale}
Cl_mk2_n mk2_n vss {0.15f*cscale*wire_scale}
Cl_sl2_p sl2_p vss {0.15f*cscale*wire_scale}
Cl_sl2_n sl2_n vss {0.15f*cscale*wire_scale}
Cl_sl2 sl2 vss {0.15f*cscale*wire_scale}
Cl_q2_p q2_p vss {0.15f*cscale*wire_scale}
Cl_sk2_p sk2_p vss {0.15f*cscale*wire_scale}
Cl_sk2_n sk2_n vss {0.15f*cscale*wire_scale}
Cl_sync2 sync2 vss {0.15f*cscale*wire_scale}
Cl_gb_n gb_n vss {0.15f*cscale*wire_scale}
Cl_g_p g_p vss {0.15f*cscale*wire_scale}
Cl_div_ck div_ck vss {0.15f*cscale*wire_scale}
Cl_div_ckb div_ckb vss {0.15f*cscale*wire_scale}

* sync1 along the divider chain, 15 um
Cw_sync1 sync1 vss {0.2f*15*cscale*wire_scale}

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
