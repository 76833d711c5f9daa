* Behavioural ser16 for bench bring-up, never for sign-off
.subckt ser16 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 txd8 txd9 txd10 txd11 txd12 txd13 txd14 txd15 ck0 ck1 ck2 ck3 clk_word y yb ym ymb vdd vss t0=106p

* word clock locked to the bench phases by time, rising with every 4th ck0 edge
Vword wclk vss PULSE(0 {vdd} {t0-5p} 10p 10p 490p 1n)
Rword wclk clk_word 50

* The word is held twice: once as a whole between the last bit of one word
* and the first of the next, then bit by bit just before each bit's window.
Vword_hold hold vss PULSE(0 1 {t0+983p} 4p 4p 20p 1n)
Sw0 txd0 w0 hold vss track
Cw0 w0 vss 10f
Sw1 txd1 w1 hold vss track
Cw1 w1 vss 10f
Sw2 txd2 w2 hold vss track
Cw2 w2 vss 10f
Sw3 txd3 w3 hold vss track
Cw3 w3 vss 10f
Sw4 txd4 w4 hold vss track
Cw4 w4 vss 10f
Sw5 txd5 w5 hold vss track
Cw5 w5 vss 10f
Sw6 txd6 w6 hold vss track
Cw6 w6 vss 10f
Sw7 txd7 w7 hold vss track
Cw7 w7 vss 10f
Sw8 txd8 w8 hold vss track
Cw8 w8 vss 10f
Sw9 txd9 w9 hold vss track
Cw9 w9 vss 10f
Sw10 txd10 w10 hold vss track
Cw10 w10 vss 10f
Sw11 txd11 w11 hold vss track
Cw11 w11 vss 10f
Sw12 txd12 w12 hold vss track
Cw12 w12 vss 10f
Sw13 txd13 w13 hold vss track
Cw13 w13 vss 10f
Sw14 txd14 w14 hold vss track
Cw14 w14 vss 10f
Sw15 txd15 w15 hold vss track
Cw15 w15 vss 10f
Vbit_hold0 hold0 vss PULSE(0 1 {t0+1n+0*62.5p+17.5p} 5p 5p 15p 1n)
Bw0 wb0 vss V = v(w0)
Sb0 wb0 h0 hold0 vss track
Cb0 h0 vss 10f
Vbit_hold1 hold1 vss PULSE(0 1 {t0+1n+1*62.5p+17.5p} 5p 5p 15p 1n)
Bw1 wb1 vss V = v(w1)
Sb1 wb1 h1 hold1 vss track
Cb1 h1 vss 10f
Vbit_hold2 hold2 vss PULSE(0 1 {t0+1n+2*62.5p+17.5p} 5p 5p 15p 1n)
Bw2 wb2 vss V = v(w2)
Sb2 wb2 h2 hold2 vss track
Cb2 h2 vss 10f
Vbit_hold3 hold3 vss PULSE(0 1 {t0+1n+3*62.5p+17.5p} 5p 5p 15p 1n)
Bw3 wb3 vss V = v(w3)
Sb3 wb3 h3 hold3 vss track
Cb3 h3 vss 10f
Vbit_hold4 hold4 vss PULSE(0 1 {t0+1n+4*62.5p+17.5p} 5p 5p 15p 1n)
Bw4 wb4 vss V = v(w4)
Sb4 wb4 h4 hold4 vss track
Cb4 h4 vss 10f
Vbit_hold5 hold5 vss PULSE(0 1 {t0+1n+5*62.5p+17.5p} 5p 5p 15p 1n)
Bw5 wb5 vss V = v(w5)
Sb5 wb5 h5 hold5 vss track
Cb5 h5 vss 10f
Vbit_hold6 hold6 vss PULSE(0 1 {t0+1n+6*62.5p+17.5p} 5p 5p 15p 1n)
Bw6 wb6 vss V = v(w6)
Sb6 wb6 h6 hold6 vss track
Cb6 h6 vss 10f
Vbit_hold7 hold7 vss PULSE(0 1 {t0+1n+7*62.5p+17.5p} 5p 5p 15p 1n)
Bw7 wb7 vss V = v(w7)
Sb7 wb7 h7 hold7 vss track
Cb7 h7 vss 10f
Vbit_hold8 hold8 vss PULSE(0 1 {t0+1n+8*62.5p+17.5p} 5p 5p 15p 1n)
Bw8 wb8 vss V = v(w8)
Sb8 wb8 h8 hold8 vss track
Cb8 h8 vss 10f
Vbit_hold9 hold9 vss PULSE(0 1 {t0+1n+9*62.5p+17.5p} 5p 5p 15p 1n)
Bw9 wb9 vss V = v(w9)
Sb9 wb9 h9 hold9 vss track
Cb9 h9 vss 10f
Vbit_hold10 hold10 vss PULSE(0 1 {t0+1n+10*62.5p+17.5p} 5p 5p 15p 1n)
Bw10 wb10 vss V = v(w10)
Sb10 wb10 h10 hold10 vss track
Cb10 h10 vss 10f
Vbit_hold11 hold11 vss PULSE(0 1 {t0+1n+11*62.5p+17.5p} 5p 5p 15p 1n)
Bw11 wb11 vss V = v(w11)
Sb11 wb11 h11 hold11 vss track
Cb11 h11 vss 10f
Vbit_hold12 hold12 vss PULSE(0 1 {t0+1n+12*62.5p+17.5p} 5p 5p 15p 1n)
Bw12 wb12 vss V = v(w12)
Sb12 wb12 h12 hold12 vss track
Cb12 h12 vss 10f
Vbit_hold13 hold13 vss PULSE(0 1 {t0+1n+13*62.5p+17.5p} 5p 5p 15p 1n)
Bw13 wb13 vss V = v(w13)
Sb13 wb13 h13 hold13 vss track
Cb13 h13 vss 10f
Vbit_hold14 hold14 vss PULSE(0 1 {t0+1n+14*62.5p+17.5p} 5p 5p 15p 1n)
Bw14 wb14 vss V = v(w14)
Sb14 wb14 h14 hold14 vss track
Cb14 h14 vss 10f
Vbit_hold15 hold15 vss PULSE(0 1 {t0+1n+15*62.5p+17.5p} 5p 5p 15p 1n)
Bw15 wb15 vss V = v(w15)
Sb15 wb15 h15 hold15 vss track
Cb15 h15 vss 10f
.model track sw vt=0.5 vh=0.1 ron=100 roff=1e12

* bit windows, word m leaves from t0 + (m + 1) ns + 1 UI
Vwin0 win0 vss PULSE(0 1 {t0+1n+62.5p+0*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm0 winm0 vss PULSE(0 1 {t0+1n+125p+0*62.5p-5p} 10p 10p 52.5p 1n)
Vwin1 win1 vss PULSE(0 1 {t0+1n+62.5p+1*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm1 winm1 vss PULSE(0 1 {t0+1n+125p+1*62.5p-5p} 10p 10p 52.5p 1n)
Vwin2 win2 vss PULSE(0 1 {t0+1n+62.5p+2*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm2 winm2 vss PULSE(0 1 {t0+1n+125p+2*62.5p-5p} 10p 10p 52.5p 1n)
Vwin3 win3 vss PULSE(0 1 {t0+1n+62.5p+3*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm3 winm3 vss PULSE(0 1 {t0+1n+125p+3*62.5p-5p} 10p 10p 52.5p 1n)
Vwin4 win4 vss PULSE(0 1 {t0+1n+62.5p+4*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm4 winm4 vss PULSE(0 1 {t0+1n+125p+4*62.5p-5p} 10p 10p 52.5p 1n)
Vwin5 win5 vss PULSE(0 1 {t0+1n+62.5p+5*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm5 winm5 vss PULSE(0 1 {t0+1n+125p+5*62.5p-5p} 10p 10p 52.5p 1n)
Vwin6 win6 vss PULSE(0 1 {t0+1n+62.5p+6*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm6 winm6 vss PULSE(0 1 {t0+1n+125p+6*62.5p-5p} 10p 10p 52.5p 1n)
Vwin7 win7 vss PULSE(0 1 {t0+1n+62.5p+7*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm7 winm7 vss PULSE(0 1 {t0+1n+125p+7*62.5p-5p} 10p 10p 52.5p 1n)
Vwin8 win8 vss PULSE(0 1 {t0+1n+62.5p+8*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm8 winm8 vss PULSE(0 1 {t0+1n+125p+8*62.5p-5p} 10p 10p 52.5p 1n)
Vwin9 win9 vss PULSE(0 1 {t0+1n+62.5p+9*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm9 winm9 vss PULSE(0 1 {t0+1n+125p+9*62.5p-5p} 10p 10p 52.5p 1n)
Vwin10 win10 vss PULSE(0 1 {t0+1n+62.5p+10*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm10 winm10 vss PULSE(0 1 {t0+1n+125p+10*62.5p-5p} 10p 10p 52.5p 1n)
Vwin11 win11 vss PULSE(0 1 {t0+1n+62.5p+11*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm11 winm11 vss PULSE(0 1 {t0+1n+125p+11*62.5p-5p} 10p 10p 52.5p 1n)
Vwin12 win12 vss PULSE(0 1 {t0+1n+62.5p+12*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm12 winm12 vss PULSE(0 1 {t0+1n+125p+12*62.5p-5p} 10p 10p 52.5p 1n)
Vwin13 win13 vss PULSE(0 1 {t0+1n+62.5p+13*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm13 winm13 vss PULSE(0 1 {t0+1n+125p+13*62.5p-5p} 10p 10p 52.5p 1n)
Vwin14 win14 vss PULSE(0 1 {t0+1n+62.5p+14*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm14 winm14 vss PULSE(0 1 {t0+1n+125p+14*62.5p-5p} 10p 10p 52.5p 1n)
Vwin15 win15 vss PULSE(0 1 {t0+1n+62.5p+15*62.5p-5p} 10p 10p 52.5p 1n)
Vwinm15 winm15 vss PULSE(0 1 {t0+1n+125p+15*62.5p-5p} 10p 10p 52.5p 1n)

* serial outputs
By y vss V = {vdd}*(v(win0)*u(v(h0)-vdd/2) + v(win1)*u(v(h1)-vdd/2) + v(win2)*u(v(h2)-vdd/2) + v(win3)*u(v(h3)-vdd/2) + v(win4)*u(v(h4)-vdd/2) + v(win5)*u(v(h5)-vdd/2) + v(win6)*u(v(h6)-vdd/2) + v(win7)*u(v(h7)-vdd/2) + v(win8)*u(v(h8)-vdd/2) + v(win9)*u(v(h9)-vdd/2) + v(win10)*u(v(h10)-vdd/2) + v(win11)*u(v(h11)-vdd/2) + v(win12)*u(v(h12)-vdd/2) + v(win13)*u(v(h13)-vdd/2) + v(win14)*u(v(h14)-vdd/2) + v(win15)*u(v(h15)-vdd/2))
Byb yb vss V = {vdd} - v(y)
Bym ym vss V = {vdd}*(v(winm0)*u(v(h0)-vdd/2) + v(winm1)*u(v(h1)-vdd/2) + v(winm2)*u(v(h2)-vdd/2) + v(winm3)*u(v(h3)-vdd/2) + v(winm4)*u(v(h4)-vdd/2) + v(winm5)*u(v(h5)-vdd/2) + v(winm6)*u(v(h6)-vdd/2) + v(winm7)*u(v(h7)-vdd/2) + v(winm8)*u(v(h8)-vdd/2) + v(winm9)*u(v(h9)-vdd/2) + v(winm10)*u(v(h10)-vdd/2) + v(winm11)*u(v(h11)-vdd/2) + v(winm12)*u(v(h12)-vdd/2) + v(winm13)*u(v(h13)-vdd/2) + v(winm14)*u(v(h14)-vdd/2) + v(winm15)*u(v(h15)-vdd/2))
Bymb ymb vss V = {vdd} - v(ym)
.ends ser16
