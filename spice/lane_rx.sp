* Receive die of the lane
.subckt lane_rx rxp rxn rckp rckn term_en ck_en trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15
+ rclk_word vdd vddc vss

* data termination, switched by term_en
Xterm rxp rxn term_en ctd vdd vss rx_term

* clock termination, always on
Xtermc rckp rckn vddc ctc vddc vss rx_term

* clock receiver, parked while ck_en is low
Xclk rckp rckn ck_en ck ckb ckd ckdb vdd vss clk_rx

* reset: ck_en low sets the demux latches through pmos devices on ck_en
* itself, and rst, its complement, clears the sampler outputs, the other demux
* latches and deser16's synchroniser, which holds the dividers
Nrst_n rst ck_en vss vss nmos_lvt l=20n nfin=4
Nrst_p rst ck_en vdd vdd pmos_lvt l=20n nfin=4

* samplers, even bits on ck and odd bits on ckb
Xs0 rxp rxn ck trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 rst s0 s0b vdd vss sa_sampler
Xs1 rxp rxn ckb trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 rst s1 s1b vdd vss sa_sampler

* deserialiser
Xdes s0 s0b s1 s1b ckd ckdb rst ck_en
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 rclk_word vdd vss deser16

* pads
Cpad_rxp rxp vss {150f*cscale}
Cpad_rxn rxn vss {150f*cscale}
Cpad_rckp rckp vss {150f*cscale}
Cpad_rckn rckn vss {150f*cscale}

* pad to termination and both samplers, 40 um
Cw_rxp rxp vss {0.2f*40*cscale*wire_scale}
Cw_rxn rxn vss {0.2f*40*cscale*wire_scale}

* clock pad to termination and receiver, 20 um
Cw_rckp rckp vss {0.2f*20*cscale*wire_scale}
Cw_rckn rckn vss {0.2f*20*cscale*wire_scale}

* receiver to samplers, 20 um
Cw_ck ck vss {0.2f*20*cscale*wire_scale}
Cw_ckb ckb vss {0.2f*20*cscale*wire_scale}

* receiver to the deserialiser divider, 30 um
Cw_ckd ckd vss {0.2f*30*cscale*wire_scale}
Cw_ckdb ckdb vss {0.2f*30*cscale*wire_scale}

* rst to the samplers, 10 um
Cw_rst_s rst vss {0.2f*10*cscale*wire_scale}

* sampler outputs, 10 um
Cw_s0 s0 vss {0.2f*10*cscale*wire_scale}
Cw_s0b s0b vss {0.2f*10*cscale*wire_scale}
Cw_s1 s1 vss {0.2f*10*cscale*wire_scale}
Cw_s1b s1b vss {0.2f*10*cscale*wire_scale}

* trims, term_en and ck_en from the logic, 50 um
Cw_trim0_0 trim0_0 vss {0.2f*50*cscale*wire_scale}
Cw_trim0_1 trim0_1 vss {0.2f*50*cscale*wire_scale}
Cw_trim0_2 trim0_2 vss {0.2f*50*cscale*wire_scale}
Cw_trim0_3 trim0_3 vss {0.2f*50*cscale*wire_scale}
Cw_trim0_4 trim0_4 vss {0.2f*50*cscale*wire_scale}
Cw_trim0_5 trim0_5 vss {0.2f*50*cscale*wire_scale}
Cw_trim1_0 trim1_0 vss {0.2f*50*cscale*wire_scale}
Cw_trim1_1 trim1_1 vss {0.2f*50*cscale*wire_scale}
Cw_trim1_2 trim1_2 vss {0.2f*50*cscale*wire_scale}
Cw_trim1_3 trim1_3 vss {0.2f*50*cscale*wire_scale}
Cw_trim1_4 trim1_4 vss {0.2f*50*cscale*wire_scale}
Cw_trim1_5 trim1_5 vss {0.2f*50*cscale*wire_scale}
Cw_term_en term_en vss {0.2f*50*cscale*wire_scale}
Cw_ck_en ck_en vss {0.2f*50*cscale*wire_scale}

* word bus and word clock to the logic, 50 um
Cw_rxd0 rxd0 vss {0.2f*50*cscale*wire_scale}
Cw_rxd1 rxd1 vss {0.2f*50*cscale*wire_scale}
Cw_rxd2 rxd2 vss {0.2f*50*cscale*wire_scale}
Cw_rxd3 rxd3 vss {0.2f*50*cscale*wire_scale}
Cw_rxd4 rxd4 vss {0.2f*50*cscale*wire_scale}
Cw_rxd5 rxd5 vss {0.2f*50*cscale*wire_scale}
Cw_rxd6 rxd6 vss {0.2f*50*cscale*wire_scale}
Cw_rxd7 rxd7 vss {0.2f*50*cscale*wire_scale}
Cw_rxd8 rxd8 vss {0.2f*50*cscale*wire_scale}
Cw_rxd9 rxd9 vss {0.2f*50*cscale*wire_scale}
Cw_rxd10 rxd10 vss {0.2f*50*cscale*wire_scale}
Cw_rxd11 rxd11 vss {0.2f*50*cscale*wire_scale}
Cw_rxd12 rxd12 vss {0.2f*50*cscale*wire_scale}
Cw_rxd13 rxd13 vss {0.2f*50*cscale*wire_scale}
Cw_rxd14 rxd14 vss {0.2f*50*cscale*wire_scale}
Cw_rxd15 rxd15 vss {0.2f*50*cscale*wire_scale}
Cw_rclk_word rclk_word vss {0.2f*50*cscale*wire_scale}
.ends lane_rx
