Path-2 gain with the DAC following the coarse quantizer's real word

.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/trim_codes.spice

.param fs = 1.28e9
.param tclk = {1/fs}
.param full_scale = 0.4

* the coarse quantizer sees +-0.25 V differential from its own sources, the resistors see
* the common mode, so the residue is the DAC's share alone
.param step_at = 29n
.param coarse_vd = 0.25

* supply and reference current
vdd VDD 0 {vdd}
viref iref_supply 0 {vdd}
iiref iref_supply IREF 664u

* clock, 50 ps edges through 50 Ohm
vck ck_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2 - 50p} {tclk})
rck ck_source CKIN 50
xclk VDD 0 CKIN ck clkbuf
cwck ck 0 80f

vcp cp_source 0 pwl(0 {0.85 - coarse_vd/2} {step_at} {0.85 - coarse_vd/2} {step_at + 100p} {0.85 + coarse_vd/2})
vcn cn_source 0 pwl(0 {0.85 + coarse_vd/2} {step_at} {0.85 + coarse_vd/2} {step_at + 100p} {0.85 - coarse_vd/2})
rcp cp_source INP_C 25
rcn cn_source INN_C 25
vcm cm_source 0 0.85
rfp cm_source INP_F 25
rfn cm_source INN_F 25

xqc VDD 0 ck INP_C INN_C ibc T0 T1 T2 T3 T4
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 quantizer
xdac VDD 0 INP_F INN_F RESP RESN IREF
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 ibc ibf dac_array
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

* KLU runs this circuit about a third faster than the sparse solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xqc.xvp.r1) v(xqc.xvp.r2) v(xqc.xvp.r3) v(xqc.xvp.r4) v(xqc.xvp.r5) v(xqc.xvp.r6) v(xqc.xvp.r7) v(xqc.xvn.r1) v(xqc.xvn.r2) v(xqc.xvn.r3) v(xqc.xvn.r4) v(xqc.xvn.r5) v(xqc.xvn.r6) v(xqc.xvn.r7) v(xqf.xvp.r1) v(xqf.xvp.r2) v(xqf.xvp.r3) v(xqf.xvp.r4) v(xqf.xvp.r5) v(xqf.xvp.r6) v(xqf.xvp.r7) v(xqf.xvn.r1) v(xqf.xvn.r2) v(xqf.xvn.r3) v(xqf.xvn.r4) v(xqf.xvn.r5) v(xqf.xvn.r6) v(xqf.xvn.r7)
tran 20p 64n
wrdata path2_taps.txt v(xqc.xvp.r1) v(xqc.xvp.r2) v(xqc.xvp.r3) v(xqc.xvp.r4) v(xqc.xvp.r5) v(xqc.xvp.r6) v(xqc.xvp.r7) v(xqc.xvn.r1) v(xqc.xvn.r2) v(xqc.xvn.r3) v(xqc.xvn.r4) v(xqc.xvn.r5) v(xqc.xvn.r6) v(xqc.xvn.r7) v(xqf.xvp.r1) v(xqf.xvp.r2) v(xqf.xvp.r3) v(xqf.xvp.r4) v(xqf.xvp.r5) v(xqf.xvp.r6) v(xqf.xvp.r7) v(xqf.xvn.r1) v(xqf.xvn.r2) v(xqf.xvn.r3) v(xqf.xvn.r4) v(xqf.xvn.r5) v(xqf.xvn.r6) v(xqf.xvn.r7)
quit
.endc
.end
