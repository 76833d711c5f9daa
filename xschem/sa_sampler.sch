v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM core} 0 -120 0 0 0.4 0.4 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail: 16 fins, as wide as both inputs, so the pair sets the current} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 500 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {input pair: 8 fins, fast at vcm 0.35 V and small for offset} 560 40 0 0 0.15 0.15 {}
C {nfet.sym} 1000 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {input pair, matched to N2} 1060 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {nmos latch: 2 fins, light dn and xn keep the trim range} 1560 40 0 0 0.15 0.15 {}
C {nfet.sym} 2000 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {nmos latch, matched to N4} 2060 40 0 0 0.15 0.15 {}
C {pfet.sym} 2500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=xn}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
T {pmos latch: 2 fins, xn and xp light for the trim varactors} 2560 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=xn}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {pmos latch, matched to N6} 60 240 0 0 0.15 0.15 {}
C {pfet.sym} 500 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 520 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l32 lab=vdd}
T {reset: 2 fins, xn carries up to 31 varactor fins} 560 240 0 0 0.15 0.15 {}
C {pfet.sym} 1000 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vdd}
T {reset, matched to N8} 1060 240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l37 lab=dn}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1520 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l40 lab=vdd}
T {reset of dn clears the last decision} 1560 240 0 0 0.15 0.15 {}
C {pfet.sym} 2000 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 170 0 0 {name=l41 lab=dp}
C {lab_pin.sym} 1980 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 2020 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l44 lab=vdd}
T {reset, matched to N10} 2060 240 0 0 0.15 0.15 {}
T {SR latch} 0 580 0 0 0.4 0.4 {}
C {pfet.sym} 0 700 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 0 {name=l45 lab=xnb}
C {lab_pin.sym} -20 700 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 20 730 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l48 lab=vdd}
T {inverter: minimum, light load on xn} 60 740 0 0 0.15 0.15 {}
C {nfet.sym} 500 700 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 670 0 0 {name=l49 lab=xnb}
C {lab_pin.sym} 480 700 0 0 {name=l50 lab=xn}
C {lab_pin.sym} 520 730 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 520 700 0 0 {name=l52 lab=vss}
T {inverter: minimum, light load on xn} 560 740 0 0 0.15 0.15 {}
C {pfet.sym} 1000 700 0 0 {name=N14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 670 0 0 {name=l53 lab=xpb}
C {lab_pin.sym} 980 700 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 1020 730 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l56 lab=vdd}
T {inverter: minimum, light load on xp} 1060 740 0 0 0.15 0.15 {}
C {nfet.sym} 1500 700 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 670 0 0 {name=l57 lab=xpb}
C {lab_pin.sym} 1480 700 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 1520 730 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l60 lab=vss}
T {inverter: minimum, light load on xp} 1560 740 0 0 0.15 0.15 {}
C {pfet.sym} 2000 700 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 670 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1980 700 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 2020 730 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 700 0 0 {name=l64 lab=vdd}
T {sets q: 3 fins, latched within 50 ps at ss} 2060 740 0 0 0.15 0.15 {}
C {nfet.sym} 2500 700 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2520 670 0 0 {name=l65 lab=q}
C {lab_pin.sym} 2480 700 0 0 {name=l66 lab=xpb}
C {lab_pin.sym} 2520 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2520 700 0 0 {name=l68 lab=vss}
T {clears q while qb is set, so both move at once} 2560 740 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=N18 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=qb}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vdd}
T {sets qb, matched to N16} 60 940 0 0 0.15 0.15 {}
C {nfet.sym} 500 900 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 870 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 480 900 0 0 {name=l74 lab=xnb}
C {lab_pin.sym} 520 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=l76 lab=vss}
T {clears qb, matched to N17} 560 940 0 0 0.15 0.15 {}
C {pfet.sym} 1000 900 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 870 0 0 {name=l77 lab=q}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1020 930 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 900 0 0 {name=l80 lab=vdd}
T {keeper: weak, holds q while xn, xp reset} 1060 940 0 0 0.15 0.15 {}
C {nfet.sym} 1500 900 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 870 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1480 900 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1520 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l84 lab=vss}
T {keeper: weak} 1560 940 0 0 0.15 0.15 {}
C {pfet.sym} 2000 900 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 870 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 1980 900 0 0 {name=l86 lab=q}
C {lab_pin.sym} 2020 930 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l88 lab=vdd}
T {keeper: weak} 2060 940 0 0 0.15 0.15 {}
C {nfet.sym} 2500 900 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 870 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 2480 900 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2520 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l92 lab=vss}
T {keeper: weak} 2560 940 0 0 0.15 0.15 {}
T {trim DAC} 0 1280 0 0 0.4 0.4 {}
C {pfet.sym} 0 1400 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l93 lab=sb}
C {lab_pin.sym} -20 1400 0 0 {name=l94 lab=t5}
C {lab_pin.sym} 20 1430 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l96 lab=vdd}
T {static logic: minimum size} 60 1440 0 0 0.15 0.15 {}
C {nfet.sym} 500 1400 0 0 {name=N25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1370 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 480 1400 0 0 {name=l98 lab=t5}
C {lab_pin.sym} 520 1430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l100 lab=vss}
T {static logic: minimum size} 560 1440 0 0 0.15 0.15 {}
C {pfet.sym} 1000 1400 0 0 {name=N26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l101 lab=tb0}
C {lab_pin.sym} 980 1400 0 0 {name=l102 lab=t0}
C {lab_pin.sym} 1020 1430 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l104 lab=vdd}
T {static logic: minimum size} 1060 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1400 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1370 0 0 {name=l105 lab=tb0}
C {lab_pin.sym} 1480 1400 0 0 {name=l106 lab=t0}
C {lab_pin.sym} 1520 1430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l108 lab=vss}
T {static logic: minimum size} 1560 1440 0 0 0.15 0.15 {}
C {pfet.sym} 2000 1400 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1370 0 0 {name=l109 lab=tb1}
C {lab_pin.sym} 1980 1400 0 0 {name=l110 lab=t1}
C {lab_pin.sym} 2020 1430 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 1400 0 0 {name=l112 lab=vdd}
T {static logic: minimum size} 2060 1440 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1400 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1370 0 0 {name=l113 lab=tb1}
C {lab_pin.sym} 2480 1400 0 0 {name=l114 lab=t1}
C {lab_pin.sym} 2520 1430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2520 1400 0 0 {name=l116 lab=vss}
T {static logic: minimum size} 2560 1440 0 0 0.15 0.15 {}
C {pfet.sym} 0 1600 0 0 {name=N30 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l117 lab=tb2}
C {lab_pin.sym} -20 1600 0 0 {name=l118 lab=t2}
C {lab_pin.sym} 20 1630 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l120 lab=vdd}
T {static logic: minimum size} 60 1640 0 0 0.15 0.15 {}
C {nfet.sym} 500 1600 0 0 {name=N31 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1570 0 0 {name=l121 lab=tb2}
C {lab_pin.sym} 480 1600 0 0 {name=l122 lab=t2}
C {lab_pin.sym} 520 1630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 520 1600 0 0 {name=l124 lab=vss}
T {static logic: minimum size} 560 1640 0 0 0.15 0.15 {}
C {pfet.sym} 1000 1600 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1570 0 0 {name=l125 lab=tb3}
C {lab_pin.sym} 980 1600 0 0 {name=l126 lab=t3}
C {lab_pin.sym} 1020 1630 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l128 lab=vdd}
T {static logic: minimum size} 1060 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1600 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1570 0 0 {name=l129 lab=tb3}
C {lab_pin.sym} 1480 1600 0 0 {name=l130 lab=t3}
C {lab_pin.sym} 1520 1630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l132 lab=vss}
T {static logic: minimum size} 1560 1640 0 0 0.15 0.15 {}
C {pfet.sym} 2000 1600 0 0 {name=N34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1570 0 0 {name=l133 lab=tb4}
C {lab_pin.sym} 1980 1600 0 0 {name=l134 lab=t4}
C {lab_pin.sym} 2020 1630 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2020 1600 0 0 {name=l136 lab=vdd}
T {static logic: minimum size} 2060 1640 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1600 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1570 0 0 {name=l137 lab=tb4}
C {lab_pin.sym} 2480 1600 0 0 {name=l138 lab=t4}
C {lab_pin.sym} 2520 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2520 1600 0 0 {name=l140 lab=vss}
T {static logic: minimum size} 2560 1640 0 0 0.15 0.15 {}
C {pfet.sym} 0 1800 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l141 lab=mp0}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=tb0}
C {lab_pin.sym} 20 1830 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l144 lab=vdd}
T {nor: minimum size} 60 1840 0 0 0.15 0.15 {}
C {pfet.sym} 500 1800 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1770 0 0 {name=l145 lab=ap0}
C {lab_pin.sym} 480 1800 0 0 {name=l146 lab=t5}
C {lab_pin.sym} 520 1830 0 0 {name=l147 lab=mp0}
C {lab_pin.sym} 520 1800 0 0 {name=l148 lab=vdd}
T {nor: minimum size} 560 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1800 0 0 {name=N38 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l149 lab=ap0}
C {lab_pin.sym} 980 1800 0 0 {name=l150 lab=tb0}
C {lab_pin.sym} 1020 1830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l152 lab=vss}
T {nor: minimum size} 1060 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1800 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1770 0 0 {name=l153 lab=ap0}
C {lab_pin.sym} 1480 1800 0 0 {name=l154 lab=t5}
C {lab_pin.sym} 1520 1830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l156 lab=vss}
T {nor: minimum size} 1560 1840 0 0 0.15 0.15 {}
C {pfet.sym} 2000 1800 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1770 0 0 {name=l157 lab=cp0}
C {lab_pin.sym} 1980 1800 0 0 {name=l158 lab=ap0}
C {lab_pin.sym} 2020 1830 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2020 1800 0 0 {name=l160 lab=vdd}
T {holds cp0 against the varactor kick} 2060 1840 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1800 0 0 {name=N41 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1770 0 0 {name=l161 lab=cp0}
C {lab_pin.sym} 2480 1800 0 0 {name=l162 lab=ap0}
C {lab_pin.sym} 2520 1830 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2520 1800 0 0 {name=l164 lab=vss}
T {holds cp0 against the varactor kick} 2560 1840 0 0 0.15 0.15 {}
C {nfet.sym} 0 2000 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l165 lab=cp0}
C {lab_pin.sym} -20 2000 0 0 {name=l166 lab=xp}
C {lab_pin.sym} 20 2030 0 0 {name=l167 lab=cp0}
C {lab_pin.sym} 20 2000 0 0 {name=l168 lab=vss}
T {varactor, 1 fin: bit 0 of the magnitude} 60 2040 0 0 0.15 0.15 {}
C {pfet.sym} 500 2000 0 0 {name=N43 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1970 0 0 {name=l169 lab=mn0}
C {lab_pin.sym} 480 2000 0 0 {name=l170 lab=tb0}
C {lab_pin.sym} 520 2030 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 520 2000 0 0 {name=l172 lab=vdd}
T {nor: minimum size} 560 2040 0 0 0.15 0.15 {}
C {pfet.sym} 1000 2000 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1970 0 0 {name=l173 lab=an0}
C {lab_pin.sym} 980 2000 0 0 {name=l174 lab=sb}
C {lab_pin.sym} 1020 2030 0 0 {name=l175 lab=mn0}
C {lab_pin.sym} 1020 2000 0 0 {name=l176 lab=vdd}
T {nor: minimum size} 1060 2040 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2000 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1970 0 0 {name=l177 lab=an0}
C {lab_pin.sym} 1480 2000 0 0 {name=l178 lab=tb0}
C {lab_pin.sym} 1520 2030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l180 lab=vss}
T {nor: minimum size} 1560 2040 0 0 0.15 0.15 {}
C {nfet.sym} 2000 2000 0 0 {name=N46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1970 0 0 {name=l181 lab=an0}
C {lab_pin.sym} 1980 2000 0 0 {name=l182 lab=sb}
C {lab_pin.sym} 2020 2030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2020 2000 0 0 {name=l184 lab=vss}
T {nor: minimum size} 2060 2040 0 0 0.15 0.15 {}
C {pfet.sym} 2500 2000 0 0 {name=N47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1970 0 0 {name=l185 lab=cn0}
C {lab_pin.sym} 2480 2000 0 0 {name=l186 lab=an0}
C {lab_pin.sym} 2520 2030 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2520 2000 0 0 {name=l188 lab=vdd}
T {holds cn0 against the varactor kick} 2560 2040 0 0 0.15 0.15 {}
C {nfet.sym} 0 2200 0 0 {name=N48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 0 {name=l189 lab=cn0}
C {lab_pin.sym} -20 2200 0 0 {name=l190 lab=an0}
C {lab_pin.sym} 20 2230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l192 lab=vss}
T {holds cn0 against the varactor kick} 60 2240 0 0 0.15 0.15 {}
C {nfet.sym} 500 2200 0 0 {name=N49 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2170 0 0 {name=l193 lab=cn0}
C {lab_pin.sym} 480 2200 0 0 {name=l194 lab=xn}
C {lab_pin.sym} 520 2230 0 0 {name=l195 lab=cn0}
C {lab_pin.sym} 520 2200 0 0 {name=l196 lab=vss}
T {varactor, 1 fin: bit 0 of the magnitude} 560 2240 0 0 0.15 0.15 {}
C {pfet.sym} 1000 2200 0 0 {name=N50 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 2170 0 0 {name=l197 lab=mp1}
C {lab_pin.sym} 980 2200 0 0 {name=l198 lab=tb1}
C {lab_pin.sym} 1020 2230 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1020 2200 0 0 {name=l200 lab=vdd}
T {nor: minimum size} 1060 2240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 2200 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2170 0 0 {name=l201 lab=ap1}
C {lab_pin.sym} 1480 2200 0 0 {name=l202 lab=t5}
C {lab_pin.sym} 1520 2230 0 0 {name=l203 lab=mp1}
C {lab_pin.sym} 1520 2200 0 0 {name=l204 lab=vdd}
T {nor: minimum size} 1560 2240 0 0 0.15 0.15 {}
C {nfet.sym} 2000 2200 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 2170 0 0 {name=l205 lab=ap1}
C {lab_pin.sym} 1980 2200 0 0 {name=l206 lab=tb1}
C {lab_pin.sym} 2020 2230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2020 2200 0 0 {name=l208 lab=vss}
T {nor: minimum size} 2060 2240 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2200 0 0 {name=N53 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2170 0 0 {name=l209 lab=ap1}
C {lab_pin.sym} 2480 2200 0 0 {name=l210 lab=t5}
C {lab_pin.sym} 2520 2230 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2520 2200 0 0 {name=l212 lab=vss}
T {nor: minimum size} 2560 2240 0 0 0.15 0.15 {}
C {pfet.sym} 0 2400 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l213 lab=cp1}
C {lab_pin.sym} -20 2400 0 0 {name=l214 lab=ap1}
C {lab_pin.sym} 20 2430 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l216 lab=vdd}
T {holds cp1 against the varactor kick} 60 2440 0 0 0.15 0.15 {}
C {nfet.sym} 500 2400 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2370 0 0 {name=l217 lab=cp1}
C {lab_pin.sym} 480 2400 0 0 {name=l218 lab=ap1}
C {lab_pin.sym} 520 2430 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 520 2400 0 0 {name=l220 lab=vss}
T {holds cp1 against the varactor kick} 560 2440 0 0 0.15 0.15 {}
C {nfet.sym} 1000 2400 0 0 {name=N56 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 2370 0 0 {name=l221 lab=cp1}
C {lab_pin.sym} 980 2400 0 0 {name=l222 lab=xp}
C {lab_pin.sym} 1020 2430 0 0 {name=l223 lab=cp1}
C {lab_pin.sym} 1020 2400 0 0 {name=l224 lab=vss}
T {varactor, 2 fins: bit 1 of the magnitude} 1060 2440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 2400 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2370 0 0 {name=l225 lab=mn1}
C {lab_pin.sym} 1480 2400 0 0 {name=l226 lab=tb1}
C {lab_pin.sym} 1520 2430 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1520 2400 0 0 {name=l228 lab=vdd}
T {nor: minimum size} 1560 2440 0 0 0.15 0.15 {}
C {pfet.sym} 2000 2400 0 0 {name=N58 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 2370 0 0 {name=l229 lab=an1}
C {lab_pin.sym} 1980 2400 0 0 {name=l230 lab=sb}
C {lab_pin.sym} 2020 2430 0 0 {name=l231 lab=mn1}
C {lab_pin.sym} 2020 2400 0 0 {name=l232 lab=vdd}
T {nor: minimum size} 2060 2440 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2400 0 0 {name=N59 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2370 0 0 {name=l233 lab=an1}
C {lab_pin.sym} 2480 2400 0 0 {name=l234 lab=tb1}
C {lab_pin.sym} 2520 2430 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2520 2400 0 0 {name=l236 lab=vss}
T {nor: minimum size} 2560 2440 0 0 0.15 0.15 {}
C {nfet.sym} 0 2600 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l237 lab=an1}
C {lab_pin.sym} -20 2600 0 0 {name=l238 lab=sb}
C {lab_pin.sym} 20 2630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l240 lab=vss}
T {nor: minimum size} 60 2640 0 0 0.15 0.15 {}
C {pfet.sym} 500 2600 0 0 {name=N61 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2570 0 0 {name=l241 lab=cn1}
C {lab_pin.sym} 480 2600 0 0 {name=l242 lab=an1}
C {lab_pin.sym} 520 2630 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 520 2600 0 0 {name=l244 lab=vdd}
T {holds cn1 against the varactor kick} 560 2640 0 0 0.15 0.15 {}
C {nfet.sym} 1000 2600 0 0 {name=N62 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 2570 0 0 {name=l245 lab=cn1}
C {lab_pin.sym} 980 2600 0 0 {name=l246 lab=an1}
C {lab_pin.sym} 1020 2630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1020 2600 0 0 {name=l248 lab=vss}
T {holds cn1 against the varactor kick} 1060 2640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2600 0 0 {name=N63 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 2570 0 0 {name=l249 lab=cn1}
C {lab_pin.sym} 1480 2600 0 0 {name=l250 lab=xn}
C {lab_pin.sym} 1520 2630 0 0 {name=l251 lab=cn1}
C {lab_pin.sym} 1520 2600 0 0 {name=l252 lab=vss}
T {varactor, 2 fins: bit 1 of the magnitude} 1560 2640 0 0 0.15 0.15 {}
C {pfet.sym} 2000 2600 0 0 {name=N64 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 2570 0 0 {name=l253 lab=mp2}
C {lab_pin.sym} 1980 2600 0 0 {name=l254 lab=tb2}
C {lab_pin.sym} 2020 2630 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 2020 2600 0 0 {name=l256 lab=vdd}
T {nor: minimum size} 2060 2640 0 0 0.15 0.15 {}
C {pfet.sym} 2500 2600 0 0 {name=N65 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2570 0 0 {name=l257 lab=ap2}
C {lab_pin.sym} 2480 2600 0 0 {name=l258 lab=t5}
C {lab_pin.sym} 2520 2630 0 0 {name=l259 lab=mp2}
C {lab_pin.sym} 2520 2600 0 0 {name=l260 lab=vdd}
T {nor: minimum size} 2560 2640 0 0 0.15 0.15 {}
C {nfet.sym} 0 2800 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l261 lab=ap2}
C {lab_pin.sym} -20 2800 0 0 {name=l262 lab=tb2}
C {lab_pin.sym} 20 2830 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l264 lab=vss}
T {nor: minimum size} 60 2840 0 0 0.15 0.15 {}
C {nfet.sym} 500 2800 0 0 {name=N67 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2770 0 0 {name=l265 lab=ap2}
C {lab_pin.sym} 480 2800 0 0 {name=l266 lab=t5}
C {lab_pin.sym} 520 2830 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 520 2800 0 0 {name=l268 lab=vss}
T {nor: minimum size} 560 2840 0 0 0.15 0.15 {}
C {pfet.sym} 1000 2800 0 0 {name=N68 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 2770 0 0 {name=l269 lab=cp2}
C {lab_pin.sym} 980 2800 0 0 {name=l270 lab=ap2}
C {lab_pin.sym} 1020 2830 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1020 2800 0 0 {name=l272 lab=vdd}
T {holds cp2 against the varactor kick} 1060 2840 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2800 0 0 {name=N69 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2770 0 0 {name=l273 lab=cp2}
C {lab_pin.sym} 1480 2800 0 0 {name=l274 lab=ap2}
C {lab_pin.sym} 1520 2830 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1520 2800 0 0 {name=l276 lab=vss}
T {holds cp2 against the varactor kick} 1560 2840 0 0 0.15 0.15 {}
C {nfet.sym} 2000 2800 0 0 {name=N70 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 2770 0 0 {name=l277 lab=cp2}
C {lab_pin.sym} 1980 2800 0 0 {name=l278 lab=xp}
C {lab_pin.sym} 2020 2830 0 0 {name=l279 lab=cp2}
C {lab_pin.sym} 2020 2800 0 0 {name=l280 lab=vss}
T {varactor, 4 fins: bit 2 of the magnitude} 2060 2840 0 0 0.15 0.15 {}
C {pfet.sym} 2500 2800 0 0 {name=N71 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2770 0 0 {name=l281 lab=mn2}
C {lab_pin.sym} 2480 2800 0 0 {name=l282 lab=tb2}
C {lab_pin.sym} 2520 2830 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 2520 2800 0 0 {name=l284 lab=vdd}
T {nor: minimum size} 2560 2840 0 0 0.15 0.15 {}
C {pfet.sym} 0 3000 0 0 {name=N72 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l285 lab=an2}
C {lab_pin.sym} -20 3000 0 0 {name=l286 lab=sb}
C {lab_pin.sym} 20 3030 0 0 {name=l287 lab=mn2}
C {lab_pin.sym} 20 3000 0 0 {name=l288 lab=vdd}
T {nor: minimum size} 60 3040 0 0 0.15 0.15 {}
C {nfet.sym} 500 3000 0 0 {name=N73 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 2970 0 0 {name=l289 lab=an2}
C {lab_pin.sym} 480 3000 0 0 {name=l290 lab=tb2}
C {lab_pin.sym} 520 3030 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 520 3000 0 0 {name=l292 lab=vss}
T {nor: minimum size} 560 3040 0 0 0.15 0.15 {}
C {nfet.sym} 1000 3000 0 0 {name=N74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 2970 0 0 {name=l293 lab=an2}
C {lab_pin.sym} 980 3000 0 0 {name=l294 lab=sb}
C {lab_pin.sym} 1020 3030 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 1020 3000 0 0 {name=l296 lab=vss}
T {nor: minimum size} 1060 3040 0 0 0.15 0.15 {}
C {pfet.sym} 1500 3000 0 0 {name=N75 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2970 0 0 {name=l297 lab=cn2}
C {lab_pin.sym} 1480 3000 0 0 {name=l298 lab=an2}
C {lab_pin.sym} 1520 3030 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1520 3000 0 0 {name=l300 lab=vdd}
T {holds cn2 against the varactor kick} 1560 3040 0 0 0.15 0.15 {}
C {nfet.sym} 2000 3000 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 2970 0 0 {name=l301 lab=cn2}
C {lab_pin.sym} 1980 3000 0 0 {name=l302 lab=an2}
C {lab_pin.sym} 2020 3030 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2020 3000 0 0 {name=l304 lab=vss}
T {holds cn2 against the varactor kick} 2060 3040 0 0 0.15 0.15 {}
C {nfet.sym} 2500 3000 0 0 {name=N77 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2520 2970 0 0 {name=l305 lab=cn2}
C {lab_pin.sym} 2480 3000 0 0 {name=l306 lab=xn}
C {lab_pin.sym} 2520 3030 0 0 {name=l307 lab=cn2}
C {lab_pin.sym} 2520 3000 0 0 {name=l308 lab=vss}
T {varactor, 4 fins: bit 2 of the magnitude} 2560 3040 0 0 0.15 0.15 {}
C {pfet.sym} 0 3200 0 0 {name=N78 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3170 0 0 {name=l309 lab=mp3}
C {lab_pin.sym} -20 3200 0 0 {name=l310 lab=tb3}
C {lab_pin.sym} 20 3230 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 20 3200 0 0 {name=l312 lab=vdd}
T {nor: minimum size} 60 3240 0 0 0.15 0.15 {}
C {pfet.sym} 500 3200 0 0 {name=N79 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 3170 0 0 {name=l313 lab=ap3}
C {lab_pin.sym} 480 3200 0 0 {name=l314 lab=t5}
C {lab_pin.sym} 520 3230 0 0 {name=l315 lab=mp3}
C {lab_pin.sym} 520 3200 0 0 {name=l316 lab=vdd}
T {nor: minimum size} 560 3240 0 0 0.15 0.15 {}
C {nfet.sym} 1000 3200 0 0 {name=N80 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3170 0 0 {name=l317 lab=ap3}
C {lab_pin.sym} 980 3200 0 0 {name=l318 lab=tb3}
C {lab_pin.sym} 1020 3230 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1020 3200 0 0 {name=l320 lab=vss}
T {nor: minimum size} 1060 3240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 3200 0 0 {name=N81 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3170 0 0 {name=l321 lab=ap3}
C {lab_pin.sym} 1480 3200 0 0 {name=l322 lab=t5}
C {lab_pin.sym} 1520 3230 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1520 3200 0 0 {name=l324 lab=vss}
T {nor: minimum size} 1560 3240 0 0 0.15 0.15 {}
C {pfet.sym} 2000 3200 0 0 {name=N82 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 3170 0 0 {name=l325 lab=cp3}
C {lab_pin.sym} 1980 3200 0 0 {name=l326 lab=ap3}
C {lab_pin.sym} 2020 3230 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 2020 3200 0 0 {name=l328 lab=vdd}
T {holds cp3 against the varactor kick} 2060 3240 0 0 0.15 0.15 {}
C {nfet.sym} 2500 3200 0 0 {name=N83 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 3170 0 0 {name=l329 lab=cp3}
C {lab_pin.sym} 2480 3200 0 0 {name=l330 lab=ap3}
C {lab_pin.sym} 2520 3230 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 2520 3200 0 0 {name=l332 lab=vss}
T {holds cp3 against the varactor kick} 2560 3240 0 0 0.15 0.15 {}
C {nfet.sym} 0 3400 0 0 {name=N84 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 3370 0 0 {name=l333 lab=cp3}
C {lab_pin.sym} -20 3400 0 0 {name=l334 lab=xp}
C {lab_pin.sym} 20 3430 0 0 {name=l335 lab=cp3}
C {lab_pin.sym} 20 3400 0 0 {name=l336 lab=vss}
T {varactor, 8 fins: bit 3 of the magnitude} 60 3440 0 0 0.15 0.15 {}
C {pfet.sym} 500 3400 0 0 {name=N85 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 3370 0 0 {name=l337 lab=mn3}
C {lab_pin.sym} 480 3400 0 0 {name=l338 lab=tb3}
C {lab_pin.sym} 520 3430 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 520 3400 0 0 {name=l340 lab=vdd}
T {nor: minimum size} 560 3440 0 0 0.15 0.15 {}
C {pfet.sym} 1000 3400 0 0 {name=N86 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3370 0 0 {name=l341 lab=an3}
C {lab_pin.sym} 980 3400 0 0 {name=l342 lab=sb}
C {lab_pin.sym} 1020 3430 0 0 {name=l343 lab=mn3}
C {lab_pin.sym} 1020 3400 0 0 {name=l344 lab=vdd}
T {nor: minimum size} 1060 3440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 3400 0 0 {name=N87 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3370 0 0 {name=l345 lab=an3}
C {lab_pin.sym} 1480 3400 0 0 {name=l346 lab=tb3}
C {lab_pin.sym} 1520 3430 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1520 3400 0 0 {name=l348 lab=vss}
T {nor: minimum size} 1560 3440 0 0 0.15 0.15 {}
C {nfet.sym} 2000 3400 0 0 {name=N88 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 3370 0 0 {name=l349 lab=an3}
C {lab_pin.sym} 1980 3400 0 0 {name=l350 lab=sb}
C {lab_pin.sym} 2020 3430 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2020 3400 0 0 {name=l352 lab=vss}
T {nor: minimum size} 2060 3440 0 0 0.15 0.15 {}
C {pfet.sym} 2500 3400 0 0 {name=N89 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 3370 0 0 {name=l353 lab=cn3}
C {lab_pin.sym} 2480 3400 0 0 {name=l354 lab=an3}
C {lab_pin.sym} 2520 3430 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 2520 3400 0 0 {name=l356 lab=vdd}
T {holds cn3 against the varactor kick} 2560 3440 0 0 0.15 0.15 {}
C {nfet.sym} 0 3600 0 0 {name=N90 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3570 0 0 {name=l357 lab=cn3}
C {lab_pin.sym} -20 3600 0 0 {name=l358 lab=an3}
C {lab_pin.sym} 20 3630 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l360 lab=vss}
T {holds cn3 against the varactor kick} 60 3640 0 0 0.15 0.15 {}
C {nfet.sym} 500 3600 0 0 {name=N91 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 520 3570 0 0 {name=l361 lab=cn3}
C {lab_pin.sym} 480 3600 0 0 {name=l362 lab=xn}
C {lab_pin.sym} 520 3630 0 0 {name=l363 lab=cn3}
C {lab_pin.sym} 520 3600 0 0 {name=l364 lab=vss}
T {varactor, 8 fins: bit 3 of the magnitude} 560 3640 0 0 0.15 0.15 {}
C {pfet.sym} 1000 3600 0 0 {name=N92 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 3570 0 0 {name=l365 lab=mp4}
C {lab_pin.sym} 980 3600 0 0 {name=l366 lab=tb4}
C {lab_pin.sym} 1020 3630 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1020 3600 0 0 {name=l368 lab=vdd}
T {nor: minimum size} 1060 3640 0 0 0.15 0.15 {}
C {pfet.sym} 1500 3600 0 0 {name=N93 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3570 0 0 {name=l369 lab=ap4}
C {lab_pin.sym} 1480 3600 0 0 {name=l370 lab=t5}
C {lab_pin.sym} 1520 3630 0 0 {name=l371 lab=mp4}
C {lab_pin.sym} 1520 3600 0 0 {name=l372 lab=vdd}
T {nor: minimum size} 1560 3640 0 0 0.15 0.15 {}
C {nfet.sym} 2000 3600 0 0 {name=N94 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 3570 0 0 {name=l373 lab=ap4}
C {lab_pin.sym} 1980 3600 0 0 {name=l374 lab=tb4}
C {lab_pin.sym} 2020 3630 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 2020 3600 0 0 {name=l376 lab=vss}
T {nor: minimum size} 2060 3640 0 0 0.15 0.15 {}
C {nfet.sym} 2500 3600 0 0 {name=N95 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 3570 0 0 {name=l377 lab=ap4}
C {lab_pin.sym} 2480 3600 0 0 {name=l378 lab=t5}
C {lab_pin.sym} 2520 3630 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 2520 3600 0 0 {name=l380 lab=vss}
T {nor: minimum size} 2560 3640 0 0 0.15 0.15 {}
C {pfet.sym} 0 3800 0 0 {name=N96 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 3770 0 0 {name=l381 lab=cp4}
C {lab_pin.sym} -20 3800 0 0 {name=l382 lab=ap4}
C {lab_pin.sym} 20 3830 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 20 3800 0 0 {name=l384 lab=vdd}
T {holds cp4 against the varactor kick} 60 3840 0 0 0.15 0.15 {}
C {nfet.sym} 500 3800 0 0 {name=N97 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 3770 0 0 {name=l385 lab=cp4}
C {lab_pin.sym} 480 3800 0 0 {name=l386 lab=ap4}
C {lab_pin.sym} 520 3830 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 520 3800 0 0 {name=l388 lab=vss}
T {holds cp4 against the varactor kick} 560 3840 0 0 0.15 0.15 {}
C {nfet.sym} 1000 3800 0 0 {name=N98 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 3770 0 0 {name=l389 lab=cp4}
C {lab_pin.sym} 980 3800 0 0 {name=l390 lab=xp}
C {lab_pin.sym} 1020 3830 0 0 {name=l391 lab=cp4}
C {lab_pin.sym} 1020 3800 0 0 {name=l392 lab=vss}
T {varactor, 16 fins: bit 4 of the magnitude} 1060 3840 0 0 0.15 0.15 {}
C {pfet.sym} 1500 3800 0 0 {name=N99 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 3770 0 0 {name=l393 lab=mn4}
C {lab_pin.sym} 1480 3800 0 0 {name=l394 lab=tb4}
C {lab_pin.sym} 1520 3830 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 1520 3800 0 0 {name=l396 lab=vdd}
T {nor: minimum size} 1560 3840 0 0 0.15 0.15 {}
C {pfet.sym} 2000 3800 0 0 {name=N100 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 3770 0 0 {name=l397 lab=an4}
C {lab_pin.sym} 1980 3800 0 0 {name=l398 lab=sb}
C {lab_pin.sym} 2020 3830 0 0 {name=l399 lab=mn4}
C {lab_pin.sym} 2020 3800 0 0 {name=l400 lab=vdd}
T {nor: minimum size} 2060 3840 0 0 0.15 0.15 {}
C {nfet.sym} 2500 3800 0 0 {name=N101 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 3770 0 0 {name=l401 lab=an4}
C {lab_pin.sym} 2480 3800 0 0 {name=l402 lab=tb4}
C {lab_pin.sym} 2520 3830 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 2520 3800 0 0 {name=l404 lab=vss}
T {nor: minimum size} 2560 3840 0 0 0.15 0.15 {}
C {nfet.sym} 0 4000 0 0 {name=N102 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3970 0 0 {name=l405 lab=an4}
C {lab_pin.sym} -20 4000 0 0 {name=l406 lab=sb}
C {lab_pin.sym} 20 4030 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 20 4000 0 0 {name=l408 lab=vss}
T {nor: minimum size} 60 4040 0 0 0.15 0.15 {}
C {pfet.sym} 500 4000 0 0 {name=N103 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 3970 0 0 {name=l409 lab=cn4}
C {lab_pin.sym} 480 4000 0 0 {name=l410 lab=an4}
C {lab_pin.sym} 520 4030 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 520 4000 0 0 {name=l412 lab=vdd}
T {holds cn4 against the varactor kick} 560 4040 0 0 0.15 0.15 {}
C {nfet.sym} 1000 4000 0 0 {name=N104 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 3970 0 0 {name=l413 lab=cn4}
C {lab_pin.sym} 980 4000 0 0 {name=l414 lab=an4}
C {lab_pin.sym} 1020 4030 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 1020 4000 0 0 {name=l416 lab=vss}
T {holds cn4 against the varactor kick} 1060 4040 0 0 0.15 0.15 {}
C {nfet.sym} 1500 4000 0 0 {name=N105 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 3970 0 0 {name=l417 lab=cn4}
C {lab_pin.sym} 1480 4000 0 0 {name=l418 lab=xn}
C {lab_pin.sym} 1520 4030 0 0 {name=l419 lab=cn4}
C {lab_pin.sym} 1520 4000 0 0 {name=l420 lab=vss}
T {varactor, 16 fins: bit 4 of the magnitude} 1560 4040 0 0 0.15 0.15 {}
T {wire load on every internal net} 0 4380 0 0 0.4 0.4 {}
C {capa.sym} 0 4500 0 0 {name=C1 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 4470 0 0 {name=l421 lab=tail}
C {lab_pin.sym} 0 4530 0 0 {name=l422 lab=vss}
C {capa.sym} 150 4500 0 0 {name=C2 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 150 4470 0 0 {name=l423 lab=dn}
C {lab_pin.sym} 150 4530 0 0 {name=l424 lab=vss}
C {capa.sym} 300 4500 0 0 {name=C3 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 300 4470 0 0 {name=l425 lab=dp}
C {lab_pin.sym} 300 4530 0 0 {name=l426 lab=vss}
C {capa.sym} 450 4500 0 0 {name=C4 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 450 4470 0 0 {name=l427 lab=xn}
C {lab_pin.sym} 450 4530 0 0 {name=l428 lab=vss}
C {capa.sym} 600 4500 0 0 {name=C5 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 4470 0 0 {name=l429 lab=xp}
C {lab_pin.sym} 600 4530 0 0 {name=l430 lab=vss}
C {capa.sym} 750 4500 0 0 {name=C6 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 750 4470 0 0 {name=l431 lab=xnb}
C {lab_pin.sym} 750 4530 0 0 {name=l432 lab=vss}
C {capa.sym} 900 4500 0 0 {name=C7 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 900 4470 0 0 {name=l433 lab=xpb}
C {lab_pin.sym} 900 4530 0 0 {name=l434 lab=vss}
C {capa.sym} 1050 4500 0 0 {name=C8 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1050 4470 0 0 {name=l435 lab=sb}
C {lab_pin.sym} 1050 4530 0 0 {name=l436 lab=vss}
C {capa.sym} 1200 4500 0 0 {name=C9 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 4470 0 0 {name=l437 lab=tb0}
C {lab_pin.sym} 1200 4530 0 0 {name=l438 lab=vss}
C {capa.sym} 1350 4500 0 0 {name=C10 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1350 4470 0 0 {name=l439 lab=tb1}
C {lab_pin.sym} 1350 4530 0 0 {name=l440 lab=vss}
C {capa.sym} 1500 4500 0 0 {name=C11 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1500 4470 0 0 {name=l441 lab=tb2}
C {lab_pin.sym} 1500 4530 0 0 {name=l442 lab=vss}
C {capa.sym} 1650 4500 0 0 {name=C12 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1650 4470 0 0 {name=l443 lab=tb3}
C {lab_pin.sym} 1650 4530 0 0 {name=l444 lab=vss}
C {capa.sym} 0 4650 0 0 {name=C13 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 4620 0 0 {name=l445 lab=tb4}
C {lab_pin.sym} 0 4680 0 0 {name=l446 lab=vss}
C {capa.sym} 150 4650 0 0 {name=C14 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 150 4620 0 0 {name=l447 lab=ap0}
C {lab_pin.sym} 150 4680 0 0 {name=l448 lab=vss}
C {capa.sym} 300 4650 0 0 {name=C15 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 300 4620 0 0 {name=l449 lab=mp0}
C {lab_pin.sym} 300 4680 0 0 {name=l450 lab=vss}
C {capa.sym} 450 4650 0 0 {name=C16 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 450 4620 0 0 {name=l451 lab=cp0}
C {lab_pin.sym} 450 4680 0 0 {name=l452 lab=vss}
C {capa.sym} 600 4650 0 0 {name=C17 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 4620 0 0 {name=l453 lab=an0}
C {lab_pin.sym} 600 4680 0 0 {name=l454 lab=vss}
C {capa.sym} 750 4650 0 0 {name=C18 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 750 4620 0 0 {name=l455 lab=mn0}
C {lab_pin.sym} 750 4680 0 0 {name=l456 lab=vss}
C {capa.sym} 900 4650 0 0 {name=C19 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 900 4620 0 0 {name=l457 lab=cn0}
C {lab_pin.sym} 900 4680 0 0 {name=l458 lab=vss}
C {capa.sym} 1050 4650 0 0 {name=C20 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1050 4620 0 0 {name=l459 lab=ap1}
C {lab_pin.sym} 1050 4680 0 0 {name=l460 lab=vss}
C {capa.sym} 1200 4650 0 0 {name=C21 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 4620 0 0 {name=l461 lab=mp1}
C {lab_pin.sym} 1200 4680 0 0 {name=l462 lab=vss}
C {capa.sym} 1350 4650 0 0 {name=C22 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1350 4620 0 0 {name=l463 lab=cp1}
C {lab_pin.sym} 1350 4680 0 0 {name=l464 lab=vss}
C {capa.sym} 1500 4650 0 0 {name=C23 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1500 4620 0 0 {name=l465 lab=an1}
C {lab_pin.sym} 1500 4680 0 0 {name=l466 lab=vss}
C {capa.sym} 1650 4650 0 0 {name=C24 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1650 4620 0 0 {name=l467 lab=mn1}
C {lab_pin.sym} 1650 4680 0 0 {name=l468 lab=vss}
C {capa.sym} 0 4800 0 0 {name=C25 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 4770 0 0 {name=l469 lab=cn1}
C {lab_pin.sym} 0 4830 0 0 {name=l470 lab=vss}
C {capa.sym} 150 4800 0 0 {name=C26 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 150 4770 0 0 {name=l471 lab=ap2}
C {lab_pin.sym} 150 4830 0 0 {name=l472 lab=vss}
C {capa.sym} 300 4800 0 0 {name=C27 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 300 4770 0 0 {name=l473 lab=mp2}
C {lab_pin.sym} 300 4830 0 0 {name=l474 lab=vss}
C {capa.sym} 450 4800 0 0 {name=C28 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 450 4770 0 0 {name=l475 lab=cp2}
C {lab_pin.sym} 450 4830 0 0 {name=l476 lab=vss}
C {capa.sym} 600 4800 0 0 {name=C29 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 4770 0 0 {name=l477 lab=an2}
C {lab_pin.sym} 600 4830 0 0 {name=l478 lab=vss}
C {capa.sym} 750 4800 0 0 {name=C30 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 750 4770 0 0 {name=l479 lab=mn2}
C {lab_pin.sym} 750 4830 0 0 {name=l480 lab=vss}
C {capa.sym} 900 4800 0 0 {name=C31 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 900 4770 0 0 {name=l481 lab=cn2}
C {lab_pin.sym} 900 4830 0 0 {name=l482 lab=vss}
C {capa.sym} 1050 4800 0 0 {name=C32 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1050 4770 0 0 {name=l483 lab=ap3}
C {lab_pin.sym} 1050 4830 0 0 {name=l484 lab=vss}
C {capa.sym} 1200 4800 0 0 {name=C33 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 4770 0 0 {name=l485 lab=mp3}
C {lab_pin.sym} 1200 4830 0 0 {name=l486 lab=vss}
C {capa.sym} 1350 4800 0 0 {name=C34 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1350 4770 0 0 {name=l487 lab=cp3}
C {lab_pin.sym} 1350 4830 0 0 {name=l488 lab=vss}
C {capa.sym} 1500 4800 0 0 {name=C35 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1500 4770 0 0 {name=l489 lab=an3}
C {lab_pin.sym} 1500 4830 0 0 {name=l490 lab=vss}
C {capa.sym} 1650 4800 0 0 {name=C36 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1650 4770 0 0 {name=l491 lab=mn3}
C {lab_pin.sym} 1650 4830 0 0 {name=l492 lab=vss}
C {capa.sym} 0 4950 0 0 {name=C37 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 4920 0 0 {name=l493 lab=cn3}
C {lab_pin.sym} 0 4980 0 0 {name=l494 lab=vss}
C {capa.sym} 150 4950 0 0 {name=C38 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 150 4920 0 0 {name=l495 lab=ap4}
C {lab_pin.sym} 150 4980 0 0 {name=l496 lab=vss}
C {capa.sym} 300 4950 0 0 {name=C39 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 300 4920 0 0 {name=l497 lab=mp4}
C {lab_pin.sym} 300 4980 0 0 {name=l498 lab=vss}
C {capa.sym} 450 4950 0 0 {name=C40 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 450 4920 0 0 {name=l499 lab=cp4}
C {lab_pin.sym} 450 4980 0 0 {name=l500 lab=vss}
C {capa.sym} 600 4950 0 0 {name=C41 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 4920 0 0 {name=l501 lab=an4}
C {lab_pin.sym} 600 4980 0 0 {name=l502 lab=vss}
C {capa.sym} 750 4950 0 0 {name=C42 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 750 4920 0 0 {name=l503 lab=mn4}
C {lab_pin.sym} 750 4980 0 0 {name=l504 lab=vss}
C {capa.sym} 900 4950 0 0 {name=C43 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 900 4920 0 0 {name=l505 lab=cn4}
C {lab_pin.sym} 900 4980 0 0 {name=l506 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=t0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=t1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=t2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=t4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t5}
C {opin.sym} -400 360 0 0 {name=p10 lab=q}
C {opin.sym} -400 400 0 0 {name=p11 lab=qb}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
