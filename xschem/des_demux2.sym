v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
L 4 -80 0 -60 0 {}
T {d} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ck dir=in}
L 4 -80 20 -60 20 {}
T {ck} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ckb dir=in}
L 4 -80 40 -60 40 {}
T {ckb} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst dir=in}
L 4 -80 60 -60 60 {}
T {rst} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rst_n dir=in}
L 4 -80 80 -60 80 {}
T {rst_n} -55 74 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=q0 dir=out}
L 4 60 60 80 60 {}
T {q0} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=q1 dir=out}
L 4 60 80 80 80 {}
T {q1} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
L 4 60 100 80 100 {}
T {vdd} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
L 4 60 120 80 120 {}
T {vss} 55 114 0 1 0.15 0.15 {}
T {@symname} 0 165 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
