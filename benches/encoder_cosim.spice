* Encoder co-simulated in Icarus between full-swing converter levels

.subckt encoder_cosim VDD CK RSTN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9
+ F10 F11 F12 F13 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 FRAME cdata=10f
+ cclock=20f

* input load
* An input flip-flop (D pin 1.4 fF) and about 40 um of wire on each data input, a clock-tree root buffer and
* about 80 um of wire on CK.
Cck CK 0 {cclock}
Cc0 C0 0 {cdata}
Cc1 C1 0 {cdata}
Cc2 C2 0 {cdata}
Cc3 C3 0 {cdata}
Cc4 C4 0 {cdata}
Cc5 C5 0 {cdata}
Cc6 C6 0 {cdata}
Cc7 C7 0 {cdata}
Cc8 C8 0 {cdata}
Cc9 C9 0 {cdata}
Cc10 C10 0 {cdata}
Cc11 C11 0 {cdata}
Cc12 C12 0 {cdata}
Cc13 C13 0 {cdata}
Cf0 F0 0 {cdata}
Cf1 F1 0 {cdata}
Cf2 F2 0 {cdata}
Cf3 F3 0 {cdata}
Cf4 F4 0 {cdata}
Cf5 F5 0 {cdata}
Cf6 F6 0 {cdata}
Cf7 F7 0 {cdata}
Cf8 F8 0 {cdata}
Cf9 F9 0 {cdata}
Cf10 F10 0 {cdata}
Cf11 F11 0 {cdata}
Cf12 F12 0 {cdata}
Cf13 F13 0 {cdata}

* to logic
* Every input is compared with VDD/2 with no unknown band in between, because Icarus takes 0-x-1 on the
* clock as two rising edges.
Ehalf half 0 VDD 0 0.5
atologic [ %vd(CK half) %vd(RSTN half) %vd(C13 half) %vd(C12 half) %vd(C11 half) %vd(C10 half) %vd(C9 half)
+ %vd(C8 half) %vd(C7 half) %vd(C6 half) %vd(C5 half) %vd(C4 half) %vd(C3 half) %vd(C2 half) %vd(C1 half)
+ %vd(C0 half) %vd(F13 half) %vd(F12 half) %vd(F11 half) %vd(F10 half) %vd(F9 half) %vd(F8 half) %vd(F7 half)
+ %vd(F6 half) %vd(F5 half) %vd(F4 half) %vd(F3 half) %vd(F2 half) %vd(F1 half) %vd(F0 half) ] [ d_ck d_rstn
+ d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 ] tologic
.model tologic adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* encoder
* Vectors enter d_cosim most significant bit first, in the module's port order (clk rst_n coarse fine, then
* code frame).
aencoder [ d_ck d_rstn d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f13 d_f12
+ d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 ] [ d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13
+ d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_frame ] encoder_vvp
* $ROOT is the project root, and build/encoder.vvp comes from make rtl.
.model encoder_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder.vvp"] delay=10p)

* to supply levels
* Q changes just after FRAME rises and holds for four clocks, so it is read when FRAME falls.
atosupply [ d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2
+ d_q1 d_q0 d_frame ] [ u_q19 u_q18 u_q17 u_q16 u_q15 u_q14 u_q13 u_q12 u_q11 u_q10 u_q9 u_q8 u_q7 u_q6 u_q5
+ u_q4 u_q3 u_q2 u_q1 u_q0 u_frame ] tosupply
.model tosupply dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
Bframe FRAME 0 V=v(VDD)*v(u_frame)
Bq0 Q0 0 V=v(VDD)*v(u_q0)
Bq1 Q1 0 V=v(VDD)*v(u_q1)
Bq2 Q2 0 V=v(VDD)*v(u_q2)
Bq3 Q3 0 V=v(VDD)*v(u_q3)
Bq4 Q4 0 V=v(VDD)*v(u_q4)
Bq5 Q5 0 V=v(VDD)*v(u_q5)
Bq6 Q6 0 V=v(VDD)*v(u_q6)
Bq7 Q7 0 V=v(VDD)*v(u_q7)
Bq8 Q8 0 V=v(VDD)*v(u_q8)
Bq9 Q9 0 V=v(VDD)*v(u_q9)
Bq10 Q10 0 V=v(VDD)*v(u_q10)
Bq11 Q11 0 V=v(VDD)*v(u_q11)
Bq12 Q12 0 V=v(VDD)*v(u_q12)
Bq13 Q13 0 V=v(VDD)*v(u_q13)
Bq14 Q14 0 V=v(VDD)*v(u_q14)
Bq15 Q15 0 V=v(VDD)*v(u_q15)
Bq16 Q16 0 V=v(VDD)*v(u_q16)
Bq17 Q17 0 V=v(VDD)*v(u_q17)
Bq18 Q18 0 V=v(VDD)*v(u_q18)
Bq19 Q19 0 V=v(VDD)*v(u_q19)

.ends encoder_cosim
