* sst_driver: segmented SST driver, one column of slices for each pad

.subckt sst_driver d db dm dmb zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6
+ zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 deemph0 deemph1 deemph2 deemph3 en txp txn vdd vss

* The de-emphasis units sit at the top of each 142-unit column, next to the
* pre-driver, so dm and dmb are short while d and db run the whole column.

* txp: de-emphasis units, always enabled
Xdmp0 d dm deemph0 en vdd vdd txp vdd vss sst_slice n=1
Xdmp1 d dm deemph1 en vdd vdd txp vdd vss sst_slice n=2
Xdmp2 d dm deemph2 en vdd vdd txp vdd vss sst_slice n=4
Xdmp3 d dm deemph3 en vdd vdd txp vdd vss sst_slice n=8

* txp: coded units
Xzp0 d vss vss en zpu0 zpd0 txp vdd vss sst_slice n=1
Xzp1 d vss vss en zpu1 zpd1 txp vdd vss sst_slice n=2
Xzp2 d vss vss en zpu2 zpd2 txp vdd vss sst_slice n=4
Xzp3 d vss vss en zpu3 zpd3 txp vdd vss sst_slice n=8
Xzp4 d vss vss en zpu4 zpd4 txp vdd vss sst_slice n=16
Xzp5 d vss vss en zpu5 zpd5 txp vdd vss sst_slice n=32
Xzp6 d vss vss en zpu6 zpd6 txp vdd vss sst_slice n=64

* txn: de-emphasis units, always enabled
Xdmn0 db dmb deemph0 en vdd vdd txn vdd vss sst_slice n=1
Xdmn1 db dmb deemph1 en vdd vdd txn vdd vss sst_slice n=2
Xdmn2 db dmb deemph2 en vdd vdd txn vdd vss sst_slice n=4
Xdmn3 db dmb deemph3 en vdd vdd txn vdd vss sst_slice n=8

* txn: coded units
Xzn0 db vss vss en zpu0 zpd0 txn vdd vss sst_slice n=1
Xzn1 db vss vss en zpu1 zpd1 txn vdd vss sst_slice n=2
Xzn2 db vss vss en zpu2 zpd2 txn vdd vss sst_slice n=4
Xzn3 db vss vss en zpu3 zpd3 txn vdd vss sst_slice n=8
Xzn4 db vss vss en zpu4 zpd4 txn vdd vss sst_slice n=16
Xzn5 db vss vss en zpu5 zpd5 txn vdd vss sst_slice n=32
Xzn6 db vss vss en zpu6 zpd6 txn vdd vss sst_slice n=64

* wire loads: d, db, txp and txn run a 30 um column, dm and dmb 10 um
Cw_d d vss {0.2f*30*cscale*wire_scale}
Cw_db db vss {0.2f*30*cscale*wire_scale}
Cw_dm dm vss {0.2f*10*cscale*wire_scale}
Cw_dmb dmb vss {0.2f*10*cscale*wire_scale}
Cw_txp txp vss {0.2f*30*cscale*wire_scale}
Cw_txn txn vss {0.2f*30*cscale*wire_scale}
* codes and enables cross both columns, 60 um
Cw_zpu0 zpu0 vss {0.2f*60*cscale*wire_scale}
Cw_zpu1 zpu1 vss {0.2f*60*cscale*wire_scale}
Cw_zpu2 zpu2 vss {0.2f*60*cscale*wire_scale}
Cw_zpu3 zpu3 vss {0.2f*60*cscale*wire_scale}
Cw_zpu4 zpu4 vss {0.2f*60*cscale*wire_scale}
Cw_zpu5 zpu5 vss {0.2f*60*cscale*wire_scale}
Cw_zpu6 zpu6 vss {0.2f*60*cscale*wire_scale}
Cw_zpd0 zpd0 vss {0.2f*60*cscale*wire_scale}
Cw_zpd1 zpd1 vss {0.2f*60*cscale*wire_scale}
Cw_zpd2 zpd2 vss {0.2f*60*cscale*wire_scale}
Cw_zpd3 zpd3 vss {0.2f*60*cscale*wire_scale}
Cw_zpd4 zpd4 vss {0.2f*60*cscale*wire_scale}
Cw_zpd5 zpd5 vss {0.2f*60*cscale*wire_scale}
Cw_zpd6 zpd6 vss {0.2f*60*cscale*wire_scale}
Cw_deemph0 deemph0 vss {0.2f*60*cscale*wire_scale}
Cw_deemph1 deemph1 vss {0.2f*60*cscale*wire_scale}
Cw_deemph2 deemph2 vss {0.2f*60*cscale*wire_scale}
Cw_deemph3 deemph3 vss {0.2f*60*cscale*wire_scale}
Cw_en en vss {0.2f*60*cscale*wire_scale}
.ends sst_driver
