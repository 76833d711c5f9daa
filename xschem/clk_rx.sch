v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck_en}
C {opin.sym} -400 120 0 0 {name=p4 lab=ck}
C {opin.sym} -400 160 0 0 {name=p5 lab=ckb}
C {opin.sym} -400 200 0 0 {name=p6 lab=ckd}
C {opin.sym} -400 240 0 0 {name=p7 lab=ckdb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 m=1 value="\{50f*cscale\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ga}
T {AC coupling, large against the input gate so the swing is kept} 40 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 120 0 0 {name=C2 m=1 value="\{50f*cscale\}"}
C {lab_pin.sym} 0 90 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 150 0 0 {name=l4 lab=gb}
C {res.sym} 0 240 0 0 {name=R1 m=1 value="\{40k*rscale\}"}
C {lab_pin.sym} 0 210 0 0 {name=l5 lab=ga}
C {lab_pin.sym} 0 270 0 0 {name=l6 lab=ya}
T {self-bias, 40k puts the high-pass corner far below 8 GHz} 40 230 0 0 0.2 0.2 {}
C {res.sym} 0 360 0 0 {name=R2 m=1 value="\{40k*rscale\}"}
C {lab_pin.sym} 0 330 0 0 {name=l7 lab=gb}
C {lab_pin.sym} 0 390 0 0 {name=l8 lab=yb}
C {nfet.sym} 0 480 0 0 {name=N1 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 450 0 0 {name=l9 lab=ya}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 20 510 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l12 lab=vss}
T {28 fins, a strong input stage keeps the slow-corner delay and its share of the wire load down; it idles at mid-supply} 60 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N2 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=ya}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ga}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vdd}
T {as N1, so the trip point sits near vdd/2} 60 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 720 0 0 {name=N3 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 690 0 0 {name=l17 lab=yb}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=gb}
C {lab_pin.sym} 20 750 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l20 lab=vss}
C {pfet.sym} 0 840 0 0 {name=N4 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 810 0 0 {name=l21 lab=yb}
C {lab_pin.sym} -20 840 0 0 {name=l22 lab=gb}
C {lab_pin.sym} 20 870 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 960 0 0 {name=N5 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=yb}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=ya}
C {lab_pin.sym} 20 990 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l28 lab=vss}
T {cross-coupled pair, its hysteresis gives delay that barely moves over corners (about 1.3 ps a fin everywhere); 9 and 7 fins hold the path near half a UI at tt once the stages around it are fast} 60 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1080 0 0 {name=N6 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 20 1050 0 0 {name=l29 lab=yb}
C {lab_pin.sym} -20 1080 0 0 {name=l30 lab=ya}
C {lab_pin.sym} 20 1110 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N7 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=ya}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=yb}
C {lab_pin.sym} 20 1230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=vss}
C {pfet.sym} 0 1320 0 0 {name=N8 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 20 1290 0 0 {name=l37 lab=ya}
C {lab_pin.sym} -20 1320 0 0 {name=l38 lab=yb}
C {lab_pin.sym} 20 1350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l40 lab=vdd}
C {nfet.sym} 0 1440 0 0 {name=N17 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 1410 0 0 {name=l41 lab=ckbi}
C {lab_pin.sym} -20 1440 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 20 1470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l44 lab=vss}
T {buffer input; 24-fin nmos, because cki falling starts the rising ck edge that fires the sampler, and a 16-fin pmos that keeps ck's duty cycle below 60 %} 60 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=N18 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1530 0 0 {name=l45 lab=ckbi}
C {lab_pin.sym} -20 1560 0 0 {name=l46 lab=ya}
C {lab_pin.sym} 20 1590 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l48 lab=vdd}
C {nfet.sym} 0 1680 0 0 {name=N19 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 1650 0 0 {name=l49 lab=cki}
C {lab_pin.sym} -20 1680 0 0 {name=l50 lab=yb}
C {lab_pin.sym} 20 1710 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l52 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=N20 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1770 0 0 {name=l53 lab=cki}
C {lab_pin.sym} -20 1800 0 0 {name=l54 lab=yb}
C {lab_pin.sym} 20 1830 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l56 lab=vdd}
C {pfet.sym} 260 0 0 0 {name=N21 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 -30 0 0 {name=m1 lab=enb1}
C {lab_pin.sym} 240 0 0 0 {name=m2 lab=ck_en}
C {lab_pin.sym} 280 30 0 0 {name=m3 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=m4 lab=vdd}
T {ck_en inverted, then tapered by four a stage to the 445 fins and 15 um of enb, so enb switches within 20 ps at ss and the first clock pulses after ck_en rises are not runts} 320 -10 0 0 0.2 0.2 {}
C {nfet.sym} 260 120 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 90 0 0 {name=m5 lab=enb1}
C {lab_pin.sym} 240 120 0 0 {name=m6 lab=ck_en}
C {lab_pin.sym} 280 150 0 0 {name=m7 lab=vss}
C {lab_pin.sym} 280 120 0 0 {name=m8 lab=vss}
C {pfet.sym} 260 240 0 0 {name=N23 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 280 210 0 0 {name=m9 lab=ckp}
C {lab_pin.sym} 240 240 0 0 {name=m10 lab=enb}
C {lab_pin.sym} 280 270 0 0 {name=m11 lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=m12 lab=vdd}
T {enable on the rail side, static, 1.5 times N10 so the series pull-up stays fast} 320 230 0 0 0.2 0.2 {}
C {pfet.sym} 260 360 0 0 {name=N10 model=pmos_lvt l=20n nfin=134}
C {lab_pin.sym} 280 330 0 0 {name=m13 lab=ck}
C {lab_pin.sym} 240 360 0 0 {name=m14 lab=cki}
C {lab_pin.sym} 280 390 0 0 {name=m15 lab=ckp}
C {lab_pin.sym} 280 360 0 0 {name=m16 lab=vdd}
T {ck rises through two in series and fires the sampler; 134 fins keep the rise nearly free of the wire load, so doubled wires add little at ss} 320 350 0 0 0.2 0.2 {}
C {nfet.sym} 260 480 0 0 {name=N9 model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 280 450 0 0 {name=m17 lab=ck}
C {lab_pin.sym} 240 480 0 0 {name=m18 lab=cki}
C {lab_pin.sym} 280 510 0 0 {name=m19 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=m20 lab=vss}
T {sampler clock and 20 um of wire, strong so the wire share stays small} 320 470 0 0 0.2 0.2 {}
C {nfet.sym} 260 600 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 570 0 0 {name=m21 lab=ck}
C {lab_pin.sym} 240 600 0 0 {name=m22 lab=enb}
C {lab_pin.sym} 280 630 0 0 {name=m23 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=m24 lab=vss}
T {holds ck low, static} 320 590 0 0 0.2 0.2 {}
C {pfet.sym} 260 720 0 0 {name=N25 model=pmos_lvt l=20n nfin=200}
C {lab_pin.sym} 280 690 0 0 {name=m25 lab=ckbp}
C {lab_pin.sym} 240 720 0 0 {name=m26 lab=enb}
C {lab_pin.sym} 280 750 0 0 {name=m27 lab=vdd}
C {lab_pin.sym} 280 720 0 0 {name=m28 lab=vdd}
C {pfet.sym} 260 840 0 0 {name=N12 model=pmos_lvt l=20n nfin=134}
C {lab_pin.sym} 280 810 0 0 {name=m29 lab=ckb}
C {lab_pin.sym} 240 840 0 0 {name=m30 lab=ckbi}
C {lab_pin.sym} 280 870 0 0 {name=m31 lab=ckbp}
C {lab_pin.sym} 280 840 0 0 {name=m32 lab=vdd}
C {nfet.sym} 260 960 0 0 {name=N11 model=nmos_lvt l=20n nfin=27}
C {lab_pin.sym} 280 930 0 0 {name=m33 lab=ckb}
C {lab_pin.sym} 240 960 0 0 {name=m34 lab=ckbi}
C {lab_pin.sym} 280 990 0 0 {name=m35 lab=vss}
C {lab_pin.sym} 280 960 0 0 {name=m36 lab=vss}
C {nfet.sym} 260 1080 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1050 0 0 {name=m37 lab=ckb}
C {lab_pin.sym} 240 1080 0 0 {name=m38 lab=enb}
C {lab_pin.sym} 280 1110 0 0 {name=m39 lab=vss}
C {lab_pin.sym} 280 1080 0 0 {name=m40 lab=vss}
C {pfet.sym} 260 1200 0 0 {name=N27 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 280 1170 0 0 {name=m41 lab=ckdp}
C {lab_pin.sym} 240 1200 0 0 {name=m42 lab=enb}
C {lab_pin.sym} 280 1230 0 0 {name=m43 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=m44 lab=vdd}
T {divider branch, NOR parks ckd low} 320 1190 0 0 0.2 0.2 {}
C {pfet.sym} 260 1320 0 0 {name=N14 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 280 1290 0 0 {name=m45 lab=ckd}
C {lab_pin.sym} 240 1320 0 0 {name=m46 lab=ckdi}
C {lab_pin.sym} 280 1350 0 0 {name=m47 lab=ckdp}
C {lab_pin.sym} 280 1320 0 0 {name=m48 lab=vdd}
C {nfet.sym} 260 1440 0 0 {name=N13 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 280 1410 0 0 {name=m49 lab=ckd}
C {lab_pin.sym} 240 1440 0 0 {name=m50 lab=ckdi}
C {lab_pin.sym} 280 1470 0 0 {name=m51 lab=vss}
C {lab_pin.sym} 280 1440 0 0 {name=m52 lab=vss}
T {div2 and 30 um of wire, 14 fF at ss with doubled loads; at 6 fins the divider dropped edges} 320 1430 0 0 0.2 0.2 {}
C {nfet.sym} 260 1560 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 1530 0 0 {name=m53 lab=ckd}
C {lab_pin.sym} 240 1560 0 0 {name=m54 lab=enb}
C {lab_pin.sym} 280 1590 0 0 {name=m55 lab=vss}
C {lab_pin.sym} 280 1560 0 0 {name=m56 lab=vss}
C {nfet.sym} 260 1680 0 0 {name=N29 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 280 1650 0 0 {name=m57 lab=ckdbn}
C {lab_pin.sym} 240 1680 0 0 {name=m58 lab=ck_en}
C {lab_pin.sym} 280 1710 0 0 {name=m59 lab=vss}
C {lab_pin.sym} 280 1680 0 0 {name=m60 lab=vss}
T {NAND parks ckdb high} 320 1670 0 0 0.2 0.2 {}
C {nfet.sym} 260 1800 0 0 {name=N15 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 280 1770 0 0 {name=m61 lab=ckdb}
C {lab_pin.sym} 240 1800 0 0 {name=m62 lab=ckdbi}
C {lab_pin.sym} 280 1830 0 0 {name=m63 lab=ckdbn}
C {lab_pin.sym} 280 1800 0 0 {name=m64 lab=vss}
C {pfet.sym} 260 1920 0 0 {name=N16 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 280 1890 0 0 {name=m65 lab=ckdb}
C {lab_pin.sym} 240 1920 0 0 {name=m66 lab=ckdbi}
C {lab_pin.sym} 280 1950 0 0 {name=m67 lab=vdd}
C {lab_pin.sym} 280 1920 0 0 {name=m68 lab=vdd}
C {pfet.sym} 260 2040 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 2010 0 0 {name=m69 lab=ckdb}
C {lab_pin.sym} 240 2040 0 0 {name=m70 lab=ck_en}
C {lab_pin.sym} 280 2070 0 0 {name=m71 lab=vdd}
C {lab_pin.sym} 280 2040 0 0 {name=m72 lab=vdd}
C {capa.sym} 260 2160 0 0 {name=C100 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 2130 0 0 {name=m73 lab=ga}
C {lab_pin.sym} 260 2190 0 0 {name=m74 lab=vss}
C {capa.sym} 260 2280 0 0 {name=C101 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 2250 0 0 {name=m75 lab=gb}
C {lab_pin.sym} 260 2310 0 0 {name=m76 lab=vss}
C {capa.sym} 260 2400 0 0 {name=C102 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 2370 0 0 {name=m77 lab=ya}
C {lab_pin.sym} 260 2430 0 0 {name=m78 lab=vss}
C {capa.sym} 520 0 0 0 {name=C103 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 -30 0 0 {name=m79 lab=yb}
C {lab_pin.sym} 520 30 0 0 {name=m80 lab=vss}
C {capa.sym} 520 120 0 0 {name=C104 m=1 value="\{0.2f*5*cscale*wire_scale\}"}
C {lab_pin.sym} 520 90 0 0 {name=m81 lab=cki}
C {lab_pin.sym} 520 150 0 0 {name=m82 lab=vss}
C {capa.sym} 520 240 0 0 {name=C105 m=1 value="\{0.2f*5*cscale*wire_scale\}"}
C {lab_pin.sym} 520 210 0 0 {name=m83 lab=ckbi}
C {lab_pin.sym} 520 270 0 0 {name=m84 lab=vss}
C {capa.sym} 520 360 0 0 {name=C106 m=1 value="\{0.2f*15*cscale*wire_scale\}"}
C {lab_pin.sym} 520 330 0 0 {name=m85 lab=enb}
C {lab_pin.sym} 520 390 0 0 {name=m86 lab=vss}
C {capa.sym} 520 480 0 0 {name=C107 m=1 value="\{0.2f*6*cscale*wire_scale\}"}
C {lab_pin.sym} 520 450 0 0 {name=m87 lab=ckp}
C {lab_pin.sym} 520 510 0 0 {name=m88 lab=vss}
C {capa.sym} 520 600 0 0 {name=C108 m=1 value="\{0.2f*6*cscale*wire_scale\}"}
C {lab_pin.sym} 520 570 0 0 {name=m89 lab=ckbp}
C {lab_pin.sym} 520 630 0 0 {name=m90 lab=vss}
C {capa.sym} 520 720 0 0 {name=C109 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 690 0 0 {name=m91 lab=ckdp}
C {lab_pin.sym} 520 750 0 0 {name=m92 lab=vss}
C {capa.sym} 520 840 0 0 {name=C110 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 810 0 0 {name=m93 lab=ckdbn}
C {lab_pin.sym} 520 870 0 0 {name=m94 lab=vss}
C {nfet.sym} 780 0 0 0 {name=N31 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 800 -30 0 0 {name=k1 lab=ckdi}
C {lab_pin.sym} 760 0 0 0 {name=k2 lab=yb}
C {lab_pin.sym} 800 30 0 0 {name=k3 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=k4 lab=vss}
T {divider buffer, 6 fins load ya and yb as the former divider stage did, so ck keeps its delay} 840 -10 0 0 0.2 0.2 {}
C {pfet.sym} 780 120 0 0 {name=N32 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 800 90 0 0 {name=k5 lab=ckdi}
C {lab_pin.sym} 760 120 0 0 {name=k6 lab=yb}
C {lab_pin.sym} 800 150 0 0 {name=k7 lab=vdd}
C {lab_pin.sym} 800 120 0 0 {name=k8 lab=vdd}
C {nfet.sym} 780 240 0 0 {name=N33 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 800 210 0 0 {name=k9 lab=ckdbi}
C {lab_pin.sym} 760 240 0 0 {name=k10 lab=ya}
C {lab_pin.sym} 800 270 0 0 {name=k11 lab=vss}
C {lab_pin.sym} 800 240 0 0 {name=k12 lab=vss}
C {pfet.sym} 780 360 0 0 {name=N34 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 800 330 0 0 {name=k13 lab=ckdbi}
C {lab_pin.sym} 760 360 0 0 {name=k14 lab=ya}
C {lab_pin.sym} 800 390 0 0 {name=k15 lab=vdd}
C {lab_pin.sym} 800 360 0 0 {name=k16 lab=vdd}
C {capa.sym} 780 480 0 0 {name=C111 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 780 450 0 0 {name=k17 lab=ckdi}
C {lab_pin.sym} 780 510 0 0 {name=k18 lab=vss}
C {capa.sym} 780 600 0 0 {name=C112 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 780 570 0 0 {name=k19 lab=ckdbi}
C {lab_pin.sym} 780 630 0 0 {name=k20 lab=vss}
T {enb runs along the ck, ckb and ckd output stages, about 15 um of 445 fins} 580 350 0 0 0.2 0.2 {}
T {cki and ckbi each span one output stage of 161 fins, about 5 um} 580 110 0 0 0.2 0.2 {}
T {ckp and ckbp join the 200- and 134-fin pmos of a stage, about 6 um} 580 470 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=N35 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1060 -30 0 0 {name=k21 lab=en2}
C {lab_pin.sym} 1020 0 0 0 {name=k22 lab=enb1}
C {lab_pin.sym} 1060 30 0 0 {name=k23 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=k24 lab=vdd}
C {nfet.sym} 1040 120 0 0 {name=N36 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1060 90 0 0 {name=k25 lab=en2}
C {lab_pin.sym} 1020 120 0 0 {name=k26 lab=enb1}
C {lab_pin.sym} 1060 150 0 0 {name=k27 lab=vss}
C {lab_pin.sym} 1060 120 0 0 {name=k28 lab=vss}
C {pfet.sym} 1040 240 0 0 {name=N37 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1060 210 0 0 {name=k29 lab=enb}
C {lab_pin.sym} 1020 240 0 0 {name=k30 lab=en2}
C {lab_pin.sym} 1060 270 0 0 {name=k31 lab=vdd}
C {lab_pin.sym} 1060 240 0 0 {name=k32 lab=vdd}
C {nfet.sym} 1040 360 0 0 {name=N38 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1060 330 0 0 {name=k33 lab=enb}
C {lab_pin.sym} 1020 360 0 0 {name=k34 lab=en2}
C {lab_pin.sym} 1060 390 0 0 {name=k35 lab=vss}
C {lab_pin.sym} 1060 360 0 0 {name=k36 lab=vss}
C {capa.sym} 1040 480 0 0 {name=C113 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1040 450 0 0 {name=k37 lab=enb1}
C {lab_pin.sym} 1040 510 0 0 {name=k38 lab=vss}
C {capa.sym} 1040 600 0 0 {name=C114 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1040 570 0 0 {name=k39 lab=en2}
C {lab_pin.sym} 1040 630 0 0 {name=k40 lab=vss}
