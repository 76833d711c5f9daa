v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input swap for chopping} 0 -1300 0 0 0.2 0.2 {}
C {pfet.sym} 0 -1200 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -1230 0 1 {name=l1 lab=swapb}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 lab=swap}
C {lab_pin.sym} 20 -1170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -1200 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 -1100 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -1130 0 1 {name=l5 lab=swapb}
C {lab_pin.sym} -20 -1100 0 0 {name=l6 lab=swap}
C {lab_pin.sym} 20 -1070 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -1100 0 1 {name=l8 lab=vss}
C {nfet.sym} 300 -1200 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 -1230 0 1 {name=l9 lab=a}
C {lab_pin.sym} 280 -1200 0 0 {name=l10 lab=swapb}
C {lab_pin.sym} 320 -1170 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 320 -1200 0 1 {name=l12 lab=vss}
T {wide pass gates, because each swap state uses its own pair and their mismatch does not chop out} 360 -1220 0 0 0.2 0.2 {}
C {pfet.sym} 300 -1100 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 -1130 0 1 {name=l13 lab=a}
C {lab_pin.sym} 280 -1100 0 0 {name=l14 lab=swap}
C {lab_pin.sym} 320 -1070 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 320 -1100 0 1 {name=l16 lab=vdd}
C {nfet.sym} 600 -1200 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 -1230 0 1 {name=l17 lab=a}
C {lab_pin.sym} 580 -1200 0 0 {name=l18 lab=swap}
C {lab_pin.sym} 620 -1170 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 620 -1200 0 1 {name=l20 lab=vss}
C {pfet.sym} 600 -1100 0 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 -1130 0 1 {name=l21 lab=a}
C {lab_pin.sym} 580 -1100 0 0 {name=l22 lab=swapb}
C {lab_pin.sym} 620 -1070 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 620 -1100 0 1 {name=l24 lab=vdd}
C {nfet.sym} 900 -1200 0 0 {name=N7 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -1230 0 1 {name=l25 lab=b}
C {lab_pin.sym} 880 -1200 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 920 -1170 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 920 -1200 0 1 {name=l28 lab=vss}
C {pfet.sym} 900 -1100 0 0 {name=N8 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -1130 0 1 {name=l29 lab=b}
C {lab_pin.sym} 880 -1100 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 920 -1070 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 920 -1100 0 1 {name=l32 lab=vdd}
C {nfet.sym} 1200 -1200 0 0 {name=N9 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -1230 0 1 {name=l33 lab=b}
C {lab_pin.sym} 1180 -1200 0 0 {name=l34 lab=swap}
C {lab_pin.sym} 1220 -1170 0 1 {name=l35 lab=inp}
C {lab_pin.sym} 1220 -1200 0 1 {name=l36 lab=vss}
C {pfet.sym} 1200 -1100 0 0 {name=N10 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -1130 0 1 {name=l37 lab=b}
C {lab_pin.sym} 1180 -1100 0 0 {name=l38 lab=swapb}
C {lab_pin.sym} 1220 -1070 0 1 {name=l39 lab=inp}
C {lab_pin.sym} 1220 -1100 0 1 {name=l40 lab=vdd}
T {StrongARM, evaluates while clk is high} 0 -900 0 0 0.2 0.2 {}
C {nfet.sym} 0 -800 0 0 {name=N11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -830 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -20 -800 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 -770 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l44 lab=vss}
C {nfet.sym} 300 -800 0 0 {name=N12 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 -830 0 1 {name=l45 lab=dn}
C {lab_pin.sym} 280 -800 0 0 {name=l46 lab=a}
C {lab_pin.sym} 320 -770 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 320 -800 0 1 {name=l48 lab=vss}
T {wide input pair for a small raw offset} 360 -820 0 0 0.2 0.2 {}
C {nfet.sym} 600 -800 0 0 {name=N13 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 -830 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 580 -800 0 0 {name=l50 lab=b}
C {lab_pin.sym} 620 -770 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 620 -800 0 1 {name=l52 lab=vss}
C {nfet.sym} 300 -700 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -730 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 280 -700 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 320 -670 0 1 {name=l55 lab=dn}
C {lab_pin.sym} 320 -700 0 1 {name=l56 lab=vss}
C {nfet.sym} 600 -700 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -730 0 1 {name=l57 lab=xp}
C {lab_pin.sym} 580 -700 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 620 -670 0 1 {name=l59 lab=dp}
C {lab_pin.sym} 620 -700 0 1 {name=l60 lab=vss}
C {pfet.sym} 300 -600 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -630 0 1 {name=l61 lab=xn}
C {lab_pin.sym} 280 -600 0 0 {name=l62 lab=xp}
C {lab_pin.sym} 320 -570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 320 -600 0 1 {name=l64 lab=vdd}
C {pfet.sym} 600 -600 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -630 0 1 {name=l65 lab=xp}
C {lab_pin.sym} 580 -600 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 620 -570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l68 lab=vdd}
C {pfet.sym} 900 -600 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -630 0 1 {name=l69 lab=xn}
C {lab_pin.sym} 880 -600 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 920 -570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 920 -600 0 1 {name=l72 lab=vdd}
T {precharge} 960 -620 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -600 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -630 0 1 {name=l73 lab=xp}
C {lab_pin.sym} 1180 -600 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 1220 -570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l76 lab=vdd}
C {pfet.sym} 900 -700 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -730 0 1 {name=l77 lab=dn}
C {lab_pin.sym} 880 -700 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 920 -670 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 -700 0 1 {name=l80 lab=vdd}
C {pfet.sym} 1200 -700 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -730 0 1 {name=l81 lab=dp}
C {lab_pin.sym} 1180 -700 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 1220 -670 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 -700 0 1 {name=l84 lab=vdd}
T {set/clear latch holds the decision through precharge} 0 -400 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -330 0 1 {name=l85 lab=xnb}
C {lab_pin.sym} -20 -300 0 0 {name=l86 lab=xn}
C {lab_pin.sym} 20 -270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l88 lab=vdd}
C {nfet.sym} 0 -200 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -230 0 1 {name=l89 lab=xnb}
C {lab_pin.sym} -20 -200 0 0 {name=l90 lab=xn}
C {lab_pin.sym} 20 -170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l92 lab=vss}
C {pfet.sym} 300 -300 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -330 0 1 {name=l93 lab=xpb}
C {lab_pin.sym} 280 -300 0 0 {name=l94 lab=xp}
C {lab_pin.sym} 320 -270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l96 lab=vdd}
C {nfet.sym} 300 -200 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 -230 0 1 {name=l97 lab=xpb}
C {lab_pin.sym} 280 -200 0 0 {name=l98 lab=xp}
C {lab_pin.sym} 320 -170 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l100 lab=vss}
C {pfet.sym} 600 -300 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -330 0 1 {name=l101 lab=q}
C {lab_pin.sym} 580 -300 0 0 {name=l102 lab=xn}
C {lab_pin.sym} 620 -270 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l104 lab=vdd}
C {nfet.sym} 600 -200 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -230 0 1 {name=l105 lab=q}
C {lab_pin.sym} 580 -200 0 0 {name=l106 lab=xpb}
C {lab_pin.sym} 620 -170 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l108 lab=vss}
C {pfet.sym} 900 -300 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -330 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 880 -300 0 0 {name=l110 lab=xp}
C {lab_pin.sym} 920 -270 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l112 lab=vdd}
C {nfet.sym} 900 -200 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -230 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 880 -200 0 0 {name=l114 lab=xnb}
C {lab_pin.sym} 920 -170 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l116 lab=vss}
C {pfet.sym} 1200 -300 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -330 0 1 {name=l117 lab=q}
C {lab_pin.sym} 1180 -300 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 1220 -270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l120 lab=vdd}
T {weak keeper pair} 1260 -320 0 0 0.2 0.2 {}
C {nfet.sym} 1200 -200 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -230 0 1 {name=l121 lab=q}
C {lab_pin.sym} 1180 -200 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 1220 -170 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l124 lab=vss}
C {pfet.sym} 1500 -300 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -330 0 1 {name=l125 lab=qb}
C {lab_pin.sym} 1480 -300 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1520 -270 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1520 -300 0 1 {name=l128 lab=vdd}
C {nfet.sym} 1500 -200 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -230 0 1 {name=l129 lab=qb}
C {lab_pin.sym} 1480 -200 0 0 {name=l130 lab=q}
C {lab_pin.sym} 1520 -170 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l132 lab=vss}
T {the output undoes the swap, so out is high whenever inp is above inn} 0 0 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=N34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l133 lab=m}
C {lab_pin.sym} -20 100 0 0 {name=l134 lab=swapb}
C {lab_pin.sym} 20 130 0 1 {name=l135 lab=qb}
C {lab_pin.sym} 20 100 0 1 {name=l136 lab=vss}
C {pfet.sym} 0 200 0 0 {name=N35 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l137 lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l138 lab=swap}
C {lab_pin.sym} 20 230 0 1 {name=l139 lab=qb}
C {lab_pin.sym} 20 200 0 1 {name=l140 lab=vdd}
C {nfet.sym} 300 100 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 70 0 1 {name=l141 lab=m}
C {lab_pin.sym} 280 100 0 0 {name=l142 lab=swap}
C {lab_pin.sym} 320 130 0 1 {name=l143 lab=q}
C {lab_pin.sym} 320 100 0 1 {name=l144 lab=vss}
C {pfet.sym} 300 200 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 170 0 1 {name=l145 lab=m}
C {lab_pin.sym} 280 200 0 0 {name=l146 lab=swapb}
C {lab_pin.sym} 320 230 0 1 {name=l147 lab=q}
C {lab_pin.sym} 320 200 0 1 {name=l148 lab=vdd}
C {pfet.sym} 600 100 0 0 {name=N38 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 70 0 1 {name=l149 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l150 lab=m}
C {lab_pin.sym} 620 130 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l152 lab=vdd}
C {nfet.sym} 600 200 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 1 {name=l153 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l154 lab=m}
C {lab_pin.sym} 620 230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l156 lab=vss}
C {ipin.sym} -400 400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 440 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 480 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 520 0 0 {name=p4 lab=clk}
C {opin.sym} -400 560 0 0 {name=p5 lab=out}
C {iopin.sym} -400 600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p7 lab=vss}
C {capa.sym} -200 800 0 0 {name=C1 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} -200 770 0 1 {name=l157 lab=swapb}
C {lab_pin.sym} -200 830 0 1 {name=l158 lab=vss}
C {capa.sym} -80 800 0 0 {name=C2 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} -80 770 0 1 {name=l159 lab=a}
C {lab_pin.sym} -80 830 0 1 {name=l160 lab=vss}
C {capa.sym} 40 800 0 0 {name=C3 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 40 770 0 1 {name=l161 lab=b}
C {lab_pin.sym} 40 830 0 1 {name=l162 lab=vss}
C {capa.sym} 160 800 0 0 {name=C4 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 160 770 0 1 {name=l163 lab=tail}
C {lab_pin.sym} 160 830 0 1 {name=l164 lab=vss}
C {capa.sym} 280 800 0 0 {name=C5 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 280 770 0 1 {name=l165 lab=dn}
C {lab_pin.sym} 280 830 0 1 {name=l166 lab=vss}
C {capa.sym} 400 800 0 0 {name=C6 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 770 0 1 {name=l167 lab=dp}
C {lab_pin.sym} 400 830 0 1 {name=l168 lab=vss}
C {capa.sym} -200 920 0 0 {name=C7 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} -200 890 0 1 {name=l169 lab=xn}
C {lab_pin.sym} -200 950 0 1 {name=l170 lab=vss}
C {capa.sym} -80 920 0 0 {name=C8 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} -80 890 0 1 {name=l171 lab=xp}
C {lab_pin.sym} -80 950 0 1 {name=l172 lab=vss}
C {capa.sym} 40 920 0 0 {name=C9 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 40 890 0 1 {name=l173 lab=xnb}
C {lab_pin.sym} 40 950 0 1 {name=l174 lab=vss}
C {capa.sym} 160 920 0 0 {name=C10 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 160 890 0 1 {name=l175 lab=xpb}
C {lab_pin.sym} 160 950 0 1 {name=l176 lab=vss}
C {capa.sym} 280 920 0 0 {name=C11 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 280 890 0 1 {name=l177 lab=q}
C {lab_pin.sym} 280 950 0 1 {name=l178 lab=vss}
C {capa.sym} 400 920 0 0 {name=C12 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 890 0 1 {name=l179 lab=qb}
C {lab_pin.sym} 400 950 0 1 {name=l180 lab=vss}
C {capa.sym} -200 1040 0 0 {name=C13 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} -200 1010 0 1 {name=l181 lab=m}
C {lab_pin.sym} -200 1070 0 1 {name=l182 lab=vss}
