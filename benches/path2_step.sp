Path-2 step: one DAC unit moves to RESP at a known clock, the fine rings answer

.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/trim_codes.spice

.param fs = 1.28e9
.param tclk = {1/fs}

* the word is registered by the coarse quantizer's own output flip-flop (dac_flop), so it launches at
* the same point of the clock as in the converter; unit 3 changes between edges 23 and 24
.param step_edge = 24
.param d_step_at = {(step_edge - 0.5)*tclk}
* the deck runs twice, with the step and without it; the post subtracts the two records clock by clock,
* so the rings' clock-rate ripple and the bias lines' last drift cancel and only path 2's answer is left
.param step_on = 1

* supply and reference current
vdd VDD 0 {vdd}
viref iref_supply 0 {vdd}
iiref iref_supply IREF 664u

* clock, 50 ps edges through 50 Ohm
vck ck_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2 - 50p} {tclk})
rck ck_source CKIN 50
xclk VDD 0 CKIN ck clkbuf
cwck ck 0 80f

* word: units 0 to 2 and 7 to 9 high (code 0), unit 3 joins them at the step (code +1)
vhi dhi_source 0 {vdd}
rhi dhi_source DHI 1k
vlo dlo_source 0 0
rlo dlo_source DLO 1k
vst dst_source 0 pwl(0 0 {d_step_at} 0 {d_step_at + 50p} {step_on*vdd})
rst dst_source DST 1k
xw0 VDD 0 ck DHI C0 CB0 dac_flop
xw1 VDD 0 ck DHI C1 CB1 dac_flop
xw2 VDD 0 ck DHI C2 CB2 dac_flop
xw3 VDD 0 ck DST C3 CB3 dac_flop
xw4 VDD 0 ck DLO C4 CB4 dac_flop
xw5 VDD 0 ck DLO C5 CB5 dac_flop
xw6 VDD 0 ck DLO C6 CB6 dac_flop
xw7 VDD 0 ck DHI C7 CB7 dac_flop
xw8 VDD 0 ck DHI C8 CB8 dac_flop
xw9 VDD 0 ck DHI C9 CB9 dac_flop
xw10 VDD 0 ck DLO C10 CB10 dac_flop
xw11 VDD 0 ck DLO C11 CB11 dac_flop
xw12 VDD 0 ck DLO C12 CB12 dac_flop
xw13 VDD 0 ck DLO C13 CB13 dac_flop

* inputs at the common mode through the source impedance
vcm cm_source 0 0.85
rfp cm_source INP_F 25
rfn cm_source INN_F 25

* coarse VCO bias output, loaded by a copy of the coarse ring's bias diode
xibc IBC IBC VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1

xdac VDD 0 INP_F INN_F RESP RESN IREF
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 IBC ibf dac_array
xqf VDD 0 ck RESP RESN ibf T0 T1 T2 T3 T4
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 quantizer_fine

* wire estimates as in the converter
cwrp RESP 0 20f
cwrn RESN 0 20f
cwc0 C0 0 25f
cwcb0 CB0 0 25f
cwc1 C1 0 25f
cwcb1 CB1 0 25f
cwc2 C2 0 25f
cwcb2 CB2 0 25f
cwc3 C3 0 25f
cwcb3 CB3 0 25f
cwc4 C4 0 25f
cwcb4 CB4 0 25f
cwc5 C5 0 25f
cwcb5 CB5 0 25f
cwc6 C6 0 25f
cwcb6 CB6 0 25f
cwc7 C7 0 25f
cwcb7 CB7 0 25f
cwc8 C8 0 25f
cwcb8 CB8 0 25f
cwc9 C9 0 25f
cwcb9 CB9 0 25f
cwc10 C10 0 25f
cwcb10 CB10 0 25f
cwc11 C11 0 25f
cwcb11 CB11 0 25f
cwc12 C12 0 25f
cwcb12 CB12 0 25f
cwc13 C13 0 25f
cwcb13 CB13 0 25f

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ck) v(C3) v(RESP) v(RESN) v(xqf.xvp.r1) v(xqf.xvp.r2) v(xqf.xvp.r3) v(xqf.xvp.r4) v(xqf.xvp.r5) v(xqf.xvp.r6) v(xqf.xvp.r7) v(xqf.xvn.r1) v(xqf.xvn.r2) v(xqf.xvn.r3) v(xqf.xvn.r4) v(xqf.xvn.r5) v(xqf.xvn.r6) v(xqf.xvn.r7)
tran 10p 34n
wrdata path2_step.txt v(ck) v(C3) v(RESP) v(RESN) v(xqf.xvp.r1) v(xqf.xvp.r2) v(xqf.xvp.r3) v(xqf.xvp.r4) v(xqf.xvp.r5) v(xqf.xvp.r6) v(xqf.xvp.r7) v(xqf.xvn.r1) v(xqf.xvn.r2) v(xqf.xvn.r3) v(xqf.xvn.r4) v(xqf.xvn.r5) v(xqf.xvn.r6) v(xqf.xvn.r7)
alterparam step_on = 0
reset
tran 10p 34n
wrdata path2_step_ref.txt v(ck) v(C3) v(RESP) v(RESN) v(xqf.xvp.r1) v(xqf.xvp.r2) v(xqf.xvp.r3) v(xqf.xvp.r4) v(xqf.xvp.r5) v(xqf.xvp.r6) v(xqf.xvp.r7) v(xqf.xvn.r1) v(xqf.xvn.r2) v(xqf.xvn.r3) v(xqf.xvn.r4) v(xqf.xvn.r5) v(xqf.xvn.r6) v(xqf.xvn.r7)
quit
.endc
.end
