v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=T0}
C {ipin.sym} -400 -680 0 0 {name=p7 lab=T1}
C {ipin.sym} -400 -660 0 0 {name=p8 lab=T2}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=T3}
C {ipin.sym} -400 -620 0 0 {name=p10 lab=T4}
C {opin.sym} -400 -600 0 0 {name=p11 lab=P1}
C {opin.sym} -400 -580 0 0 {name=p12 lab=P2}
C {opin.sym} -400 -560 0 0 {name=p13 lab=P3}
C {opin.sym} -400 -540 0 0 {name=p14 lab=P4}
C {opin.sym} -400 -520 0 0 {name=p15 lab=P5}
C {opin.sym} -400 -500 0 0 {name=p16 lab=P6}
C {opin.sym} -400 -480 0 0 {name=p17 lab=P7}
C {ipin.sym} -400 -460 0 0 {name=p18 lab=DB}
C {opin.sym} -400 -440 0 0 {name=p19 lab=VB}
C {opin.sym} -400 -420 0 0 {name=p20 lab=NB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIB w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode for half of one IBIAS leg, L=1u for matching} 45 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIC w=16u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {2x: centre current, so the slow fine ring keeps three tap edges in the path-2 bench's 21 ns window; at fast the coarse ring then nears fs/2 in that bench} 245 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MBI w=8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {1x into the local NMOS bias} 445 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 580 0 0 1 {name=l14 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS bias diode, L=1u to match the sinks} 645 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=RVB w=0.5e-6 l=3.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 30 0 0 {name=l30 sig_type=std_logic lab=z}
T {10k: 0.2 V drop, drain of the V-to-I at VDD-0.2 V} 1445 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MVB w=4u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 160 0 1 {name=l32 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 160 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {replica of MFA and MFB at their bias current} 45 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MSV w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l35 sig_type=std_logic lab=VB}
C {lab_pin.sym} 180 160 0 1 {name=l36 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 220 190 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {20 uA, half the bias diode} 245 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MIN w=20u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l39 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 160 0 1 {name=l40 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 190 0 0 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 420 160 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {long L: threshold near 0.2 V, so 0.39 V inputs still conduct} 445 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=RDA w=2e-6 l=25.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 130 0 0 {name=l43 sig_type=std_logic lab=sa}
C {lab_pin.sym} 600 190 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {3.3k degeneration: about 250 uA/V, gm*R near 6} 645 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MSA w=100u l=0.25u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l45 sig_type=std_logic lab=xa}
C {lab_pin.sym} 780 160 0 1 {name=l46 sig_type=std_logic lab=yg}
C {lab_pin.sym} 820 130 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {39 fixed 3u legs give 1.17 of its current; short L keeps ya light} 845 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MFA w=4u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l49 sig_type=std_logic lab=ya}
C {lab_pin.sym} 980 160 0 1 {name=l50 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1020 130 0 0 {name=l51 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1020 160 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {follower closing the sensor loop, holds xa at VDD-0.2 V} 1045 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MYA w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l53 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1180 160 0 1 {name=l54 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1220 190 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 160 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {20 uA sensor bias} 1245 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MUPA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l57 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1380 160 0 1 {name=l58 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1420 130 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 160 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {start-up sense, off once xa is near VDD} 1445 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MUNA w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l61 sig_type=std_logic lab=ua}
C {lab_pin.sym} -20 320 0 1 {name=l62 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 350 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {start-up sense, weak pull-down} 45 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MUA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l65 sig_type=std_logic lab=ya}
C {lab_pin.sym} 180 320 0 1 {name=l66 sig_type=std_logic lab=ua}
C {lab_pin.sym} 220 350 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 320 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {start-up: pulls ya low while xa is low, so the sensor turns on} 245 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MTP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l99 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 380 480 0 1 {name=l100 sig_type=std_logic lab=T0}
C {lab_pin.sym} 420 450 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {static inverter, minimum size} 445 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MTN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l103 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 580 480 0 1 {name=l104 sig_type=std_logic lab=T0}
C {lab_pin.sym} 620 510 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {static inverter, minimum size} 645 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MTP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l107 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 780 480 0 1 {name=l108 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 450 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 480 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {static inverter, minimum size} 845 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MTN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l111 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 980 480 0 1 {name=l112 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 510 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {static inverter, minimum size} 1045 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MTP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l115 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1180 480 0 1 {name=l116 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1220 450 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 480 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {static inverter, minimum size} 1245 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MTN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l119 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1380 480 0 1 {name=l120 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1420 510 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 480 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {static inverter, minimum size} 1445 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MTP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l123 sig_type=std_logic lab=t3b}
C {lab_pin.sym} -20 640 0 1 {name=l124 sig_type=std_logic lab=T3}
C {lab_pin.sym} 20 610 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {static inverter, minimum size} 45 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MTN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l127 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 180 640 0 1 {name=l128 sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 670 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 640 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {static inverter, minimum size} 245 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MTP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l131 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 380 640 0 1 {name=l132 sig_type=std_logic lab=T4}
C {lab_pin.sym} 420 610 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 640 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {static inverter, minimum size} 445 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MTN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l135 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 580 640 0 1 {name=l136 sig_type=std_logic lab=T4}
C {lab_pin.sym} 620 670 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 640 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {static inverter, minimum size} 645 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MLA w=3u l=0.25u m=39 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l139 sig_type=std_logic lab=bn}
C {lab_pin.sym} 780 640 0 1 {name=l140 sig_type=std_logic lab=yg}
C {lab_pin.sym} 820 610 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {fixed 39 units: with the half-width ring sources the codes fall near 6 (fast), 11 (tt) and 28 (slow)} 845 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MLA0 w=3u l=0.25u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l143 sig_type=std_logic lab=la0}
C {lab_pin.sym} 980 640 0 1 {name=l144 sig_type=std_logic lab=yg}
C {lab_pin.sym} 1020 610 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 640 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {trim bit 0, 1 unit (2.5%)} 1045 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MWA0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l147 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1180 640 0 1 {name=l148 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 1220 610 0 0 {name=l149 sig_type=std_logic lab=la0}
C {lab_pin.sym} 1220 640 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {switch, under 10 mV drop} 1245 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MLA1 w=3u l=0.25u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l151 sig_type=std_logic lab=la1}
C {lab_pin.sym} 1380 640 0 1 {name=l152 sig_type=std_logic lab=yg}
C {lab_pin.sym} 1420 610 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 640 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {trim bit 1, 2 units} 1445 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MWA1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l155 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 800 0 1 {name=l156 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 20 770 0 0 {name=l157 sig_type=std_logic lab=la1}
C {lab_pin.sym} 20 800 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {switch, under 10 mV drop} 45 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MLA2 w=3u l=0.25u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l159 sig_type=std_logic lab=la2}
C {lab_pin.sym} 180 800 0 1 {name=l160 sig_type=std_logic lab=yg}
C {lab_pin.sym} 220 770 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {trim bit 2, 4 units} 245 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MWA2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l163 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 800 0 1 {name=l164 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 420 770 0 0 {name=l165 sig_type=std_logic lab=la2}
C {lab_pin.sym} 420 800 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {switch, under 10 mV drop} 445 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MLA3 w=3u l=0.25u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l167 sig_type=std_logic lab=la3}
C {lab_pin.sym} 580 800 0 1 {name=l168 sig_type=std_logic lab=yg}
C {lab_pin.sym} 620 770 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l170 sig_type=std_logic lab=VDD}
T {trim bit 3, 8 units} 645 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MWA3 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l171 sig_type=std_logic lab=bn}
C {lab_pin.sym} 780 800 0 1 {name=l172 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 820 770 0 0 {name=l173 sig_type=std_logic lab=la3}
C {lab_pin.sym} 820 800 0 0 {name=l174 sig_type=std_logic lab=VDD}
T {switch, under 10 mV drop} 845 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MLA4 w=3u l=0.25u m=16 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l175 sig_type=std_logic lab=la4}
C {lab_pin.sym} 980 800 0 1 {name=l176 sig_type=std_logic lab=yg}
C {lab_pin.sym} 1020 770 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {trim bit 4, 16 units} 1045 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MWA4 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l179 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1180 800 0 1 {name=l180 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 1220 770 0 0 {name=l181 sig_type=std_logic lab=la4}
C {lab_pin.sym} 1220 800 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {switch, under 10 mV drop} 1245 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1120 0 0 {name=MSUB w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 0 {name=l231 sig_type=std_logic lab=bn}
C {lab_pin.sym} 580 1120 0 1 {name=l232 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 1150 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1120 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {1:1 with the replica's MDB, subtracts the replica current from bn} 645 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1120 0 0 {name=MRD w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=l239 sig_type=std_logic lab=bn}
C {lab_pin.sym} 980 1120 0 1 {name=l240 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 1150 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1120 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {ring diode, same as the stage sinks} 1045 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MBP w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l243 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1180 1120 0 1 {name=l244 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1220 1150 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1120 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {twice the ring current into MPD, so bp settles within two clocks instead of a slow tail} 1245 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1120 0 0 {name=MPD w=30u l=0.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1150 0 0 {name=l247 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1380 1120 0 1 {name=l248 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1420 1090 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1120 0 0 {name=l250 sig_type=std_logic lab=VDD}
T {PMOS ring diode at twice the stage sources' width and current} 1445 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MS1 w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l251 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 1280 0 1 {name=l252 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 1250 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l254 sig_type=std_logic lab=VDD}
T {source, half of MPD: bp carries 0.6 pF instead of 1 pF of gate} 45 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1280 0 0 {name=MP1 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1310 0 0 {name=l255 sig_type=std_logic lab=r1}
C {lab_pin.sym} 180 1280 0 1 {name=l256 sig_type=std_logic lab=r7}
C {lab_pin.sym} 220 1250 0 0 {name=l257 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 1280 0 0 {name=l258 sig_type=std_logic lab=VDD}
T {inverter, fast next to the starved current} 245 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MN1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 0 {name=l259 sig_type=std_logic lab=r1}
C {lab_pin.sym} 380 1280 0 1 {name=l260 sig_type=std_logic lab=r7}
C {lab_pin.sym} 420 1310 0 0 {name=l261 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 1280 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {inverter, fast next to the starved current} 445 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1280 0 0 {name=MK1 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l263 sig_type=std_logic lab=b1}
C {lab_pin.sym} 580 1280 0 1 {name=l264 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 1310 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1280 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {sink, Vdsat 0.2 V at the 130 uA cap} 645 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1280 0 0 {name=MS2 w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1310 0 0 {name=l267 sig_type=std_logic lab=a2}
C {lab_pin.sym} 780 1280 0 1 {name=l268 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 1250 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1280 0 0 {name=l270 sig_type=std_logic lab=VDD}
T {as stage 1} 845 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1280 0 0 {name=MP2 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1310 0 0 {name=l271 sig_type=std_logic lab=r2}
C {lab_pin.sym} 980 1280 0 1 {name=l272 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1020 1250 0 0 {name=l273 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1020 1280 0 0 {name=l274 sig_type=std_logic lab=VDD}
T {as stage 1} 1045 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=MN2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l275 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1180 1280 0 1 {name=l276 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1220 1310 0 0 {name=l277 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 1280 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {as stage 1} 1245 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1280 0 0 {name=MK2 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l279 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1380 1280 0 1 {name=l280 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1420 1310 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1280 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {as stage 1} 1445 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MS3 w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l283 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 1440 0 1 {name=l284 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 1410 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1440 0 0 {name=l286 sig_type=std_logic lab=VDD}
T {as stage 1} 45 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=MP3 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l287 sig_type=std_logic lab=r3}
C {lab_pin.sym} 180 1440 0 1 {name=l288 sig_type=std_logic lab=r2}
C {lab_pin.sym} 220 1410 0 0 {name=l289 sig_type=std_logic lab=a3}
C {lab_pin.sym} 220 1440 0 0 {name=l290 sig_type=std_logic lab=VDD}
T {as stage 1} 245 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MN3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l291 sig_type=std_logic lab=r3}
C {lab_pin.sym} 380 1440 0 1 {name=l292 sig_type=std_logic lab=r2}
C {lab_pin.sym} 420 1470 0 0 {name=l293 sig_type=std_logic lab=b3}
C {lab_pin.sym} 420 1440 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {as stage 1} 445 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1440 0 0 {name=MK3 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l295 sig_type=std_logic lab=b3}
C {lab_pin.sym} 580 1440 0 1 {name=l296 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 1470 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1440 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {as stage 1} 645 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=MS4 w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l299 sig_type=std_logic lab=a4}
C {lab_pin.sym} 780 1440 0 1 {name=l300 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 1410 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1440 0 0 {name=l302 sig_type=std_logic lab=VDD}
T {as stage 1} 845 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1440 0 0 {name=MP4 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l303 sig_type=std_logic lab=r4}
C {lab_pin.sym} 980 1440 0 1 {name=l304 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1020 1410 0 0 {name=l305 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1020 1440 0 0 {name=l306 sig_type=std_logic lab=VDD}
T {as stage 1} 1045 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MN4 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l307 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1180 1440 0 1 {name=l308 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1220 1470 0 0 {name=l309 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 1440 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {as stage 1} 1245 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1440 0 0 {name=MK4 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 0 {name=l311 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1380 1440 0 1 {name=l312 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1420 1470 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1440 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {as stage 1} 1445 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MS5 w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l315 sig_type=std_logic lab=a5}
C {lab_pin.sym} -20 1600 0 1 {name=l316 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 1570 0 0 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l318 sig_type=std_logic lab=VDD}
T {as stage 1} 45 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MP5 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l319 sig_type=std_logic lab=r5}
C {lab_pin.sym} 180 1600 0 1 {name=l320 sig_type=std_logic lab=r4}
C {lab_pin.sym} 220 1570 0 0 {name=l321 sig_type=std_logic lab=a5}
C {lab_pin.sym} 220 1600 0 0 {name=l322 sig_type=std_logic lab=VDD}
T {as stage 1} 245 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MN5 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l323 sig_type=std_logic lab=r5}
C {lab_pin.sym} 380 1600 0 1 {name=l324 sig_type=std_logic lab=r4}
C {lab_pin.sym} 420 1630 0 0 {name=l325 sig_type=std_logic lab=b5}
C {lab_pin.sym} 420 1600 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {as stage 1} 445 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MK5 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l327 sig_type=std_logic lab=b5}
C {lab_pin.sym} 580 1600 0 1 {name=l328 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 1630 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {as stage 1} 645 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MS6 w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l331 sig_type=std_logic lab=a6}
C {lab_pin.sym} 780 1600 0 1 {name=l332 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 1570 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l334 sig_type=std_logic lab=VDD}
T {as stage 1} 845 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MP6 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l335 sig_type=std_logic lab=r6}
C {lab_pin.sym} 980 1600 0 1 {name=l336 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1020 1570 0 0 {name=l337 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1020 1600 0 0 {name=l338 sig_type=std_logic lab=VDD}
T {as stage 1} 1045 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MN6 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l339 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1180 1600 0 1 {name=l340 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1220 1630 0 0 {name=l341 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1220 1600 0 0 {name=l342 sig_type=std_logic lab=VSS}
T {as stage 1} 1245 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MK6 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l343 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1380 1600 0 1 {name=l344 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1420 1630 0 0 {name=l345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {as stage 1} 1445 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MS7 w=15u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l347 sig_type=std_logic lab=a7}
C {lab_pin.sym} -20 1760 0 1 {name=l348 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 1730 0 0 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1760 0 0 {name=l350 sig_type=std_logic lab=VDD}
T {as stage 1} 45 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=MP7 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l351 sig_type=std_logic lab=r7}
C {lab_pin.sym} 180 1760 0 1 {name=l352 sig_type=std_logic lab=r6}
C {lab_pin.sym} 220 1730 0 0 {name=l353 sig_type=std_logic lab=a7}
C {lab_pin.sym} 220 1760 0 0 {name=l354 sig_type=std_logic lab=VDD}
T {as stage 1} 245 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=MN7 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l355 sig_type=std_logic lab=r7}
C {lab_pin.sym} 380 1760 0 1 {name=l356 sig_type=std_logic lab=r6}
C {lab_pin.sym} 420 1790 0 0 {name=l357 sig_type=std_logic lab=b7}
C {lab_pin.sym} 420 1760 0 0 {name=l358 sig_type=std_logic lab=VSS}
T {as stage 1} 445 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1760 0 0 {name=MK7 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l359 sig_type=std_logic lab=b7}
C {lab_pin.sym} 580 1760 0 1 {name=l360 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 1790 0 0 {name=l361 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1760 0 0 {name=l362 sig_type=std_logic lab=VSS}
T {as stage 1} 645 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1760 0 0 {name=MBP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 0 {name=l363 sig_type=std_logic lab=q1}
C {lab_pin.sym} 780 1760 0 1 {name=l364 sig_type=std_logic lab=r1}
C {lab_pin.sym} 820 1730 0 0 {name=l365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1760 0 0 {name=l366 sig_type=std_logic lab=VDD}
T {small, about 2 fF on the ring node; the second inverter drives the tap} 845 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1760 0 0 {name=MBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 0 {name=l367 sig_type=std_logic lab=q1}
C {lab_pin.sym} 980 1760 0 1 {name=l368 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1020 1790 0 0 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1760 0 0 {name=l370 sig_type=std_logic lab=VSS}
T {small, about 2 fF on the ring node; the second inverter drives the tap} 1045 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1760 0 0 {name=MBP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l371 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1180 1760 0 1 {name=l372 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1220 1730 0 0 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1760 0 0 {name=l374 sig_type=std_logic lab=VDD}
T {as tap 1} 1245 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1760 0 0 {name=MBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l375 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1380 1760 0 1 {name=l376 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1420 1790 0 0 {name=l377 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1760 0 0 {name=l378 sig_type=std_logic lab=VSS}
T {as tap 1} 1445 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MBP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l379 sig_type=std_logic lab=q3}
C {lab_pin.sym} -20 1920 0 1 {name=l380 sig_type=std_logic lab=r3}
C {lab_pin.sym} 20 1890 0 0 {name=l381 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1920 0 0 {name=l382 sig_type=std_logic lab=VDD}
T {as tap 1} 45 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1920 0 0 {name=MBN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1890 0 0 {name=l383 sig_type=std_logic lab=q3}
C {lab_pin.sym} 180 1920 0 1 {name=l384 sig_type=std_logic lab=r3}
C {lab_pin.sym} 220 1950 0 0 {name=l385 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1920 0 0 {name=l386 sig_type=std_logic lab=VSS}
T {as tap 1} 245 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1920 0 0 {name=MBP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1950 0 0 {name=l387 sig_type=std_logic lab=q4}
C {lab_pin.sym} 380 1920 0 1 {name=l388 sig_type=std_logic lab=r4}
C {lab_pin.sym} 420 1890 0 0 {name=l389 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1920 0 0 {name=l390 sig_type=std_logic lab=VDD}
T {as tap 1} 445 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1920 0 0 {name=MBN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1890 0 0 {name=l391 sig_type=std_logic lab=q4}
C {lab_pin.sym} 580 1920 0 1 {name=l392 sig_type=std_logic lab=r4}
C {lab_pin.sym} 620 1950 0 0 {name=l393 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1920 0 0 {name=l394 sig_type=std_logic lab=VSS}
T {as tap 1} 645 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1920 0 0 {name=MBP5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1950 0 0 {name=l395 sig_type=std_logic lab=q5}
C {lab_pin.sym} 780 1920 0 1 {name=l396 sig_type=std_logic lab=r5}
C {lab_pin.sym} 820 1890 0 0 {name=l397 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1920 0 0 {name=l398 sig_type=std_logic lab=VDD}
T {as tap 1} 845 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1920 0 0 {name=MBN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l399 sig_type=std_logic lab=q5}
C {lab_pin.sym} 980 1920 0 1 {name=l400 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1020 1950 0 0 {name=l401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1920 0 0 {name=l402 sig_type=std_logic lab=VSS}
T {as tap 1} 1045 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MBP6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l403 sig_type=std_logic lab=q6}
C {lab_pin.sym} 1180 1920 0 1 {name=l404 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1220 1890 0 0 {name=l405 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1920 0 0 {name=l406 sig_type=std_logic lab=VDD}
T {as tap 1} 1245 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1920 0 0 {name=MBN6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l407 sig_type=std_logic lab=q6}
C {lab_pin.sym} 1380 1920 0 1 {name=l408 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1420 1950 0 0 {name=l409 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1920 0 0 {name=l410 sig_type=std_logic lab=VSS}
T {as tap 1} 1445 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MBP7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l411 sig_type=std_logic lab=q7}
C {lab_pin.sym} -20 2080 0 1 {name=l412 sig_type=std_logic lab=r7}
C {lab_pin.sym} 20 2050 0 0 {name=l413 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2080 0 0 {name=l414 sig_type=std_logic lab=VDD}
T {as tap 1} 45 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=MBN7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l415 sig_type=std_logic lab=q7}
C {lab_pin.sym} 180 2080 0 1 {name=l416 sig_type=std_logic lab=r7}
C {lab_pin.sym} 220 2110 0 0 {name=l417 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2080 0 0 {name=l418 sig_type=std_logic lab=VSS}
T {as tap 1} 245 2040 0 0 0.15 0.15 {}
C {capa.sym} 400 2080 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 400 2050 0 0 {name=l419 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400 2110 0 0 {name=l420 sig_type=std_logic lab=VSS}
T {wire estimate, tap buffer to its flip-flop} 445 2040 0 0 0.15 0.15 {}
C {capa.sym} 600 2080 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 600 2050 0 0 {name=l421 sig_type=std_logic lab=P2}
C {lab_pin.sym} 600 2110 0 0 {name=l422 sig_type=std_logic lab=VSS}
T {wire estimate} 645 2040 0 0 0.15 0.15 {}
C {capa.sym} 800 2080 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 800 2050 0 0 {name=l423 sig_type=std_logic lab=P3}
C {lab_pin.sym} 800 2110 0 0 {name=l424 sig_type=std_logic lab=VSS}
T {wire estimate} 845 2040 0 0 0.15 0.15 {}
C {capa.sym} 1000 2080 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 1000 2050 0 0 {name=l425 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1000 2110 0 0 {name=l426 sig_type=std_logic lab=VSS}
T {wire estimate} 1045 2040 0 0 0.15 0.15 {}
C {capa.sym} 1200 2080 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 1200 2050 0 0 {name=l427 sig_type=std_logic lab=P5}
C {lab_pin.sym} 1200 2110 0 0 {name=l428 sig_type=std_logic lab=VSS}
T {wire estimate} 1245 2040 0 0 0.15 0.15 {}
C {capa.sym} 1400 2080 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 1400 2050 0 0 {name=l429 sig_type=std_logic lab=P6}
C {lab_pin.sym} 1400 2110 0 0 {name=l430 sig_type=std_logic lab=VSS}
T {wire estimate} 1445 2040 0 0 0.15 0.15 {}
C {capa.sym} 0 2240 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 0 2210 0 0 {name=l431 sig_type=std_logic lab=P7}
C {lab_pin.sym} 0 2270 0 0 {name=l432 sig_type=std_logic lab=VSS}
T {wire estimate} 45 2200 0 0 0.15 0.15 {}
C {capa.sym} 200 2240 0 0 {name=C8 m=1 value=20f}
C {lab_pin.sym} 200 2210 0 0 {name=l433 sig_type=std_logic lab=bn}
C {lab_pin.sym} 200 2270 0 0 {name=l434 sig_type=std_logic lab=VSS}
T {wire estimate, bias line along the ring} 245 2200 0 0 0.15 0.15 {}
C {capa.sym} 400 2240 0 0 {name=C9 m=1 value=20f}
C {lab_pin.sym} 400 2210 0 0 {name=l435 sig_type=std_logic lab=bp}
C {lab_pin.sym} 400 2270 0 0 {name=l436 sig_type=std_logic lab=VSS}
T {wire estimate, bias line along the ring} 445 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2240 0 0 {name=MUI w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2210 0 0 {name=l741 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 780 2240 0 1 {name=l742 sig_type=std_logic lab=ua}
C {lab_pin.sym} 820 2270 0 0 {name=l743 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2240 0 0 {name=l744 sig_type=std_logic lab=VSS}
T {start-up: pulls IBIAS down while the sensor is off, so the mirrors and nb1 run before the DAC's leg; weak, so the IBIAS diodes hold the line} 845 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2240 0 0 {name=MUR w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2210 0 0 {name=l745 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 2240 0 1 {name=l746 sig_type=std_logic lab=ua}
C {lab_pin.sym} 1020 2270 0 0 {name=l747 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2240 0 0 {name=l748 sig_type=std_logic lab=VSS}
T {start-up: pulls bp down through MPD while the sensor is off; weak, so MPD holds bp near its operating point} 1045 2200 0 0 0.15 0.15 {}
C {vsource.sym} 1600 160 0 0 {name=VLOOP value="dc 0 ac 0"}
C {lab_pin.sym} 1600 130 0 0 {name=l437 sig_type=std_logic lab=yg}
C {lab_pin.sym} 1600 190 0 0 {name=l438 sig_type=std_logic lab=ya}
T {loop-break probe of the sensor loop, 0 V: the stability bench puts its AC injection here} 1645 120 0 0 0.15 0.15 {}
C {isource.sym} 1800 160 0 0 {name=ILOOP value="dc 0 ac 0"}
C {lab_pin.sym} 1800 130 0 0 {name=l439 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 190 0 0 {name=l440 sig_type=std_logic lab=ya}
T {current-injection probe beside VLOOP, 0 A outside the stability bench} 1845 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MDP1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l441 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 2400 0 1 {name=l442 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 2370 0 0 {name=l443 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l444 sig_type=std_logic lab=VDD}
T {tap driver, 3x the first inverter: sharp edges into the sampler and its wire} 45 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MDN1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l445 sig_type=std_logic lab=P1}
C {lab_pin.sym} 180 2400 0 1 {name=l446 sig_type=std_logic lab=q1}
C {lab_pin.sym} 220 2430 0 0 {name=l447 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2400 0 0 {name=l448 sig_type=std_logic lab=VSS}
T {tap driver, 3x the first inverter: sharp edges into the sampler and its wire} 245 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MDP2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l449 sig_type=std_logic lab=P2}
C {lab_pin.sym} 380 2400 0 1 {name=l450 sig_type=std_logic lab=q2}
C {lab_pin.sym} 420 2370 0 0 {name=l451 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2400 0 0 {name=l452 sig_type=std_logic lab=VDD}
T {as tap 1} 445 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MDN2 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l453 sig_type=std_logic lab=P2}
C {lab_pin.sym} 580 2400 0 1 {name=l454 sig_type=std_logic lab=q2}
C {lab_pin.sym} 620 2430 0 0 {name=l455 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=l456 sig_type=std_logic lab=VSS}
T {as tap 1} 645 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MDP3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l457 sig_type=std_logic lab=P3}
C {lab_pin.sym} 780 2400 0 1 {name=l458 sig_type=std_logic lab=q3}
C {lab_pin.sym} 820 2370 0 0 {name=l459 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2400 0 0 {name=l460 sig_type=std_logic lab=VDD}
T {as tap 1} 845 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MDN3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l461 sig_type=std_logic lab=P3}
C {lab_pin.sym} 980 2400 0 1 {name=l462 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1020 2430 0 0 {name=l463 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2400 0 0 {name=l464 sig_type=std_logic lab=VSS}
T {as tap 1} 1045 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MDP4 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l465 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1180 2400 0 1 {name=l466 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1220 2370 0 0 {name=l467 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2400 0 0 {name=l468 sig_type=std_logic lab=VDD}
T {as tap 1} 1245 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MDN4 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l469 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1380 2400 0 1 {name=l470 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1420 2430 0 0 {name=l471 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2400 0 0 {name=l472 sig_type=std_logic lab=VSS}
T {as tap 1} 1445 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=MDP5 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=l473 sig_type=std_logic lab=P5}
C {lab_pin.sym} -20 2560 0 1 {name=l474 sig_type=std_logic lab=q5}
C {lab_pin.sym} 20 2530 0 0 {name=l475 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2560 0 0 {name=l476 sig_type=std_logic lab=VDD}
T {as tap 1} 45 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2560 0 0 {name=MDN5 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2530 0 0 {name=l477 sig_type=std_logic lab=P5}
C {lab_pin.sym} 180 2560 0 1 {name=l478 sig_type=std_logic lab=q5}
C {lab_pin.sym} 220 2590 0 0 {name=l479 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2560 0 0 {name=l480 sig_type=std_logic lab=VSS}
T {as tap 1} 245 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2560 0 0 {name=MDP6 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2590 0 0 {name=l481 sig_type=std_logic lab=P6}
C {lab_pin.sym} 380 2560 0 1 {name=l482 sig_type=std_logic lab=q6}
C {lab_pin.sym} 420 2530 0 0 {name=l483 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2560 0 0 {name=l484 sig_type=std_logic lab=VDD}
T {as tap 1} 445 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2560 0 0 {name=MDN6 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2530 0 0 {name=l485 sig_type=std_logic lab=P6}
C {lab_pin.sym} 580 2560 0 1 {name=l486 sig_type=std_logic lab=q6}
C {lab_pin.sym} 620 2590 0 0 {name=l487 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2560 0 0 {name=l488 sig_type=std_logic lab=VSS}
T {as tap 1} 645 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2560 0 0 {name=MDP7 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2590 0 0 {name=l489 sig_type=std_logic lab=P7}
C {lab_pin.sym} 780 2560 0 1 {name=l490 sig_type=std_logic lab=q7}
C {lab_pin.sym} 820 2530 0 0 {name=l491 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2560 0 0 {name=l492 sig_type=std_logic lab=VDD}
T {as tap 1} 845 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2560 0 0 {name=MDN7 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2530 0 0 {name=l493 sig_type=std_logic lab=P7}
C {lab_pin.sym} 980 2560 0 1 {name=l494 sig_type=std_logic lab=q7}
C {lab_pin.sym} 1020 2590 0 0 {name=l495 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2560 0 0 {name=l496 sig_type=std_logic lab=VSS}
T {as tap 1} 1045 2520 0 0 0.15 0.15 {}
