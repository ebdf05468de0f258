Start-up of the self-biased blocks: four VCOs and two replicas with their sensors and the DAC bias, from a supply ramp

.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/trim_codes.spice

.param full_scale = 0.4

* case 0: 2 ns ramp, input +FS    case 1: 2 ns ramp, input -FS
* case 2: 1 us ramp, input +FS    case 3: 1 us ramp, input -FS
* The DAC word is held at the coarse code that the input gives once the rings run (+4 or -4).
.param startup_case = 0
.param ramp = {startup_case < 2 ? 2e-9 : 1e-6}
.param polarity = {startup_case == 0 || startup_case == 2 ? 1 : -1}
.param p_on = {polarity > 0 ? 6 : 2}
.param n_on = {polarity > 0 ? 2 : 6}

* supply and reference current, both ramped, no initial condition
vdd VDD 0 pwl(0 0 {ramp} {vdd})
viref iref_supply 0 pwl(0 0 {ramp} {vdd})
iiref iref_supply IREF 664u

* Paces the simulator at 25 ps once the supply is up, so that ring periods are read to a few ps,
* while tran's own 100 ps bound keeps the 1 us ramp short. It drives nothing.
vpace pace 0 pwl(0 0 50p 1m 100p 0 r=0 td={ramp})
rpace pace 0 1k

* input held at one end of full scale from the start, through the source impedance
vinp inp_source 0 {0.85 + polarity*full_scale/2}
vinn inn_source 0 {0.85 - polarity*full_scale/2}
rsp inp_source INP 25
rsn inn_source INN 25

* a tap's sampler input, which is all of the SAFF that the ring sees while the clock is low
.subckt tap_load T1 T2 T3 T4 T5 T6 T7 VSS
xm1 VSS T1 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xm2 VSS T2 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xm3 VSS T3 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xm4 VSS T4 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xm5 VSS T5 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xm6 VSS T6 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xm7 VSS T7 VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 m=1
.ends tap_load

* ring section of a quantizer, node names as in quantizer.spice
.subckt ring_pair VDD VSS INP INN IBIAS T0 T1 T2 T3 T4
xcm VSS INP INN cm common_mode
xvp VDD VSS INP IBIAS T0 T1 T2 T3 T4 p1 p2 p3 p4 p5 p6 p7 db vb nb1 vco
xvn VDD VSS INN IBIAS T0 T1 T2 T3 T4 n1 n2 n3 n4 n5 n6 n7 db vb_n nb1_n vco
xrep VDD VSS cm vb nb1 T0 T1 T2 T3 T4 db vco_replica
xlp p1 p2 p3 p4 p5 p6 p7 VSS tap_load
xln n1 n2 n3 n4 n5 n6 n7 VSS tap_load
.ends ring_pair

xqc VDD 0 INP INN ibc T0 T1 T2 T3 T4 ring_pair

* DAC with a static word, its gates following the supply as the flip-flops' outputs would
vw0 W0 0 pwl(0 0 {ramp} {0 < p_on ? vdd : 0})
vwb0 WB0 0 pwl(0 0 {ramp} {0 < p_on ? 0 : vdd})
vw1 W1 0 pwl(0 0 {ramp} {1 < p_on ? vdd : 0})
vwb1 WB1 0 pwl(0 0 {ramp} {1 < p_on ? 0 : vdd})
vw2 W2 0 pwl(0 0 {ramp} {2 < p_on ? vdd : 0})
vwb2 WB2 0 pwl(0 0 {ramp} {2 < p_on ? 0 : vdd})
vw3 W3 0 pwl(0 0 {ramp} {3 < p_on ? vdd : 0})
vwb3 WB3 0 pwl(0 0 {ramp} {3 < p_on ? 0 : vdd})
vw4 W4 0 pwl(0 0 {ramp} {4 < p_on ? vdd : 0})
vwb4 WB4 0 pwl(0 0 {ramp} {4 < p_on ? 0 : vdd})
vw5 W5 0 pwl(0 0 {ramp} {5 < p_on ? vdd : 0})
vwb5 WB5 0 pwl(0 0 {ramp} {5 < p_on ? 0 : vdd})
vw6 W6 0 pwl(0 0 {ramp} {6 < p_on ? vdd : 0})
vwb6 WB6 0 pwl(0 0 {ramp} {6 < p_on ? 0 : vdd})
vw7 W7 0 pwl(0 0 {ramp} {0 < n_on ? vdd : 0})
vwb7 WB7 0 pwl(0 0 {ramp} {0 < n_on ? 0 : vdd})
vw8 W8 0 pwl(0 0 {ramp} {1 < n_on ? vdd : 0})
vwb8 WB8 0 pwl(0 0 {ramp} {1 < n_on ? 0 : vdd})
vw9 W9 0 pwl(0 0 {ramp} {2 < n_on ? vdd : 0})
vwb9 WB9 0 pwl(0 0 {ramp} {2 < n_on ? 0 : vdd})
vw10 W10 0 pwl(0 0 {ramp} {3 < n_on ? vdd : 0})
vwb10 WB10 0 pwl(0 0 {ramp} {3 < n_on ? 0 : vdd})
vw11 W11 0 pwl(0 0 {ramp} {4 < n_on ? vdd : 0})
vwb11 WB11 0 pwl(0 0 {ramp} {4 < n_on ? 0 : vdd})
vw12 W12 0 pwl(0 0 {ramp} {5 < n_on ? vdd : 0})
vwb12 WB12 0 pwl(0 0 {ramp} {5 < n_on ? 0 : vdd})
vw13 W13 0 pwl(0 0 {ramp} {6 < n_on ? vdd : 0})
vwb13 WB13 0 pwl(0 0 {ramp} {6 < n_on ? 0 : vdd})
xdac VDD 0 INP INN RESP RESN IREF
+ W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13
+ WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 ibc ibf dac_array
cwrp RESP 0 20f
cwrn RESN 0 20f
xqf VDD 0 RESP RESN ibf T0 T1 T2 T3 T4 ring_pair

* KLU runs this circuit about a third faster than the sparse solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(VDD) v(xqc.xvp.r1) v(xqc.xvp.r2) v(xqc.xvp.r3) v(xqc.xvp.r4) v(xqc.xvp.r5) v(xqc.xvp.r6) v(xqc.xvp.r7) v(xqc.xvn.r1) v(xqc.xvn.r2) v(xqc.xvn.r3) v(xqc.xvn.r4) v(xqc.xvn.r5) v(xqc.xvn.r6) v(xqc.xvn.r7) v(xqf.xvp.r1) v(xqf.xvp.r2) v(xqf.xvp.r3) v(xqf.xvp.r4) v(xqf.xvp.r5) v(xqf.xvp.r6) v(xqf.xvp.r7) v(xqf.xvn.r1) v(xqf.xvn.r2) v(xqf.xvn.r3) v(xqf.xvn.r4) v(xqf.xvn.r5) v(xqf.xvn.r6) v(xqf.xvn.r7)
save v(IREF) v(ibc) v(ibf) v(xdac.vbn) v(xdac.vcas) v(xqc.cm) v(xqf.cm) v(xqc.xrep.xb) v(xqc.xrep.yb) v(xqf.xrep.xb) v(xqf.xrep.yb) v(xqc.xvp.xa) v(xqc.xvp.ya) v(xqc.xvn.xa) v(xqc.xvn.ya) v(xqf.xvp.xa) v(xqf.xvp.ya) v(xqf.xvn.xa) v(xqf.xvn.ya)
foreach case 0 1 2 3
  alterparam startup_case = $case
  reset
  if $case < 2
    tran 10p 152n 0 100p
  else
    tran 10p 1150n 0 100p
  end
  wrdata startup_case_$case v(VDD) v(xqc.xvp.r1) v(xqc.xvp.r2) v(xqc.xvp.r3) v(xqc.xvp.r4) v(xqc.xvp.r5) v(xqc.xvp.r6) v(xqc.xvp.r7) v(xqc.xvn.r1) v(xqc.xvn.r2) v(xqc.xvn.r3) v(xqc.xvn.r4) v(xqc.xvn.r5) v(xqc.xvn.r6) v(xqc.xvn.r7) v(xqf.xvp.r1) v(xqf.xvp.r2) v(xqf.xvp.r3) v(xqf.xvp.r4) v(xqf.xvp.r5) v(xqf.xvp.r6) v(xqf.xvp.r7) v(xqf.xvn.r1) v(xqf.xvn.r2) v(xqf.xvn.r3) v(xqf.xvn.r4) v(xqf.xvn.r5) v(xqf.xvn.r6) v(xqf.xvn.r7) v(IREF) v(ibc) v(ibf) v(xdac.vbn) v(xdac.vcas) v(xqc.cm) v(xqf.cm) v(xqc.xrep.xb) v(xqc.xrep.yb) v(xqf.xrep.xb) v(xqf.xrep.yb) v(xqc.xvp.xa) v(xqc.xvp.ya) v(xqc.xvn.xa) v(xqc.xvn.ya) v(xqf.xvp.xa) v(xqf.xvp.ya) v(xqf.xvn.xa) v(xqf.xvn.ya)
end
quit
.endc
.end
