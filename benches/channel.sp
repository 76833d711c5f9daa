* package channels: Sdd21, pulse response and crosstalk of the short and long traces

.include channel/channel_short.sp
.include channel/channel_long.sp

* Each channel is placed twice. In the first copy the victim pair is driven
* and the aggressors are terminated, in the second the two aggressor pairs are
* driven in step and the victim is terminated. Every line end sees 50 ohm.

* short trace, victim driven
vsp ssp 0 dc 0 ac 0.5 pulse(0 0.5 20p 15p 15p 47.5p 10n)
vsn ssn 0 dc 0 ac -0.5 pulse(0 -0.5 20p 15p 15p 47.5p 10n)
rsp ssp s_vp_in 50
rsn ssn s_vn_in 50
xshort s_vp_in s_vn_in s_vp_out s_vn_out s_a1p_in s_a1n_in s_a1p_out s_a1n_out
+ s_a2p_in s_a2n_in s_a2p_out s_a2n_out channel_short
rs1 s_vp_out 0 50
rs2 s_vn_out 0 50
rs3 s_a1p_in 0 50
rs4 s_a1n_in 0 50
rs5 s_a1p_out 0 50
rs6 s_a1n_out 0 50
rs7 s_a2p_in 0 50
rs8 s_a2n_in 0 50
rs9 s_a2p_out 0 50
rs10 s_a2n_out 0 50

* long trace, victim driven
vlp slp 0 dc 0 ac 0.5 pulse(0 0.5 20p 15p 15p 47.5p 10n)
vln sln 0 dc 0 ac -0.5 pulse(0 -0.5 20p 15p 15p 47.5p 10n)
rlp slp l_vp_in 50
rln sln l_vn_in 50
xlong l_vp_in l_vn_in l_vp_out l_vn_out l_a1p_in l_a1n_in l_a1p_out l_a1n_out
+ l_a2p_in l_a2n_in l_a2p_out l_a2n_out channel_long
rl1 l_vp_out 0 50
rl2 l_vn_out 0 50
rl3 l_a1p_in 0 50
rl4 l_a1n_in 0 50
rl5 l_a1p_out 0 50
rl6 l_a1n_out 0 50
rl7 l_a2p_in 0 50
rl8 l_a2n_in 0 50
rl9 l_a2p_out 0 50
rl10 l_a2n_out 0 50

* short trace, aggressors driven with a step
vxs1p xs1p 0 pulse(0 0.5 20p 15p 15p 10n 20n)
vxs1n xs1n 0 pulse(0 -0.5 20p 15p 15p 10n 20n)
vxs2p xs2p 0 pulse(0 0.5 20p 15p 15p 10n 20n)
vxs2n xs2n 0 pulse(0 -0.5 20p 15p 15p 10n 20n)
rxs1p xs1p xs_a1p_in 50
rxs1n xs1n xs_a1n_in 50
rxs2p xs2p xs_a2p_in 50
rxs2n xs2n xs_a2n_in 50
xshortx xs_vp_in xs_vn_in xs_vp_out xs_vn_out xs_a1p_in xs_a1n_in xs_a1p_out xs_a1n_out
+ xs_a2p_in xs_a2n_in xs_a2p_out xs_a2n_out channel_short
rxs3 xs_vp_in 0 50
rxs4 xs_vn_in 0 50
rxs5 xs_vp_out 0 50
rxs6 xs_vn_out 0 50
rxs7 xs_a1p_out 0 50
rxs8 xs_a1n_out 0 50
rxs9 xs_a2p_out 0 50
rxs10 xs_a2n_out 0 50

* long trace, aggressors driven with a step
vxl1p xl1p 0 pulse(0 0.5 20p 15p 15p 10n 20n)
vxl1n xl1n 0 pulse(0 -0.5 20p 15p 15p 10n 20n)
vxl2p xl2p 0 pulse(0 0.5 20p 15p 15p 10n 20n)
vxl2n xl2n 0 pulse(0 -0.5 20p 15p 15p 10n 20n)
rxl1p xl1p xl_a1p_in 50
rxl1n xl1n xl_a1n_in 50
rxl2p xl2p xl_a2p_in 50
rxl2n xl2n xl_a2n_in 50
xlongx xl_vp_in xl_vn_in xl_vp_out xl_vn_out xl_a1p_in xl_a1n_in xl_a1p_out xl_a1n_out
+ xl_a2p_in xl_a2n_in xl_a2p_out xl_a2n_out channel_long
rxl3 xl_vp_in 0 50
rxl4 xl_vn_in 0 50
rxl5 xl_vp_out 0 50
rxl6 xl_vn_out 0 50
rxl7 xl_a1p_out 0 50
rxl8 xl_a1n_out 0 50
rxl9 xl_a2p_out 0 50
rxl10 xl_a2n_out 0 50

.options klu

.control
set wr_singlescale
set wr_vecnames

* Sdd21 from DC in 0.1 GHz steps, so the inverse FFT window is 10 ns
ac lin 1001 0 100G
let s_pr = real(v(s_vp_out))
let s_pi = imag(v(s_vp_out))
let s_nr = real(v(s_vn_out))
let s_ni = imag(v(s_vn_out))
let s_sp = real(v(ssp))
let s_sn = real(v(ssn))
let l_pr = real(v(l_vp_out))
let l_pi = imag(v(l_vp_out))
let l_nr = real(v(l_vn_out))
let l_ni = imag(v(l_vn_out))
let l_sp = real(v(slp))
let l_sn = real(v(sln))
wrdata channel_ac.txt s_pr s_pi s_nr s_ni s_sp s_sn l_pr l_pi l_nr l_ni l_sp l_sn

* pulse and crosstalk
tran 0.5p 2n 0 0.5p
let s_src = v(ssp) - v(ssn)
let s_out = v(s_vp_out) - v(s_vn_out)
let l_src = v(slp) - v(sln)
let l_out = v(l_vp_out) - v(l_vn_out)
let xs_agg = v(xs1p) - v(xs1n)
let xs_near = v(xs_vp_in) - v(xs_vn_in)
let xs_far = v(xs_vp_out) - v(xs_vn_out)
let xl_agg = v(xl1p) - v(xl1n)
let xl_near = v(xl_vp_in) - v(xl_vn_in)
let xl_far = v(xl_vp_out) - v(xl_vn_out)
wrdata channel_tran.txt s_src s_out l_src l_out xs_agg xs_near xs_far xl_agg xl_near xl_far

echo LANE_RUN_COMPLETE
.endc

.end
