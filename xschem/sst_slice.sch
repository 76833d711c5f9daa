v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up gate, NAND2} 0 -1000 0 0 0.2 0.2 {}
C {pfet.sym} 0 -900 0 0 {name=N1 model=pmos_lvt l=20n nfin="\{4*n\}"}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=pg}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vdd}
T {fast turn-off of the pull-up} 60 -920 0 0 0.2 0.2 {}
C {pfet.sym} 300 -900 0 0 {name=N2 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 320 -930 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 280 -900 0 0 {name=l6 lab=pu_en}
C {lab_pin.sym} 320 -870 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -900 0 1 {name=l8 lab=vdd}
T {static hold, minimum size} 360 -920 0 0 0.2 0.2 {}
C {nfet.sym} 0 -800 0 0 {name=N3 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 20 -830 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -20 -800 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 -770 0 1 {name=l11 lab=nand_s}
C {lab_pin.sym} 20 -800 0 1 {name=l12 lab=vss}
T {stacked, so the pull-up turns on late} 60 -820 0 0 0.2 0.2 {}
C {nfet.sym} 300 -800 0 0 {name=N4 model=nmos_lvt l=20n nfin="\{2*n\}"}
T {enable 2 fins, an earlier turn-on at no cost on d} 360 -820 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -830 0 1 {name=l13 lab=nand_s}
C {lab_pin.sym} 280 -800 0 0 {name=l14 lab=pu_en}
C {lab_pin.sym} 320 -770 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -800 0 1 {name=l16 lab=vss}
T {pull-down gate, NOR2} 600 -1000 0 0 0.2 0.2 {}
C {pfet.sym} 600 -900 0 0 {name=N5 model=pmos_lvt l=20n nfin="\{2*n\}"}
T {enable 2 fins, an earlier turn-on at no cost on d} 660 -920 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -930 0 1 {name=l17 lab=nor_s}
C {lab_pin.sym} 580 -900 0 0 {name=l18 lab=pd_enb}
C {lab_pin.sym} 620 -870 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -900 0 1 {name=l20 lab=vdd}
C {pfet.sym} 900 -900 0 0 {name=N6 model=pmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 920 -930 0 1 {name=l21 lab=ng}
C {lab_pin.sym} 880 -900 0 0 {name=l22 lab=d}
C {lab_pin.sym} 920 -870 0 1 {name=l23 lab=nor_s}
C {lab_pin.sym} 920 -900 0 1 {name=l24 lab=vdd}
T {stacked, so the pull-down turns on late} 960 -920 0 0 0.2 0.2 {}
C {nfet.sym} 600 -800 0 0 {name=N7 model=nmos_lvt l=20n nfin="\{3*n\}"}
C {lab_pin.sym} 620 -830 0 1 {name=l25 lab=ng}
C {lab_pin.sym} 580 -800 0 0 {name=l26 lab=d}
C {lab_pin.sym} 620 -770 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -800 0 1 {name=l28 lab=vss}
T {fast turn-off of the pull-down} 660 -820 0 0 0.2 0.2 {}
C {nfet.sym} 900 -800 0 0 {name=N8 model=nmos_lvt l=20n nfin="\{1*n\}"}
C {lab_pin.sym} 920 -830 0 1 {name=l29 lab=ng}
C {lab_pin.sym} 880 -800 0 0 {name=l30 lab=pd_enb}
C {lab_pin.sym} 920 -770 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 -800 0 1 {name=l32 lab=vss}
T {static hold, minimum size} 960 -820 0 0 0.2 0.2 {}
T {output pair} 0 -600 0 0 0.2 0.2 {}
C {pfet.sym} 0 -500 0 0 {name=N9 model=pmos_lvt l=20n nfin="\{8*n\}"}
C {lab_pin.sym} 20 -530 0 1 {name=l33 lab=mid}
C {lab_pin.sym} -20 -500 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 -470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l36 lab=vdd}
T {about 30 % of the unit at the high level} 60 -520 0 0 0.2 0.2 {}
C {nfet.sym} 0 -400 0 0 {name=N10 model=nmos_lvt l=20n nfin="\{6*n\}"}
C {lab_pin.sym} 20 -430 0 1 {name=l37 lab=mid}
C {lab_pin.sym} -20 -400 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 20 -370 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l40 lab=vss}
T {matches the pmos at the low level} 60 -420 0 0 0.2 0.2 {}
C {res.sym} 400 -450 0 0 {name=R1 m=1 value="\{2650*rscale/n\}"}
C {lab_pin.sym} 400 -480 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 400 -420 0 1 {name=l42 lab=out}
T {about 70 % of the unit, so the resistor sets the impedance} 430 -460 0 0 0.2 0.2 {}
T {wiring grows with the group, 0.15 fF a unit on every internal net} -400 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=pu_en}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=pd_enb}
C {opin.sym} -400 20 0 0 {name=p4 lab=out}
C {iopin.sym} -400 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vss}
C {capa.sym} -200 200 0 0 {name=C1 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -200 170 0 1 {name=l43 lab=pg}
C {lab_pin.sym} -200 230 0 1 {name=l44 lab=vss}
C {capa.sym} -80 200 0 0 {name=C2 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} -80 170 0 1 {name=l45 lab=ng}
C {lab_pin.sym} -80 230 0 1 {name=l46 lab=vss}
C {capa.sym} 40 200 0 0 {name=C3 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 40 170 0 1 {name=l47 lab=mid}
C {lab_pin.sym} 40 230 0 1 {name=l48 lab=vss}
C {capa.sym} 160 200 0 0 {name=C4 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 160 170 0 1 {name=l49 lab=nand_s}
C {lab_pin.sym} 160 230 0 1 {name=l50 lab=vss}
C {capa.sym} 280 200 0 0 {name=C5 m=1 value="\{0.15f*n*cscale*wire_scale\}"}
C {lab_pin.sym} 280 170 0 1 {name=l51 lab=nor_s}
C {lab_pin.sym} 280 230 0 1 {name=l52 lab=vss}
T {the enables run along the group's n units, 30 um of column for 142 units} -400 300 0 0 0.2 0.2 {}
C {capa.sym} -200 400 0 0 {name=C6 m=1 value="\{0.2f*0.21*n*cscale*wire_scale\}"}
C {lab_pin.sym} -200 370 0 1 {name=l53 lab=pu_en}
C {lab_pin.sym} -200 430 0 1 {name=l54 lab=vss}
C {capa.sym} -80 400 0 0 {name=C7 m=1 value="\{0.2f*0.21*n*cscale*wire_scale\}"}
C {lab_pin.sym} -80 370 0 1 {name=l55 lab=pd_enb}
C {lab_pin.sym} -80 430 0 1 {name=l56 lab=vss}
