v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 60 -180 60 180 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=d0 dir=in}
L 4 -80 -160 -60 -160 {}
T {d0} -55 -165 0 0 0.15 0.15 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=d1 dir=in}
L 4 -80 -140 -60 -140 {}
T {d1} -55 -145 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=d2 dir=in}
L 4 -80 -120 -60 -120 {}
T {d2} -55 -125 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=d3 dir=in}
L 4 -80 -100 -60 -100 {}
T {d3} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ck0 dir=in}
L 4 -80 -80 -60 -80 {}
T {ck0} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ck1 dir=in}
L 4 -80 -60 -60 -60 {}
T {ck1} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ck2 dir=in}
L 4 -80 -40 -60 -40 {}
T {ck2} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ck3 dir=in}
L 4 -80 -20 -60 -20 {}
T {ck3} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -162.5 82.5 -157.5 {name=y dir=out}
L 4 60 -160 80 -160 {}
T {y} 55 -165 0 0 0.15 0.15 {hcenter=false}
B 5 77.5 -142.5 82.5 -137.5 {name=yb dir=out}
L 4 60 -140 80 -140 {}
T {yb} 55 -145 0 0 0.15 0.15 {hcenter=false}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 -200 0 -180 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {@symname} -30 -220 0 0 0.2 0.2 {}
T {@name} -30 205 0 0 0.2 0.2 {}
