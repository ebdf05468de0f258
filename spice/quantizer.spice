* Quantizers: two rings, their samplers and the toggle detectors
*
* The coarse and the fine quantizer differ only in the register after each XOR. A coarse mark
* drives one DAC switch pair (dac_flop, make-before-break), a fine mark only the encoder's input
* register (tspc). Both quantizers have the same ports, and their ring sections must stay alike.

* input common mode of a ring pair, the replicas' gate line
* 20k each keeps the node's time constant near 6 ns with the replica gates on it. Across the
* residue the pair loads a 1k source by 5%, a linear gain error that the trim absorbs.
.subckt common_mode VSS INP INN CM
xrcm1 INP CM VSS rhigh w=0.5e-6 l=6.8e-6 m=1 b=0
xrcm2 INN CM VSS rhigh w=0.5e-6 l=6.8e-6 m=1 b=0
.ends common_mode

* one tap: sampler against REF, last sample, toggle mark
* SPICE node names ignore case, so no inner node may share a port's name (an inner d once shorted the
* first flip-flop's output onto the tap)
.subckt tap VDD VSS CK REF D E
xsa VDD VSS CK D REF sample sampleb saff
xta VDD VSS CK sample last lastb tspc
xx VDD VSS sample sampleb last lastb E xor
.ends tap

.subckt quantizer VDD VSS CK INP INN IBIAS T0 T1 T2 T3 T4 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 YB0 YB1 YB2 YB3 YB4 YB5 YB6 YB7 YB8 YB9 YB10 YB11 YB12 YB13

* SAFF threshold, VDD/2
* two 10k rhigh draw 60 uA and 0.5 pF of MOS gate absorbs the SAFF kickback, a 2.5 ns time constant.
* At slow a 50k divider left REF below the samplers' input threshold for 20 ns after the supply ramp.
xrref1 VDD ref VSS rhigh w=0.5e-6 l=3.4e-6 m=1 b=0
xrref2 ref VSS VSS rhigh w=0.5e-6 l=3.4e-6 m=1 b=0
xcref VSS ref VSS VSS sg13_lv_nmos w=5u l=3.4u ng=2 m=1

* input common mode for the replicas
xcm VSS INP INN cm common_mode

* rings and their common-mode replica
* One replica serves both rings, so its current, its noise and its mismatch are common to the pair
* and cancel in the difference of their counts.
xvp VDD VSS INP IBIAS T0 T1 T2 T3 T4 p1 p2 p3 p4 p5 p6 p7 db vb nb1 vco
xvn VDD VSS INN IBIAS T0 T1 T2 T3 T4 n1 n2 n3 n4 n5 n6 n7 db vb_n nb1_n vco
xrep VDD VSS cm vb nb1 T0 T1 T2 T3 T4 db vco_replica

* taps
xtap0 VDD VSS CK ref p1 e0 tap
xtap1 VDD VSS CK ref p2 e1 tap
xtap2 VDD VSS CK ref p3 e2 tap
xtap3 VDD VSS CK ref p4 e3 tap
xtap4 VDD VSS CK ref p5 e4 tap
xtap5 VDD VSS CK ref p6 e5 tap
xtap6 VDD VSS CK ref p7 e6 tap
xtap7 VDD VSS CK ref n1 e7 tap
xtap8 VDD VSS CK ref n2 e8 tap
xtap9 VDD VSS CK ref n3 e9 tap
xtap10 VDD VSS CK ref n4 e10 tap
xtap11 VDD VSS CK ref n5 e11 tap
xtap12 VDD VSS CK ref n6 e12 tap
xtap13 VDD VSS CK ref n7 e13 tap

* registered toggle marks
xtb0 VDD VSS CK e0 Y0 YB0 dac_flop
xtb1 VDD VSS CK e1 Y1 YB1 dac_flop
xtb2 VDD VSS CK e2 Y2 YB2 dac_flop
xtb3 VDD VSS CK e3 Y3 YB3 dac_flop
xtb4 VDD VSS CK e4 Y4 YB4 dac_flop
xtb5 VDD VSS CK e5 Y5 YB5 dac_flop
xtb6 VDD VSS CK e6 Y6 YB6 dac_flop
xtb7 VDD VSS CK e7 Y7 YB7 dac_flop
xtb8 VDD VSS CK e8 Y8 YB8 dac_flop
xtb9 VDD VSS CK e9 Y9 YB9 dac_flop
xtb10 VDD VSS CK e10 Y10 YB10 dac_flop
xtb11 VDD VSS CK e11 Y11 YB11 dac_flop
xtb12 VDD VSS CK e12 Y12 YB12 dac_flop
xtb13 VDD VSS CK e13 Y13 YB13 dac_flop

* wire estimate, clock spine along 42 flip-flops
cck CK VSS 60f
.ends quantizer

.subckt quantizer_fine VDD VSS CK INP INN IBIAS T0 T1 T2 T3 T4 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 YB0 YB1 YB2 YB3 YB4 YB5 YB6 YB7 YB8 YB9 YB10 YB11 YB12 YB13

* SAFF threshold, VDD/2
* two 10k rhigh draw 60 uA and 0.5 pF of MOS gate absorbs the SAFF kickback, a 2.5 ns time constant.
* At slow a 50k divider left REF below the samplers' input threshold for 20 ns after the supply ramp.
xrref1 VDD ref VSS rhigh w=0.5e-6 l=3.4e-6 m=1 b=0
xrref2 ref VSS VSS rhigh w=0.5e-6 l=3.4e-6 m=1 b=0
xcref VSS ref VSS VSS sg13_lv_nmos w=5u l=3.4u ng=2 m=1

* input common mode for the replicas
xcm VSS INP INN cm common_mode

* rings and their common-mode replica
* One replica serves both rings, so its current, its noise and its mismatch are common to the pair
* and cancel in the difference of their counts.
xvp VDD VSS INP IBIAS T0 T1 T2 T3 T4 p1 p2 p3 p4 p5 p6 p7 db vb nb1 vco
xvn VDD VSS INN IBIAS T0 T1 T2 T3 T4 n1 n2 n3 n4 n5 n6 n7 db vb_n nb1_n vco
xrep VDD VSS cm vb nb1 T0 T1 T2 T3 T4 db vco_replica

* taps
xtap0 VDD VSS CK ref p1 e0 tap
xtap1 VDD VSS CK ref p2 e1 tap
xtap2 VDD VSS CK ref p3 e2 tap
xtap3 VDD VSS CK ref p4 e3 tap
xtap4 VDD VSS CK ref p5 e4 tap
xtap5 VDD VSS CK ref p6 e5 tap
xtap6 VDD VSS CK ref p7 e6 tap
xtap7 VDD VSS CK ref n1 e7 tap
xtap8 VDD VSS CK ref n2 e8 tap
xtap9 VDD VSS CK ref n3 e9 tap
xtap10 VDD VSS CK ref n4 e10 tap
xtap11 VDD VSS CK ref n5 e11 tap
xtap12 VDD VSS CK ref n6 e12 tap
xtap13 VDD VSS CK ref n7 e13 tap

* registered toggle marks
xtb0 VDD VSS CK e0 Y0 YB0 tspc
xtb1 VDD VSS CK e1 Y1 YB1 tspc
xtb2 VDD VSS CK e2 Y2 YB2 tspc
xtb3 VDD VSS CK e3 Y3 YB3 tspc
xtb4 VDD VSS CK e4 Y4 YB4 tspc
xtb5 VDD VSS CK e5 Y5 YB5 tspc
xtb6 VDD VSS CK e6 Y6 YB6 tspc
xtb7 VDD VSS CK e7 Y7 YB7 tspc
xtb8 VDD VSS CK e8 Y8 YB8 tspc
xtb9 VDD VSS CK e9 Y9 YB9 tspc
xtb10 VDD VSS CK e10 Y10 YB10 tspc
xtb11 VDD VSS CK e11 Y11 YB11 tspc
xtb12 VDD VSS CK e12 Y12 YB12 tspc
xtb13 VDD VSS CK e13 Y13 YB13 tspc

* wire estimate, clock spine along 42 flip-flops
cck CK VSS 60f
.ends quantizer_fine
