v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rst_n}
C {opin.sym} -400 120 0 0 {name=p4 lab=q0}
C {opin.sym} -400 160 0 0 {name=p5 lab=q1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {q0 path, open while ck is high, 2-fin pass gate for 8 Gb/s at ss} 60 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 120 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=d}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 240 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l9 lab=xb1}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
T {storage inverter, drives the next latch} 60 230 0 0 0.2 0.2 {}
C {pfet.sym} 0 360 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=xb1}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=vdd}
C {nfet.sym} 0 480 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 450 0 0 {name=l17 lab=x1}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=xb1}
C {lab_pin.sym} 20 510 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l20 lab=vss}
T {one-fin keeper, overdriven through the pass gate} 60 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=x1}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=xb1}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 720 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 690 0 0 {name=l25 lab=x2}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 20 750 0 0 {name=l27 lab=xb1}
C {lab_pin.sym} 20 720 0 0 {name=l28 lab=vss}
C {pfet.sym} 0 840 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 810 0 0 {name=l29 lab=x2}
C {lab_pin.sym} -20 840 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 20 870 0 0 {name=l31 lab=xb1}
C {lab_pin.sym} 20 840 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 960 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 930 0 0 {name=l33 lab=xb2}
C {lab_pin.sym} -20 960 0 0 {name=l34 lab=x2}
C {lab_pin.sym} 20 990 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l36 lab=vss}
C {pfet.sym} 0 1080 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1050 0 0 {name=l37 lab=xb2}
C {lab_pin.sym} -20 1080 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 20 1110 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l40 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l41 lab=x2}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=xb2}
C {lab_pin.sym} 20 1230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l44 lab=vss}
C {pfet.sym} 0 1320 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1290 0 0 {name=l45 lab=x2}
C {lab_pin.sym} -20 1320 0 0 {name=l46 lab=xb2}
C {lab_pin.sym} 20 1350 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l48 lab=vdd}
C {nfet.sym} 0 1440 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1410 0 0 {name=l49 lab=x3}
C {lab_pin.sym} -20 1440 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 1470 0 0 {name=l51 lab=xb2}
C {lab_pin.sym} 20 1440 0 0 {name=l52 lab=vss}
C {pfet.sym} 0 1560 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1530 0 0 {name=l53 lab=x3}
C {lab_pin.sym} -20 1560 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 20 1590 0 0 {name=l55 lab=xb2}
C {lab_pin.sym} 20 1560 0 0 {name=l56 lab=vdd}
C {nfet.sym} 0 1680 0 0 {name=N33 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1650 0 0 {name=l57 lab=xb3}
C {lab_pin.sym} -20 1680 0 0 {name=l58 lab=x3}
C {lab_pin.sym} 20 1710 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 1680 0 0 {name=l60 lab=vss}
C {pfet.sym} 0 1800 0 0 {name=N34 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l61 lab=xb3}
C {lab_pin.sym} -20 1800 0 0 {name=l62 lab=x3}
C {lab_pin.sym} 20 1830 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l64 lab=vdd}
C {pfet.sym} 0 1920 0 0 {name=N35 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1890 0 0 {name=l65 lab=kp3}
C {lab_pin.sym} -20 1920 0 0 {name=l66 lab=xb3}
C {lab_pin.sym} 20 1950 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l68 lab=vdd}
T {output latch keeps a clocked keeper, so the launch is not slowed} 60 1910 0 0 0.2 0.2 {}
C {pfet.sym} 0 2040 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2010 0 0 {name=l69 lab=x3}
C {lab_pin.sym} -20 2040 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 20 2070 0 0 {name=l71 lab=kp3}
C {lab_pin.sym} 20 2040 0 0 {name=l72 lab=vdd}
C {nfet.sym} 0 2160 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2130 0 0 {name=l73 lab=x3}
C {lab_pin.sym} -20 2160 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 2190 0 0 {name=l75 lab=kn3}
C {lab_pin.sym} 20 2160 0 0 {name=l76 lab=vss}
C {nfet.sym} 0 2280 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2250 0 0 {name=l77 lab=kn3}
C {lab_pin.sym} -20 2280 0 0 {name=l78 lab=xb3}
C {lab_pin.sym} 20 2310 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 2280 0 0 {name=l80 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=N91 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 2370 0 0 {name=l81 lab=q0}
C {lab_pin.sym} -20 2400 0 0 {name=l82 lab=xb3}
C {lab_pin.sym} 20 2430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l84 lab=vss}
T {6 fins so that 50 um of word bus and the next stage settle with doubled wire loads} 60 2390 0 0 0.2 0.2 {}
C {pfet.sym} 260 0 0 0 {name=N92 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 280 -30 0 0 {name=l85 lab=q0}
C {lab_pin.sym} 240 0 0 0 {name=l86 lab=xb3}
C {lab_pin.sym} 280 30 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l88 lab=vdd}
C {nfet.sym} 260 120 0 0 {name=N41 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 90 0 0 {name=l89 lab=x4}
C {lab_pin.sym} 240 120 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 280 150 0 0 {name=l91 lab=d}
C {lab_pin.sym} 280 120 0 0 {name=l92 lab=vss}
T {q1 path, open while ck is low} 320 110 0 0 0.2 0.2 {}
C {pfet.sym} 260 240 0 0 {name=N42 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 210 0 0 {name=l93 lab=x4}
C {lab_pin.sym} 240 240 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 280 270 0 0 {name=l95 lab=d}
C {lab_pin.sym} 280 240 0 0 {name=l96 lab=vdd}
C {nfet.sym} 260 360 0 0 {name=N43 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 330 0 0 {name=l97 lab=xb4}
C {lab_pin.sym} 240 360 0 0 {name=l98 lab=x4}
C {lab_pin.sym} 280 390 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 280 360 0 0 {name=l100 lab=vss}
C {pfet.sym} 260 480 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 450 0 0 {name=l101 lab=xb4}
C {lab_pin.sym} 240 480 0 0 {name=l102 lab=x4}
C {lab_pin.sym} 280 510 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 480 0 0 {name=l104 lab=vdd}
C {nfet.sym} 260 600 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 570 0 0 {name=l105 lab=x4}
C {lab_pin.sym} 240 600 0 0 {name=l106 lab=xb4}
C {lab_pin.sym} 280 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l108 lab=vss}
C {pfet.sym} 260 720 0 0 {name=N46 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 690 0 0 {name=l109 lab=x4}
C {lab_pin.sym} 240 720 0 0 {name=l110 lab=xb4}
C {lab_pin.sym} 280 750 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 280 720 0 0 {name=l112 lab=vdd}
C {nfet.sym} 260 840 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 810 0 0 {name=l113 lab=x5}
C {lab_pin.sym} 240 840 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 280 870 0 0 {name=l115 lab=xb4}
C {lab_pin.sym} 280 840 0 0 {name=l116 lab=vss}
C {pfet.sym} 260 960 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 930 0 0 {name=l117 lab=x5}
C {lab_pin.sym} 240 960 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 280 990 0 0 {name=l119 lab=xb4}
C {lab_pin.sym} 280 960 0 0 {name=l120 lab=vdd}
C {nfet.sym} 260 1080 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1050 0 0 {name=l121 lab=xb5}
C {lab_pin.sym} 240 1080 0 0 {name=l122 lab=x5}
C {lab_pin.sym} 280 1110 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 280 1080 0 0 {name=l124 lab=vss}
C {pfet.sym} 260 1200 0 0 {name=N54 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1170 0 0 {name=l125 lab=xb5}
C {lab_pin.sym} 240 1200 0 0 {name=l126 lab=x5}
C {lab_pin.sym} 280 1230 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l128 lab=vdd}
C {pfet.sym} 260 1320 0 0 {name=N55 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 1290 0 0 {name=l129 lab=kp5}
C {lab_pin.sym} 240 1320 0 0 {name=l130 lab=xb5}
C {lab_pin.sym} 280 1350 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 280 1320 0 0 {name=l132 lab=vdd}
C {pfet.sym} 260 1440 0 0 {name=N56 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 1410 0 0 {name=l133 lab=x5}
C {lab_pin.sym} 240 1440 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 280 1470 0 0 {name=l135 lab=kp5}
C {lab_pin.sym} 280 1440 0 0 {name=l136 lab=vdd}
C {nfet.sym} 260 1560 0 0 {name=N57 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 1530 0 0 {name=l137 lab=x5}
C {lab_pin.sym} 240 1560 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 280 1590 0 0 {name=l139 lab=kn5}
C {lab_pin.sym} 280 1560 0 0 {name=l140 lab=vss}
C {nfet.sym} 260 1680 0 0 {name=N58 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 1650 0 0 {name=l141 lab=kn5}
C {lab_pin.sym} 240 1680 0 0 {name=l142 lab=xb5}
C {lab_pin.sym} 280 1710 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 280 1680 0 0 {name=l144 lab=vss}
C {nfet.sym} 260 1800 0 0 {name=N93 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 280 1770 0 0 {name=l145 lab=q1}
C {lab_pin.sym} 240 1800 0 0 {name=l146 lab=x5}
C {lab_pin.sym} 280 1830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l148 lab=vss}
T {driven from x5, so q1 keeps the polarity of d} 320 1790 0 0 0.2 0.2 {}
C {pfet.sym} 260 1920 0 0 {name=N94 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 280 1890 0 0 {name=l149 lab=q1}
C {lab_pin.sym} 240 1920 0 0 {name=l150 lab=x5}
C {lab_pin.sym} 280 1950 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 280 1920 0 0 {name=l152 lab=vdd}
C {capa.sym} 260 2040 0 0 {name=C100 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 2010 0 0 {name=l153 lab=x1}
C {lab_pin.sym} 260 2070 0 0 {name=l154 lab=vss}
C {capa.sym} 260 2160 0 0 {name=C101 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 2130 0 0 {name=l155 lab=xb1}
C {lab_pin.sym} 260 2190 0 0 {name=l156 lab=vss}
C {capa.sym} 260 2280 0 0 {name=C102 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 2250 0 0 {name=l157 lab=x2}
C {lab_pin.sym} 260 2310 0 0 {name=l158 lab=vss}
C {capa.sym} 260 2400 0 0 {name=C103 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 260 2370 0 0 {name=l159 lab=xb2}
C {lab_pin.sym} 260 2430 0 0 {name=l160 lab=vss}
C {capa.sym} 520 0 0 0 {name=C104 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 -30 0 0 {name=l161 lab=x3}
C {lab_pin.sym} 520 30 0 0 {name=l162 lab=vss}
C {capa.sym} 520 120 0 0 {name=C105 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 90 0 0 {name=l163 lab=xb3}
C {lab_pin.sym} 520 150 0 0 {name=l164 lab=vss}
C {capa.sym} 520 240 0 0 {name=C106 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 210 0 0 {name=l165 lab=x4}
C {lab_pin.sym} 520 270 0 0 {name=l166 lab=vss}
C {capa.sym} 520 360 0 0 {name=C107 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 330 0 0 {name=l167 lab=xb4}
C {lab_pin.sym} 520 390 0 0 {name=l168 lab=vss}
C {capa.sym} 520 480 0 0 {name=C108 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 450 0 0 {name=l169 lab=x5}
C {lab_pin.sym} 520 510 0 0 {name=l170 lab=vss}
C {capa.sym} 520 600 0 0 {name=C109 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 570 0 0 {name=l171 lab=xb5}
C {lab_pin.sym} 520 630 0 0 {name=l172 lab=vss}
C {capa.sym} 520 720 0 0 {name=C110 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 690 0 0 {name=l173 lab=kp3}
C {lab_pin.sym} 520 750 0 0 {name=l174 lab=vss}
C {capa.sym} 520 840 0 0 {name=C111 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 810 0 0 {name=l175 lab=kn3}
C {lab_pin.sym} 520 870 0 0 {name=l176 lab=vss}
C {capa.sym} 520 960 0 0 {name=C112 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 930 0 0 {name=l177 lab=kp5}
C {lab_pin.sym} 520 990 0 0 {name=l178 lab=vss}
C {capa.sym} 520 1080 0 0 {name=C113 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 520 1050 0 0 {name=l179 lab=kn5}
C {lab_pin.sym} 520 1110 0 0 {name=l180 lab=vss}
T {Reset. Every latch gets a device, because the cell is parked with ck low in one place and high in another.
The states agree through every open pass gate, with d, q0 and q1 low, so no device fights one.} 800 -200 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N61 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l181 lab=x1}
C {lab_pin.sym} 780 0 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 820 30 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l184 lab=vss}
T {clears x1: 2 fins against the 1-fin keeper} 780 40 0 0 0.15 0.15 {}
C {pfet.sym} 800 120 0 0 {name=N62 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 90 0 0 {name=l185 lab=x2}
C {lab_pin.sym} 780 120 0 0 {name=l186 lab=rst_n}
C {lab_pin.sym} 820 150 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=l188 lab=vdd}
T {sets x2: 2 fins against the 1-fin keeper} 780 160 0 0 0.15 0.15 {}
C {nfet.sym} 800 240 0 0 {name=N63 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 210 0 0 {name=l189 lab=x3}
C {lab_pin.sym} 780 240 0 0 {name=l190 lab=rst}
C {lab_pin.sym} 820 270 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l192 lab=vss}
T {clears x3: the clocked keeper is a stack} 780 280 0 0 0.15 0.15 {}
C {nfet.sym} 800 360 0 0 {name=N64 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 330 0 0 {name=l193 lab=x4}
C {lab_pin.sym} 780 360 0 0 {name=l194 lab=rst}
C {lab_pin.sym} 820 390 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l196 lab=vss}
T {clears x4: 2 fins against the 1-fin keeper} 780 400 0 0 0.15 0.15 {}
C {pfet.sym} 800 480 0 0 {name=N65 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 450 0 0 {name=l197 lab=x5}
C {lab_pin.sym} 780 480 0 0 {name=l198 lab=rst_n}
C {lab_pin.sym} 820 510 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 820 480 0 0 {name=l200 lab=vdd}
T {sets x5: the clocked keeper is a stack} 780 520 0 0 0.15 0.15 {}
