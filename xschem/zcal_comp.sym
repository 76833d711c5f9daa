v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=swap dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
P 4 5 -60 -60 60 -60 60 40 -60 40 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {inp} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {swap} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {clk} -55 14 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {out} 55 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {vdd} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {vss} 55 -6 0 1 0.15 0.15 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -85 0 0 0.2 0.2 {}
