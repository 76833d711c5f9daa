* Behavioural sst_driver for bench bring-up, never for sign-off
.subckt sst_driver d db dm dmb zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6
+ deemph0 deemph1 deemph2 deemph3 en txp txn vdd vss

* share of the 87 nominal units on the previous bit
Bshare share vss V = (v(deemph0) + 2*v(deemph1) + 4*v(deemph2) + 8*v(deemph3))/(87*{vdd})
Bp sp vss V = (1 - v(share))*v(d) + v(share)*v(dm)
Bn sn vss V = (1 - v(share))*v(db) + v(share)*v(dmb)

* 50 ohm source, opened by en
Rp sp ap {50*rscale}
Rn sn an {50*rscale}
Sp ap txp en vss enable
Sn an txn en vss enable
.model enable sw vt={vdd/2} vh=0.05 ron=0.01 roff=1e12
.ends sst_driver
