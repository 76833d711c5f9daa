v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1 dvt_n1=0 dvt_n2=0 dvt_n3=0 dvt_n4=0 dvt_n5=0 dvt_n6=0 dvt_n7=0 dvt_n8=0 dvt_n9=0 dvt_n10=0 dvt_n11=0 dvt_n12=0 dvt_n13=0 dvt_n14=0 dvt_n15=0 dvt_n16=0 dvt_n17=0 dvt_n18=0 dvt_n19=0 dvt_n20=0 dvt_n21=0 dvt_n22=0 dvt_n23=0 dvt_n24=0 dvt_n25=0 dvt_n26=0 dvt_n27=0 dvt_n28=0 dvt_n29=0 dvt_n30=0 dvt_n31=0 dvt_n32=0 dvt_n33=0 dvt_n34=0 dvt_n35=0 dvt_n36=0 dvt_n37=0 dvt_n38=0 dvt_n39=0 dvt_n40=0 dvt_n41=0 dvt_n42=0 dvt_n43=0 dvt_n44=0 dvt_n45=0 dvt_n46=0 dvt_n47=0 dvt_n48=0 dvt_n49=0 dvt_n50=0 dvt_n51=0 dvt_n52=0 dvt_n53=0 dvt_n54=0 dvt_n55=0 dvt_n56=0 dvt_n57=0 dvt_n58=0 dvt_n59=0 dvt_n60=0 dvt_n61=0 dvt_n62=0 dvt_n63=0 dvt_n64=0 dvt_n65=0 dvt_n66=0 dvt_n67=0 dvt_n68=0 dvt_n69=0 dvt_n70=0 dvt_n71=0 dvt_n72=0 dvt_n73=0 dvt_n74=0 dvt_n75=0 dvt_n76=0 dvt_n77=0"}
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
B 5 -102.5 77.5 -97.5 82.5 {name=rst dir=in}
L 4 -100 80 -80 80 {}
T {rst} -75 74 0 0 0.15 0.15 {}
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
