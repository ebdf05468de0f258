DAC and subtractor noise at mid-scale and at the full-scale code

* full = 1 moves N units 7 to 11 to RESP (12 units there, 2 on RESN) and sets the
* input to the matching level, 5*Iu*(R + Rs) a side, so the residue stays near its common mode
.param full = 0
.param vfull = 0.2127

* supply, inputs through the source impedance, bias
VDD VDD 0 {vdd}
VINP inp_src 0 dc {0.85 + full*vfull} ac 1
VINN inn_src 0 dc {0.85 - full*vfull}
RSP inp_src INP 25
RSN inn_src INN 25
IREF VDD IREF 664u

* coarse and fine VCO bias diodes
XPC IBC IBC VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XPF IBF IBF VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1

* fine VCO gates
CLP RESP 0 30f
CLN RESN 0 30f

* switch gates
VC0 C0 0 {vdd}
VC1 C1 0 {vdd}
VC2 C2 0 {vdd}
VC3 C3 0 {vdd}
VC4 C4 0 {vdd}
VC5 C5 0 {vdd}
VC6 C6 0 {vdd}
VC7 C7 0 {vdd*(1 - full)}
VC8 C8 0 {vdd*(1 - full)}
VC9 C9 0 {vdd*(1 - full)}
VC10 C10 0 {vdd*(1 - full)}
VC11 C11 0 {vdd*(1 - full)}
VC12 C12 0 {vdd}
VC13 C13 0 {vdd}
VCB0 CB0 0 0
VCB1 CB1 0 0
VCB2 CB2 0 0
VCB3 CB3 0 0
VCB4 CB4 0 0
VCB5 CB5 0 0
VCB6 CB6 0 0
VCB7 CB7 0 {vdd*full}
VCB8 CB8 0 {vdd*full}
VCB9 CB9 0 {vdd*full}
VCB10 CB10 0 {vdd*full}
VCB11 CB11 0 {vdd*full}
VCB12 CB12 0 0
VCB13 CB13 0 0

XDAC VDD 0 INP INN RESP RESN IREF C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13
+ CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 IBC IBF dac_array

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1

* A failed operating point stops ngspice with an error. An aborted noise analysis
* leaves no new plot, which the checks below catch, so neither prints a figure.
set strict_errorhandling
set failed = 0

* mid-scale
setplot new
set before = $curplot
noise v(RESP,RESN) VINP dec 20 10k 16meg
strcmp unchanged $curplot $before
if $unchanged = 0
  set failed = 1
else
  let mid_uv = onoise_total*1e6
  set mid = "$&mid_uv"
end

* full-scale code
alterparam full = 1
reset
setplot new
set before = $curplot
noise v(RESP,RESN) VINP dec 20 10k 16meg
strcmp unchanged $curplot $before
if $unchanged = 0
  set failed = 1
else
  let full_uv = onoise_total*1e6
  set full = "$&full_uv"
end

if $failed = 0
  let worst = vector(2)
  let worst[0] = $mid
  let worst[1] = $full
  let noise_uv = vecmax(worst)
  echo "noise_mid_uv = $mid"
  echo "noise_full_uv = $full"
  echo "noise_uv = $&noise_uv"
else
  echo "a noise analysis failed, no figure"
  quit 1
end
quit
.endc
.end
