v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ck_en dir=in}
L 4 -80 40 -60 40 {}
T {ck_en} -55 34 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=ck dir=out}
L 4 60 40 80 40 {}
T {ck} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=ckb dir=out}
L 4 60 60 80 60 {}
T {ckb} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=ckd dir=out}
L 4 60 80 80 80 {}
T {ckd} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=ckdb dir=out}
L 4 60 100 80 100 {}
T {ckdb} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vdd dir=inout}
L 4 60 120 80 120 {}
T {vdd} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
L 4 60 140 80 140 {}
T {vss} 55 134 0 1 0.15 0.15 {}
T {@symname} 0 185 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
