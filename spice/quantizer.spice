* Quantizer: two rings, their flip-flops and the toggle detectors

.subckt quantizer VDD VSS CK INP INN IBIAS T0 T1 T2 T3 T4 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 YB0 YB1 YB2 YB3 YB4 YB5 YB6 YB7 YB8 YB9 YB10 YB11 YB12 YB13

* SAFF threshold, VDD/2
* two 50k rhigh draw 12 uA, and 0.75 pF of MOS gate absorbs the SAFF kickback
xrref1 VDD ref VSS rhigh w=0.5e-6 l=17e-6 m=1 b=0
xrref2 ref VSS VSS rhigh w=0.5e-6 l=17e-6 m=1 b=0
xcref VSS ref VSS VSS sg13_lv_nmos w=5u l=5u ng=2 m=1

* input common mode for the replicas
* 20k each keeps the node's time constant near 6 ns with the replica gates on it. Across the
* residue the pair loads a 1k source by 5%, a linear gain error that the trim absorbs.
xrcm1 INP cm VSS rhigh w=0.5e-6 l=6.8e-6 m=1 b=0
xrcm2 INN cm VSS rhigh w=0.5e-6 l=6.8e-6 m=1 b=0

* rings
xvp VDD VSS INP cm IBIAS T0 T1 T2 T3 T4 p1 p2 p3 p4 p5 p6 p7 vco
xvn VDD VSS INN cm IBIAS T0 T1 T2 T3 T4 n1 n2 n3 n4 n5 n6 n7 vco

* tap 0
xsa0 VDD VSS CK p1 ref s0 sb0 saff
xta0 VDD VSS CK s0 d0 db0 tspc
xx0 VDD VSS s0 sb0 d0 db0 e0 xor
xtb0 VDD VSS CK e0 Y0 YB0 tspc

* tap 1
xsa1 VDD VSS CK p2 ref s1 sb1 saff
xta1 VDD VSS CK s1 d1 db1 tspc
xx1 VDD VSS s1 sb1 d1 db1 e1 xor
xtb1 VDD VSS CK e1 Y1 YB1 tspc

* tap 2
xsa2 VDD VSS CK p3 ref s2 sb2 saff
xta2 VDD VSS CK s2 d2 db2 tspc
xx2 VDD VSS s2 sb2 d2 db2 e2 xor
xtb2 VDD VSS CK e2 Y2 YB2 tspc

* tap 3
xsa3 VDD VSS CK p4 ref s3 sb3 saff
xta3 VDD VSS CK s3 d3 db3 tspc
xx3 VDD VSS s3 sb3 d3 db3 e3 xor
xtb3 VDD VSS CK e3 Y3 YB3 tspc

* tap 4
xsa4 VDD VSS CK p5 ref s4 sb4 saff
xta4 VDD VSS CK s4 d4 db4 tspc
xx4 VDD VSS s4 sb4 d4 db4 e4 xor
xtb4 VDD VSS CK e4 Y4 YB4 tspc

* tap 5
xsa5 VDD VSS CK p6 ref s5 sb5 saff
xta5 VDD VSS CK s5 d5 db5 tspc
xx5 VDD VSS s5 sb5 d5 db5 e5 xor
xtb5 VDD VSS CK e5 Y5 YB5 tspc

* tap 6
xsa6 VDD VSS CK p7 ref s6 sb6 saff
xta6 VDD VSS CK s6 d6 db6 tspc
xx6 VDD VSS s6 sb6 d6 db6 e6 xor
xtb6 VDD VSS CK e6 Y6 YB6 tspc

* tap 7
xsa7 VDD VSS CK n1 ref s7 sb7 saff
xta7 VDD VSS CK s7 d7 db7 tspc
xx7 VDD VSS s7 sb7 d7 db7 e7 xor
xtb7 VDD VSS CK e7 Y7 YB7 tspc

* tap 8
xsa8 VDD VSS CK n2 ref s8 sb8 saff
xta8 VDD VSS CK s8 d8 db8 tspc
xx8 VDD VSS s8 sb8 d8 db8 e8 xor
xtb8 VDD VSS CK e8 Y8 YB8 tspc

* tap 9
xsa9 VDD VSS CK n3 ref s9 sb9 saff
xta9 VDD VSS CK s9 d9 db9 tspc
xx9 VDD VSS s9 sb9 d9 db9 e9 xor
xtb9 VDD VSS CK e9 Y9 YB9 tspc

* tap 10
xsa10 VDD VSS CK n4 ref s10 sb10 saff
xta10 VDD VSS CK s10 d10 db10 tspc
xx10 VDD VSS s10 sb10 d10 db10 e10 xor
xtb10 VDD VSS CK e10 Y10 YB10 tspc

* tap 11
xsa11 VDD VSS CK n5 ref s11 sb11 saff
xta11 VDD VSS CK s11 d11 db11 tspc
xx11 VDD VSS s11 sb11 d11 db11 e11 xor
xtb11 VDD VSS CK e11 Y11 YB11 tspc

* tap 12
xsa12 VDD VSS CK n6 ref s12 sb12 saff
xta12 VDD VSS CK s12 d12 db12 tspc
xx12 VDD VSS s12 sb12 d12 db12 e12 xor
xtb12 VDD VSS CK e12 Y12 YB12 tspc

* tap 13
xsa13 VDD VSS CK n7 ref s13 sb13 saff
xta13 VDD VSS CK s13 d13 db13 tspc
xx13 VDD VSS s13 sb13 d13 db13 e13 xor
xtb13 VDD VSS CK e13 Y13 YB13 tspc

* wire estimate, clock spine along 42 flip-flops
cck CK VSS 60f
.ends quantizer
