Converter at four DC levels and at 0 V, from a supply ramp, with the encoder co-simulated

.include $ROOT/spice/adc.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/trim_codes.spice
.include $ROOT/benches/encoder_cosim.spice

.param fs = 1.28e9
.param tclk = {1/fs}
.param full_scale = 0.4
.param first_edge = 21
.param level0 = -0.9
.param level1 = -0.3
.param level2 = 0.3
.param level3 = 0.9
.param level4 = 0
.param step_start = 52
.param zero_start = 56

* supply ramp, no initial condition
vdd VDD 0 pwl(0 0 2n {vdd})

* reference current, from its own source at VDD so that it can be measured
viref iref_supply 0 pwl(0 0 2n {vdd})
iiref iref_supply IREF 664u

* clock, 50 ps edges through 50 Ohm
vck ck_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2 - 50p} {tclk})
rck ck_source CKIN 50

* input: -0.9, -0.3, 0.3 and 0.9 of full scale, 12 clocks each, changing between clock edges
* The 0 V level is for power alone. Once the last averaged code has been counted, the input steps
* back to 0.3 and four clocks later to 0, so the residue moves no further than on the staircase.
vinp inp_source 0 pwl(0 {0.85 + level0*full_scale/2} {(first_edge + 12 - 0.5)*tclk - 50p} {0.85 + level0*full_scale/2} {(first_edge + 12 - 0.5)*tclk + 50p} {0.85 + level1*full_scale/2} {(first_edge + 24 - 0.5)*tclk - 50p} {0.85 + level1*full_scale/2} {(first_edge + 24 - 0.5)*tclk + 50p} {0.85 + level2*full_scale/2} {(first_edge + 36 - 0.5)*tclk - 50p} {0.85 + level2*full_scale/2} {(first_edge + 36 - 0.5)*tclk + 50p} {0.85 + level3*full_scale/2} {(first_edge + step_start - 0.5)*tclk - 50p} {0.85 + level3*full_scale/2} {(first_edge + step_start - 0.5)*tclk + 50p} {0.85 + level2*full_scale/2} {(first_edge + zero_start - 0.5)*tclk - 50p} {0.85 + level2*full_scale/2} {(first_edge + zero_start - 0.5)*tclk + 50p} {0.85 + level4*full_scale/2})
vinn inn_source 0 pwl(0 {0.85 - level0*full_scale/2} {(first_edge + 12 - 0.5)*tclk - 50p} {0.85 - level0*full_scale/2} {(first_edge + 12 - 0.5)*tclk + 50p} {0.85 - level1*full_scale/2} {(first_edge + 24 - 0.5)*tclk - 50p} {0.85 - level1*full_scale/2} {(first_edge + 24 - 0.5)*tclk + 50p} {0.85 - level2*full_scale/2} {(first_edge + 36 - 0.5)*tclk - 50p} {0.85 - level2*full_scale/2} {(first_edge + 36 - 0.5)*tclk + 50p} {0.85 - level3*full_scale/2} {(first_edge + step_start - 0.5)*tclk - 50p} {0.85 - level3*full_scale/2} {(first_edge + step_start - 0.5)*tclk + 50p} {0.85 - level2*full_scale/2} {(first_edge + zero_start - 0.5)*tclk - 50p} {0.85 - level2*full_scale/2} {(first_edge + zero_start - 0.5)*tclk + 50p} {0.85 - level4*full_scale/2})
rsp inp_source INP 25
rsn inn_source INN 25

* encoder reset, released after five clocks
vrst RSTN 0 pwl(0 0 4n 0 4.05n {vdd})

xadc VDD 0 INP INN CKIN IREF T0 T1 T2 T3 T4
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 adc

xenc VDD CKIN RSTN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 FRAME encoder_cosim

* saturation probes: bench copies of each unit's sink and of both its cascodes, biased from the
* unit's labelled nets, so that their vdss can be read after the DAC is extracted. The post script
* judges the cascode that carries the larger current.
.subckt satprobe vbn gatec gateb ns nxc nxb dc db
egs gs 0 vbn 0 1
eds ds 0 ns 0 1
xsink ds gs 0 0 sg13_lv_nmos w=42u l=1u ng=5
egc gc 0 gatec 0 1
edc dcc 0 dc 0 1
esc scc 0 nxc 0 1
xcasc dcc gc scc 0 sg13_lv_nmos w=6u l=0.13u ng=2
egb gb 0 gateb 0 1
edb dcb 0 db 0 1
esb scb 0 nxb 0 1
xcasb dcb gb scb 0 sg13_lv_nmos w=6u l=0.13u ng=2
.ends satprobe
xsp0 xadc.xdac.vbn xadc.xdac.vcasp xadc.xdac.vcasn xadc.xdac.ns0 xadc.xdac.nxc0 xadc.xdac.nxb0 xadc.resp xadc.resn satprobe
xsp1 xadc.xdac.vbn xadc.xdac.vcasp xadc.xdac.vcasn xadc.xdac.ns1 xadc.xdac.nxc1 xadc.xdac.nxb1 xadc.resp xadc.resn satprobe
xsp2 xadc.xdac.vbn xadc.xdac.vcasp xadc.xdac.vcasn xadc.xdac.ns2 xadc.xdac.nxc2 xadc.xdac.nxb2 xadc.resp xadc.resn satprobe
xsp3 xadc.xdac.vbn xadc.xdac.vcasp xadc.xdac.vcasn xadc.xdac.ns3 xadc.xdac.nxc3 xadc.xdac.nxb3 xadc.resp xadc.resn satprobe
xsp4 xadc.xdac.vbn xadc.xdac.vcasp xadc.xdac.vcasn xadc.xdac.ns4 xadc.xdac.nxc4 xadc.xdac.nxb4 xadc.resp xadc.resn satprobe
xsp5 xadc.xdac.vbn xadc.xdac.vcasp xadc.xdac.vcasn xadc.xdac.ns5 xadc.xdac.nxc5 xadc.xdac.nxb5 xadc.resp xadc.resn satprobe
xsp6 xadc.xdac.vbn xadc.xdac.vcasp xadc.xdac.vcasn xadc.xdac.ns6 xadc.xdac.nxc6 xadc.xdac.nxb6 xadc.resp xadc.resn satprobe
xsp7 xadc.xdac.vbn xadc.xdac.vcasn xadc.xdac.vcasp xadc.xdac.ns7 xadc.xdac.nxc7 xadc.xdac.nxb7 xadc.resn xadc.resp satprobe
xsp8 xadc.xdac.vbn xadc.xdac.vcasn xadc.xdac.vcasp xadc.xdac.ns8 xadc.xdac.nxc8 xadc.xdac.nxb8 xadc.resn xadc.resp satprobe
xsp9 xadc.xdac.vbn xadc.xdac.vcasn xadc.xdac.vcasp xadc.xdac.ns9 xadc.xdac.nxc9 xadc.xdac.nxb9 xadc.resn xadc.resp satprobe
xsp10 xadc.xdac.vbn xadc.xdac.vcasn xadc.xdac.vcasp xadc.xdac.ns10 xadc.xdac.nxc10 xadc.xdac.nxb10 xadc.resn xadc.resp satprobe
xsp11 xadc.xdac.vbn xadc.xdac.vcasn xadc.xdac.vcasp xadc.xdac.ns11 xadc.xdac.nxc11 xadc.xdac.nxb11 xadc.resn xadc.resp satprobe
xsp12 xadc.xdac.vbn xadc.xdac.vcasn xadc.xdac.vcasp xadc.xdac.ns12 xadc.xdac.nxc12 xadc.xdac.nxb12 xadc.resn xadc.resp satprobe
xsp13 xadc.xdac.vbn xadc.xdac.vcasn xadc.xdac.vcasp xadc.xdac.ns13 xadc.xdac.nxc13 xadc.xdac.nxb13 xadc.resn xadc.resp satprobe

* KLU runs this circuit about a third faster than the sparse solver
.options klu

.control
set num_threads=1
save v(CKIN) v(FRAME) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5)
save v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
save v(Q14) v(Q15) v(Q16) v(Q17) v(Q18) v(Q19) v(IREF) v(xadc.xdac.vbn)
save v(xadc.xqc.cm) v(xadc.xqf.cm) v(xadc.xqc.ref) v(xadc.xqf.ref) v(xadc.ibc) v(xadc.ibf) v(xadc.resp) v(xadc.resn) i(vdd) i(vinp) i(vinn) i(viref)
save v(xadc.xdac.ns0) @n.xsp0.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc0) @n.xsp0.xcasc.nsg13_lv_nmos[vdss] @n.xsp0.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb0) @n.xsp0.xcasb.nsg13_lv_nmos[vdss] @n.xsp0.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns1) @n.xsp1.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc1) @n.xsp1.xcasc.nsg13_lv_nmos[vdss] @n.xsp1.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb1) @n.xsp1.xcasb.nsg13_lv_nmos[vdss] @n.xsp1.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns2) @n.xsp2.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc2) @n.xsp2.xcasc.nsg13_lv_nmos[vdss] @n.xsp2.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb2) @n.xsp2.xcasb.nsg13_lv_nmos[vdss] @n.xsp2.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns3) @n.xsp3.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc3) @n.xsp3.xcasc.nsg13_lv_nmos[vdss] @n.xsp3.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb3) @n.xsp3.xcasb.nsg13_lv_nmos[vdss] @n.xsp3.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns4) @n.xsp4.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc4) @n.xsp4.xcasc.nsg13_lv_nmos[vdss] @n.xsp4.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb4) @n.xsp4.xcasb.nsg13_lv_nmos[vdss] @n.xsp4.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns5) @n.xsp5.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc5) @n.xsp5.xcasc.nsg13_lv_nmos[vdss] @n.xsp5.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb5) @n.xsp5.xcasb.nsg13_lv_nmos[vdss] @n.xsp5.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns6) @n.xsp6.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc6) @n.xsp6.xcasc.nsg13_lv_nmos[vdss] @n.xsp6.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb6) @n.xsp6.xcasb.nsg13_lv_nmos[vdss] @n.xsp6.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns7) @n.xsp7.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc7) @n.xsp7.xcasc.nsg13_lv_nmos[vdss] @n.xsp7.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb7) @n.xsp7.xcasb.nsg13_lv_nmos[vdss] @n.xsp7.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns8) @n.xsp8.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc8) @n.xsp8.xcasc.nsg13_lv_nmos[vdss] @n.xsp8.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb8) @n.xsp8.xcasb.nsg13_lv_nmos[vdss] @n.xsp8.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns9) @n.xsp9.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc9) @n.xsp9.xcasc.nsg13_lv_nmos[vdss] @n.xsp9.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb9) @n.xsp9.xcasb.nsg13_lv_nmos[vdss] @n.xsp9.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns10) @n.xsp10.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc10) @n.xsp10.xcasc.nsg13_lv_nmos[vdss] @n.xsp10.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb10) @n.xsp10.xcasb.nsg13_lv_nmos[vdss] @n.xsp10.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns11) @n.xsp11.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc11) @n.xsp11.xcasc.nsg13_lv_nmos[vdss] @n.xsp11.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb11) @n.xsp11.xcasb.nsg13_lv_nmos[vdss] @n.xsp11.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns12) @n.xsp12.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc12) @n.xsp12.xcasc.nsg13_lv_nmos[vdss] @n.xsp12.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb12) @n.xsp12.xcasb.nsg13_lv_nmos[vdss] @n.xsp12.xcasb.nsg13_lv_nmos[ids]
save v(xadc.xdac.ns13) @n.xsp13.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc13) @n.xsp13.xcasc.nsg13_lv_nmos[vdss] @n.xsp13.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb13) @n.xsp13.xcasb.nsg13_lv_nmos[vdss] @n.xsp13.xcasb.nsg13_lv_nmos[ids]
* the staircase starts at edge 21, once the bias lines and REF are up at slow, the last frame that
* holds its last averaged sample falls at about 66.1 ns, and the 0 V level's last averaged clock ends
* at edge 88, 68.75 ns (a test reads this line)
tran 20p 69n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata converter_digital.txt v(CKIN) v(FRAME) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13) v(Q14) v(Q15) v(Q16) v(Q17) v(Q18) v(Q19)
wrdata converter_bias.txt v(IREF) v(xadc.xdac.vbn) v(xadc.ibc) v(xadc.ibf) v(xadc.xqc.cm) v(xadc.xqf.cm) v(xadc.xqc.ref) v(xadc.xqf.ref) v(xadc.resp) v(xadc.resn) i(vdd) i(vinp) i(vinn) i(viref)
wrdata converter_margin.txt v(xadc.xdac.ns0) @n.xsp0.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc0) @n.xsp0.xcasc.nsg13_lv_nmos[vdss] @n.xsp0.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb0) @n.xsp0.xcasb.nsg13_lv_nmos[vdss] @n.xsp0.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns1) @n.xsp1.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc1) @n.xsp1.xcasc.nsg13_lv_nmos[vdss] @n.xsp1.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb1) @n.xsp1.xcasb.nsg13_lv_nmos[vdss] @n.xsp1.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns2) @n.xsp2.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc2) @n.xsp2.xcasc.nsg13_lv_nmos[vdss] @n.xsp2.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb2) @n.xsp2.xcasb.nsg13_lv_nmos[vdss] @n.xsp2.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns3) @n.xsp3.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc3) @n.xsp3.xcasc.nsg13_lv_nmos[vdss] @n.xsp3.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb3) @n.xsp3.xcasb.nsg13_lv_nmos[vdss] @n.xsp3.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns4) @n.xsp4.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc4) @n.xsp4.xcasc.nsg13_lv_nmos[vdss] @n.xsp4.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb4) @n.xsp4.xcasb.nsg13_lv_nmos[vdss] @n.xsp4.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns5) @n.xsp5.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc5) @n.xsp5.xcasc.nsg13_lv_nmos[vdss] @n.xsp5.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb5) @n.xsp5.xcasb.nsg13_lv_nmos[vdss] @n.xsp5.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns6) @n.xsp6.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc6) @n.xsp6.xcasc.nsg13_lv_nmos[vdss] @n.xsp6.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb6) @n.xsp6.xcasb.nsg13_lv_nmos[vdss] @n.xsp6.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns7) @n.xsp7.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc7) @n.xsp7.xcasc.nsg13_lv_nmos[vdss] @n.xsp7.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb7) @n.xsp7.xcasb.nsg13_lv_nmos[vdss] @n.xsp7.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns8) @n.xsp8.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc8) @n.xsp8.xcasc.nsg13_lv_nmos[vdss] @n.xsp8.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb8) @n.xsp8.xcasb.nsg13_lv_nmos[vdss] @n.xsp8.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns9) @n.xsp9.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc9) @n.xsp9.xcasc.nsg13_lv_nmos[vdss] @n.xsp9.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb9) @n.xsp9.xcasb.nsg13_lv_nmos[vdss] @n.xsp9.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns10) @n.xsp10.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc10) @n.xsp10.xcasc.nsg13_lv_nmos[vdss] @n.xsp10.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb10) @n.xsp10.xcasb.nsg13_lv_nmos[vdss] @n.xsp10.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns11) @n.xsp11.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc11) @n.xsp11.xcasc.nsg13_lv_nmos[vdss] @n.xsp11.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb11) @n.xsp11.xcasb.nsg13_lv_nmos[vdss] @n.xsp11.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns12) @n.xsp12.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc12) @n.xsp12.xcasc.nsg13_lv_nmos[vdss] @n.xsp12.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb12) @n.xsp12.xcasb.nsg13_lv_nmos[vdss] @n.xsp12.xcasb.nsg13_lv_nmos[ids] v(xadc.xdac.ns13) @n.xsp13.xsink.nsg13_lv_nmos[vdss] v(xadc.xdac.nxc13) @n.xsp13.xcasc.nsg13_lv_nmos[vdss] @n.xsp13.xcasc.nsg13_lv_nmos[ids] v(xadc.xdac.nxb13) @n.xsp13.xcasb.nsg13_lv_nmos[vdss] @n.xsp13.xcasb.nsg13_lv_nmos[ids]
quit
.endc
.end
