v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ck}
C {opin.sym} -400 120 0 0 {name=p4 lab=ckb}
C {opin.sym} -400 160 0 0 {name=p5 lab=ckd}
C {opin.sym} -400 200 0 0 {name=p6 lab=ckdb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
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
C {nfet.sym} 0 480 0 0 {name=N1 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 450 0 0 {name=l9 lab=ya}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 20 510 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l12 lab=vss}
T {12 fins, sized with the buffer for half a UI in all} 60 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N2 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=ya}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ga}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vdd}
T {as N1, so the trip point sits near vdd/2} 60 590 0 0 0.2 0.2 {}
C {nfet.sym} 0 720 0 0 {name=N3 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 690 0 0 {name=l17 lab=yb}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=gb}
C {lab_pin.sym} 20 750 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l20 lab=vss}
C {pfet.sym} 0 840 0 0 {name=N4 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 810 0 0 {name=l21 lab=yb}
C {lab_pin.sym} -20 840 0 0 {name=l22 lab=gb}
C {lab_pin.sym} 20 870 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 960 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=yb}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=ya}
C {lab_pin.sym} 20 990 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l28 lab=vss}
T {cross-coupled pair, one fin keeps the hysteresis small} 60 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1080 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1050 0 0 {name=l29 lab=yb}
C {lab_pin.sym} -20 1080 0 0 {name=l30 lab=ya}
C {lab_pin.sym} 20 1110 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=ya}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=yb}
C {lab_pin.sym} 20 1230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=vss}
C {pfet.sym} 0 1320 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1290 0 0 {name=l37 lab=ya}
C {lab_pin.sym} -20 1320 0 0 {name=l38 lab=yb}
C {lab_pin.sym} 20 1350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l40 lab=vdd}
C {nfet.sym} 0 1440 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1410 0 0 {name=l41 lab=ckbi}
C {lab_pin.sym} -20 1440 0 0 {name=l42 lab=ya}
C {lab_pin.sym} 20 1470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l44 lab=vss}
T {buffer input, small to keep the first stage light} 60 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1560 0 0 {name=N18 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1530 0 0 {name=l45 lab=ckbi}
C {lab_pin.sym} -20 1560 0 0 {name=l46 lab=ya}
C {lab_pin.sym} 20 1590 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l48 lab=vdd}
C {nfet.sym} 0 1680 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1650 0 0 {name=l49 lab=cki}
C {lab_pin.sym} -20 1680 0 0 {name=l50 lab=yb}
C {lab_pin.sym} 20 1710 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l52 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=N20 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1770 0 0 {name=l53 lab=cki}
C {lab_pin.sym} -20 1800 0 0 {name=l54 lab=yb}
C {lab_pin.sym} 20 1830 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l56 lab=vdd}
C {nfet.sym} 0 1920 0 0 {name=N9 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 1890 0 0 {name=l57 lab=ck}
C {lab_pin.sym} -20 1920 0 0 {name=l58 lab=cki}
C {lab_pin.sym} 20 1950 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 1920 0 0 {name=l60 lab=vss}
T {buffer output for the sampler clock and 20 um of wire} 60 1910 0 0 0.2 0.2 {}
C {pfet.sym} 0 2040 0 0 {name=N10 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 2010 0 0 {name=l61 lab=ck}
C {lab_pin.sym} -20 2040 0 0 {name=l62 lab=cki}
C {lab_pin.sym} 20 2070 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 2040 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 2160 0 0 {name=N11 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 2130 0 0 {name=l65 lab=ckb}
C {lab_pin.sym} -20 2160 0 0 {name=l66 lab=ckbi}
C {lab_pin.sym} 20 2190 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l68 lab=vss}
C {pfet.sym} 0 2280 0 0 {name=N12 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 2250 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} -20 2280 0 0 {name=l70 lab=ckbi}
C {lab_pin.sym} 20 2310 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 2280 0 0 {name=l72 lab=vdd}
C {nfet.sym} 0 2400 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2370 0 0 {name=l73 lab=ckd}
C {lab_pin.sym} -20 2400 0 0 {name=l74 lab=ya}
C {lab_pin.sym} 20 2430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l76 lab=vss}
T {divider branch, 4 fins for div2 and 30 um of wire} 60 2390 0 0 0.2 0.2 {}
C {pfet.sym} 260 0 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 -30 0 0 {name=l77 lab=ckd}
C {lab_pin.sym} 240 0 0 0 {name=l78 lab=ya}
C {lab_pin.sym} 280 30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l80 lab=vdd}
C {nfet.sym} 260 120 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 90 0 0 {name=l81 lab=ckdb}
C {lab_pin.sym} 240 120 0 0 {name=l82 lab=yb}
C {lab_pin.sym} 280 150 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 280 120 0 0 {name=l84 lab=vss}
C {pfet.sym} 260 240 0 0 {name=N16 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 210 0 0 {name=l85 lab=ckdb}
C {lab_pin.sym} 240 240 0 0 {name=l86 lab=yb}
C {lab_pin.sym} 280 270 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=l88 lab=vdd}
C {capa.sym} 260 360 0 0 {name=C100 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 330 0 0 {name=l89 lab=ga}
C {lab_pin.sym} 260 390 0 0 {name=l90 lab=vss}
C {capa.sym} 260 480 0 0 {name=C101 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 450 0 0 {name=l91 lab=gb}
C {lab_pin.sym} 260 510 0 0 {name=l92 lab=vss}
C {capa.sym} 260 600 0 0 {name=C102 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 570 0 0 {name=l93 lab=ya}
C {lab_pin.sym} 260 630 0 0 {name=l94 lab=vss}
C {capa.sym} 260 720 0 0 {name=C103 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 690 0 0 {name=l95 lab=yb}
C {lab_pin.sym} 260 750 0 0 {name=l96 lab=vss}
C {capa.sym} 260 840 0 0 {name=C104 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 810 0 0 {name=l97 lab=cki}
C {lab_pin.sym} 260 870 0 0 {name=l98 lab=vss}
C {capa.sym} 260 960 0 0 {name=C105 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 930 0 0 {name=l99 lab=ckbi}
C {lab_pin.sym} 260 990 0 0 {name=l100 lab=vss}
