v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with its clock switch split into the two input branches, NAND SR latch. D above REF sets Q.} -120 -560 0 0 0.3 0.3 {}
T {M3 and M4 keep their channel through the whole cycle, so a clock edge moves almost no net charge onto D.} -120 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=yd}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=VSS}
T {L=0.3u: lower threshold than 0.13u, most current at VDD/2 on slow. W=4u sets the slow-corner decision time (15 fF on D)} -200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l5 lab=yr}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 420 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=VSS}
T {matches M3} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l9 lab=xd}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=yd}
C {lab_pin.sym} 20 160 0 0 {name=l12 lab=VSS}
T {clock switch, 1.5u: narrower widens the dead band on slow, wider loads the clock} -200 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l13 lab=xr}
C {lab_pin.sym} 380 160 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 420 190 0 0 {name=l15 lab=yr}
C {lab_pin.sym} 420 160 0 0 {name=l16 lab=VSS}
T {matches M1} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l17 lab=outm}
C {lab_pin.sym} -20 20 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 20 50 0 0 {name=l19 lab=xd}
C {lab_pin.sym} 20 20 0 0 {name=l20 lab=VSS}
T {regeneration pair, 1u against about 10 fF per output} -200 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 380 20 0 0 {name=l22 lab=outm}
C {lab_pin.sym} 420 50 0 0 {name=l23 lab=xr}
C {lab_pin.sym} 420 20 0 0 {name=l24 lab=VSS}
T {matches M5} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 20 -90 0 0 {name=l27 lab=outm}
C {lab_pin.sym} 20 -120 0 0 {name=l28 lab=VDD}
T {restores the losing output to VDD, kept small to load outm lightly} -200 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 -120 0 0 {name=l30 lab=outm}
C {lab_pin.sym} 420 -90 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 420 -120 0 0 {name=l32 lab=VDD}
T {matches M7} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -260 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 20 -230 0 0 {name=l35 lab=outm}
C {lab_pin.sym} 20 -260 0 0 {name=l36 lab=VDD}
T {precharge, 0.7u: outm and xd back to the rail within the low phase on slow} -200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 420 -230 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 420 -260 0 0 {name=l40 lab=VDD}
T {matches M9} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -290 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 -260 0 0 {name=l42 lab=outm}
C {lab_pin.sym} 820 -230 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 820 -260 0 0 {name=l44 lab=VDD}
T {set, 1.2u: Q drives about 10 fF (TSPC, XOR, 2 fF wire) and must settle early for the XOR on slow} 740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1020 -230 0 0 {name=l47 lab=Q}
C {lab_pin.sym} 1020 -260 0 0 {name=l48 lab=VDD}
T {latch feedback, as M11} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 780 -120 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 820 -90 0 0 {name=l51 lab=na}
C {lab_pin.sym} 820 -120 0 0 {name=l52 lab=VSS}
T {feedback device on top so outm sees a load that does not depend on the latch state} 740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l53 lab=na}
C {lab_pin.sym} 780 20 0 0 {name=l54 lab=outm}
C {lab_pin.sym} 820 50 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l56 lab=VSS}
T {1u series pair, the second latch transition is on the critical path to TSPC2} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 -260 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1220 -230 0 0 {name=l59 lab=QB}
C {lab_pin.sym} 1220 -260 0 0 {name=l60 lab=VDD}
T {reset, matches M11} 1140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -260 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1380 -260 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 1420 -230 0 0 {name=l63 lab=QB}
C {lab_pin.sym} 1420 -260 0 0 {name=l64 lab=VDD}
T {matches M12} 1340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 1180 -120 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 1220 -90 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1220 -120 0 0 {name=l68 lab=VSS}
T {matches M13} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -10 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 1180 20 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 1220 50 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 20 0 0 {name=l72 lab=VSS}
T {matches M14} 1140 70 0 0 0.2 0.2 {}
C {iopin.sym} 1600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1600 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} 1600 -210 0 0 {name=p4 lab=D}
C {ipin.sym} 1600 -180 0 0 {name=p5 lab=REF}
C {opin.sym} 1600 -150 0 0 {name=p6 lab=Q}
C {opin.sym} 1600 -120 0 0 {name=p7 lab=QB}
