v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m0x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {static latch, 1 fin throughout} -20 40 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=m0x}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=m0q}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=m0x}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=m0q}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=m0x}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=m0f}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=m0q}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=m0f}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=m0q}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {nfet.sym} 1800 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=m0x}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=m0f}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {pfet.sym} 2100 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=m0x}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=m0f}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=s0x}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=m0q}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {pfet.sym} 300 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=s0x}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=m0q}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vdd}
C {nfet.sym} 600 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=s0q}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=s0x}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {pfet.sym} 900 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=s0q}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=s0x}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=s0f}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=s0q}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
C {pfet.sym} 1500 200 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=s0f}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=s0q}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1800 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=s0x}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=s0f}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
C {pfet.sym} 2100 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=s0x}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=s0f}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=m1x}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=d1}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {pfet.sym} 300 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=m1x}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=d1}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vdd}
C {nfet.sym} 600 400 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=m1q}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=m1x}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
C {pfet.sym} 900 400 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=m1q}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=m1x}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=m1f}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=m1q}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
C {pfet.sym} 1500 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=m1f}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=m1q}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1800 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=m1x}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=m1f}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vss}
C {pfet.sym} 2100 400 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=m1x}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=ckb}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=m1f}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=s1x}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=m1q}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {pfet.sym} 300 600 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=s1x}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=m1q}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vdd}
C {nfet.sym} 600 600 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=s1q}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=s1x}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vss}
C {pfet.sym} 900 600 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=s1q}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=s1x}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=s1f}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=s1q}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vss}
C {pfet.sym} 1500 600 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=s1f}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=s1q}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1800 600 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=s1x}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=ckb}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=s1f}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
C {pfet.sym} 2100 600 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=s1x}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=s1f}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=r1x}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=ckb}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=s1q}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
C {pfet.sym} 300 800 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=r1x}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=s1q}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vdd}
C {nfet.sym} 600 800 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=r1q}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=r1x}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vss}
C {pfet.sym} 900 800 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=r1q}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=r1x}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vdd}
C {nfet.sym} 1200 800 0 0 {name=N37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=r1f}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=r1q}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vss}
C {pfet.sym} 1500 800 0 0 {name=N38 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=r1f}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=r1q}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vdd}
C {nfet.sym} 1800 800 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=r1x}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=ck}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=r1f}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vss}
C {pfet.sym} 2100 800 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=r1x}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=ckb}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=r1f}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=N41 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=y}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=ck}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=g1_n}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {sharp edges into the next stage} -20 1040 0 0 0.15 0.15 {}
C {nfet.sym} 300 1000 0 0 {name=N42 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=g1_n}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=r1q}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vss}
C {nfet.sym} 600 1000 0 0 {name=N43 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=y}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=ckb}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=g0_n}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vss}
C {nfet.sym} 900 1000 0 0 {name=N44 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=g0_n}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=s0f}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=N45 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=y}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=ck}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=g_p}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vdd}
C {pfet.sym} 1500 1000 0 0 {name=N46 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=y}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=r1q}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=g_p}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vdd}
C {pfet.sym} 1800 1000 0 0 {name=N47 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=g_p}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=ckb}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vdd}
C {pfet.sym} 2100 1000 0 0 {name=N48 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=g_p}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=s0f}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vdd}
C {capa.sym} 0 1400 0 0 {name=C1 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 1370 0 0 {name=l193 lab=g0_n}
C {lab_pin.sym} 0 1430 0 0 {name=l194 lab=vss}
C {capa.sym} 200 1400 0 0 {name=C2 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 200 1370 0 0 {name=l195 lab=g1_n}
C {lab_pin.sym} 200 1430 0 0 {name=l196 lab=vss}
C {capa.sym} 400 1400 0 0 {name=C3 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1370 0 0 {name=l197 lab=g_p}
C {lab_pin.sym} 400 1430 0 0 {name=l198 lab=vss}
C {capa.sym} 600 1400 0 0 {name=C4 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 1370 0 0 {name=l199 lab=m0f}
C {lab_pin.sym} 600 1430 0 0 {name=l200 lab=vss}
C {capa.sym} 800 1400 0 0 {name=C5 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 800 1370 0 0 {name=l201 lab=m0q}
C {lab_pin.sym} 800 1430 0 0 {name=l202 lab=vss}
C {capa.sym} 1000 1400 0 0 {name=C6 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1000 1370 0 0 {name=l203 lab=m0x}
C {lab_pin.sym} 1000 1430 0 0 {name=l204 lab=vss}
C {capa.sym} 1200 1400 0 0 {name=C7 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 1370 0 0 {name=l205 lab=m1f}
C {lab_pin.sym} 1200 1430 0 0 {name=l206 lab=vss}
C {capa.sym} 1400 1400 0 0 {name=C8 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1400 1370 0 0 {name=l207 lab=m1q}
C {lab_pin.sym} 1400 1430 0 0 {name=l208 lab=vss}
C {capa.sym} 1600 1400 0 0 {name=C9 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1600 1370 0 0 {name=l209 lab=m1x}
C {lab_pin.sym} 1600 1430 0 0 {name=l210 lab=vss}
C {capa.sym} 1800 1400 0 0 {name=C10 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1800 1370 0 0 {name=l211 lab=r1f}
C {lab_pin.sym} 1800 1430 0 0 {name=l212 lab=vss}
C {capa.sym} 2000 1400 0 0 {name=C11 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2000 1370 0 0 {name=l213 lab=r1q}
C {lab_pin.sym} 2000 1430 0 0 {name=l214 lab=vss}
C {capa.sym} 2200 1400 0 0 {name=C12 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2200 1370 0 0 {name=l215 lab=r1x}
C {lab_pin.sym} 2200 1430 0 0 {name=l216 lab=vss}
C {capa.sym} 0 1550 0 0 {name=C13 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 1520 0 0 {name=l217 lab=s0f}
C {lab_pin.sym} 0 1580 0 0 {name=l218 lab=vss}
C {capa.sym} 200 1550 0 0 {name=C14 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 200 1520 0 0 {name=l219 lab=s0q}
C {lab_pin.sym} 200 1580 0 0 {name=l220 lab=vss}
C {capa.sym} 400 1550 0 0 {name=C15 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1520 0 0 {name=l221 lab=s0x}
C {lab_pin.sym} 400 1580 0 0 {name=l222 lab=vss}
C {capa.sym} 600 1550 0 0 {name=C16 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 1520 0 0 {name=l223 lab=s1f}
C {lab_pin.sym} 600 1580 0 0 {name=l224 lab=vss}
C {capa.sym} 800 1550 0 0 {name=C17 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 800 1520 0 0 {name=l225 lab=s1q}
C {lab_pin.sym} 800 1580 0 0 {name=l226 lab=vss}
C {capa.sym} 1000 1550 0 0 {name=C18 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1000 1520 0 0 {name=l227 lab=s1x}
C {lab_pin.sym} 1000 1580 0 0 {name=l228 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 100 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 200 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 300 0 0 {name=p4 lab=ckb}
C {opin.sym} -250 0 0 0 {name=p5 lab=y}
C {iopin.sym} -250 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -300 0 0 {name=p7 lab=vss}
