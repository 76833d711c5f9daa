v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname n=@n"
template="name=X1 n=1"}
V {}
S {}
E {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pu_en dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=pd_enb dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {d} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {pu_en} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {pd_enb} -55 4 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {out} 55 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
T {vdd} 55 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
T {vss} 55 4 0 1 0.15 0.15 {}
T {@symname} -30 55 0 0 0.2 0.2 {}
T {@name} -30 -75 0 0 0.2 0.2 {}
