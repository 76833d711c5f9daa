v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mi_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sx}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {core 2 fins, toggles at 8 GHz at ss} -20 40 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=mx}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=mi_p}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {core 2 fins, toggles at 8 GHz at ss} 280 40 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=mx}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=mi_n}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {core 2 fins, toggles at 8 GHz at ss} 580 40 0 0 0.15 0.15 {}
C {nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=mi_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=sx}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {core 2 fins, toggles at 8 GHz at ss} 880 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=mxb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=mx}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {core 2 fins, toggles at 8 GHz at ss} 1180 40 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=mxb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=mx}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {core 2 fins, toggles at 8 GHz at ss} 1480 40 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=mk_p}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=mxb}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {keeper, off while transparent} 1780 40 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=mx}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=mk_p}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {keeper, off while transparent} 2080 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=mx}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=mk_n}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {keeper, off while transparent} -20 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=mk_n}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=mxb}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {keeper, off while transparent} 280 240 0 0 0.15 0.15 {}
C {pfet.sym} 600 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=si_p}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=mxb}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
T {core 2 fins, toggles at 8 GHz at ss} 580 240 0 0 0.15 0.15 {}
C {pfet.sym} 900 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=sx}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=si_p}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
T {core 2 fins, toggles at 8 GHz at ss} 880 240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=sx}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=si_n}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
T {core 2 fins, toggles at 8 GHz at ss} 1180 240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=si_n}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=mxb}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
T {core 2 fins, toggles at 8 GHz at ss} 1480 240 0 0 0.15 0.15 {}
C {nfet.sym} 1800 200 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=sxb}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=sx}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
T {core 2 fins, toggles at 8 GHz at ss} 1780 240 0 0 0.15 0.15 {}
C {pfet.sym} 2100 200 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=sxb}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=sx}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vdd}
T {core 2 fins, toggles at 8 GHz at ss} 2080 240 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=sk_p}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=sxb}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {keeper, off while transparent} -20 440 0 0 0.15 0.15 {}
C {pfet.sym} 300 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=sx}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=sk_p}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vdd}
T {keeper, off while transparent} 280 440 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=N19 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=sx}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=sk_n}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
T {keeper, off while transparent} 580 440 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=sk_n}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=sxb}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
T {keeper, off while transparent} 880 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=N21 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=pre_ib}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=sx}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
T {fanout 4 into the output stage} 1180 440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 400 0 0 {name=N22 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=pre_ib}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=sx}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd}
T {fanout 4 into the output stage} 1480 440 0 0 0.15 0.15 {}
C {nfet.sym} 1800 400 0 0 {name=N23 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=ib}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=pre_ib}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vss}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 1780 440 0 0 0.15 0.15 {}
C {pfet.sym} 2100 400 0 0 {name=N24 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=ib}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=pre_ib}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 2080 440 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N25 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=pre_i}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=sxb}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {fanout 4 into the output stage} -20 640 0 0 0.15 0.15 {}
C {pfet.sym} 300 600 0 0 {name=N26 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=pre_i}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=sxb}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vdd}
T {fanout 4 into the output stage} 280 640 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=N27 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=i}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=pre_i}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vss}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 580 640 0 0 0.15 0.15 {}
C {pfet.sym} 900 600 0 0 {name=N28 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=i}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=pre_i}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vdd}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 880 640 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=N29 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=pre_q}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=mx}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vss}
T {fanout 4 into the output stage} 1180 640 0 0 0.15 0.15 {}
C {pfet.sym} 1500 600 0 0 {name=N30 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=pre_q}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=mx}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vdd}
T {fanout 4 into the output stage} 1480 640 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=N31 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=q}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=pre_q}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 1780 640 0 0 0.15 0.15 {}
C {pfet.sym} 2100 600 0 0 {name=N32 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=q}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=pre_q}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vdd}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 2080 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=N33 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=pre_qb}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=mxb}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {fanout 4 into the output stage} -20 840 0 0 0.15 0.15 {}
C {pfet.sym} 300 800 0 0 {name=N34 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=pre_qb}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=mxb}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vdd}
T {fanout 4 into the output stage} 280 840 0 0 0.15 0.15 {}
C {nfet.sym} 600 800 0 0 {name=N35 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=qb}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=pre_qb}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vss}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 580 840 0 0 0.15 0.15 {}
C {pfet.sym} 900 800 0 0 {name=N36 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=qb}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=pre_qb}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vdd}
T {drives 8 ser_mux2 clocks and 40 um at doubled wire loads} 880 840 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=C1 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l145 lab=mi_n}
C {lab_pin.sym} 0 1230 0 0 {name=l146 lab=vss}
C {capa.sym} 200 1200 0 0 {name=C2 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 200 1170 0 0 {name=l147 lab=mi_p}
C {lab_pin.sym} 200 1230 0 0 {name=l148 lab=vss}
C {capa.sym} 400 1200 0 0 {name=C3 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1170 0 0 {name=l149 lab=mk_n}
C {lab_pin.sym} 400 1230 0 0 {name=l150 lab=vss}
C {capa.sym} 600 1200 0 0 {name=C4 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 1170 0 0 {name=l151 lab=mk_p}
C {lab_pin.sym} 600 1230 0 0 {name=l152 lab=vss}
C {capa.sym} 800 1200 0 0 {name=C5 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 800 1170 0 0 {name=l153 lab=mx}
C {lab_pin.sym} 800 1230 0 0 {name=l154 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=C6 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1000 1170 0 0 {name=l155 lab=mxb}
C {lab_pin.sym} 1000 1230 0 0 {name=l156 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=C7 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 1170 0 0 {name=l157 lab=pre_i}
C {lab_pin.sym} 1200 1230 0 0 {name=l158 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=C8 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1400 1170 0 0 {name=l159 lab=pre_ib}
C {lab_pin.sym} 1400 1230 0 0 {name=l160 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=C9 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l161 lab=pre_q}
C {lab_pin.sym} 1600 1230 0 0 {name=l162 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=C10 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1800 1170 0 0 {name=l163 lab=pre_qb}
C {lab_pin.sym} 1800 1230 0 0 {name=l164 lab=vss}
C {capa.sym} 2000 1200 0 0 {name=C11 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2000 1170 0 0 {name=l165 lab=si_n}
C {lab_pin.sym} 2000 1230 0 0 {name=l166 lab=vss}
C {capa.sym} 2200 1200 0 0 {name=C12 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 2200 1170 0 0 {name=l167 lab=si_p}
C {lab_pin.sym} 2200 1230 0 0 {name=l168 lab=vss}
C {capa.sym} 0 1350 0 0 {name=C13 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 1320 0 0 {name=l169 lab=sk_n}
C {lab_pin.sym} 0 1380 0 0 {name=l170 lab=vss}
C {capa.sym} 200 1350 0 0 {name=C14 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 200 1320 0 0 {name=l171 lab=sk_p}
C {lab_pin.sym} 200 1380 0 0 {name=l172 lab=vss}
C {capa.sym} 400 1350 0 0 {name=C15 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1320 0 0 {name=l173 lab=sx}
C {lab_pin.sym} 400 1380 0 0 {name=l174 lab=vss}
C {capa.sym} 600 1350 0 0 {name=C16 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 1320 0 0 {name=l175 lab=sxb}
C {lab_pin.sym} 600 1380 0 0 {name=l176 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 100 0 0 {name=p2 lab=ckb}
C {ipin.sym} -400 200 0 0 {name=p9 lab=rst_n}
C {opin.sym} -250 0 0 0 {name=p3 lab=i}
C {opin.sym} -250 100 0 0 {name=p4 lab=ib}
C {opin.sym} -250 200 0 0 {name=p5 lab=q}
C {opin.sym} -250 300 0 0 {name=p6 lab=qb}
C {iopin.sym} -250 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} -250 -300 0 0 {name=p8 lab=vss}
C {pfet.sym} 1200 800 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l177 lab=sx}
C {lab_pin.sym} 1180 800 0 0 {name=l178 lab=rst_n}
C {lab_pin.sym} 1220 830 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l180 lab=vdd}
T {reset: sets sx against the stacked 1-fin keeper} 1180 840 0 0 0.15 0.15 {}
