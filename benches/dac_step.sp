DAC step: bias start-up, one unit's turn-off tail and the residue's settling

.include $ROOT/spice/trim_codes.spice

.param fs = 1.28e9
.param tclk = {1/fs}

* unit 3 leaves RESP for RESN between edges 23 and 24 and stays there
.param step_edge = 24
.param d_step_at = {(step_edge - 0.5)*tclk}

* supply ramp with the reference current on from the start, no initial condition
vdd VDD 0 pwl(0 0 2n {vdd})
viref iref_supply 0 pwl(0 0 2n {vdd})
iiref iref_supply IREF 664u

* clock, 50 ps edges through 50 Ohm, and the quantizer's clock driver
vck ck_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2 - 50p} {tclk})
rck ck_source CKIN 50
xclk VDD 0 CKIN ck clkbuf
cwck ck 0 80f

* word: units 0 to 3 and 7 to 10 high (D1 = 0), unit 3 goes low at the step (D1 = -1)
vhi dhi_source 0 pwl(0 0 2n {vdd})
rhi dhi_source DHI 1k
vlo dlo_source 0 0
rlo dlo_source DLO 1k
vst dst_source 0 pwl(0 0 2n {vdd} {d_step_at} {vdd} {d_step_at + 50p} 0)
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
xw10 VDD 0 ck DHI C10 CB10 dac_flop
xw11 VDD 0 ck DLO C11 CB11 dac_flop
xw12 VDD 0 ck DLO C12 CB12 dac_flop
xw13 VDD 0 ck DLO C13 CB13 dac_flop

* inputs at the common mode through the source impedance
vinp inp_source 0 0.85
vinn inn_source 0 0.85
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

* Unit 3's RESP cascode turns off at the step. Unit 4's RESP cascode has been off since the start
* and has the same bias, so the difference of their currents is the turn-off tail alone.
save v(ck) v(C3) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn) @n.xdac.xmcasc3.nsg13_lv_nmos[ids] @n.xdac.xmcasb3.nsg13_lv_nmos[ids] @n.xdac.xmcasc4.nsg13_lv_nmos[ids]
tran 5p 32n
wrdata dac_step.txt v(ck) v(C3) v(RESP) v(RESN) v(xdac.vbn) v(xdac.vcas) v(xdac.vcasp) v(xdac.vcasn) @n.xdac.xmcasc3.nsg13_lv_nmos[ids] @n.xdac.xmcasb3.nsg13_lv_nmos[ids] @n.xdac.xmcasc4.nsg13_lv_nmos[ids]
quit
.endc
.end
