v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=CM}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=VB}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=NB1}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=T0}
C {ipin.sym} -400 -680 0 0 {name=p7 lab=T1}
C {ipin.sym} -400 -660 0 0 {name=p8 lab=T2}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=T3}
C {ipin.sym} -400 -620 0 0 {name=p10 lab=T4}
C {opin.sym} -400 -600 0 0 {name=p11 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MRP w=20u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l69 sig_type=std_logic lab=xb}
C {lab_pin.sym} 380 320 0 1 {name=l70 sig_type=std_logic lab=CM}
C {lab_pin.sym} 420 350 0 0 {name=l71 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 320 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {same as the vco's MIN, biased at CM} 445 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=RDB w=2e-6 l=25.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 290 0 0 {name=l73 sig_type=std_logic lab=sb}
C {lab_pin.sym} 600 350 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {same as the vco's RDA} 645 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MSB w=100u l=0.25u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l75 sig_type=std_logic lab=xb}
C {lab_pin.sym} 780 320 0 1 {name=l76 sig_type=std_logic lab=yb}
C {lab_pin.sym} 820 290 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {same as the vco's MSA} 845 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MFB w=4u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l79 sig_type=std_logic lab=yb}
C {lab_pin.sym} 980 320 0 1 {name=l80 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1020 290 0 0 {name=l81 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 320 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {same as the vco's MFA} 1045 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MYB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l83 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1180 320 0 1 {name=l84 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1220 350 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 320 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {same as the vco's MYA} 1245 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MUPB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l87 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1380 320 0 1 {name=l88 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1420 290 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 320 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {same as the vco's MUPA} 1445 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MUNB w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l91 sig_type=std_logic lab=ub}
C {lab_pin.sym} -20 480 0 1 {name=l92 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 510 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {same as the vco's MUNA} 45 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MUB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l95 sig_type=std_logic lab=yb}
C {lab_pin.sym} 180 480 0 1 {name=l96 sig_type=std_logic lab=ub}
C {lab_pin.sym} 220 510 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 480 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {same as the vco's MUA} 245 440 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MLB w=3u l=0.25u m=39 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l183 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1380 800 0 1 {name=l184 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1420 770 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {same as the vco's MLA} 1445 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MLB0 w=3u l=0.25u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l187 sig_type=std_logic lab=lb0}
C {lab_pin.sym} -20 960 0 1 {name=l188 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 930 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {same as the vco's MLA0} 45 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=MWB0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 990 0 0 {name=l191 sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 960 0 1 {name=l192 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 220 930 0 0 {name=l193 sig_type=std_logic lab=lb0}
C {lab_pin.sym} 220 960 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {same as the vco's MWA0} 245 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MLB1 w=3u l=0.25u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l195 sig_type=std_logic lab=lb1}
C {lab_pin.sym} 380 960 0 1 {name=l196 sig_type=std_logic lab=yb}
C {lab_pin.sym} 420 930 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 960 0 0 {name=l198 sig_type=std_logic lab=VDD}
T {same as the vco's MLA1} 445 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=MWB1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 0 {name=l199 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 960 0 1 {name=l200 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 620 930 0 0 {name=l201 sig_type=std_logic lab=lb1}
C {lab_pin.sym} 620 960 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {same as the vco's MWA1} 645 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MLB2 w=3u l=0.25u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l203 sig_type=std_logic lab=lb2}
C {lab_pin.sym} 780 960 0 1 {name=l204 sig_type=std_logic lab=yb}
C {lab_pin.sym} 820 930 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 960 0 0 {name=l206 sig_type=std_logic lab=VDD}
T {same as the vco's MLA2} 845 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=MWB2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 0 {name=l207 sig_type=std_logic lab=DB}
C {lab_pin.sym} 980 960 0 1 {name=l208 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 1020 930 0 0 {name=l209 sig_type=std_logic lab=lb2}
C {lab_pin.sym} 1020 960 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {same as the vco's MWA2} 1045 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MLB3 w=3u l=0.25u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l211 sig_type=std_logic lab=lb3}
C {lab_pin.sym} 1180 960 0 1 {name=l212 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 930 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 960 0 0 {name=l214 sig_type=std_logic lab=VDD}
T {same as the vco's MLA3} 1245 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 960 0 0 {name=MWB3 w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 990 0 0 {name=l215 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1380 960 0 1 {name=l216 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1420 930 0 0 {name=l217 sig_type=std_logic lab=lb3}
C {lab_pin.sym} 1420 960 0 0 {name=l218 sig_type=std_logic lab=VDD}
T {same as the vco's MWA3} 1445 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MLB4 w=3u l=0.25u m=16 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l219 sig_type=std_logic lab=lb4}
C {lab_pin.sym} -20 1120 0 1 {name=l220 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 1090 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1120 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {same as the vco's MLA4} 45 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=MWB4 w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1150 0 0 {name=l223 sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 1120 0 1 {name=l224 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 220 1090 0 0 {name=l225 sig_type=std_logic lab=lb4}
C {lab_pin.sym} 220 1120 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {same as the vco's MWA4} 245 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MDB w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 0 {name=l227 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 1120 0 1 {name=l228 sig_type=std_logic lab=DB}
C {lab_pin.sym} 420 1150 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1120 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {diode for the trimmed replica current, gate line to both rings' MSUB} 445 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2240 0 0 {name=MUC w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2210 0 0 {name=l737 sig_type=std_logic lab=CM}
C {lab_pin.sym} 580 2240 0 1 {name=l738 sig_type=std_logic lab=ub}
C {lab_pin.sym} 620 2270 0 0 {name=l739 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2240 0 0 {name=l740 sig_type=std_logic lab=VSS}
T {start-up: holds CM near ground against both 20k while the replica's sensor is off, so the replica pumps no channel charge into CM} 645 2200 0 0 0.15 0.15 {}
