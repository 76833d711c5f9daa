* sst_driver: segmented SST driver, one column of slices for each pad

.subckt sst_driver d db dm dmb pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 dm_en deemph0 deemph1 deemph2 deemph3
+ txp txn vdd vss

* column buffers, fanout about 5 a stage into 142 units of 0.47 fF
Nd1p d_i d vdd vdd pmos_lvt l=20n nfin=28
Nd1n d_i d vss vss nmos_lvt l=20n nfin=24
Nd2p d_c d_i vdd vdd pmos_lvt l=20n nfin=136
Nd2n d_c d_i vss vss nmos_lvt l=20n nfin=112
Ndb1p db_i db vdd vdd pmos_lvt l=20n nfin=28
Ndb1n db_i db vss vss nmos_lvt l=20n nfin=24
Ndb2p db_c db_i vdd vdd pmos_lvt l=20n nfin=136
Ndb2n db_c db_i vss vss nmos_lvt l=20n nfin=112

* The de-emphasis columns carry 15 units, so their buffers are a tenth of the
* size at the same fanout and the dm edges keep pace with the d edges.
Ndm1p dm_i dm vdd vdd pmos_lvt l=20n nfin=4
Ndm1n dm_i dm vss vss nmos_lvt l=20n nfin=3
Ndm2p dm_c dm_i vdd vdd pmos_lvt l=20n nfin=16
Ndm2n dm_c dm_i vss vss nmos_lvt l=20n nfin=14
Ndmb1p dmb_i dmb vdd vdd pmos_lvt l=20n nfin=4
Ndmb1n dmb_i dmb vss vss nmos_lvt l=20n nfin=3
Ndmb2p dmb_c dmb_i vdd vdd pmos_lvt l=20n nfin=16
Ndmb2n dmb_c dmb_i vss vss nmos_lvt l=20n nfin=14

* pull-down enables, active low at the slices
* The static enables drive 12 fF of wire, so they are sized to settle within
* about 100 ps at ss after a code change.
Npd0p pd_enb0 pd_en0 vdd vdd pmos_lvt l=20n nfin=6
Npd0n pd_enb0 pd_en0 vss vss nmos_lvt l=20n nfin=6
Npd1p pd_enb1 pd_en1 vdd vdd pmos_lvt l=20n nfin=6
Npd1n pd_enb1 pd_en1 vss vss nmos_lvt l=20n nfin=6
Npd2p pd_enb2 pd_en2 vdd vdd pmos_lvt l=20n nfin=6
Npd2n pd_enb2 pd_en2 vss vss nmos_lvt l=20n nfin=6
Npd3p pd_enb3 pd_en3 vdd vdd pmos_lvt l=20n nfin=6
Npd3n pd_enb3 pd_en3 vss vss nmos_lvt l=20n nfin=6
Npd4p pd_enb4 pd_en4 vdd vdd pmos_lvt l=20n nfin=6
Npd4n pd_enb4 pd_en4 vss vss nmos_lvt l=20n nfin=6
Npd5p pd_enb5 pd_en5 vdd vdd pmos_lvt l=20n nfin=6
Npd5n pd_enb5 pd_en5 vss vss nmos_lvt l=20n nfin=6
Npd6p pd_enb6 pd_en6 vdd vdd pmos_lvt l=20n nfin=6
Npd6n pd_enb6 pd_en6 vss vss nmos_lvt l=20n nfin=6

* de-emphasis select: group k follows dm when deemph(k) is high and d otherwise
Nsel0ip deemphb0 deemph0 vdd vdd pmos_lvt l=20n nfin=2
Nsel0in deemphb0 deemph0 vss vss nmos_lvt l=20n nfin=2
Nsel0d1 ed_enb0 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel0d2 ed_enb0 deemphb0 vdd vdd pmos_lvt l=20n nfin=4
Nsel0d3 ed_enb0 dm_en sel0d_s vss nmos_lvt l=20n nfin=4
Nsel0d4 sel0d_s deemphb0 vss vss nmos_lvt l=20n nfin=4
Nsel0d5 ed_en0 ed_enb0 vdd vdd pmos_lvt l=20n nfin=6
Nsel0d6 ed_en0 ed_enb0 vss vss nmos_lvt l=20n nfin=6
Nsel0m1 em_enb0 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel0m2 em_enb0 deemph0 vdd vdd pmos_lvt l=20n nfin=4
Nsel0m3 em_enb0 dm_en sel0m_s vss nmos_lvt l=20n nfin=4
Nsel0m4 sel0m_s deemph0 vss vss nmos_lvt l=20n nfin=4
Nsel0m5 em_en0 em_enb0 vdd vdd pmos_lvt l=20n nfin=6
Nsel0m6 em_en0 em_enb0 vss vss nmos_lvt l=20n nfin=6
Nsel1ip deemphb1 deemph1 vdd vdd pmos_lvt l=20n nfin=2
Nsel1in deemphb1 deemph1 vss vss nmos_lvt l=20n nfin=2
Nsel1d1 ed_enb1 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel1d2 ed_enb1 deemphb1 vdd vdd pmos_lvt l=20n nfin=4
Nsel1d3 ed_enb1 dm_en sel1d_s vss nmos_lvt l=20n nfin=4
Nsel1d4 sel1d_s deemphb1 vss vss nmos_lvt l=20n nfin=4
Nsel1d5 ed_en1 ed_enb1 vdd vdd pmos_lvt l=20n nfin=6
Nsel1d6 ed_en1 ed_enb1 vss vss nmos_lvt l=20n nfin=6
Nsel1m1 em_enb1 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel1m2 em_enb1 deemph1 vdd vdd pmos_lvt l=20n nfin=4
Nsel1m3 em_enb1 dm_en sel1m_s vss nmos_lvt l=20n nfin=4
Nsel1m4 sel1m_s deemph1 vss vss nmos_lvt l=20n nfin=4
Nsel1m5 em_en1 em_enb1 vdd vdd pmos_lvt l=20n nfin=6
Nsel1m6 em_en1 em_enb1 vss vss nmos_lvt l=20n nfin=6
Nsel2ip deemphb2 deemph2 vdd vdd pmos_lvt l=20n nfin=2
Nsel2in deemphb2 deemph2 vss vss nmos_lvt l=20n nfin=2
Nsel2d1 ed_enb2 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel2d2 ed_enb2 deemphb2 vdd vdd pmos_lvt l=20n nfin=4
Nsel2d3 ed_enb2 dm_en sel2d_s vss nmos_lvt l=20n nfin=4
Nsel2d4 sel2d_s deemphb2 vss vss nmos_lvt l=20n nfin=4
Nsel2d5 ed_en2 ed_enb2 vdd vdd pmos_lvt l=20n nfin=6
Nsel2d6 ed_en2 ed_enb2 vss vss nmos_lvt l=20n nfin=6
Nsel2m1 em_enb2 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel2m2 em_enb2 deemph2 vdd vdd pmos_lvt l=20n nfin=4
Nsel2m3 em_enb2 dm_en sel2m_s vss nmos_lvt l=20n nfin=4
Nsel2m4 sel2m_s deemph2 vss vss nmos_lvt l=20n nfin=4
Nsel2m5 em_en2 em_enb2 vdd vdd pmos_lvt l=20n nfin=6
Nsel2m6 em_en2 em_enb2 vss vss nmos_lvt l=20n nfin=6
Nsel3ip deemphb3 deemph3 vdd vdd pmos_lvt l=20n nfin=2
Nsel3in deemphb3 deemph3 vss vss nmos_lvt l=20n nfin=2
Nsel3d1 ed_enb3 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel3d2 ed_enb3 deemphb3 vdd vdd pmos_lvt l=20n nfin=4
Nsel3d3 ed_enb3 dm_en sel3d_s vss nmos_lvt l=20n nfin=4
Nsel3d4 sel3d_s deemphb3 vss vss nmos_lvt l=20n nfin=4
Nsel3d5 ed_en3 ed_enb3 vdd vdd pmos_lvt l=20n nfin=6
Nsel3d6 ed_en3 ed_enb3 vss vss nmos_lvt l=20n nfin=6
Nsel3m1 em_enb3 dm_en vdd vdd pmos_lvt l=20n nfin=4
Nsel3m2 em_enb3 deemph3 vdd vdd pmos_lvt l=20n nfin=4
Nsel3m3 em_enb3 dm_en sel3m_s vss nmos_lvt l=20n nfin=4
Nsel3m4 sel3m_s deemph3 vss vss nmos_lvt l=20n nfin=4
Nsel3m5 em_en3 em_enb3 vdd vdd pmos_lvt l=20n nfin=6
Nsel3m6 em_en3 em_enb3 vss vss nmos_lvt l=20n nfin=6

* txp: coded units
Xzp0 d_c pu_en0 pd_enb0 txp vdd vss sst_slice n=1
Xzp1 d_c pu_en1 pd_enb1 txp vdd vss sst_slice n=2
Xzp2 d_c pu_en2 pd_enb2 txp vdd vss sst_slice n=4
Xzp3 d_c pu_en3 pd_enb3 txp vdd vss sst_slice n=8
Xzp4 d_c pu_en4 pd_enb4 txp vdd vss sst_slice n=16
Xzp5 d_c pu_en5 pd_enb5 txp vdd vss sst_slice n=32
Xzp6 d_c pu_en6 pd_enb6 txp vdd vss sst_slice n=64
* txp: de-emphasis units, one slice on the data and one on the previous bit
Xdp0 d_c ed_en0 ed_enb0 txp vdd vss sst_slice n=1
Xmp0 dm_c em_en0 em_enb0 txp vdd vss sst_slice n=1
Xdp1 d_c ed_en1 ed_enb1 txp vdd vss sst_slice n=2
Xmp1 dm_c em_en1 em_enb1 txp vdd vss sst_slice n=2
Xdp2 d_c ed_en2 ed_enb2 txp vdd vss sst_slice n=4
Xmp2 dm_c em_en2 em_enb2 txp vdd vss sst_slice n=4
Xdp3 d_c ed_en3 ed_enb3 txp vdd vss sst_slice n=8
Xmp3 dm_c em_en3 em_enb3 txp vdd vss sst_slice n=8

* txn: coded units
Xzn0 db_c pu_en0 pd_enb0 txn vdd vss sst_slice n=1
Xzn1 db_c pu_en1 pd_enb1 txn vdd vss sst_slice n=2
Xzn2 db_c pu_en2 pd_enb2 txn vdd vss sst_slice n=4
Xzn3 db_c pu_en3 pd_enb3 txn vdd vss sst_slice n=8
Xzn4 db_c pu_en4 pd_enb4 txn vdd vss sst_slice n=16
Xzn5 db_c pu_en5 pd_enb5 txn vdd vss sst_slice n=32
Xzn6 db_c pu_en6 pd_enb6 txn vdd vss sst_slice n=64
* txn: de-emphasis units, one slice on the data and one on the previous bit
Xdn0 db_c ed_en0 ed_enb0 txn vdd vss sst_slice n=1
Xmn0 dmb_c em_en0 em_enb0 txn vdd vss sst_slice n=1
Xdn1 db_c ed_en1 ed_enb1 txn vdd vss sst_slice n=2
Xmn1 dmb_c em_en1 em_enb1 txn vdd vss sst_slice n=2
Xdn2 db_c ed_en2 ed_enb2 txn vdd vss sst_slice n=4
Xmn2 dmb_c em_en2 em_enb2 txn vdd vss sst_slice n=4
Xdn3 db_c ed_en3 ed_enb3 txn vdd vss sst_slice n=8
Xmn3 dmb_c em_en3 em_enb3 txn vdd vss sst_slice n=8

* column and pad wiring, 30 um, the de-emphasis columns 10 um
Cw_d_c d_c vss {0.2f*30*cscale*wire_scale}
Cw_db_c db_c vss {0.2f*30*cscale*wire_scale}
Cw_txp txp vss {0.2f*30*cscale*wire_scale}
Cw_txn txn vss {0.2f*30*cscale*wire_scale}
Cw_dm_c dm_c vss {0.2f*10*cscale*wire_scale}
Cw_dmb_c dmb_c vss {0.2f*10*cscale*wire_scale}
* inputs to the buffers, 5 um
Cw_d d vss {0.2f*5*cscale*wire_scale}
Cw_db db vss {0.2f*5*cscale*wire_scale}
Cw_dm dm vss {0.2f*5*cscale*wire_scale}
Cw_dmb dmb vss {0.2f*5*cscale*wire_scale}
Cw_d_i d_i vss {0.2f*5*cscale*wire_scale}
Cw_db_i db_i vss {0.2f*5*cscale*wire_scale}
Cw_dm_i dm_i vss {0.2f*5*cscale*wire_scale}
Cw_dmb_i dmb_i vss {0.2f*5*cscale*wire_scale}
* group enables cross both columns, 60 um
Cw_pu_en0 pu_en0 vss {0.2f*60*cscale*wire_scale}
Cw_pu_en1 pu_en1 vss {0.2f*60*cscale*wire_scale}
Cw_pu_en2 pu_en2 vss {0.2f*60*cscale*wire_scale}
Cw_pu_en3 pu_en3 vss {0.2f*60*cscale*wire_scale}
Cw_pu_en4 pu_en4 vss {0.2f*60*cscale*wire_scale}
Cw_pu_en5 pu_en5 vss {0.2f*60*cscale*wire_scale}
Cw_pu_en6 pu_en6 vss {0.2f*60*cscale*wire_scale}
Cw_pd_enb0 pd_enb0 vss {0.2f*60*cscale*wire_scale}
Cw_pd_enb1 pd_enb1 vss {0.2f*60*cscale*wire_scale}
Cw_pd_enb2 pd_enb2 vss {0.2f*60*cscale*wire_scale}
Cw_pd_enb3 pd_enb3 vss {0.2f*60*cscale*wire_scale}
Cw_pd_enb4 pd_enb4 vss {0.2f*60*cscale*wire_scale}
Cw_pd_enb5 pd_enb5 vss {0.2f*60*cscale*wire_scale}
Cw_pd_enb6 pd_enb6 vss {0.2f*60*cscale*wire_scale}
Cw_ed_en0 ed_en0 vss {0.2f*60*cscale*wire_scale}
Cw_ed_enb0 ed_enb0 vss {0.2f*60*cscale*wire_scale}
Cw_em_en0 em_en0 vss {0.2f*60*cscale*wire_scale}
Cw_em_enb0 em_enb0 vss {0.2f*60*cscale*wire_scale}
Cw_ed_en1 ed_en1 vss {0.2f*60*cscale*wire_scale}
Cw_ed_enb1 ed_enb1 vss {0.2f*60*cscale*wire_scale}
Cw_em_en1 em_en1 vss {0.2f*60*cscale*wire_scale}
Cw_em_enb1 em_enb1 vss {0.2f*60*cscale*wire_scale}
Cw_ed_en2 ed_en2 vss {0.2f*60*cscale*wire_scale}
Cw_ed_enb2 ed_enb2 vss {0.2f*60*cscale*wire_scale}
Cw_em_en2 em_en2 vss {0.2f*60*cscale*wire_scale}
Cw_em_enb2 em_enb2 vss {0.2f*60*cscale*wire_scale}
Cw_ed_en3 ed_en3 vss {0.2f*60*cscale*wire_scale}
Cw_ed_enb3 ed_enb3 vss {0.2f*60*cscale*wire_scale}
Cw_em_en3 em_en3 vss {0.2f*60*cscale*wire_scale}
Cw_em_enb3 em_enb3 vss {0.2f*60*cscale*wire_scale}
* enable logic, local, 5 um
Cw_pd_en0 pd_en0 vss {0.2f*5*cscale*wire_scale}
Cw_pd_en1 pd_en1 vss {0.2f*5*cscale*wire_scale}
Cw_pd_en2 pd_en2 vss {0.2f*5*cscale*wire_scale}
Cw_pd_en3 pd_en3 vss {0.2f*5*cscale*wire_scale}
Cw_pd_en4 pd_en4 vss {0.2f*5*cscale*wire_scale}
Cw_pd_en5 pd_en5 vss {0.2f*5*cscale*wire_scale}
Cw_pd_en6 pd_en6 vss {0.2f*5*cscale*wire_scale}
Cw_dm_en dm_en vss {0.2f*5*cscale*wire_scale}
Cw_deemph0 deemph0 vss {0.2f*5*cscale*wire_scale}
Cw_deemph1 deemph1 vss {0.2f*5*cscale*wire_scale}
Cw_deemph2 deemph2 vss {0.2f*5*cscale*wire_scale}
Cw_deemph3 deemph3 vss {0.2f*5*cscale*wire_scale}
Cw_deemphb0 deemphb0 vss {0.2f*5*cscale*wire_scale}
Cw_deemphb1 deemphb1 vss {0.2f*5*cscale*wire_scale}
Cw_deemphb2 deemphb2 vss {0.2f*5*cscale*wire_scale}
Cw_deemphb3 deemphb3 vss {0.2f*5*cscale*wire_scale}
Cw_sel0d_s sel0d_s vss {0.2f*5*cscale*wire_scale}
Cw_sel0m_s sel0m_s vss {0.2f*5*cscale*wire_scale}
Cw_sel1d_s sel1d_s vss {0.2f*5*cscale*wire_scale}
Cw_sel1m_s sel1m_s vss {0.2f*5*cscale*wire_scale}
Cw_sel2d_s sel2d_s vss {0.2f*5*cscale*wire_scale}
Cw_sel2m_s sel2m_s vss {0.2f*5*cscale*wire_scale}
Cw_sel3d_s sel3d_s vss {0.2f*5*cscale*wire_scale}
Cw_sel3m_s sel3m_s vss {0.2f*5*cscale*wire_scale}
.ends sst_driver
