* a sampler whose input device has no offset parameter
.subckt sa_sampler inp inn q vdd vss dvt_n1=0
N1 q inp vss vss nmos_lvt l=20n nfin=16
.ends
