* Behavioural ser_mux4 for bench bring-up, never for sign-off
.subckt ser_mux4 d0 d1 d2 d3 ck0 ck1 ck2 ck3 y yb vdd vss

* bit k passes while ck(k) and ck(k+1) are both high
By y vss V = {vdd}*(v(d0)*v(ck0)*v(ck1) + v(d1)*v(ck1)*v(ck2) + v(d2)*v(ck2)*v(ck3) + v(d3)*v(ck3)*v(ck0))/({vdd}*{vdd}*{vdd})
Byb yb vss V = {vdd} - v(y)
.ends ser_mux4
