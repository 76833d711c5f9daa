* Behavioural clk_rx for bench bring-up, never for sign-off
.subckt clk_rx inp inn ck ckb ckd ckdb vdd vss

* two limiting stages with an RC each, about half a UI in all
B1 a1 vss V = {vdd}/2*(1 + tanh(40*(v(inp) - v(inn))))
R1 a1 b1 1k
C1 b1 vss 20f
B2 a2 vss V = {vdd}/2*(1 + tanh(40*(v(b1) - {vdd}/2)))
R2 a2 b2 1k
C2 b2 vss 20f
Bck ck vss V = {vdd}/2*(1 + tanh(40*(v(b2) - {vdd}/2)))
Bckb ckb vss V = {vdd} - v(ck)
Bckd ckd vss V = v(ck)
Bckdb ckdb vss V = v(ckb)
.ends clk_rx
