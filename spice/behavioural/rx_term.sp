* Behavioural rx_term for bench bring-up, never for sign-off
.subckt rx_term inp inn en ct vdd vss
Sp inp ap en vss enable
Sn inn an en vss enable
Rp ap ct {50*rscale}
Rn an ct {50*rscale}
Rup vdd ct {20k*rscale}
Rdown ct vss {20k*rscale}
Cct ct vss {300f*cscale}
.model enable sw vt={vdd/2} vh=0.05 ron=0.01 roff=1e12
.ends rx_term
