* zcal_replica: impedance-calibration replica, reference and comparator of the bundle

.subckt zcal_replica pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6 pu_half
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 pd_half zcal_sel zcal_swap zcal_clk zcal_out zcal_pad vdd vss

* The replica is a quarter of one driver column, so 50 ohm in the driver is 200 ohm
* here. Groups 2 to 6 are slices of 1 to 16 units. The quarter and half units of
* groups 0 and 1, the half-weight unit and the 0.75 unit left of the 3.75 always-on
* units are one-unit slices behind a series resistor, which sets their weight to
* within a few percent of the unit over the corners.
* pull-up bank A on zcal_pad
Xua2 vdd pu_en2 vdd zcal_pad vdd vss sst_slice n=1
Xua3 vdd pu_en3 vdd zcal_pad vdd vss sst_slice n=2
Xua4 vdd pu_en4 vdd zcal_pad vdd vss sst_slice n=4
Xua5 vdd pu_en5 vdd zcal_pad vdd vss sst_slice n=8
Xua6 vdd pu_en6 vdd zcal_pad vdd vss sst_slice n=16
Xua1 vdd pu_en1 vdd ua1_o vdd vss sst_slice n=1
Rua1 ua1_o zcal_pad {3.6k*rscale}
Xua0 vdd pu_en0 vdd ua0_o vdd vss sst_slice n=1
Rua0 ua0_o zcal_pad {10.8k*rscale}
Xuah vdd pu_half vdd uah_o vdd vss sst_slice n=1
Ruah uah_o zcal_pad {25.2k*rscale}
Xuas vdd vdd vdd zcal_pad vdd vss sst_slice n=3
Xuat vdd vdd vdd uat_o vdd vss sst_slice n=1
Ruat uat_o zcal_pad {3.6k*rscale}
Xuaq vdd vdd vdd uaq_o vdd vss sst_slice n=1
Ruaq uaq_o zcal_pad {10.8k*rscale}
* pull-up bank B on zcal_mid
Xub2 vdd pu_en2 vdd zcal_mid vdd vss sst_slice n=1
Xub3 vdd pu_en3 vdd zcal_mid vdd vss sst_slice n=2
Xub4 vdd pu_en4 vdd zcal_mid vdd vss sst_slice n=4
Xub5 vdd pu_en5 vdd zcal_mid vdd vss sst_slice n=8
Xub6 vdd pu_en6 vdd zcal_mid vdd vss sst_slice n=16
Xub1 vdd pu_en1 vdd ub1_o vdd vss sst_slice n=1
Rub1 ub1_o zcal_mid {3.6k*rscale}
Xub0 vdd pu_en0 vdd ub0_o vdd vss sst_slice n=1
Rub0 ub0_o zcal_mid {10.8k*rscale}
Xubh vdd pu_half vdd ubh_o vdd vss sst_slice n=1
Rubh ubh_o zcal_mid {25.2k*rscale}
Xubs vdd vdd vdd zcal_mid vdd vss sst_slice n=3
Xubt vdd vdd vdd ubt_o vdd vss sst_slice n=1
Rubt ubt_o zcal_mid {3.6k*rscale}
Xubq vdd vdd vdd ubq_o vdd vss sst_slice n=1
Rubq ubq_o zcal_mid {10.8k*rscale}

* pull-down bank on zcal_mid, against the pull-up copy that holds its code
Npdi0p pd_enb0 pd_en0 vdd vdd pmos_lvt l=20n nfin=1
Npdi0n pd_enb0 pd_en0 vss vss nmos_lvt l=20n nfin=1
Npdi1p pd_enb1 pd_en1 vdd vdd pmos_lvt l=20n nfin=1
Npdi1n pd_enb1 pd_en1 vss vss nmos_lvt l=20n nfin=1
Npdi2p pd_enb2 pd_en2 vdd vdd pmos_lvt l=20n nfin=1
Npdi2n pd_enb2 pd_en2 vss vss nmos_lvt l=20n nfin=1
Npdi3p pd_enb3 pd_en3 vdd vdd pmos_lvt l=20n nfin=1
Npdi3n pd_enb3 pd_en3 vss vss nmos_lvt l=20n nfin=1
Npdi4p pd_enb4 pd_en4 vdd vdd pmos_lvt l=20n nfin=1
Npdi4n pd_enb4 pd_en4 vss vss nmos_lvt l=20n nfin=1
Npdi5p pd_enb5 pd_en5 vdd vdd pmos_lvt l=20n nfin=1
Npdi5n pd_enb5 pd_en5 vss vss nmos_lvt l=20n nfin=1
Npdi6p pd_enb6 pd_en6 vdd vdd pmos_lvt l=20n nfin=1
Npdi6n pd_enb6 pd_en6 vss vss nmos_lvt l=20n nfin=1
Npdihp pd_halfb pd_half vdd vdd pmos_lvt l=20n nfin=1
Npdihn pd_halfb pd_half vss vss nmos_lvt l=20n nfin=1
Xd2 vss vss pd_enb2 zcal_mid vdd vss sst_slice n=1
Xd3 vss vss pd_enb3 zcal_mid vdd vss sst_slice n=2
Xd4 vss vss pd_enb4 zcal_mid vdd vss sst_slice n=4
Xd5 vss vss pd_enb5 zcal_mid vdd vss sst_slice n=8
Xd6 vss vss pd_enb6 zcal_mid vdd vss sst_slice n=16
Xd1 vss vss pd_enb1 d1_o vdd vss sst_slice n=1
Rd1 d1_o zcal_mid {3.6k*rscale}
Xd0 vss vss pd_enb0 d0_o vdd vss sst_slice n=1
Rd0 d0_o zcal_mid {10.8k*rscale}
Xdh vss vss pd_halfb dh_o vdd vss sst_slice n=1
Rdh dh_o zcal_mid {25.2k*rscale}
Xds vss vss vss zcal_mid vdd vss sst_slice n=3
Xdt vss vss vss dt_o vdd vss sst_slice n=1
Rdt dt_o zcal_mid {3.6k*rscale}
Xdq vss vss vss dq_o vdd vss sst_slice n=1
Rdq dq_o zcal_mid {10.8k*rscale}

* half-supply reference, decoupled against the comparator's kickback
Rref_hi vdd zcal_ref {20k*rscale}
Rref_lo zcal_ref vss {20k*rscale}
Cref zcal_ref vss {200f*cscale}

* zcal_sel picks the node under test: zcal_pad while the pull-up is searched, zcal_mid for the pull-down
Nseli_p zcal_selb zcal_sel vdd vdd pmos_lvt l=20n nfin=1
Nseli_n zcal_selb zcal_sel vss vss nmos_lvt l=20n nfin=1
Nsel_pad_n cmp_in zcal_selb zcal_pad vss nmos_lvt l=20n nfin=2
Nsel_pad_p cmp_in zcal_sel zcal_pad vdd pmos_lvt l=20n nfin=2
Nsel_mid_n cmp_in zcal_sel zcal_mid vss nmos_lvt l=20n nfin=2
Nsel_mid_p cmp_in zcal_selb zcal_mid vdd pmos_lvt l=20n nfin=2
Xcomp cmp_in zcal_ref zcal_swap zcal_clk zcal_out vdd vss zcal_comp
* Ccmp matches Cref, so the StrongARM's kickback moves both inputs alike. With only its
* wire, cmp_in moved about 9 mV further than zcal_ref and every search stopped 6 mV high.
Ccmp cmp_in vss {200f*cscale}

* wiring: replica nodes 40 um, reference and comparator input 20 um, the rest local
Cw_zcal_pad zcal_pad vss {0.2f*40*cscale*wire_scale}
Cw_zcal_mid zcal_mid vss {0.2f*40*cscale*wire_scale}
Cw_zcal_ref zcal_ref vss {0.2f*20*cscale*wire_scale}
Cw_cmp_in cmp_in vss {0.2f*20*cscale*wire_scale}
Cw_zcal_selb zcal_selb vss {0.2f*5*cscale*wire_scale}
Cw_pd_enb0 pd_enb0 vss {0.2f*5*cscale*wire_scale}
Cw_pd_enb1 pd_enb1 vss {0.2f*5*cscale*wire_scale}
Cw_pd_enb2 pd_enb2 vss {0.2f*5*cscale*wire_scale}
Cw_pd_enb3 pd_enb3 vss {0.2f*5*cscale*wire_scale}
Cw_pd_enb4 pd_enb4 vss {0.2f*5*cscale*wire_scale}
Cw_pd_enb5 pd_enb5 vss {0.2f*5*cscale*wire_scale}
Cw_pd_enb6 pd_enb6 vss {0.2f*5*cscale*wire_scale}
Cw_pd_halfb pd_halfb vss {0.2f*5*cscale*wire_scale}
Cw_ua1_o ua1_o vss {0.2f*5*cscale*wire_scale}
Cw_ua0_o ua0_o vss {0.2f*5*cscale*wire_scale}
Cw_uah_o uah_o vss {0.2f*5*cscale*wire_scale}
Cw_uat_o uat_o vss {0.2f*5*cscale*wire_scale}
Cw_uaq_o uaq_o vss {0.2f*5*cscale*wire_scale}
Cw_ub1_o ub1_o vss {0.2f*5*cscale*wire_scale}
Cw_ub0_o ub0_o vss {0.2f*5*cscale*wire_scale}
Cw_ubh_o ubh_o vss {0.2f*5*cscale*wire_scale}
Cw_ubt_o ubt_o vss {0.2f*5*cscale*wire_scale}
Cw_ubq_o ubq_o vss {0.2f*5*cscale*wire_scale}
Cw_d1_o d1_o vss {0.2f*5*cscale*wire_scale}
Cw_d0_o d0_o vss {0.2f*5*cscale*wire_scale}
Cw_dh_o dh_o vss {0.2f*5*cscale*wire_scale}
Cw_dt_o dt_o vss {0.2f*5*cscale*wire_scale}
Cw_dq_o dq_o vss {0.2f*5*cscale*wire_scale}
.ends zcal_replica
