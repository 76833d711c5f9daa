* ser_mux4 ports only, for the deck builder's tests
.subckt ser_mux4 d0 d1 d2 d3 ck0 ck1 ck2 ck3 y yb vdd vss
.ends ser_mux4
