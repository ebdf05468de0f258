DAC load on the residue against the number of units that change side each clock

.include $ROOT/spice/trim_codes.spice

.param fs = 1.28e9
.param tclk = {1/fs}

* Word under test. Bit k of toggle makes unit k change side every clock, bit k of level is its
* first value. The pairs (0,4) (7,11) (1,5) (8,12) (2,6) (9,13) toggle in antiphase and (3,10) in
* phase, so RESP always carries 7 + D1 units, with D1 = level bit 3 less level bit 10.
.param toggle = 0
.param level = 1935
.param vd = 0
.param slew = 50p

* supply and reference current
vdd VDD 0 {vdd}
viref iref_supply 0 {vdd}
iiref iref_supply IREF 664u

* clock, 50 ps edges through 50 Ohm, and the quantizer's clock driver
vck ck_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2 - 50p} {tclk})
rck ck_source CKIN 50
xclk VDD 0 CKIN ck clkbuf
cwck ck 0 80f

* word sources change half a clock after the edge and reach each unit through the
* coarse quantizer's output flip-flop (dac_flop), as in the converter
.param b0 = {floor(level/1) - 2*floor(level/2)}
.param b1 = {floor(level/2) - 2*floor(level/4)}
.param b2 = {floor(level/4) - 2*floor(level/8)}
.param b3 = {floor(level/8) - 2*floor(level/16)}
.param b4 = {floor(level/16) - 2*floor(level/32)}
.param b5 = {floor(level/32) - 2*floor(level/64)}
.param b6 = {floor(level/64) - 2*floor(level/128)}
.param b7 = {floor(level/128) - 2*floor(level/256)}
.param b8 = {floor(level/256) - 2*floor(level/512)}
.param b9 = {floor(level/512) - 2*floor(level/1024)}
.param b10 = {floor(level/1024) - 2*floor(level/2048)}
.param b11 = {floor(level/2048) - 2*floor(level/4096)}
.param b12 = {floor(level/4096) - 2*floor(level/8192)}
.param b13 = {floor(level/8192) - 2*floor(level/16384)}
.param t0 = {floor(toggle/1) - 2*floor(toggle/2)}
.param t1 = {floor(toggle/2) - 2*floor(toggle/4)}
.param t2 = {floor(toggle/4) - 2*floor(toggle/8)}
.param t3 = {floor(toggle/8) - 2*floor(toggle/16)}
.param t4 = {floor(toggle/16) - 2*floor(toggle/32)}
.param t5 = {floor(toggle/32) - 2*floor(toggle/64)}
.param t6 = {floor(toggle/64) - 2*floor(toggle/128)}
.param t7 = {floor(toggle/128) - 2*floor(toggle/256)}
.param t8 = {floor(toggle/256) - 2*floor(toggle/512)}
.param t9 = {floor(toggle/512) - 2*floor(toggle/1024)}
.param t10 = {floor(toggle/1024) - 2*floor(toggle/2048)}
.param t11 = {floor(toggle/2048) - 2*floor(toggle/4096)}
.param t12 = {floor(toggle/4096) - 2*floor(toggle/8192)}
.param t13 = {floor(toggle/8192) - 2*floor(toggle/16384)}
vw0 dw0 0 pulse({vdd*b0} {vdd*(b0 + t0*(1 - 2*b0))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw1 dw1 0 pulse({vdd*b1} {vdd*(b1 + t1*(1 - 2*b1))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw2 dw2 0 pulse({vdd*b2} {vdd*(b2 + t2*(1 - 2*b2))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw3 dw3 0 pulse({vdd*b3} {vdd*(b3 + t3*(1 - 2*b3))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw4 dw4 0 pulse({vdd*b4} {vdd*(b4 + t4*(1 - 2*b4))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw5 dw5 0 pulse({vdd*b5} {vdd*(b5 + t5*(1 - 2*b5))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw6 dw6 0 pulse({vdd*b6} {vdd*(b6 + t6*(1 - 2*b6))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw7 dw7 0 pulse({vdd*b7} {vdd*(b7 + t7*(1 - 2*b7))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw8 dw8 0 pulse({vdd*b8} {vdd*(b8 + t8*(1 - 2*b8))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw9 dw9 0 pulse({vdd*b9} {vdd*(b9 + t9*(1 - 2*b9))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw10 dw10 0 pulse({vdd*b10} {vdd*(b10 + t10*(1 - 2*b10))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw11 dw11 0 pulse({vdd*b11} {vdd*(b11 + t11*(1 - 2*b11))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw12 dw12 0 pulse({vdd*b12} {vdd*(b12 + t12*(1 - 2*b12))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
vw13 dw13 0 pulse({vdd*b13} {vdd*(b13 + t13*(1 - 2*b13))} {tclk/2} {slew} {slew} {tclk - slew} {2*tclk})
rw0 dw0 D0 1k
rw1 dw1 D1 1k
rw2 dw2 D2 1k
rw3 dw3 D3 1k
rw4 dw4 D4 1k
rw5 dw5 D5 1k
rw6 dw6 D6 1k
rw7 dw7 D7 1k
rw8 dw8 D8 1k
rw9 dw9 D9 1k
rw10 dw10 D10 1k
rw11 dw11 D11 1k
rw12 dw12 D12 1k
rw13 dw13 D13 1k
xw0 VDD 0 ck D0 C0 CB0 dac_flop
xw1 VDD 0 ck D1 C1 CB1 dac_flop
xw2 VDD 0 ck D2 C2 CB2 dac_flop
xw3 VDD 0 ck D3 C3 CB3 dac_flop
xw4 VDD 0 ck D4 C4 CB4 dac_flop
xw5 VDD 0 ck D5 C5 CB5 dac_flop
xw6 VDD 0 ck D6 C6 CB6 dac_flop
xw7 VDD 0 ck D7 C7 CB7 dac_flop
xw8 VDD 0 ck D8 C8 CB8 dac_flop
xw9 VDD 0 ck D9 C9 CB9 dac_flop
xw10 VDD 0 ck D10 C10 CB10 dac_flop
xw11 VDD 0 ck D11 C11 CB11 dac_flop
xw12 VDD 0 ck D12 C12 CB12 dac_flop
xw13 VDD 0 ck D13 C13 CB13 dac_flop

* differential input through the source impedance
vinp inp_source 0 {0.85 + vd/2}
vinn inn_source 0 {0.85 - vd/2}
rsp inp_source INP 25
rsn inn_source INN 25

* coarse VCO bias output, loaded by a copy of the coarse ring's bias diode
xibc IBC IBC VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=1

xdac VDD 0 INP INN RESP RESN IREF
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 IBC IBF dac_array

* fine quantizer input: both rings, their replica and its common-mode divider, as in
* spice/quantizer.spice; the taps drive nothing, which does not reach the residue
xrcm1 RESP cm 0 rhigh w=0.5e-6 l=6.8e-6 m=1 b=0
xrcm2 RESN cm 0 rhigh w=0.5e-6 l=6.8e-6 m=1 b=0
xvp VDD 0 RESP IBF T0 T1 T2 T3 T4 p1 p2 p3 p4 p5 p6 p7 db vb nb1 vco
xvn VDD 0 RESN IBF T0 T1 T2 T3 T4 n1 n2 n3 n4 n5 n6 n7 db vb_n nb1_n vco
xrep VDD 0 cm vb nb1 T0 T1 T2 T3 T4 db vco_replica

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
save v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

* Inputs at -2 and +2 coarse LSB with D1 = 0 for 0, 4, 8 and 14 units changing side, and
* D1 = -1 and +1 at zero input for 0, 4, 8 and 12, since fourteen leave D1 = 0 only. Each case runs 13 clocks from its operating point.
* The pairs (0,4) (7,11) toggle for 4 units, (1,5) (8,12) join for 8, (2,6) (9,13) for 12
* and (3,10) for 14.

alterparam toggle = 0
alterparam level = 1935
alterparam vd = -0.17
reset
tran 10p 10.16n
wrdata dac_load_n0_inm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 0
alterparam level = 1935
alterparam vd = 0.17
reset
tran 10p 10.16n
wrdata dac_load_n0_inp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 0
alterparam level = 1927
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n0_dacm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 0
alterparam level = 911
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n0_dacp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 2193
alterparam level = 1935
alterparam vd = -0.17
reset
tran 10p 10.16n
wrdata dac_load_n4_inm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 2193
alterparam level = 1935
alterparam vd = 0.17
reset
tran 10p 10.16n
wrdata dac_load_n4_inp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 2193
alterparam level = 1927
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n4_dacm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 2193
alterparam level = 911
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n4_dacp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 6579
alterparam level = 1935
alterparam vd = -0.17
reset
tran 10p 10.16n
wrdata dac_load_n8_inm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 6579
alterparam level = 1935
alterparam vd = 0.17
reset
tran 10p 10.16n
wrdata dac_load_n8_inp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 6579
alterparam level = 1927
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n8_dacm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 6579
alterparam level = 911
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n8_dacp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 15351
alterparam level = 1927
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n12_dacm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 15351
alterparam level = 911
alterparam vd = 0
reset
tran 10p 10.16n
wrdata dac_load_n12_dacp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 16383
alterparam level = 1935
alterparam vd = -0.17
reset
tran 10p 10.16n
wrdata dac_load_n14_inm.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)

alterparam toggle = 16383
alterparam level = 1935
alterparam vd = 0.17
reset
tran 10p 10.16n
wrdata dac_load_n14_inp.txt v(ck) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn)
quit
.endc
.end
