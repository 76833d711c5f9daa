v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname n=@n"
template="name=X1 n=1"}
V {}
S {}
E {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=dm dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=sel dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=cpu dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=cpd dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=out dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=vdd dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=vss dir=inout}
P 4 5 -60 -70 60 -70 60 70 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
T {d} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
T {dm} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {sel} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {en} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {cpu} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {cpd} -55 44 0 0 0.15 0.15 {}
L 4 60 -50 80 -50 {}
T {out} 55 -56 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {vdd} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {vss} 55 -16 0 1 0.15 0.15 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
T {@name} -30 -95 0 0 0.2 0.2 {}
