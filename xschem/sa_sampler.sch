v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=t0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=t1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=t2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=t4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t5}
C {ipin.sym} -400 520 0 0 {name=p14 lab=rst}
C {opin.sym} -400 360 0 0 {name=p10 lab=q}
C {opin.sym} -400 400 0 0 {name=p11 lab=qb}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {StrongARM core} 0 -120 0 0 0.4 0.4 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=24 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n1\}"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail: carries the pair and every trim leg, sized for 20 mV within 40 ps at ss} 60 40 0 0 0.15 0.15 {}
C {nfet.sym} 500 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=18 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n2\}"}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {input pair: 18 fins, so a 1-fin leg moves the threshold by about one step} 560 40 0 0 0.15 0.15 {}
C {nfet.sym} 1000 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=18 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n3\}"}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {input pair, matched to N2} 1060 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n4\}"}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {nmos latch: 4 fins, xn and xp carry no trim load} 1560 40 0 0 0.15 0.15 {}
C {nfet.sym} 2000 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n5\}"}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {nmos latch, matched to N4} 2060 40 0 0 0.15 0.15 {}
C {pfet.sym} 2500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n6\}"}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=xn}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
T {pmos latch: 4 fins} 2560 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n7\}"}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=xn}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {pmos latch, matched to N6} 60 240 0 0 0.15 0.15 {}
C {pfet.sym} 500 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n8\}"}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 520 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l32 lab=vdd}
T {precharge: 4 fins, so xn is full before the next edge} 560 240 0 0 0.15 0.15 {}
C {pfet.sym} 1000 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n9\}"}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vdd}
T {precharge, matched to N8} 1060 240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n10\}"}
C {lab_pin.sym} 1520 170 0 0 {name=l37 lab=dn}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1520 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l40 lab=vdd}
T {precharge of dn: 4 fins, dn also carries the drains of the trim legs} 1560 240 0 0 0.15 0.15 {}
C {pfet.sym} 2000 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n11\}"}
C {lab_pin.sym} 2020 170 0 0 {name=l41 lab=dp}
C {lab_pin.sym} 1980 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 2020 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l44 lab=vdd}
T {precharge of dp, matched to N10} 2060 240 0 0 0.15 0.15 {}
T {SR latch} 0 480 0 0 0.4 0.4 {}
C {pfet.sym} 0 600 0 0 {name=N12 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n12\}"}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=xnb}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vdd}
T {inverter: minimum, light load on xn} 60 640 0 0 0.15 0.15 {}
C {nfet.sym} 500 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n13\}"}
C {lab_pin.sym} 520 570 0 0 {name=l49 lab=xnb}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=xn}
C {lab_pin.sym} 520 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l52 lab=vss}
T {inverter: minimum, light load on xn} 560 640 0 0 0.15 0.15 {}
C {pfet.sym} 1000 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n14\}"}
C {lab_pin.sym} 1020 570 0 0 {name=l53 lab=xpb}
C {lab_pin.sym} 980 600 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 1020 630 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l56 lab=vdd}
T {inverter: minimum, light load on xp} 1060 640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n15\}"}
C {lab_pin.sym} 1520 570 0 0 {name=l57 lab=xpb}
C {lab_pin.sym} 1480 600 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 1520 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l60 lab=vss}
T {inverter: minimum, light load on xp} 1560 640 0 0 0.15 0.15 {}
C {pfet.sym} 2000 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=7 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n16\}"}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 2020 630 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=vdd}
T {sets q: 7 fins, so q crosses mid-supply within 45 ps at ss with doubled wires while the demux latch behind it is flipped} 2060 640 0 0 0.15 0.15 {}
C {nfet.sym} 2500 600 0 0 {name=N17 model=nmos_lvt l=20n nfin=5 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n17\}"}
C {lab_pin.sym} 2520 570 0 0 {name=l65 lab=q}
C {lab_pin.sym} 2480 600 0 0 {name=l66 lab=xpb}
C {lab_pin.sym} 2520 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2520 600 0 0 {name=l68 lab=vss}
T {clears q while qb is set, so both move at once} 2560 640 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=N18 model=pmos_lvt l=20n nfin=7 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n18\}"}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=qb}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l72 lab=vdd}
T {sets qb, matched to N16} 60 840 0 0 0.15 0.15 {}
C {nfet.sym} 500 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=5 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n19\}"}
C {lab_pin.sym} 520 770 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 480 800 0 0 {name=l74 lab=xnb}
C {lab_pin.sym} 520 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l76 lab=vss}
T {clears qb, matched to N17} 560 840 0 0 0.15 0.15 {}
C {pfet.sym} 1000 800 0 0 {name=N20 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n20\}"}
C {lab_pin.sym} 1020 770 0 0 {name=l77 lab=q}
C {lab_pin.sym} 980 800 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1020 830 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l80 lab=vdd}
T {keeper: weak, holds q while xn, xp reset} 1060 840 0 0 0.15 0.15 {}
C {nfet.sym} 1500 800 0 0 {name=N21 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n21\}"}
C {lab_pin.sym} 1520 770 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1480 800 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1520 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l84 lab=vss}
T {keeper: weak} 1560 840 0 0 0.15 0.15 {}
C {pfet.sym} 2000 800 0 0 {name=N22 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n22\}"}
C {lab_pin.sym} 2020 770 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 1980 800 0 0 {name=l86 lab=q}
C {lab_pin.sym} 2020 830 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l88 lab=vdd}
T {keeper: weak} 2060 840 0 0 0.15 0.15 {}
C {nfet.sym} 2500 800 0 0 {name=N23 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n23\}"}
C {lab_pin.sym} 2520 770 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 2480 800 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2520 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2520 800 0 0 {name=l92 lab=vss}
T {keeper: weak} 2560 840 0 0 0.15 0.15 {}
T {trim decode and legs} 0 1080 0 0 0.4 0.4 {}
C {pfet.sym} 0 1200 0 0 {name=N24 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n24\}"}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=sb}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=t5}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vdd}
T {sign inverter: minimum} 60 1240 0 0 0.15 0.15 {}
C {nfet.sym} 500 1200 0 0 {name=N25 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n25\}"}
C {lab_pin.sym} 520 1170 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 480 1200 0 0 {name=l98 lab=t5}
C {lab_pin.sym} 520 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l100 lab=vss}
T {sign inverter: minimum} 560 1240 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1200 0 0 {name=N26 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n26\}"}
C {lab_pin.sym} 1020 1170 0 0 {name=l101 lab=ep0}
C {lab_pin.sym} 980 1200 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 1020 1230 0 0 {name=l103 lab=t0}
C {lab_pin.sym} 1020 1200 0 0 {name=l104 lab=vss}
T {static enable: minimum size} 1060 1240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 1200 0 0 {name=N27 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n27\}"}
C {lab_pin.sym} 1520 1170 0 0 {name=l105 lab=ep0}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=t5}
C {lab_pin.sym} 1520 1230 0 0 {name=l107 lab=t0}
C {lab_pin.sym} 1520 1200 0 0 {name=l108 lab=vdd}
T {static enable: minimum size} 1560 1240 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1200 0 0 {name=N28 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n28\}"}
C {lab_pin.sym} 2020 1170 0 0 {name=l109 lab=ep0}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=t5}
C {lab_pin.sym} 2020 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l112 lab=vss}
T {static enable: minimum size} 2060 1240 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1200 0 0 {name=N29 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n29\}"}
C {lab_pin.sym} 2520 1170 0 0 {name=l113 lab=en0}
C {lab_pin.sym} 2480 1200 0 0 {name=l114 lab=t5}
C {lab_pin.sym} 2520 1230 0 0 {name=l115 lab=t0}
C {lab_pin.sym} 2520 1200 0 0 {name=l116 lab=vss}
T {static enable: minimum size} 2560 1240 0 0 0.15 0.15 {}
C {pfet.sym} 0 1400 0 0 {name=N30 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n30\}"}
C {lab_pin.sym} 20 1370 0 0 {name=l117 lab=en0}
C {lab_pin.sym} -20 1400 0 0 {name=l118 lab=sb}
C {lab_pin.sym} 20 1430 0 0 {name=l119 lab=t0}
C {lab_pin.sym} 20 1400 0 0 {name=l120 lab=vdd}
T {static enable: minimum size} 60 1440 0 0 0.15 0.15 {}
C {nfet.sym} 500 1400 0 0 {name=N31 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n31\}"}
C {lab_pin.sym} 520 1370 0 0 {name=l121 lab=en0}
C {lab_pin.sym} 480 1400 0 0 {name=l122 lab=sb}
C {lab_pin.sym} 520 1430 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l124 lab=vss}
T {static enable: minimum size} 560 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1400 0 0 {name=N32 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n32\}"}
C {lab_pin.sym} 1020 1370 0 0 {name=l125 lab=dn}
C {lab_pin.sym} 980 1400 0 0 {name=l126 lab=inp}
C {lab_pin.sym} 1020 1430 0 0 {name=l127 lab=p0_0}
C {lab_pin.sym} 1020 1400 0 0 {name=l128 lab=vss}
T {trim leg: 1 fins beside the input pair} 1060 1440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1400 0 0 {name=N33 model=nmos_lvt l=20n nfin=5 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n33\}"}
C {lab_pin.sym} 1520 1370 0 0 {name=l129 lab=p0_0}
C {lab_pin.sym} 1480 1400 0 0 {name=l130 lab=ep0}
C {lab_pin.sym} 1520 1430 0 0 {name=l131 lab=tail}
C {lab_pin.sym} 1520 1400 0 0 {name=l132 lab=vss}
T {leg switch: 5 fins, the 1-fin leg is weak per fin with a smaller one} 1560 1440 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1400 0 0 {name=N34 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n34\}"}
C {lab_pin.sym} 2020 1370 0 0 {name=l133 lab=dp}
C {lab_pin.sym} 1980 1400 0 0 {name=l134 lab=inn}
C {lab_pin.sym} 2020 1430 0 0 {name=l135 lab=n0_0}
C {lab_pin.sym} 2020 1400 0 0 {name=l136 lab=vss}
T {trim leg: 1 fins beside the input pair} 2060 1440 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1400 0 0 {name=N35 model=nmos_lvt l=20n nfin=5 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n35\}"}
C {lab_pin.sym} 2520 1370 0 0 {name=l137 lab=n0_0}
C {lab_pin.sym} 2480 1400 0 0 {name=l138 lab=en0}
C {lab_pin.sym} 2520 1430 0 0 {name=l139 lab=tail}
C {lab_pin.sym} 2520 1400 0 0 {name=l140 lab=vss}
T {leg switch: 5 fins, the 1-fin leg is weak per fin with a smaller one} 2560 1440 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=N36 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n36\}"}
C {lab_pin.sym} 20 1570 0 0 {name=l141 lab=ep1}
C {lab_pin.sym} -20 1600 0 0 {name=l142 lab=sb}
C {lab_pin.sym} 20 1630 0 0 {name=l143 lab=t1}
C {lab_pin.sym} 20 1600 0 0 {name=l144 lab=vss}
T {static enable: minimum size} 60 1640 0 0 0.15 0.15 {}
C {pfet.sym} 500 1600 0 0 {name=N37 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n37\}"}
C {lab_pin.sym} 520 1570 0 0 {name=l145 lab=ep1}
C {lab_pin.sym} 480 1600 0 0 {name=l146 lab=t5}
C {lab_pin.sym} 520 1630 0 0 {name=l147 lab=t1}
C {lab_pin.sym} 520 1600 0 0 {name=l148 lab=vdd}
T {static enable: minimum size} 560 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1600 0 0 {name=N38 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n38\}"}
C {lab_pin.sym} 1020 1570 0 0 {name=l149 lab=ep1}
C {lab_pin.sym} 980 1600 0 0 {name=l150 lab=t5}
C {lab_pin.sym} 1020 1630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l152 lab=vss}
T {static enable: minimum size} 1060 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1600 0 0 {name=N39 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n39\}"}
C {lab_pin.sym} 1520 1570 0 0 {name=l153 lab=en1}
C {lab_pin.sym} 1480 1600 0 0 {name=l154 lab=t5}
C {lab_pin.sym} 1520 1630 0 0 {name=l155 lab=t1}
C {lab_pin.sym} 1520 1600 0 0 {name=l156 lab=vss}
T {static enable: minimum size} 1560 1640 0 0 0.15 0.15 {}
C {pfet.sym} 2000 1600 0 0 {name=N40 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n40\}"}
C {lab_pin.sym} 2020 1570 0 0 {name=l157 lab=en1}
C {lab_pin.sym} 1980 1600 0 0 {name=l158 lab=sb}
C {lab_pin.sym} 2020 1630 0 0 {name=l159 lab=t1}
C {lab_pin.sym} 2020 1600 0 0 {name=l160 lab=vdd}
T {static enable: minimum size} 2060 1640 0 0 0.15 0.15 {}
C {nfet.sym} 2500 1600 0 0 {name=N41 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n41\}"}
C {lab_pin.sym} 2520 1570 0 0 {name=l161 lab=en1}
C {lab_pin.sym} 2480 1600 0 0 {name=l162 lab=sb}
C {lab_pin.sym} 2520 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2520 1600 0 0 {name=l164 lab=vss}
T {static enable: minimum size} 2560 1640 0 0 0.15 0.15 {}
C {nfet.sym} 0 1800 0 0 {name=N42 model=nmos_lvt l=20n nfin=2 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n42\}"}
C {lab_pin.sym} 20 1770 0 0 {name=l165 lab=dn}
C {lab_pin.sym} -20 1800 0 0 {name=l166 lab=inp}
C {lab_pin.sym} 20 1830 0 0 {name=l167 lab=p1_0}
C {lab_pin.sym} 20 1800 0 0 {name=l168 lab=vss}
T {trim leg: 2 fins beside the input pair} 60 1840 0 0 0.15 0.15 {}
C {nfet.sym} 500 1800 0 0 {name=N43 model=nmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n43\}"}
C {lab_pin.sym} 520 1770 0 0 {name=l169 lab=p1_0}
C {lab_pin.sym} 480 1800 0 0 {name=l170 lab=ep1}
C {lab_pin.sym} 520 1830 0 0 {name=l171 lab=tail}
C {lab_pin.sym} 520 1800 0 0 {name=l172 lab=vss}
T {leg switch: 4 fins, a little wider than its leg} 560 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1000 1800 0 0 {name=N44 model=nmos_lvt l=20n nfin=2 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n44\}"}
C {lab_pin.sym} 1020 1770 0 0 {name=l173 lab=dp}
C {lab_pin.sym} 980 1800 0 0 {name=l174 lab=inn}
C {lab_pin.sym} 1020 1830 0 0 {name=l175 lab=n1_0}
C {lab_pin.sym} 1020 1800 0 0 {name=l176 lab=vss}
T {trim leg: 2 fins beside the input pair} 1060 1840 0 0 0.15 0.15 {}
C {nfet.sym} 1500 1800 0 0 {name=N45 model=nmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n45\}"}
C {lab_pin.sym} 1520 1770 0 0 {name=l177 lab=n1_0}
C {lab_pin.sym} 1480 1800 0 0 {name=l178 lab=en1}
C {lab_pin.sym} 1520 1830 0 0 {name=l179 lab=tail}
C {lab_pin.sym} 1520 1800 0 0 {name=l180 lab=vss}
T {leg switch: 4 fins, a little wider than its leg} 1560 1840 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1800 0 0 {name=N46 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n46\}"}
C {lab_pin.sym} 2020 1770 0 0 {name=l181 lab=ep2}
C {lab_pin.sym} 1980 1800 0 0 {name=l182 lab=sb}
C {lab_pin.sym} 2020 1830 0 0 {name=l183 lab=t2}
C {lab_pin.sym} 2020 1800 0 0 {name=l184 lab=vss}
T {static enable: minimum size} 2060 1840 0 0 0.15 0.15 {}
C {pfet.sym} 2500 1800 0 0 {name=N47 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n47\}"}
C {lab_pin.sym} 2520 1770 0 0 {name=l185 lab=ep2}
C {lab_pin.sym} 2480 1800 0 0 {name=l186 lab=t5}
C {lab_pin.sym} 2520 1830 0 0 {name=l187 lab=t2}
C {lab_pin.sym} 2520 1800 0 0 {name=l188 lab=vdd}
T {static enable: minimum size} 2560 1840 0 0 0.15 0.15 {}
C {nfet.sym} 0 2000 0 0 {name=N48 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n48\}"}
C {lab_pin.sym} 20 1970 0 0 {name=l189 lab=ep2}
C {lab_pin.sym} -20 2000 0 0 {name=l190 lab=t5}
C {lab_pin.sym} 20 2030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l192 lab=vss}
T {static enable: minimum size} 60 2040 0 0 0.15 0.15 {}
C {nfet.sym} 500 2000 0 0 {name=N49 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n49\}"}
C {lab_pin.sym} 520 1970 0 0 {name=l193 lab=en2}
C {lab_pin.sym} 480 2000 0 0 {name=l194 lab=t5}
C {lab_pin.sym} 520 2030 0 0 {name=l195 lab=t2}
C {lab_pin.sym} 520 2000 0 0 {name=l196 lab=vss}
T {static enable: minimum size} 560 2040 0 0 0.15 0.15 {}
C {pfet.sym} 1000 2000 0 0 {name=N50 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n50\}"}
C {lab_pin.sym} 1020 1970 0 0 {name=l197 lab=en2}
C {lab_pin.sym} 980 2000 0 0 {name=l198 lab=sb}
C {lab_pin.sym} 1020 2030 0 0 {name=l199 lab=t2}
C {lab_pin.sym} 1020 2000 0 0 {name=l200 lab=vdd}
T {static enable: minimum size} 1060 2040 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2000 0 0 {name=N51 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n51\}"}
C {lab_pin.sym} 1520 1970 0 0 {name=l201 lab=en2}
C {lab_pin.sym} 1480 2000 0 0 {name=l202 lab=sb}
C {lab_pin.sym} 1520 2030 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l204 lab=vss}
T {static enable: minimum size} 1560 2040 0 0 0.15 0.15 {}
C {nfet.sym} 2000 2000 0 0 {name=N52 model=nmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n52\}"}
C {lab_pin.sym} 2020 1970 0 0 {name=l205 lab=dn}
C {lab_pin.sym} 1980 2000 0 0 {name=l206 lab=inp}
C {lab_pin.sym} 2020 2030 0 0 {name=l207 lab=p2_0}
C {lab_pin.sym} 2020 2000 0 0 {name=l208 lab=vss}
T {trim leg: 4 fins beside the input pair} 2060 2040 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2000 0 0 {name=N53 model=nmos_lvt l=20n nfin=7 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n53\}"}
C {lab_pin.sym} 2520 1970 0 0 {name=l209 lab=p2_0}
C {lab_pin.sym} 2480 2000 0 0 {name=l210 lab=ep2}
C {lab_pin.sym} 2520 2030 0 0 {name=l211 lab=tail}
C {lab_pin.sym} 2520 2000 0 0 {name=l212 lab=vss}
T {leg switch: 7 fins, a little wider than its leg} 2560 2040 0 0 0.15 0.15 {}
C {nfet.sym} 0 2200 0 0 {name=N54 model=nmos_lvt l=20n nfin=4 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n54\}"}
C {lab_pin.sym} 20 2170 0 0 {name=l213 lab=dp}
C {lab_pin.sym} -20 2200 0 0 {name=l214 lab=inn}
C {lab_pin.sym} 20 2230 0 0 {name=l215 lab=n2_0}
C {lab_pin.sym} 20 2200 0 0 {name=l216 lab=vss}
T {trim leg: 4 fins beside the input pair} 60 2240 0 0 0.15 0.15 {}
C {nfet.sym} 500 2200 0 0 {name=N55 model=nmos_lvt l=20n nfin=7 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n55\}"}
C {lab_pin.sym} 520 2170 0 0 {name=l217 lab=n2_0}
C {lab_pin.sym} 480 2200 0 0 {name=l218 lab=en2}
C {lab_pin.sym} 520 2230 0 0 {name=l219 lab=tail}
C {lab_pin.sym} 520 2200 0 0 {name=l220 lab=vss}
T {leg switch: 7 fins, a little wider than its leg} 560 2240 0 0 0.15 0.15 {}
C {nfet.sym} 1000 2200 0 0 {name=N56 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n56\}"}
C {lab_pin.sym} 1020 2170 0 0 {name=l221 lab=ep3}
C {lab_pin.sym} 980 2200 0 0 {name=l222 lab=sb}
C {lab_pin.sym} 1020 2230 0 0 {name=l223 lab=t3}
C {lab_pin.sym} 1020 2200 0 0 {name=l224 lab=vss}
T {static enable: minimum size} 1060 2240 0 0 0.15 0.15 {}
C {pfet.sym} 1500 2200 0 0 {name=N57 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n57\}"}
C {lab_pin.sym} 1520 2170 0 0 {name=l225 lab=ep3}
C {lab_pin.sym} 1480 2200 0 0 {name=l226 lab=t5}
C {lab_pin.sym} 1520 2230 0 0 {name=l227 lab=t3}
C {lab_pin.sym} 1520 2200 0 0 {name=l228 lab=vdd}
T {static enable: minimum size} 1560 2240 0 0 0.15 0.15 {}
C {nfet.sym} 2000 2200 0 0 {name=N58 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n58\}"}
C {lab_pin.sym} 2020 2170 0 0 {name=l229 lab=ep3}
C {lab_pin.sym} 1980 2200 0 0 {name=l230 lab=t5}
C {lab_pin.sym} 2020 2230 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2020 2200 0 0 {name=l232 lab=vss}
T {static enable: minimum size} 2060 2240 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2200 0 0 {name=N59 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n59\}"}
C {lab_pin.sym} 2520 2170 0 0 {name=l233 lab=en3}
C {lab_pin.sym} 2480 2200 0 0 {name=l234 lab=t5}
C {lab_pin.sym} 2520 2230 0 0 {name=l235 lab=t3}
C {lab_pin.sym} 2520 2200 0 0 {name=l236 lab=vss}
T {static enable: minimum size} 2560 2240 0 0 0.15 0.15 {}
C {pfet.sym} 0 2400 0 0 {name=N60 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n60\}"}
C {lab_pin.sym} 20 2370 0 0 {name=l237 lab=en3}
C {lab_pin.sym} -20 2400 0 0 {name=l238 lab=sb}
C {lab_pin.sym} 20 2430 0 0 {name=l239 lab=t3}
C {lab_pin.sym} 20 2400 0 0 {name=l240 lab=vdd}
T {static enable: minimum size} 60 2440 0 0 0.15 0.15 {}
C {nfet.sym} 500 2400 0 0 {name=N61 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n61\}"}
C {lab_pin.sym} 520 2370 0 0 {name=l241 lab=en3}
C {lab_pin.sym} 480 2400 0 0 {name=l242 lab=sb}
C {lab_pin.sym} 520 2430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 520 2400 0 0 {name=l244 lab=vss}
T {static enable: minimum size} 560 2440 0 0 0.15 0.15 {}
C {nfet.sym} 1000 2400 0 0 {name=N62 model=nmos_lvt l=20n nfin=8 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n62\}"}
C {lab_pin.sym} 1020 2370 0 0 {name=l245 lab=dn}
C {lab_pin.sym} 980 2400 0 0 {name=l246 lab=inp}
C {lab_pin.sym} 1020 2430 0 0 {name=l247 lab=p3_0}
C {lab_pin.sym} 1020 2400 0 0 {name=l248 lab=vss}
T {trim leg: 8 fins beside the input pair} 1060 2440 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2400 0 0 {name=N63 model=nmos_lvt l=20n nfin=11 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n63\}"}
C {lab_pin.sym} 1520 2370 0 0 {name=l249 lab=p3_0}
C {lab_pin.sym} 1480 2400 0 0 {name=l250 lab=ep3}
C {lab_pin.sym} 1520 2430 0 0 {name=l251 lab=tail}
C {lab_pin.sym} 1520 2400 0 0 {name=l252 lab=vss}
T {leg switch: 11 fins, a little wider than its leg} 1560 2440 0 0 0.15 0.15 {}
C {nfet.sym} 2000 2400 0 0 {name=N64 model=nmos_lvt l=20n nfin=8 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n64\}"}
C {lab_pin.sym} 2020 2370 0 0 {name=l253 lab=dp}
C {lab_pin.sym} 1980 2400 0 0 {name=l254 lab=inn}
C {lab_pin.sym} 2020 2430 0 0 {name=l255 lab=n3_0}
C {lab_pin.sym} 2020 2400 0 0 {name=l256 lab=vss}
T {trim leg: 8 fins beside the input pair} 2060 2440 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2400 0 0 {name=N65 model=nmos_lvt l=20n nfin=11 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n65\}"}
C {lab_pin.sym} 2520 2370 0 0 {name=l257 lab=n3_0}
C {lab_pin.sym} 2480 2400 0 0 {name=l258 lab=en3}
C {lab_pin.sym} 2520 2430 0 0 {name=l259 lab=tail}
C {lab_pin.sym} 2520 2400 0 0 {name=l260 lab=vss}
T {leg switch: 11 fins, a little wider than its leg} 2560 2440 0 0 0.15 0.15 {}
C {nfet.sym} 0 2600 0 0 {name=N66 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n66\}"}
C {lab_pin.sym} 20 2570 0 0 {name=l261 lab=ep4}
C {lab_pin.sym} -20 2600 0 0 {name=l262 lab=sb}
C {lab_pin.sym} 20 2630 0 0 {name=l263 lab=t4}
C {lab_pin.sym} 20 2600 0 0 {name=l264 lab=vss}
T {static enable: minimum size} 60 2640 0 0 0.15 0.15 {}
C {pfet.sym} 500 2600 0 0 {name=N67 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n67\}"}
C {lab_pin.sym} 520 2570 0 0 {name=l265 lab=ep4}
C {lab_pin.sym} 480 2600 0 0 {name=l266 lab=t5}
C {lab_pin.sym} 520 2630 0 0 {name=l267 lab=t4}
C {lab_pin.sym} 520 2600 0 0 {name=l268 lab=vdd}
T {static enable: minimum size} 560 2640 0 0 0.15 0.15 {}
C {nfet.sym} 1000 2600 0 0 {name=N68 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n68\}"}
C {lab_pin.sym} 1020 2570 0 0 {name=l269 lab=ep4}
C {lab_pin.sym} 980 2600 0 0 {name=l270 lab=t5}
C {lab_pin.sym} 1020 2630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1020 2600 0 0 {name=l272 lab=vss}
T {static enable: minimum size} 1060 2640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2600 0 0 {name=N69 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n69\}"}
C {lab_pin.sym} 1520 2570 0 0 {name=l273 lab=en4}
C {lab_pin.sym} 1480 2600 0 0 {name=l274 lab=t5}
C {lab_pin.sym} 1520 2630 0 0 {name=l275 lab=t4}
C {lab_pin.sym} 1520 2600 0 0 {name=l276 lab=vss}
T {static enable: minimum size} 1560 2640 0 0 0.15 0.15 {}
C {pfet.sym} 2000 2600 0 0 {name=N70 model=pmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n70\}"}
C {lab_pin.sym} 2020 2570 0 0 {name=l277 lab=en4}
C {lab_pin.sym} 1980 2600 0 0 {name=l278 lab=sb}
C {lab_pin.sym} 2020 2630 0 0 {name=l279 lab=t4}
C {lab_pin.sym} 2020 2600 0 0 {name=l280 lab=vdd}
T {static enable: minimum size} 2060 2640 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2600 0 0 {name=N71 model=nmos_lvt l=20n nfin=1 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n71\}"}
C {lab_pin.sym} 2520 2570 0 0 {name=l281 lab=en4}
C {lab_pin.sym} 2480 2600 0 0 {name=l282 lab=sb}
C {lab_pin.sym} 2520 2630 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2520 2600 0 0 {name=l284 lab=vss}
T {static enable: minimum size} 2560 2640 0 0 0.15 0.15 {}
C {nfet.sym} 0 2800 0 0 {name=N72 model=nmos_lvt l=20n nfin=16 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n72\}"}
C {lab_pin.sym} 20 2770 0 0 {name=l285 lab=dn}
C {lab_pin.sym} -20 2800 0 0 {name=l286 lab=inp}
C {lab_pin.sym} 20 2830 0 0 {name=l287 lab=p4_0}
C {lab_pin.sym} 20 2800 0 0 {name=l288 lab=vss}
T {trim leg: 16 fins beside the input pair} 60 2840 0 0 0.15 0.15 {}
C {nfet.sym} 500 2800 0 0 {name=N73 model=nmos_lvt l=20n nfin=19 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n73\}"}
C {lab_pin.sym} 520 2770 0 0 {name=l289 lab=p4_0}
C {lab_pin.sym} 480 2800 0 0 {name=l290 lab=ep4}
C {lab_pin.sym} 520 2830 0 0 {name=l291 lab=tail}
C {lab_pin.sym} 520 2800 0 0 {name=l292 lab=vss}
T {leg switch: 19 fins, a little wider than its leg} 560 2840 0 0 0.15 0.15 {}
C {nfet.sym} 1000 2800 0 0 {name=N74 model=nmos_lvt l=20n nfin=16 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n74\}"}
C {lab_pin.sym} 1020 2770 0 0 {name=l293 lab=dp}
C {lab_pin.sym} 980 2800 0 0 {name=l294 lab=inn}
C {lab_pin.sym} 1020 2830 0 0 {name=l295 lab=n4_0}
C {lab_pin.sym} 1020 2800 0 0 {name=l296 lab=vss}
T {trim leg: 16 fins beside the input pair} 1060 2840 0 0 0.15 0.15 {}
C {nfet.sym} 1500 2800 0 0 {name=N75 model=nmos_lvt l=20n nfin=19 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n75\}"}
C {lab_pin.sym} 1520 2770 0 0 {name=l297 lab=n4_0}
C {lab_pin.sym} 1480 2800 0 0 {name=l298 lab=en4}
C {lab_pin.sym} 1520 2830 0 0 {name=l299 lab=tail}
C {lab_pin.sym} 1520 2800 0 0 {name=l300 lab=vss}
T {leg switch: 19 fins, a little wider than its leg} 1560 2840 0 0 0.15 0.15 {}
T {wire load on every internal net} 0 3080 0 0 0.4 0.4 {}
C {capa.sym} 0 3200 0 0 {name=C1 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 3170 0 0 {name=l301 lab=dn}
C {lab_pin.sym} 0 3230 0 0 {name=l302 lab=vss}
C {capa.sym} 150 3200 0 0 {name=C2 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 150 3170 0 0 {name=l303 lab=dp}
C {lab_pin.sym} 150 3230 0 0 {name=l304 lab=vss}
C {capa.sym} 300 3200 0 0 {name=C3 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 300 3170 0 0 {name=l305 lab=en0}
C {lab_pin.sym} 300 3230 0 0 {name=l306 lab=vss}
C {capa.sym} 450 3200 0 0 {name=C4 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 450 3170 0 0 {name=l307 lab=en1}
C {lab_pin.sym} 450 3230 0 0 {name=l308 lab=vss}
C {capa.sym} 600 3200 0 0 {name=C5 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 3170 0 0 {name=l309 lab=en2}
C {lab_pin.sym} 600 3230 0 0 {name=l310 lab=vss}
C {capa.sym} 750 3200 0 0 {name=C6 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 750 3170 0 0 {name=l311 lab=en3}
C {lab_pin.sym} 750 3230 0 0 {name=l312 lab=vss}
C {capa.sym} 900 3200 0 0 {name=C7 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 900 3170 0 0 {name=l313 lab=en4}
C {lab_pin.sym} 900 3230 0 0 {name=l314 lab=vss}
C {capa.sym} 1050 3200 0 0 {name=C8 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1050 3170 0 0 {name=l315 lab=ep0}
C {lab_pin.sym} 1050 3230 0 0 {name=l316 lab=vss}
C {capa.sym} 1200 3200 0 0 {name=C9 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 3170 0 0 {name=l317 lab=ep1}
C {lab_pin.sym} 1200 3230 0 0 {name=l318 lab=vss}
C {capa.sym} 1350 3200 0 0 {name=C10 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1350 3170 0 0 {name=l319 lab=ep2}
C {lab_pin.sym} 1350 3230 0 0 {name=l320 lab=vss}
C {capa.sym} 1500 3200 0 0 {name=C11 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1500 3170 0 0 {name=l321 lab=ep3}
C {lab_pin.sym} 1500 3230 0 0 {name=l322 lab=vss}
C {capa.sym} 1650 3200 0 0 {name=C12 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1650 3170 0 0 {name=l323 lab=ep4}
C {lab_pin.sym} 1650 3230 0 0 {name=l324 lab=vss}
C {capa.sym} 0 3350 0 0 {name=C13 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 3320 0 0 {name=l325 lab=n0_0}
C {lab_pin.sym} 0 3380 0 0 {name=l326 lab=vss}
C {capa.sym} 150 3350 0 0 {name=C14 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 150 3320 0 0 {name=l327 lab=n1_0}
C {lab_pin.sym} 150 3380 0 0 {name=l328 lab=vss}
C {capa.sym} 300 3350 0 0 {name=C15 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 300 3320 0 0 {name=l329 lab=n2_0}
C {lab_pin.sym} 300 3380 0 0 {name=l330 lab=vss}
C {capa.sym} 450 3350 0 0 {name=C16 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 450 3320 0 0 {name=l331 lab=n3_0}
C {lab_pin.sym} 450 3380 0 0 {name=l332 lab=vss}
C {capa.sym} 600 3350 0 0 {name=C17 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 600 3320 0 0 {name=l333 lab=n4_0}
C {lab_pin.sym} 600 3380 0 0 {name=l334 lab=vss}
C {capa.sym} 750 3350 0 0 {name=C18 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 750 3320 0 0 {name=l335 lab=p0_0}
C {lab_pin.sym} 750 3380 0 0 {name=l336 lab=vss}
C {capa.sym} 900 3350 0 0 {name=C19 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 900 3320 0 0 {name=l337 lab=p1_0}
C {lab_pin.sym} 900 3380 0 0 {name=l338 lab=vss}
C {capa.sym} 1050 3350 0 0 {name=C20 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1050 3320 0 0 {name=l339 lab=p2_0}
C {lab_pin.sym} 1050 3380 0 0 {name=l340 lab=vss}
C {capa.sym} 1200 3350 0 0 {name=C21 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1200 3320 0 0 {name=l341 lab=p3_0}
C {lab_pin.sym} 1200 3380 0 0 {name=l342 lab=vss}
C {capa.sym} 1350 3350 0 0 {name=C22 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1350 3320 0 0 {name=l343 lab=p4_0}
C {lab_pin.sym} 1350 3380 0 0 {name=l344 lab=vss}
C {capa.sym} 1500 3350 0 0 {name=C23 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1500 3320 0 0 {name=l345 lab=sb}
C {lab_pin.sym} 1500 3380 0 0 {name=l346 lab=vss}
C {capa.sym} 1650 3350 0 0 {name=C24 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 1650 3320 0 0 {name=l347 lab=tail}
C {lab_pin.sym} 1650 3380 0 0 {name=l348 lab=vss}
C {capa.sym} 0 3500 0 0 {name=C25 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 0 3470 0 0 {name=l349 lab=xn}
C {lab_pin.sym} 0 3530 0 0 {name=l350 lab=vss}
C {capa.sym} 150 3500 0 0 {name=C26 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 150 3470 0 0 {name=l351 lab=xnb}
C {lab_pin.sym} 150 3530 0 0 {name=l352 lab=vss}
C {capa.sym} 300 3500 0 0 {name=C27 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 300 3470 0 0 {name=l353 lab=xp}
C {lab_pin.sym} 300 3530 0 0 {name=l354 lab=vss}
C {capa.sym} 450 3500 0 0 {name=C28 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 450 3470 0 0 {name=l355 lab=xpb}
C {lab_pin.sym} 450 3530 0 0 {name=l356 lab=vss}
C {nfet.sym} 0 3800 0 0 {name=N76 model=nmos_lvt l=20n nfin=2 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n76\}"}
C {lab_pin.sym} 20 3770 0 0 {name=l357 lab=q}
C {lab_pin.sym} -20 3800 0 0 {name=l358 lab=rst}
C {lab_pin.sym} 20 3830 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 20 3800 0 0 {name=l360 lab=vss}
T {reset: clears q, 2 fins against the 1-fin keeper} -20 3840 0 0 0.15 0.15 {}
C {nfet.sym} 500 3800 0 0 {name=N77 model=nmos_lvt l=20n nfin=2 format="@name @pinlist @model l=@l nfin=@nfin delvtrand=\{dvt_n77\}"}
C {lab_pin.sym} 520 3770 0 0 {name=l361 lab=qb}
C {lab_pin.sym} 480 3800 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 520 3830 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 520 3800 0 0 {name=l364 lab=vss}
T {dummy, off: loads qb as N76 loads q, so the latch stays balanced} 480 3840 0 0 0.15 0.15 {}
