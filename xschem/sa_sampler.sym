v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
L 4 -100 -100 -80 -100 {}
T {inp} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
L 4 -100 -80 -80 -80 {}
T {inn} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
L 4 -100 -60 -80 -60 {}
T {clk} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t0 dir=in}
L 4 -100 -40 -80 -40 {}
T {t0} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t1 dir=in}
L 4 -100 -20 -80 -20 {}
T {t1} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=t2 dir=in}
L 4 -100 0 -80 0 {}
T {t2} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t3 dir=in}
L 4 -100 20 -80 20 {}
T {t3} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t4 dir=in}
L 4 -100 40 -80 40 {}
T {t4} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t5 dir=in}
L 4 -100 60 -80 60 {}
T {t5} -75 54 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
L 4 80 -20 100 -20 {}
T {q} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out}
L 4 80 20 100 20 {}
T {qb} 75 14 0 1 0.15 0.15 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {sa_sampler} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 0 0 0 0.2 0.2 {}
