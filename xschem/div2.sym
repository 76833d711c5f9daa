v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ck dir=in}
L 4 -80 -80 -60 -80 {}
T {ck} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ckb dir=in}
L 4 -80 -60 -60 -60 {}
T {ckb} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rst_n dir=in}
L 4 -80 -40 -60 -40 {}
T {rst_n} -55 -45 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=i dir=out}
L 4 60 -80 80 -80 {}
T {i} 55 -85 0 0 0.15 0.15 {hcenter=false}
B 5 77.5 -62.5 82.5 -57.5 {name=ib dir=out}
L 4 60 -60 80 -60 {}
T {ib} 55 -65 0 0 0.15 0.15 {hcenter=false}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
L 4 60 -40 80 -40 {}
T {q} 55 -45 0 0 0.15 0.15 {hcenter=false}
B 5 77.5 -22.5 82.5 -17.5 {name=qb dir=out}
L 4 60 -20 80 -20 {}
T {qb} 55 -25 0 0 0.15 0.15 {hcenter=false}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {@symname} -30 -140 0 0 0.2 0.2 {}
T {@name} -30 125 0 0 0.2 0.2 {}
