v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mai_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin, 2 GHz at most} -20 40 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=max}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=mai_p}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {1 fin, 2 GHz at most} 280 40 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=max}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=mai_n}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {1 fin, 2 GHz at most} 580 40 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=mai_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=d0}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {1 fin, 2 GHz at most} 880 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=m0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=max}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {1 fin, 2 GHz at most} 1180 40 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=m0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=max}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {1 fin, 2 GHz at most} 1480 40 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=mak_p}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=m0}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {keeper, off while transparent} 1780 40 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=max}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=mak_p}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {keeper, off while transparent} 2080 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=max}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=mak_n}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {keeper, off while transparent} -20 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=mak_n}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=m0}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {keeper, off while transparent} 280 240 0 0 0.15 0.15 {}
C {pfet.sym} 600 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=sai_p}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=m0}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
T {1 fin, 2 GHz at most} 580 240 0 0 0.15 0.15 {}
C {pfet.sym} 900 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=sax}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=sai_p}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
T {1 fin, 2 GHz at most} 880 240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=sax}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=sai_n}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
T {1 fin, 2 GHz at most} 1180 240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=sai_n}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=m0}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
T {1 fin, 2 GHz at most} 1480 240 0 0 0.15 0.15 {}
C {nfet.sym} 1800 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=a0}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=sax}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
T {1 fin, 2 GHz at most} 1780 240 0 0 0.15 0.15 {}
C {pfet.sym} 2100 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=a0}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=sax}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vdd}
T {1 fin, 2 GHz at most} 2080 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=sak_p}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=a0}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {keeper, off while transparent} -20 440 0 0 0.15 0.15 {}
C {pfet.sym} 300 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=sax}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=sak_p}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vdd}
T {keeper, off while transparent} 280 440 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=sax}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=sak_n}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
T {keeper, off while transparent} 580 440 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=sak_n}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=a0}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
T {keeper, off while transparent} 880 440 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=mbi_p}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=d1}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
T {1 fin, 2 GHz at most} 1180 440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=mbx}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=mbi_p}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd}
T {1 fin, 2 GHz at most} 1480 440 0 0 0.15 0.15 {}
C {nfet.sym} 1800 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=mbx}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=mbi_n}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vss}
T {1 fin, 2 GHz at most} 1780 440 0 0 0.15 0.15 {}
C {nfet.sym} 2100 400 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=mbi_n}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=d1}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vss}
T {1 fin, 2 GHz at most} 2080 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=m1}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=mbx}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {1 fin, 2 GHz at most} -20 640 0 0 0.15 0.15 {}
C {pfet.sym} 300 600 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=m1}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=mbx}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vdd}
T {1 fin, 2 GHz at most} 280 640 0 0 0.15 0.15 {}
C {pfet.sym} 600 600 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=mbk_p}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=m1}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdd}
T {keeper, off while transparent} 580 640 0 0 0.15 0.15 {}
C {pfet.sym} 900 600 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=mbx}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=ckb}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=mbk_p}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vdd}
T {keeper, off while transparent} 880 640 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=mbx}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=mbk_n}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vss}
T {keeper, off while transparent} 1180 640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=mbk_n}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=m1}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
T {keeper, off while transparent} 1480 640 0 0 0.15 0.15 {}
C {pfet.sym} 1800 600 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=sbi_p}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=m1}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vdd}
T {1 fin, 2 GHz at most} 1780 640 0 0 0.15 0.15 {}
C {pfet.sym} 2100 600 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=sbx}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=sbi_p}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vdd}
T {1 fin, 2 GHz at most} 2080 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=sbx}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=sbi_n}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {1 fin, 2 GHz at most} -20 840 0 0 0.15 0.15 {}
C {nfet.sym} 300 800 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=sbi_n}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=m1}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vss}
T {1 fin, 2 GHz at most} 280 840 0 0 0.15 0.15 {}
C {nfet.sym} 600 800 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=b1}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=sbx}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vss}
T {1 fin, 2 GHz at most} 580 840 0 0 0.15 0.15 {}
C {pfet.sym} 900 800 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=b1}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=sbx}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vdd}
T {1 fin, 2 GHz at most} 880 840 0 0 0.15 0.15 {}
C {pfet.sym} 1200 800 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=sbk_p}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=b1}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vdd}
T {keeper, off while transparent} 1180 840 0 0 0.15 0.15 {}
C {pfet.sym} 1500 800 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=sbx}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=ck}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=sbk_p}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vdd}
T {keeper, off while transparent} 1480 840 0 0 0.15 0.15 {}
C {nfet.sym} 1800 800 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=sbx}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=ckb}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=sbk_n}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vss}
T {keeper, off while transparent} 1780 840 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=sbk_n}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=b1}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vss}
T {keeper, off while transparent} 2080 840 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=rbi_p}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=b1}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
T {1 fin, 2 GHz at most} -20 1040 0 0 0.15 0.15 {}
C {pfet.sym} 300 1000 0 0 {name=N42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=rbx}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=ck}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=rbi_p}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vdd}
T {1 fin, 2 GHz at most} 280 1040 0 0 0.15 0.15 {}
C {nfet.sym} 600 1000 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=rbx}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=ckb}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=rbi_n}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vss}
T {1 fin, 2 GHz at most} 580 1040 0 0 0.15 0.15 {}
C {nfet.sym} 900 1000 0 0 {name=N44 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=rbi_n}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=b1}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vss}
T {1 fin, 2 GHz at most} 880 1040 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1000 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=a1}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=rbx}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vss}
T {1 fin, 2 GHz at most} 1180 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1000 0 0 {name=N46 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=a1}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=rbx}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vdd}
T {1 fin, 2 GHz at most} 1480 1040 0 0 0.15 0.15 {}
C {pfet.sym} 1800 1000 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=rbk_p}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=a1}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vdd}
T {keeper, off while transparent} 1780 1040 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1000 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=rbx}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=ckb}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=rbk_p}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vdd}
T {keeper, off while transparent} 2080 1040 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=rbx}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=ck}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=rbk_n}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
T {keeper, off while transparent} -20 1240 0 0 0.15 0.15 {}
C {nfet.sym} 300 1200 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=rbk_n}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=a1}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=vss}
T {keeper, off while transparent} 280 1240 0 0 0.15 0.15 {}
C {nfet.sym} 600 1200 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=a1b}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=a1}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vss}
T {fanout 4 into the output gate} 580 1240 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=a1b}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=a1}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=vdd}
T {fanout 4 into the output gate} 880 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1200 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=a0b}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=a0}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=vss}
T {fanout 4 into the output gate} 1180 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1200 0 0 {name=N54 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1170 0 0 {name=l213 lab=a0b}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=a0}
C {lab_pin.sym} 1520 1230 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=vdd}
T {fanout 4 into the output gate} 1480 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1800 1200 0 0 {name=N55 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 1170 0 0 {name=l217 lab=y}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=ck}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=g1_n}
C {lab_pin.sym} 1820 1200 0 0 {name=l220 lab=vss}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} 1780 1240 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1200 0 0 {name=N56 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 1170 0 0 {name=l221 lab=g1_n}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=a1b}
C {lab_pin.sym} 2120 1230 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l224 lab=vss}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} 2080 1240 0 0 0.15 0.15 {}
C {nfet.sym} 0 1400 0 0 {name=N57 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=y}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=ckb}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=g0_n}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vss}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} -20 1440 0 0 0.15 0.15 {}
C {nfet.sym} 300 1400 0 0 {name=N58 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 1370 0 0 {name=l229 lab=g0_n}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=a0b}
C {lab_pin.sym} 320 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l232 lab=vss}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} 280 1440 0 0 0.15 0.15 {}
C {pfet.sym} 600 1400 0 0 {name=N59 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 1370 0 0 {name=l233 lab=y}
C {lab_pin.sym} 580 1400 0 0 {name=l234 lab=ck}
C {lab_pin.sym} 620 1430 0 0 {name=l235 lab=g_p}
C {lab_pin.sym} 620 1400 0 0 {name=l236 lab=vdd}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} 580 1440 0 0 0.15 0.15 {}
C {pfet.sym} 900 1400 0 0 {name=N60 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 920 1370 0 0 {name=l237 lab=y}
C {lab_pin.sym} 880 1400 0 0 {name=l238 lab=a1b}
C {lab_pin.sym} 920 1430 0 0 {name=l239 lab=g_p}
C {lab_pin.sym} 920 1400 0 0 {name=l240 lab=vdd}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} 880 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1400 0 0 {name=N61 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=g_p}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=ckb}
C {lab_pin.sym} 1220 1430 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=vdd}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} 1180 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1400 0 0 {name=N62 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 1370 0 0 {name=l245 lab=g_p}
C {lab_pin.sym} 1480 1400 0 0 {name=l246 lab=a0b}
C {lab_pin.sym} 1520 1430 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1520 1400 0 0 {name=l248 lab=vdd}
T {sharp 4 Gb/s edges into two ser_mux4 and 15 um} 1480 1440 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=C1 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l249 lab=a0}
C {lab_pin.sym} 0 1830 0 0 {name=l250 lab=vss}
C {capa.sym} 200 1800 0 0 {name=C2 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 200 1770 0 0 {name=l251 lab=a0b}
C {lab_pin.sym} 200 1830 0 0 {name=l252 lab=vss}
C {capa.sym} 400 1800 0 0 {name=C3 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1770 0 0 {name=l253 lab=a1}
C {lab_pin.sym} 400 1830 0 0 {name=l254 lab=vss}
C {capa.sym} 600 1800 0 0 {name=C4 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 1770 0 0 {name=l255 lab=a1b}
C {lab_pin.sym} 600 1830 0 0 {name=l256 lab=vss}
C {capa.sym} 800 1800 0 0 {name=C5 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 800 1770 0 0 {name=l257 lab=b1}
C {lab_pin.sym} 800 1830 0 0 {name=l258 lab=vss}
C {capa.sym} 1000 1800 0 0 {name=C6 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1000 1770 0 0 {name=l259 lab=g0_n}
C {lab_pin.sym} 1000 1830 0 0 {name=l260 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=C7 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 1770 0 0 {name=l261 lab=g1_n}
C {lab_pin.sym} 1200 1830 0 0 {name=l262 lab=vss}
C {capa.sym} 1400 1800 0 0 {name=C8 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1400 1770 0 0 {name=l263 lab=g_p}
C {lab_pin.sym} 1400 1830 0 0 {name=l264 lab=vss}
C {capa.sym} 1600 1800 0 0 {name=C9 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1600 1770 0 0 {name=l265 lab=m0}
C {lab_pin.sym} 1600 1830 0 0 {name=l266 lab=vss}
C {capa.sym} 1800 1800 0 0 {name=C10 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1800 1770 0 0 {name=l267 lab=m1}
C {lab_pin.sym} 1800 1830 0 0 {name=l268 lab=vss}
C {capa.sym} 2000 1800 0 0 {name=C11 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2000 1770 0 0 {name=l269 lab=mai_n}
C {lab_pin.sym} 2000 1830 0 0 {name=l270 lab=vss}
C {capa.sym} 2200 1800 0 0 {name=C12 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2200 1770 0 0 {name=l271 lab=mai_p}
C {lab_pin.sym} 2200 1830 0 0 {name=l272 lab=vss}
C {capa.sym} 0 1950 0 0 {name=C13 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 1920 0 0 {name=l273 lab=mak_n}
C {lab_pin.sym} 0 1980 0 0 {name=l274 lab=vss}
C {capa.sym} 200 1950 0 0 {name=C14 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 200 1920 0 0 {name=l275 lab=mak_p}
C {lab_pin.sym} 200 1980 0 0 {name=l276 lab=vss}
C {capa.sym} 400 1950 0 0 {name=C15 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1920 0 0 {name=l277 lab=max}
C {lab_pin.sym} 400 1980 0 0 {name=l278 lab=vss}
C {capa.sym} 600 1950 0 0 {name=C16 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 1920 0 0 {name=l279 lab=mbi_n}
C {lab_pin.sym} 600 1980 0 0 {name=l280 lab=vss}
C {capa.sym} 800 1950 0 0 {name=C17 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 800 1920 0 0 {name=l281 lab=mbi_p}
C {lab_pin.sym} 800 1980 0 0 {name=l282 lab=vss}
C {capa.sym} 1000 1950 0 0 {name=C18 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1000 1920 0 0 {name=l283 lab=mbk_n}
C {lab_pin.sym} 1000 1980 0 0 {name=l284 lab=vss}
C {capa.sym} 1200 1950 0 0 {name=C19 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 1920 0 0 {name=l285 lab=mbk_p}
C {lab_pin.sym} 1200 1980 0 0 {name=l286 lab=vss}
C {capa.sym} 1400 1950 0 0 {name=C20 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1400 1920 0 0 {name=l287 lab=mbx}
C {lab_pin.sym} 1400 1980 0 0 {name=l288 lab=vss}
C {capa.sym} 1600 1950 0 0 {name=C21 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1600 1920 0 0 {name=l289 lab=rbi_n}
C {lab_pin.sym} 1600 1980 0 0 {name=l290 lab=vss}
C {capa.sym} 1800 1950 0 0 {name=C22 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1800 1920 0 0 {name=l291 lab=rbi_p}
C {lab_pin.sym} 1800 1980 0 0 {name=l292 lab=vss}
C {capa.sym} 2000 1950 0 0 {name=C23 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2000 1920 0 0 {name=l293 lab=rbk_n}
C {lab_pin.sym} 2000 1980 0 0 {name=l294 lab=vss}
C {capa.sym} 2200 1950 0 0 {name=C24 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2200 1920 0 0 {name=l295 lab=rbk_p}
C {lab_pin.sym} 2200 1980 0 0 {name=l296 lab=vss}
C {capa.sym} 0 2100 0 0 {name=C25 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 2070 0 0 {name=l297 lab=rbx}
C {lab_pin.sym} 0 2130 0 0 {name=l298 lab=vss}
C {capa.sym} 200 2100 0 0 {name=C26 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 200 2070 0 0 {name=l299 lab=sai_n}
C {lab_pin.sym} 200 2130 0 0 {name=l300 lab=vss}
C {capa.sym} 400 2100 0 0 {name=C27 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 2070 0 0 {name=l301 lab=sai_p}
C {lab_pin.sym} 400 2130 0 0 {name=l302 lab=vss}
C {capa.sym} 600 2100 0 0 {name=C28 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 2070 0 0 {name=l303 lab=sak_n}
C {lab_pin.sym} 600 2130 0 0 {name=l304 lab=vss}
C {capa.sym} 800 2100 0 0 {name=C29 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 800 2070 0 0 {name=l305 lab=sak_p}
C {lab_pin.sym} 800 2130 0 0 {name=l306 lab=vss}
C {capa.sym} 1000 2100 0 0 {name=C30 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1000 2070 0 0 {name=l307 lab=sax}
C {lab_pin.sym} 1000 2130 0 0 {name=l308 lab=vss}
C {capa.sym} 1200 2100 0 0 {name=C31 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 2070 0 0 {name=l309 lab=sbi_n}
C {lab_pin.sym} 1200 2130 0 0 {name=l310 lab=vss}
C {capa.sym} 1400 2100 0 0 {name=C32 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1400 2070 0 0 {name=l311 lab=sbi_p}
C {lab_pin.sym} 1400 2130 0 0 {name=l312 lab=vss}
C {capa.sym} 1600 2100 0 0 {name=C33 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1600 2070 0 0 {name=l313 lab=sbk_n}
C {lab_pin.sym} 1600 2130 0 0 {name=l314 lab=vss}
C {capa.sym} 1800 2100 0 0 {name=C34 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1800 2070 0 0 {name=l315 lab=sbk_p}
C {lab_pin.sym} 1800 2130 0 0 {name=l316 lab=vss}
C {capa.sym} 2000 2100 0 0 {name=C35 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2000 2070 0 0 {name=l317 lab=sbx}
C {lab_pin.sym} 2000 2130 0 0 {name=l318 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 100 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 200 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 300 0 0 {name=p4 lab=ckb}
C {opin.sym} -250 0 0 0 {name=p5 lab=y}
C {iopin.sym} -250 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -300 0 0 {name=p7 lab=vss}
