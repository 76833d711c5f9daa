v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -900 0 0 {name=N1 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=enpub}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vdd}
T {static gating, minimum size} 60 -920 0 0 0.2 0.2 {}
C {pfet.sym} 300 -900 0 0 {name=N2 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 320 -930 0 1 {name=l5 lab=enpub}
C {lab_pin.sym} 280 -900 0 0 {name=l6 lab=cpu}
C {lab_pin.sym} 320 -870 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -900 0 1 {name=l8 lab=vdd}
T {static, 1 fin a unit} 360 -920 0 0 0.2 0.2 {}
C {nfet.sym} 0 -800 0 0 {name=N3 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 -830 0 1 {name=l9 lab=enpub}
C {lab_pin.sym} -20 -800 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 -770 0 1 {name=l11 lab=nand_pu}
C {lab_pin.sym} 20 -800 0 1 {name=l12 lab=vss}
T {static, 1 fin a unit} 60 -820 0 0 0.2 0.2 {}
C {nfet.sym} 300 -800 0 0 {name=N4 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 320 -830 0 1 {name=l13 lab=nand_pu}
C {lab_pin.sym} 280 -800 0 0 {name=l14 lab=cpu}
C {lab_pin.sym} 320 -770 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -800 0 1 {name=l16 lab=vss}
T {static, 1 fin a unit} 360 -820 0 0 0.2 0.2 {}
C {pfet.sym} 600 -900 0 0 {name=N5 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 620 -930 0 1 {name=l17 lab=enpu}
C {lab_pin.sym} 580 -900 0 0 {name=l18 lab=enpub}
C {lab_pin.sym} 620 -870 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -900 0 1 {name=l20 lab=vdd}
T {static, 1 fin a unit} 660 -920 0 0 0.2 0.2 {}
C {nfet.sym} 600 -800 0 0 {name=N6 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 620 -830 0 1 {name=l21 lab=enpu}
C {lab_pin.sym} 580 -800 0 0 {name=l22 lab=enpub}
C {lab_pin.sym} 620 -770 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -800 0 1 {name=l24 lab=vss}
T {static, 1 fin a unit} 660 -820 0 0 0.2 0.2 {}
C {pfet.sym} 900 -900 0 0 {name=N7 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 920 -930 0 1 {name=l25 lab=enpdb}
C {lab_pin.sym} 880 -900 0 0 {name=l26 lab=en}
C {lab_pin.sym} 920 -870 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -900 0 1 {name=l28 lab=vdd}
T {static, 1 fin a unit} 960 -920 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -900 0 0 {name=N8 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1220 -930 0 1 {name=l29 lab=enpdb}
C {lab_pin.sym} 1180 -900 0 0 {name=l30 lab=cpd}
C {lab_pin.sym} 1220 -870 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 -900 0 1 {name=l32 lab=vdd}
T {static, 1 fin a unit} 1260 -920 0 0 0.2 0.2 {}
C {nfet.sym} 900 -800 0 0 {name=N9 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 920 -830 0 1 {name=l33 lab=enpdb}
C {lab_pin.sym} 880 -800 0 0 {name=l34 lab=en}
C {lab_pin.sym} 920 -770 0 1 {name=l35 lab=nand_pd}
C {lab_pin.sym} 920 -800 0 1 {name=l36 lab=vss}
T {static, 1 fin a unit} 960 -820 0 0 0.2 0.2 {}
C {nfet.sym} 1200 -800 0 0 {name=N10 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1220 -830 0 1 {name=l37 lab=nand_pd}
C {lab_pin.sym} 1180 -800 0 0 {name=l38 lab=cpd}
C {lab_pin.sym} 1220 -770 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -800 0 1 {name=l40 lab=vss}
T {static, 1 fin a unit} 1260 -820 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -900 0 0 {name=N11 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1520 -930 0 1 {name=l41 lab=oai_p}
C {lab_pin.sym} 1480 -900 0 0 {name=l42 lab=cpu}
C {lab_pin.sym} 1520 -870 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 -900 0 1 {name=l44 lab=vdd}
T {static, 1 fin a unit} 1560 -920 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -800 0 0 {name=N12 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1520 -830 0 1 {name=l45 lab=ueb}
C {lab_pin.sym} 1480 -800 0 0 {name=l46 lab=cpd}
C {lab_pin.sym} 1520 -770 0 1 {name=l47 lab=oai_p}
C {lab_pin.sym} 1520 -800 0 1 {name=l48 lab=vdd}
T {static, 1 fin a unit} 1560 -820 0 0 0.2 0.2 {}
C {pfet.sym} 1800 -900 0 0 {name=N13 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1820 -930 0 1 {name=l49 lab=ueb}
C {lab_pin.sym} 1780 -900 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1820 -870 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 -900 0 1 {name=l52 lab=vdd}
T {static, 1 fin a unit} 1860 -920 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -700 0 0 {name=N14 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1820 -730 0 1 {name=l53 lab=ueb}
C {lab_pin.sym} 1780 -700 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1820 -670 0 1 {name=l55 lab=oai_n}
C {lab_pin.sym} 1820 -700 0 1 {name=l56 lab=vss}
T {static, 1 fin a unit} 1860 -720 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -600 0 0 {name=N15 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1520 -630 0 1 {name=l57 lab=oai_n}
C {lab_pin.sym} 1480 -600 0 0 {name=l58 lab=cpu}
C {lab_pin.sym} 1520 -570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1520 -600 0 1 {name=l60 lab=vss}
T {static, 1 fin a unit} 1560 -620 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -600 0 0 {name=N16 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1820 -630 0 1 {name=l61 lab=oai_n}
C {lab_pin.sym} 1780 -600 0 0 {name=l62 lab=cpd}
C {lab_pin.sym} 1820 -570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 -600 0 1 {name=l64 lab=vss}
T {static, 1 fin a unit} 1860 -620 0 0 0.2 0.2 {}
T {ueb is low while either leg of the unit is enabled} 1500 -520 0 0 0.2 0.2 {}
C {pfet.sym} 0 -400 0 0 {name=N17 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 -430 0 1 {name=l65 lab=selb}
C {lab_pin.sym} -20 -400 0 0 {name=l66 lab=sel}
C {lab_pin.sym} 20 -370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l68 lab=vdd}
T {static, 1 fin a unit} 60 -420 0 0 0.2 0.2 {}
C {nfet.sym} 0 -300 0 0 {name=N18 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 -330 0 1 {name=l69 lab=selb}
C {lab_pin.sym} -20 -300 0 0 {name=l70 lab=sel}
C {lab_pin.sym} 20 -270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l72 lab=vss}
T {static, 1 fin a unit} 60 -320 0 0 0.2 0.2 {}
C {pfet.sym} 300 -400 0 0 {name=N19 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 320 -430 0 1 {name=l73 lab=nor_d}
C {lab_pin.sym} 280 -400 0 0 {name=l74 lab=ueb}
C {lab_pin.sym} 320 -370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l76 lab=vdd}
T {static, 1 fin a unit} 360 -420 0 0 0.2 0.2 {}
C {pfet.sym} 300 -300 0 0 {name=N20 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 320 -330 0 1 {name=l77 lab=en_d}
C {lab_pin.sym} 280 -300 0 0 {name=l78 lab=sel}
C {lab_pin.sym} 320 -270 0 1 {name=l79 lab=nor_d}
C {lab_pin.sym} 320 -300 0 1 {name=l80 lab=vdd}
T {static, 1 fin a unit} 360 -320 0 0 0.2 0.2 {}
C {nfet.sym} 300 -200 0 0 {name=N21 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 320 -230 0 1 {name=l81 lab=en_d}
C {lab_pin.sym} 280 -200 0 0 {name=l82 lab=sel}
C {lab_pin.sym} 320 -170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l84 lab=vss}
T {static, 1 fin a unit} 360 -220 0 0 0.2 0.2 {}
C {nfet.sym} 600 -200 0 0 {name=N22 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 620 -230 0 1 {name=l85 lab=en_d}
C {lab_pin.sym} 580 -200 0 0 {name=l86 lab=ueb}
C {lab_pin.sym} 620 -170 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l88 lab=vss}
T {static, 1 fin a unit} 660 -220 0 0 0.2 0.2 {}
C {pfet.sym} 900 -400 0 0 {name=N23 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 920 -430 0 1 {name=l89 lab=en_db}
C {lab_pin.sym} 880 -400 0 0 {name=l90 lab=en_d}
C {lab_pin.sym} 920 -370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l92 lab=vdd}
T {static, 1 fin a unit} 960 -420 0 0 0.2 0.2 {}
C {nfet.sym} 900 -300 0 0 {name=N24 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 920 -330 0 1 {name=l93 lab=en_db}
C {lab_pin.sym} 880 -300 0 0 {name=l94 lab=en_d}
C {lab_pin.sym} 920 -270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l96 lab=vss}
T {static, 1 fin a unit} 960 -320 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -400 0 0 {name=N25 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1220 -430 0 1 {name=l97 lab=nor_m}
C {lab_pin.sym} 1180 -400 0 0 {name=l98 lab=ueb}
C {lab_pin.sym} 1220 -370 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l100 lab=vdd}
T {static, 1 fin a unit} 1260 -420 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -300 0 0 {name=N26 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1220 -330 0 1 {name=l101 lab=en_m}
C {lab_pin.sym} 1180 -300 0 0 {name=l102 lab=selb}
C {lab_pin.sym} 1220 -270 0 1 {name=l103 lab=nor_m}
C {lab_pin.sym} 1220 -300 0 1 {name=l104 lab=vdd}
T {static, 1 fin a unit} 1260 -320 0 0 0.2 0.2 {}
C {nfet.sym} 1200 -200 0 0 {name=N27 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1220 -230 0 1 {name=l105 lab=en_m}
C {lab_pin.sym} 1180 -200 0 0 {name=l106 lab=selb}
C {lab_pin.sym} 1220 -170 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l108 lab=vss}
T {static, 1 fin a unit} 1260 -220 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -200 0 0 {name=N28 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1520 -230 0 1 {name=l109 lab=en_m}
C {lab_pin.sym} 1480 -200 0 0 {name=l110 lab=ueb}
C {lab_pin.sym} 1520 -170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l112 lab=vss}
T {static, 1 fin a unit} 1560 -220 0 0 0.2 0.2 {}
C {pfet.sym} 1800 -400 0 0 {name=N29 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1820 -430 0 1 {name=l113 lab=en_mb}
C {lab_pin.sym} 1780 -400 0 0 {name=l114 lab=en_m}
C {lab_pin.sym} 1820 -370 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l116 lab=vdd}
T {static, 1 fin a unit} 1860 -420 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -300 0 0 {name=N30 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 1820 -330 0 1 {name=l117 lab=en_mb}
C {lab_pin.sym} 1780 -300 0 0 {name=l118 lab=en_m}
C {lab_pin.sym} 1820 -270 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l120 lab=vss}
T {static, 1 fin a unit} 1860 -320 0 0 0.2 0.2 {}
T {both branches are off in a disabled unit, so d and dm move no charge there} 300 -120 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N31 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 -30 0 1 {name=l121 lab=mux_d_p}
C {lab_pin.sym} -20 0 0 0 {name=l122 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l124 lab=vdd}
T {one fin a unit keeps the load on the pre-driver low} 60 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 100 0 0 {name=N32 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 70 0 1 {name=l125 lab=xb}
C {lab_pin.sym} -20 100 0 0 {name=l126 lab=en_db}
C {lab_pin.sym} 20 130 0 1 {name=l127 lab=mux_d_p}
C {lab_pin.sym} 20 100 0 1 {name=l128 lab=vdd}
T {as its data device} 60 80 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N33 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 170 0 1 {name=l129 lab=xb}
C {lab_pin.sym} -20 200 0 0 {name=l130 lab=en_d}
C {lab_pin.sym} 20 230 0 1 {name=l131 lab=mux_d_n}
C {lab_pin.sym} 20 200 0 1 {name=l132 lab=vss}
T {as its data device} 60 180 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N34 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 270 0 1 {name=l133 lab=mux_d_n}
C {lab_pin.sym} -20 300 0 0 {name=l134 lab=d}
C {lab_pin.sym} 20 330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l136 lab=vss}
T {as N31} 60 280 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N35 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 420 -30 0 1 {name=l137 lab=mux_m_p}
C {lab_pin.sym} 380 0 0 0 {name=l138 lab=dm}
C {lab_pin.sym} 420 30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l140 lab=vdd}
T {1 fin a unit, only the 15 de-emphasis units use dm} 460 -20 0 0 0.2 0.2 {}
C {pfet.sym} 400 100 0 0 {name=N36 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 420 70 0 1 {name=l141 lab=xb}
C {lab_pin.sym} 380 100 0 0 {name=l142 lab=en_mb}
C {lab_pin.sym} 420 130 0 1 {name=l143 lab=mux_m_p}
C {lab_pin.sym} 420 100 0 1 {name=l144 lab=vdd}
T {as its data device} 460 80 0 0 0.2 0.2 {}
C {nfet.sym} 400 200 0 0 {name=N37 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 420 170 0 1 {name=l145 lab=xb}
C {lab_pin.sym} 380 200 0 0 {name=l146 lab=en_m}
C {lab_pin.sym} 420 230 0 1 {name=l147 lab=mux_m_n}
C {lab_pin.sym} 420 200 0 1 {name=l148 lab=vss}
T {as its data device} 460 180 0 0 0.2 0.2 {}
C {nfet.sym} 400 300 0 0 {name=N38 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 420 270 0 1 {name=l149 lab=mux_m_n}
C {lab_pin.sym} 380 300 0 0 {name=l150 lab=dm}
C {lab_pin.sym} 420 330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l152 lab=vss}
T {1 fin a unit, only the 15 de-emphasis units use dm} 460 280 0 0 0.2 0.2 {}
C {nfet.sym} 800 300 0 0 {name=N39 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 820 270 0 1 {name=l153 lab=xb}
C {lab_pin.sym} 780 300 0 0 {name=l154 lab=ueb}
C {lab_pin.sym} 820 330 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l156 lab=vss}
T {holds xb low while the unit is disabled} 860 280 0 0 0.2 0.2 {}
C {pfet.sym} 1100 0 0 0 {name=N40 model=pmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 1120 -30 0 1 {name=l157 lab=x}
C {lab_pin.sym} 1080 0 0 0 {name=l158 lab=xb}
C {lab_pin.sym} 1120 30 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l160 lab=vdd}
T {fanout 2 into the gating gates} 1160 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1100 100 0 0 {name=N41 model=nmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 1120 70 0 1 {name=l161 lab=x}
C {lab_pin.sym} 1080 100 0 0 {name=l162 lab=xb}
C {lab_pin.sym} 1120 130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l164 lab=vss}
T {fanout 2 into the gating gates} 1160 80 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=N42 model=pmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 20 470 0 1 {name=l165 lab=pg}
C {lab_pin.sym} -20 500 0 0 {name=l166 lab=x}
C {lab_pin.sym} 20 530 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l168 lab=vdd}
T {parallel pmos against a stacked nmos, so the pull-up turns off faster than it turns on} 60 480 0 0 0.2 0.2 {}
C {pfet.sym} 300 500 0 0 {name=N43 model=pmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 320 470 0 1 {name=l169 lab=pg}
C {lab_pin.sym} 280 500 0 0 {name=l170 lab=enpu}
C {lab_pin.sym} 320 530 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 320 500 0 1 {name=l172 lab=vdd}
T {as its data device} 360 480 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N44 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 570 0 1 {name=l173 lab=pg}
C {lab_pin.sym} -20 600 0 0 {name=l174 lab=x}
C {lab_pin.sym} 20 630 0 1 {name=l175 lab=gate_pu}
C {lab_pin.sym} 20 600 0 1 {name=l176 lab=vss}
T {one-fin stack slows the pull-up turn-on to line up with the pull-down turn-on of the other pad} 60 580 0 0 0.2 0.2 {}
C {nfet.sym} 300 600 0 0 {name=N45 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 320 570 0 1 {name=l177 lab=gate_pu}
C {lab_pin.sym} 280 600 0 0 {name=l178 lab=enpu}
C {lab_pin.sym} 320 630 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l180 lab=vss}
T {as its data device} 360 580 0 0 0.2 0.2 {}
C {pfet.sym} 800 500 0 0 {name=N46 model=pmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 820 470 0 1 {name=l181 lab=gate_pd}
C {lab_pin.sym} 780 500 0 0 {name=l182 lab=enpdb}
C {lab_pin.sym} 820 530 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l184 lab=vdd}
T {stacked pmos against parallel nmos, so the pull-down turns off first as well} 860 480 0 0 0.2 0.2 {}
C {pfet.sym} 800 600 0 0 {name=N47 model=pmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 820 570 0 1 {name=l185 lab=ng}
C {lab_pin.sym} 780 600 0 0 {name=l186 lab=x}
C {lab_pin.sym} 820 630 0 1 {name=l187 lab=gate_pd}
C {lab_pin.sym} 820 600 0 1 {name=l188 lab=vdd}
T {as its enable device} 860 580 0 0 0.2 0.2 {}
C {nfet.sym} 800 700 0 0 {name=N48 model=nmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 820 670 0 1 {name=l189 lab=ng}
C {lab_pin.sym} 780 700 0 0 {name=l190 lab=x}
C {lab_pin.sym} 820 730 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l192 lab=vss}
T {parallel nmos, so the pull-down turns off fast} 860 680 0 0 0.2 0.2 {}
C {nfet.sym} 1100 700 0 0 {name=N49 model=nmos_lvt l=20n nfin="\{2*n\}"}
C {lab_pin.sym} 1120 670 0 1 {name=l193 lab=ng}
C {lab_pin.sym} 1080 700 0 0 {name=l194 lab=enpdb}
C {lab_pin.sym} 1120 730 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1120 700 0 1 {name=l196 lab=vss}
T {as its data device} 1160 680 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=N50 model=pmos_lvt l=20n nfin="\{8*n\}"}
C {lab_pin.sym} 20 870 0 1 {name=l197 lab=mid}
C {lab_pin.sym} -20 900 0 0 {name=l198 lab=pg}
C {lab_pin.sym} 20 930 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l200 lab=vdd}
T {8 fins are about 30 % of the unit at the high level, so the resistor sets the impedance} 60 880 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N51 model=nmos_lvt l=20n nfin="\{6*n\}"}
C {lab_pin.sym} 20 970 0 1 {name=l201 lab=mid}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=ng}
C {lab_pin.sym} 20 1030 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l204 lab=vss}
T {6 fins match the pmos resistance at the low level} 60 980 0 0 0.2 0.2 {}
C {res.sym} 400 950 0 0 {name=R1 m=1 value="\{2650*rscale/n\}"}
C {lab_pin.sym} 400 920 0 1 {name=l205 lab=mid}
C {lab_pin.sym} 400 980 0 1 {name=l206 lab=out}
T {about 70 % of the unit, 72 units give 50 ohm at tt} 430 940 0 0 0.2 0.2 {}
T {local wiring grows with the group, so every internal net carries 0.15 fF a unit} -400 1300 0 0 0.2 0.2 {}
C {ipin.sym} -400 1400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 1440 0 0 {name=p2 lab=dm}
C {ipin.sym} -400 1480 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 1520 0 0 {name=p4 lab=en}
C {ipin.sym} -400 1560 0 0 {name=p5 lab=cpu}
C {ipin.sym} -400 1600 0 0 {name=p6 lab=cpd}
C {opin.sym} -400 1640 0 0 {name=p7 lab=out}
C {iopin.sym} -400 1680 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 1720 0 0 {name=p9 lab=vss}
C {capa.sym} -200 1400 0 0 {name=C1 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -200 1370 0 1 {name=l207 lab=enpub}
C {lab_pin.sym} -200 1430 0 1 {name=l208 lab=vss}
C {capa.sym} -80 1400 0 0 {name=C2 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -80 1370 0 1 {name=l209 lab=enpu}
C {lab_pin.sym} -80 1430 0 1 {name=l210 lab=vss}
C {capa.sym} 40 1400 0 0 {name=C3 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 40 1370 0 1 {name=l211 lab=enpdb}
C {lab_pin.sym} 40 1430 0 1 {name=l212 lab=vss}
C {capa.sym} 160 1400 0 0 {name=C4 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 160 1370 0 1 {name=l213 lab=nand_pu}
C {lab_pin.sym} 160 1430 0 1 {name=l214 lab=vss}
C {capa.sym} 280 1400 0 0 {name=C5 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 280 1370 0 1 {name=l215 lab=nand_pd}
C {lab_pin.sym} 280 1430 0 1 {name=l216 lab=vss}
C {capa.sym} 400 1400 0 0 {name=C6 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1370 0 1 {name=l217 lab=oai_p}
C {lab_pin.sym} 400 1430 0 1 {name=l218 lab=vss}
C {capa.sym} -200 1520 0 0 {name=C7 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -200 1490 0 1 {name=l219 lab=oai_n}
C {lab_pin.sym} -200 1550 0 1 {name=l220 lab=vss}
C {capa.sym} -80 1520 0 0 {name=C8 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -80 1490 0 1 {name=l221 lab=ueb}
C {lab_pin.sym} -80 1550 0 1 {name=l222 lab=vss}
C {capa.sym} 40 1520 0 0 {name=C9 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 40 1490 0 1 {name=l223 lab=selb}
C {lab_pin.sym} 40 1550 0 1 {name=l224 lab=vss}
C {capa.sym} 160 1520 0 0 {name=C10 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 160 1490 0 1 {name=l225 lab=nor_d}
C {lab_pin.sym} 160 1550 0 1 {name=l226 lab=vss}
C {capa.sym} 280 1520 0 0 {name=C11 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 280 1490 0 1 {name=l227 lab=en_d}
C {lab_pin.sym} 280 1550 0 1 {name=l228 lab=vss}
C {capa.sym} 400 1520 0 0 {name=C12 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1490 0 1 {name=l229 lab=en_db}
C {lab_pin.sym} 400 1550 0 1 {name=l230 lab=vss}
C {capa.sym} -200 1640 0 0 {name=C13 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -200 1610 0 1 {name=l231 lab=nor_m}
C {lab_pin.sym} -200 1670 0 1 {name=l232 lab=vss}
C {capa.sym} -80 1640 0 0 {name=C14 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -80 1610 0 1 {name=l233 lab=en_m}
C {lab_pin.sym} -80 1670 0 1 {name=l234 lab=vss}
C {capa.sym} 40 1640 0 0 {name=C15 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 40 1610 0 1 {name=l235 lab=en_mb}
C {lab_pin.sym} 40 1670 0 1 {name=l236 lab=vss}
C {capa.sym} 160 1640 0 0 {name=C16 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 160 1610 0 1 {name=l237 lab=mux_d_p}
C {lab_pin.sym} 160 1670 0 1 {name=l238 lab=vss}
C {capa.sym} 280 1640 0 0 {name=C17 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 280 1610 0 1 {name=l239 lab=mux_d_n}
C {lab_pin.sym} 280 1670 0 1 {name=l240 lab=vss}
C {capa.sym} 400 1640 0 0 {name=C18 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1610 0 1 {name=l241 lab=mux_m_p}
C {lab_pin.sym} 400 1670 0 1 {name=l242 lab=vss}
C {capa.sym} -200 1760 0 0 {name=C19 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -200 1730 0 1 {name=l243 lab=mux_m_n}
C {lab_pin.sym} -200 1790 0 1 {name=l244 lab=vss}
C {capa.sym} -80 1760 0 0 {name=C20 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -80 1730 0 1 {name=l245 lab=xb}
C {lab_pin.sym} -80 1790 0 1 {name=l246 lab=vss}
C {capa.sym} 40 1760 0 0 {name=C21 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 40 1730 0 1 {name=l247 lab=x}
C {lab_pin.sym} 40 1790 0 1 {name=l248 lab=vss}
C {capa.sym} 160 1760 0 0 {name=C22 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 160 1730 0 1 {name=l249 lab=pg}
C {lab_pin.sym} 160 1790 0 1 {name=l250 lab=vss}
C {capa.sym} 280 1760 0 0 {name=C23 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 280 1730 0 1 {name=l251 lab=ng}
C {lab_pin.sym} 280 1790 0 1 {name=l252 lab=vss}
C {capa.sym} 400 1760 0 0 {name=C24 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 400 1730 0 1 {name=l253 lab=gate_pu}
C {lab_pin.sym} 400 1790 0 1 {name=l254 lab=vss}
C {capa.sym} -200 1880 0 0 {name=C25 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -200 1850 0 1 {name=l255 lab=gate_pd}
C {lab_pin.sym} -200 1910 0 1 {name=l256 lab=vss}
C {capa.sym} -80 1880 0 0 {name=C26 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -80 1850 0 1 {name=l257 lab=mid}
C {lab_pin.sym} -80 1910 0 1 {name=l258 lab=vss}
