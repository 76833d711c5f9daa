* Behavioural deser16 for bench bring-up, never for sign-off
.subckt deser16 s0 s0b s1 s1b ckd ckdb rst rst_n rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 rclk_word vdd vss

* rst and rst_n are not modelled
Ain [s0 s1 ckd] [e o c] level
Ainv c cb invert

* even bits shift on the falling edge of ckd, odd bits on the rising edge
Ae0 e cb null null e0 null flop
Ao0 o c null null o0 null flop
Ae1 e0 cb null null e1 null flop
Ao1 o0 c null null o1 null flop
Ae2 e1 cb null null e2 null flop
Ao2 o1 c null null o2 null flop
Ae3 e2 cb null null e3 null flop
Ao3 o2 c null null o3 null flop
Ae4 e3 cb null null e4 null flop
Ao4 o3 c null null o4 null flop
Ae5 e4 cb null null e5 null flop
Ao5 o4 c null null o5 null flop
Ae6 e5 cb null null e6 null flop
Ao6 o5 c null null o6 null flop
Ae7 e6 cb null null e7 null flop
Ao7 o6 c null null o7 null flop

* ripple divide-by-8 to the word clock
Adiv1 d1b c null null d1 d1b flop
Adiv2 d2b d1b null null d2 d2b flop
Adiv3 d3b d2b null null d3 d3b flop

* word register launched on the falling edge of rclk_word, oldest bit in rxd0
Aw0 e7 d3b null null w0 null flop
Aw1 o7 d3b null null w1 null flop
Aw2 e6 d3b null null w2 null flop
Aw3 o6 d3b null null w3 null flop
Aw4 e5 d3b null null w4 null flop
Aw5 o5 d3b null null w5 null flop
Aw6 e4 d3b null null w6 null flop
Aw7 o4 d3b null null w7 null flop
Aw8 e3 d3b null null w8 null flop
Aw9 o3 d3b null null w9 null flop
Aw10 e2 d3b null null w10 null flop
Aw11 o2 d3b null null w11 null flop
Aw12 e1 d3b null null w12 null flop
Aw13 o1 d3b null null w13 null flop
Aw14 e0 d3b null null w14 null flop
Aw15 o0 d3b null null w15 null flop
Aout [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 d3] [rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 rclk_word] drive

.model level adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55})
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends deser16
