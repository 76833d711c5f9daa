* Behavioural sa_sampler for bench bring-up, never for sign-off
.subckt sa_sampler inp inn clk t0 t1 t2 t3 t4 t5 rst q qb vdd vss
* rst is not modelled

* input plus trim, 1.8 mV a step, t5 the sign
Btrim trim vss V = 1.8m*(v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4))/{vdd}*(1 - 2*v(t5)/{vdd})
Bin in vss V = v(inp) - v(inn) + v(trim)

* master tracks while clk is low, slave while it is high
Bclkb clkb vss V = {vdd} - v(clk)
Smaster in master clkb vss track
Cmaster master vss 5f
Bmaster master_out vss V = v(master)
Sslave master_out slave clk vss track
Cslave slave vss 5f
.model track sw vt={vdd/2} vh=0.02 ron=100 roff=1e12

Bq q vss V = {vdd}/2*(1 + tanh(1000*v(slave)))
Bqb qb vss V = {vdd} - v(q)
.ends sa_sampler
