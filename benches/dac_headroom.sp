DAC headroom and residue capacitance, every unit steered to RESP

* supply and reference current
vdd VDD 0 {vdd}
iiref VDD IREF 664u

* all fourteen units sink from RESP, whose input is swept through the source impedance
vinp inp_source 0 0.7
vinn inn_source 0 0.85
rsp inp_source INP 25
rsn inn_source INN 25
vc0 C0 0 {vdd}
vc1 C1 0 {vdd}
vc2 C2 0 {vdd}
vc3 C3 0 {vdd}
vc4 C4 0 {vdd}
vc5 C5 0 {vdd}
vc6 C6 0 {vdd}
vc7 C7 0 0
vc8 C8 0 0
vc9 C9 0 0
vc10 C10 0 0
vc11 C11 0 0
vc12 C12 0 0
vc13 C13 0 0
vcb0 CB0 0 0
vcb1 CB1 0 0
vcb2 CB2 0 0
vcb3 CB3 0 0
vcb4 CB4 0 0
vcb5 CB5 0 0
vcb6 CB6 0 0
vcb7 CB7 0 {vdd}
vcb8 CB8 0 {vdd}
vcb9 CB9 0 {vdd}
vcb10 CB10 0 {vdd}
vcb11 CB11 0 {vdd}
vcb12 CB12 0 {vdd}
vcb13 CB13 0 {vdd}

* AC probes of the residue nodes' capacitance
.param probe_p = 1
iprp 0 RESP dc 0 ac {probe_p}
iprn 0 RESN dc 0 ac {1 - probe_p}

* coarse and fine VCO bias diodes
xpc IBC IBC VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xpf IBF IBF VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1

xdac VDD 0 INP INN RESP RESN IREF
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 IBC IBF dac_array

* saturation probes: bench copies of the sink and both cascodes of units 0 and 7, biased from the
* labelled nets, because the DAC's own devices are renumbered when it is extracted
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
xsp0 xdac.vbn xdac.vcasp xdac.vcasn xdac.ns0 xdac.nxc0 xdac.nxb0 RESP RESN satprobe
xsp7 xdac.vbn xdac.vcasn xdac.vcasp xdac.ns7 xdac.nxc7 xdac.nxb7 RESN RESP satprobe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* unit 0 is a P unit on its C-side cascode, unit 7 an N unit on its B-side cascode
save v(RESP) v(xdac.ns0) v(xdac.nxc0) v(xdac.ns7) v(xdac.nxb7) @n.xsp0.xsink.nsg13_lv_nmos[vdss] @n.xsp0.xcasc.nsg13_lv_nmos[vdss] @n.xsp7.xsink.nsg13_lv_nmos[vdss] @n.xsp7.xcasb.nsg13_lv_nmos[vdss]
dc vinp 0.5 1.3 0.002
wrdata dac_headroom.txt v(RESP) v(xdac.ns0) v(xdac.nxc0) v(xdac.ns7) v(xdac.nxb7) @n.xsp0.xsink.nsg13_lv_nmos[vdss] @n.xsp0.xcasc.nsg13_lv_nmos[vdss] @n.xsp7.xsink.nsg13_lv_nmos[vdss] @n.xsp7.xcasb.nsg13_lv_nmos[vdss]

* Capacitance of each residue node, both near 0.55 V: RESP with all fourteen cascodes on, RESN
* with all fourteen off. The probes are the only AC sources, so the node's admittance is 1/v.
alter vinp dc = 1.17
alter vinn dc = 0.575
ac lin 1 100meg 100meg
let c_on = imag(1/v(RESP))/(2*pi*100e6)*1e15
echo "residue_c_on_ff = $&c_on"
alterparam probe_p = 0
reset
alter vinp dc = 1.17
alter vinn dc = 0.575
ac lin 1 100meg 100meg
let c_off = imag(1/v(RESN))/(2*pi*100e6)*1e15
echo "residue_c_off_ff = $&c_off"
quit
.endc
.end
