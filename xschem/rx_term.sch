v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -500 0 0 {name=N1 model=pmos_lvt l=20n nfin="2"}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=enb1}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {static enable, fanout about 8 a stage} 60 -520 0 0 0.2 0.2 {}
C {nfet.sym} 0 -400 0 0 {name=N2 model=nmos_lvt l=20n nfin="2"}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=enb1}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
T {static enable, fanout about 8 a stage} 60 -420 0 0 0.2 0.2 {}
C {pfet.sym} 300 -500 0 0 {name=N3 model=pmos_lvt l=20n nfin="16"}
C {lab_pin.sym} 320 -530 0 1 {name=l9 lab=en2}
C {lab_pin.sym} 280 -500 0 0 {name=l10 lab=enb1}
C {lab_pin.sym} 320 -470 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l12 lab=vdd}
T {fanout 8} 360 -520 0 0 0.2 0.2 {}
C {nfet.sym} 300 -400 0 0 {name=N4 model=nmos_lvt l=20n nfin="16"}
C {lab_pin.sym} 320 -430 0 1 {name=l13 lab=en2}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=enb1}
C {lab_pin.sym} 320 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -400 0 1 {name=l16 lab=vss}
T {fanout 8} 360 -420 0 0 0.2 0.2 {}
C {pfet.sym} 600 -500 0 0 {name=N5 model=pmos_lvt l=20n nfin="128"}
C {lab_pin.sym} 620 -530 0 1 {name=l17 lab=gate}
C {lab_pin.sym} 580 -500 0 0 {name=l18 lab=en2}
C {lab_pin.sym} 620 -470 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -500 0 1 {name=l20 lab=vdd}
T {fanout 8} 660 -520 0 0 0.2 0.2 {}
C {nfet.sym} 600 -400 0 0 {name=N6 model=nmos_lvt l=20n nfin="128"}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=en2}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vss}
T {fanout 8} 660 -420 0 0 0.2 0.2 {}
T {gate is high when en is low} 600 -340 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=R1 m=1 value="\{46.2*rscale\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l25 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l26 lab=leg_p}
C {nfet.sym} 200 100 0 0 {name=N7 model=nmos_lvt l=20n nfin="3600"}
C {lab_pin.sym} 220 70 0 1 {name=l27 lab=leg_p}
C {lab_pin.sym} 180 100 0 0 {name=l28 lab=gate_n}
C {lab_pin.sym} 220 130 0 1 {name=l29 lab=ct}
C {lab_pin.sym} 220 100 0 1 {name=l30 lab=vss}
T {switch at mid-rail, about 3.6 ohm or 7 % of the leg at tt} 260 80 0 0 0.2 0.2 {}
C {res.sym} 0 300 0 0 {name=R2 m=1 value="\{46.2*rscale\}"}
C {lab_pin.sym} 0 270 0 1 {name=l31 lab=inn}
C {lab_pin.sym} 0 330 0 1 {name=l32 lab=leg_n}
T {leg resistor set below 50 ohm so that the switch completes the leg} 30 290 0 0 0.2 0.2 {}
C {nfet.sym} 200 400 0 0 {name=N8 model=nmos_lvt l=20n nfin="3600"}
C {lab_pin.sym} 220 370 0 1 {name=l33 lab=leg_n}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=gate_n}
C {lab_pin.sym} 220 430 0 1 {name=l35 lab=ct}
C {lab_pin.sym} 220 400 0 1 {name=l36 lab=vss}
T {as N7} 260 380 0 0 0.2 0.2 {}
C {pfet.sym} 600 100 0 0 {name=N9 model=pmos_lvt l=20n nfin="128"}
C {lab_pin.sym} 620 70 0 1 {name=l37 lab=gate_n}
C {lab_pin.sym} 580 100 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 620 130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 100 0 1 {name=l40 lab=vdd}
T {static, drives the gates of both switches} 660 80 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=N10 model=nmos_lvt l=20n nfin="128"}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=gate_n}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vss}
T {static, drives the gates of both switches} 660 180 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value="\{300f*cscale\}"}
C {lab_pin.sym} 0 670 0 1 {name=l45 lab=ct}
C {lab_pin.sym} 0 730 0 1 {name=l46 lab=vss}
T {300 fF on-die decoupling} 30 690 0 0 0.2 0.2 {}
C {res.sym} 300 600 0 0 {name=R3 m=1 value="\{40k*rscale\}"}
C {lab_pin.sym} 300 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 300 630 0 1 {name=l48 lab=ct}
T {weak divider, about 9 uA} 330 590 0 0 0.2 0.2 {}
C {res.sym} 300 800 0 0 {name=R4 m=1 value="\{40k*rscale\}"}
C {lab_pin.sym} 300 770 0 1 {name=l49 lab=ct}
C {lab_pin.sym} 300 830 0 1 {name=l50 lab=vss}
C {iopin.sym} -400 1000 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 1040 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 1080 0 0 {name=p3 lab=en}
C {iopin.sym} -400 1120 0 0 {name=p4 lab=ct}
C {iopin.sym} -400 1160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 1200 0 0 {name=p6 lab=vss}
C {capa.sym} -200 1000 0 0 {name=C2 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} -200 970 0 1 {name=l51 lab=enb1}
C {lab_pin.sym} -200 1030 0 1 {name=l52 lab=vss}
C {capa.sym} -80 1000 0 0 {name=C3 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} -80 970 0 1 {name=l53 lab=en2}
C {lab_pin.sym} -80 1030 0 1 {name=l54 lab=vss}
C {capa.sym} 40 1000 0 0 {name=C4 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 40 970 0 1 {name=l55 lab=gate}
C {lab_pin.sym} 40 1030 0 1 {name=l56 lab=vss}
C {capa.sym} 160 1000 0 0 {name=C5 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 160 970 0 1 {name=l57 lab=gate_n}
C {lab_pin.sym} 160 1030 0 1 {name=l58 lab=vss}
C {capa.sym} 280 1000 0 0 {name=C6 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 280 970 0 1 {name=l59 lab=leg_p}
C {lab_pin.sym} 280 1030 0 1 {name=l60 lab=vss}
C {capa.sym} 400 1000 0 0 {name=C7 m=1 value="\{0.15f*cscale*wire_scale\}"}
C {lab_pin.sym} 400 970 0 1 {name=l61 lab=leg_n}
C {lab_pin.sym} 400 1030 0 1 {name=l62 lab=vss}
