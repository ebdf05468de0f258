v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop, positive edge, with a NAND pair that drives Q and QB from the stored node s} -120 -560 0 0 0.3 0.3 {}
T {Each NAND output can only fall once the other output is high, so Q and QB cross high and never both sit low.} -120 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=VDD}
T {stage 1, 0.6u in series with M2 charges x in under 100 ps on slow} -200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=VDD}
T {clock load, as M1} -200 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=D}
C {lab_pin.sym} 20 50 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 20 0 0 {name=l12 lab=VSS}
T {0.4u keeps the load on D small (about 2 fF)} -200 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 420 -230 0 0 {name=l15 lab=y}
C {lab_pin.sym} 420 -260 0 0 {name=l16 lab=VDD}
T {precharge of y, 0.5u: y has the whole low phase} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l17 lab=y}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=x}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=VSS}
T {0.8u: y must fall before M9 pulls s down, this sets the dip on s} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 380 20 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 420 50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l24 lab=VSS}
T {as M5} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -290 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -260 0 0 {name=l26 lab=y}
C {lab_pin.sym} 820 -230 0 0 {name=l27 lab=s}
C {lab_pin.sym} 820 -260 0 0 {name=l28 lab=VDD}
T {stage 3, 1.2u drives about 8 fF on s (M12, M14, M16)} 740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l29 lab=s}
C {lab_pin.sym} 780 -120 0 0 {name=l30 lab=y}
C {lab_pin.sym} 820 -90 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 820 -120 0 0 {name=l32 lab=VSS}
T {y on top of the clocked device so n3 is precharged from s} 740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 780 20 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 820 50 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l36 lab=VSS}
T {as M8} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=M10 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 780 160 0 0 {name=l38 lab=a}
C {lab_pin.sym} 820 190 0 0 {name=l39 lab=s}
C {lab_pin.sym} 820 160 0 0 {name=l40 lab=VDD}
T {weak keeper, L=0.4u: holds s while CK is low and loses to M7 and M8} 740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M11 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=s}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=a}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
T {as M10} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -260 0 0 {name=l46 lab=s}
C {lab_pin.sym} 1220 -230 0 0 {name=l47 lab=a}
C {lab_pin.sym} 1220 -260 0 0 {name=l48 lab=VDD}
T {inverter for the QB NAND, 1u drives about 8 fF} 1140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 0 {name=l49 lab=a}
C {lab_pin.sym} 1180 -120 0 0 {name=l50 lab=s}
C {lab_pin.sym} 1220 -90 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 -120 0 0 {name=l52 lab=VSS}
T {half of M12} 1140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=M14 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1580 -260 0 0 {name=l54 lab=s}
C {lab_pin.sym} 1620 -230 0 0 {name=l55 lab=Q}
C {lab_pin.sym} 1620 -260 0 0 {name=l56 lab=VDD}
T {Q rise, 2.5u against 30 fF (switch gate and DAC wiring)} 1540 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -260 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 -260 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1820 -230 0 0 {name=l59 lab=Q}
C {lab_pin.sym} 1820 -260 0 0 {name=l60 lab=VDD}
T {small, only completes the NAND} 1740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 1580 -120 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1620 -90 0 0 {name=l63 lab=nq}
C {lab_pin.sym} 1620 -120 0 0 {name=l64 lab=VSS}
T {Q fall, 2u stack against 30 fF} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 0 {name=l65 lab=nq}
C {lab_pin.sym} 1580 20 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 1620 50 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 20 0 0 {name=l68 lab=VSS}
T {as M16} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -260 0 0 {name=M18 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -290 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2180 -260 0 0 {name=l70 lab=a}
C {lab_pin.sym} 2220 -230 0 0 {name=l71 lab=QB}
C {lab_pin.sym} 2220 -260 0 0 {name=l72 lab=VDD}
T {QB rise, as M14} 2140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -260 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -290 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2380 -260 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 2420 -230 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 2420 -260 0 0 {name=l76 lab=VDD}
T {as M15} 2340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -120 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 2180 -120 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 2220 -90 0 0 {name=l79 lab=nqb}
C {lab_pin.sym} 2220 -120 0 0 {name=l80 lab=VSS}
T {QB fall, Q arrives last so it sits at the output} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -10 0 0 {name=l81 lab=nqb}
C {lab_pin.sym} 2180 20 0 0 {name=l82 lab=a}
C {lab_pin.sym} 2220 50 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2220 20 0 0 {name=l84 lab=VSS}
T {as M20} 2140 70 0 0 0.2 0.2 {}
C {iopin.sym} 2600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 2600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 2600 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} 2600 -210 0 0 {name=p4 lab=D}
C {opin.sym} 2600 -180 0 0 {name=p5 lab=Q}
C {opin.sym} 2600 -150 0 0 {name=p6 lab=QB}
