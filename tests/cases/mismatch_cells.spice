* two cells, the sampler's parameter list continued on a second line
.subckt other a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2
.ends
.subckt sa_sampler inp inn clk q vdd vss dvt_n1=0 dvt_n2=0
+ dvt_n10=0
N10 q clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dvt_n10}
N2 x inn q vss nmos_lvt l=20n nfin=4
+ delvtrand={dvt_n2}
N1 x inp vss vss nmos_lvt l=20n nfin=16 delvtrand={dvt_n1}
C1 x vss {0.15f*cscale*wire_scale}
.ends
