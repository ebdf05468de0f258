v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -720 0 0 {name=p5 lab=RESP}
C {opin.sym} -600 -700 0 0 {name=p6 lab=RESN}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=IREF}
C {ipin.sym} -600 -660 0 0 {name=p8 lab=C0}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=C1}
C {ipin.sym} -600 -620 0 0 {name=p10 lab=C2}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=C3}
C {ipin.sym} -600 -580 0 0 {name=p12 lab=C4}
C {ipin.sym} -600 -560 0 0 {name=p13 lab=C5}
C {ipin.sym} -600 -540 0 0 {name=p14 lab=C6}
C {ipin.sym} -600 -520 0 0 {name=p15 lab=C7}
C {ipin.sym} -600 -500 0 0 {name=p16 lab=C8}
C {ipin.sym} -600 -480 0 0 {name=p17 lab=C9}
C {ipin.sym} -600 -460 0 0 {name=p18 lab=C10}
C {ipin.sym} -600 -440 0 0 {name=p19 lab=C11}
C {ipin.sym} -600 -420 0 0 {name=p20 lab=C12}
C {ipin.sym} -600 -400 0 0 {name=p21 lab=C13}
C {ipin.sym} -600 -380 0 0 {name=p22 lab=CB0}
C {ipin.sym} -600 -360 0 0 {name=p23 lab=CB1}
C {ipin.sym} -600 -340 0 0 {name=p24 lab=CB2}
C {ipin.sym} -600 -320 0 0 {name=p25 lab=CB3}
C {ipin.sym} -600 -300 0 0 {name=p26 lab=CB4}
C {ipin.sym} -600 -280 0 0 {name=p27 lab=CB5}
C {ipin.sym} -600 -260 0 0 {name=p28 lab=CB6}
C {ipin.sym} -600 -240 0 0 {name=p29 lab=CB7}
C {ipin.sym} -600 -220 0 0 {name=p30 lab=CB8}
C {ipin.sym} -600 -200 0 0 {name=p31 lab=CB9}
C {ipin.sym} -600 -180 0 0 {name=p32 lab=CB10}
C {ipin.sym} -600 -160 0 0 {name=p33 lab=CB11}
C {ipin.sym} -600 -140 0 0 {name=p34 lab=CB12}
C {ipin.sym} -600 -120 0 0 {name=p35 lab=CB13}
C {iopin.sym} -600 -100 0 0 {name=p36 lab=IBC}
C {iopin.sym} -600 -80 0 0 {name=p37 lab=IBF}
C {sg13g2_pr/rppd.sym} -300 -500 0 0 {name=RINP w=4u l=15.16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -530 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -300 -470 0 0 {name=l2 lab=RESP}
T {1 kOhm, W=4u: 2(R+Rs)Iu is one LSB} -280 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 -500 0 0 {name=RINN w=4u l=15.16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -530 0 0 {name=l3 lab=INN}
C {lab_pin.sym} -150 -470 0 0 {name=l4 lab=RESN}
T {1 kOhm, W=4u: 2(R+Rs)Iu is one LSB} -130 -460 0 0 0.2 0.2 {}
C {capa.sym} -300 -300 0 0 {name=CRESP m=1 value=45f}
C {lab_pin.sym} -300 -330 0 0 {name=l5 lab=RESP}
C {lab_pin.sym} -300 -270 0 0 {name=l6 lab=VSS}
T {wire estimate, 220 um} -280 -260 0 0 0.2 0.2 {}
C {capa.sym} -150 -300 0 0 {name=CRESN m=1 value=45f}
C {lab_pin.sym} -150 -330 0 0 {name=l7 lab=RESN}
C {lab_pin.sym} -150 -270 0 0 {name=l8 lab=VSS}
T {wire estimate, 220 um} -130 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSWC0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=RESP}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=C0}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=nc0}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} -60 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -300 0 0 {name=MSWB0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l13 lab=RESN}
C {lab_pin.sym} 130 -300 0 0 {name=l14 lab=CB0}
C {lab_pin.sym} 170 -270 0 1 {name=l15 lab=nc0}
C {lab_pin.sym} 170 -300 0 1 {name=l16 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 90 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MCASC0 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l17 lab=nc0}
C {lab_pin.sym} -20 -150 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 20 -120 0 1 {name=l19 lab=ns0}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} -60 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSINK0 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=ns0}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} -60 40 0 0 0.15 0.15 {}
C {capa.sym} 150 -150 0 0 {name=CNC0 m=1 value=3f}
C {lab_pin.sym} 150 -180 0 0 {name=l25 lab=nc0}
C {lab_pin.sym} 150 -120 0 0 {name=l26 lab=VSS}
T {wire estimate, 15 um} 170 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MSWC1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l27 lab=RESP}
C {lab_pin.sym} 280 -300 0 0 {name=l28 lab=C1}
C {lab_pin.sym} 320 -270 0 1 {name=l29 lab=nc1}
C {lab_pin.sym} 320 -300 0 1 {name=l30 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 240 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -300 0 0 {name=MSWB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -330 0 1 {name=l31 lab=RESN}
C {lab_pin.sym} 430 -300 0 0 {name=l32 lab=CB1}
C {lab_pin.sym} 470 -270 0 1 {name=l33 lab=nc1}
C {lab_pin.sym} 470 -300 0 1 {name=l34 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 390 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MCASC1 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l35 lab=nc1}
C {lab_pin.sym} 280 -150 0 0 {name=l36 lab=IREF}
C {lab_pin.sym} 320 -120 0 1 {name=l37 lab=ns1}
C {lab_pin.sym} 320 -150 0 1 {name=l38 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 240 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSINK1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l39 lab=ns1}
C {lab_pin.sym} 280 0 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l42 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 240 40 0 0 0.15 0.15 {}
C {capa.sym} 450 -150 0 0 {name=CNC1 m=1 value=3f}
C {lab_pin.sym} 450 -180 0 0 {name=l43 lab=nc1}
C {lab_pin.sym} 450 -120 0 0 {name=l44 lab=VSS}
T {wire estimate, 15 um} 470 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MSWC2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l45 lab=RESP}
C {lab_pin.sym} 580 -300 0 0 {name=l46 lab=C2}
C {lab_pin.sym} 620 -270 0 1 {name=l47 lab=nc2}
C {lab_pin.sym} 620 -300 0 1 {name=l48 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 540 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MSWB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l49 lab=RESN}
C {lab_pin.sym} 730 -300 0 0 {name=l50 lab=CB2}
C {lab_pin.sym} 770 -270 0 1 {name=l51 lab=nc2}
C {lab_pin.sym} 770 -300 0 1 {name=l52 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 690 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MCASC2 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l53 lab=nc2}
C {lab_pin.sym} 580 -150 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 620 -120 0 1 {name=l55 lab=ns2}
C {lab_pin.sym} 620 -150 0 1 {name=l56 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSINK2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l57 lab=ns2}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l60 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 540 40 0 0 0.15 0.15 {}
C {capa.sym} 750 -150 0 0 {name=CNC2 m=1 value=3f}
C {lab_pin.sym} 750 -180 0 0 {name=l61 lab=nc2}
C {lab_pin.sym} 750 -120 0 0 {name=l62 lab=VSS}
T {wire estimate, 15 um} 770 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MSWC3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l63 lab=RESP}
C {lab_pin.sym} 880 -300 0 0 {name=l64 lab=C3}
C {lab_pin.sym} 920 -270 0 1 {name=l65 lab=nc3}
C {lab_pin.sym} 920 -300 0 1 {name=l66 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 840 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -300 0 0 {name=MSWB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -330 0 1 {name=l67 lab=RESN}
C {lab_pin.sym} 1030 -300 0 0 {name=l68 lab=CB3}
C {lab_pin.sym} 1070 -270 0 1 {name=l69 lab=nc3}
C {lab_pin.sym} 1070 -300 0 1 {name=l70 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 990 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MCASC3 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l71 lab=nc3}
C {lab_pin.sym} 880 -150 0 0 {name=l72 lab=IREF}
C {lab_pin.sym} 920 -120 0 1 {name=l73 lab=ns3}
C {lab_pin.sym} 920 -150 0 1 {name=l74 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 840 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSINK3 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l75 lab=ns3}
C {lab_pin.sym} 880 0 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l78 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 840 40 0 0 0.15 0.15 {}
C {capa.sym} 1050 -150 0 0 {name=CNC3 m=1 value=3f}
C {lab_pin.sym} 1050 -180 0 0 {name=l79 lab=nc3}
C {lab_pin.sym} 1050 -120 0 0 {name=l80 lab=VSS}
T {wire estimate, 15 um} 1070 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MSWC4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l81 lab=RESP}
C {lab_pin.sym} 1180 -300 0 0 {name=l82 lab=C4}
C {lab_pin.sym} 1220 -270 0 1 {name=l83 lab=nc4}
C {lab_pin.sym} 1220 -300 0 1 {name=l84 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 1140 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -300 0 0 {name=MSWB4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -330 0 1 {name=l85 lab=RESN}
C {lab_pin.sym} 1330 -300 0 0 {name=l86 lab=CB4}
C {lab_pin.sym} 1370 -270 0 1 {name=l87 lab=nc4}
C {lab_pin.sym} 1370 -300 0 1 {name=l88 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 1290 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MCASC4 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l89 lab=nc4}
C {lab_pin.sym} 1180 -150 0 0 {name=l90 lab=IREF}
C {lab_pin.sym} 1220 -120 0 1 {name=l91 lab=ns4}
C {lab_pin.sym} 1220 -150 0 1 {name=l92 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 1140 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSINK4 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l93 lab=ns4}
C {lab_pin.sym} 1180 0 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l96 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 1140 40 0 0 0.15 0.15 {}
C {capa.sym} 1350 -150 0 0 {name=CNC4 m=1 value=3f}
C {lab_pin.sym} 1350 -180 0 0 {name=l97 lab=nc4}
C {lab_pin.sym} 1350 -120 0 0 {name=l98 lab=VSS}
T {wire estimate, 15 um} 1370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MSWC5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l99 lab=RESP}
C {lab_pin.sym} 1480 -300 0 0 {name=l100 lab=C5}
C {lab_pin.sym} 1520 -270 0 1 {name=l101 lab=nc5}
C {lab_pin.sym} 1520 -300 0 1 {name=l102 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 1440 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -300 0 0 {name=MSWB5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -330 0 1 {name=l103 lab=RESN}
C {lab_pin.sym} 1630 -300 0 0 {name=l104 lab=CB5}
C {lab_pin.sym} 1670 -270 0 1 {name=l105 lab=nc5}
C {lab_pin.sym} 1670 -300 0 1 {name=l106 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 1590 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MCASC5 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l107 lab=nc5}
C {lab_pin.sym} 1480 -150 0 0 {name=l108 lab=IREF}
C {lab_pin.sym} 1520 -120 0 1 {name=l109 lab=ns5}
C {lab_pin.sym} 1520 -150 0 1 {name=l110 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 1440 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSINK5 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l111 lab=ns5}
C {lab_pin.sym} 1480 0 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 1520 30 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l114 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 1440 40 0 0 0.15 0.15 {}
C {capa.sym} 1650 -150 0 0 {name=CNC5 m=1 value=3f}
C {lab_pin.sym} 1650 -180 0 0 {name=l115 lab=nc5}
C {lab_pin.sym} 1650 -120 0 0 {name=l116 lab=VSS}
T {wire estimate, 15 um} 1670 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MSWC6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l117 lab=RESP}
C {lab_pin.sym} 1780 -300 0 0 {name=l118 lab=C6}
C {lab_pin.sym} 1820 -270 0 1 {name=l119 lab=nc6}
C {lab_pin.sym} 1820 -300 0 1 {name=l120 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 1740 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -300 0 0 {name=MSWB6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -330 0 1 {name=l121 lab=RESN}
C {lab_pin.sym} 1930 -300 0 0 {name=l122 lab=CB6}
C {lab_pin.sym} 1970 -270 0 1 {name=l123 lab=nc6}
C {lab_pin.sym} 1970 -300 0 1 {name=l124 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 1890 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MCASC6 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l125 lab=nc6}
C {lab_pin.sym} 1780 -150 0 0 {name=l126 lab=IREF}
C {lab_pin.sym} 1820 -120 0 1 {name=l127 lab=ns6}
C {lab_pin.sym} 1820 -150 0 1 {name=l128 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 1740 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSINK6 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l129 lab=ns6}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l132 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 1740 40 0 0 0.15 0.15 {}
C {capa.sym} 1950 -150 0 0 {name=CNC6 m=1 value=3f}
C {lab_pin.sym} 1950 -180 0 0 {name=l133 lab=nc6}
C {lab_pin.sym} 1950 -120 0 0 {name=l134 lab=VSS}
T {wire estimate, 15 um} 1970 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MSWC7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l135 lab=RESN}
C {lab_pin.sym} 2080 -300 0 0 {name=l136 lab=C7}
C {lab_pin.sym} 2120 -270 0 1 {name=l137 lab=nc7}
C {lab_pin.sym} 2120 -300 0 1 {name=l138 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 2040 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -300 0 0 {name=MSWB7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -330 0 1 {name=l139 lab=RESP}
C {lab_pin.sym} 2230 -300 0 0 {name=l140 lab=CB7}
C {lab_pin.sym} 2270 -270 0 1 {name=l141 lab=nc7}
C {lab_pin.sym} 2270 -300 0 1 {name=l142 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 2190 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=MCASC7 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l143 lab=nc7}
C {lab_pin.sym} 2080 -150 0 0 {name=l144 lab=IREF}
C {lab_pin.sym} 2120 -120 0 1 {name=l145 lab=ns7}
C {lab_pin.sym} 2120 -150 0 1 {name=l146 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 2040 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MSINK7 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l147 lab=ns7}
C {lab_pin.sym} 2080 0 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l150 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 2040 40 0 0 0.15 0.15 {}
C {capa.sym} 2250 -150 0 0 {name=CNC7 m=1 value=3f}
C {lab_pin.sym} 2250 -180 0 0 {name=l151 lab=nc7}
C {lab_pin.sym} 2250 -120 0 0 {name=l152 lab=VSS}
T {wire estimate, 15 um} 2270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=MSWC8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l153 lab=RESN}
C {lab_pin.sym} 2380 -300 0 0 {name=l154 lab=C8}
C {lab_pin.sym} 2420 -270 0 1 {name=l155 lab=nc8}
C {lab_pin.sym} 2420 -300 0 1 {name=l156 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 2340 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -300 0 0 {name=MSWB8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -330 0 1 {name=l157 lab=RESP}
C {lab_pin.sym} 2530 -300 0 0 {name=l158 lab=CB8}
C {lab_pin.sym} 2570 -270 0 1 {name=l159 lab=nc8}
C {lab_pin.sym} 2570 -300 0 1 {name=l160 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 2490 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=MCASC8 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l161 lab=nc8}
C {lab_pin.sym} 2380 -150 0 0 {name=l162 lab=IREF}
C {lab_pin.sym} 2420 -120 0 1 {name=l163 lab=ns8}
C {lab_pin.sym} 2420 -150 0 1 {name=l164 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 2340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MSINK8 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l165 lab=ns8}
C {lab_pin.sym} 2380 0 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 2420 30 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l168 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 2340 40 0 0 0.15 0.15 {}
C {capa.sym} 2550 -150 0 0 {name=CNC8 m=1 value=3f}
C {lab_pin.sym} 2550 -180 0 0 {name=l169 lab=nc8}
C {lab_pin.sym} 2550 -120 0 0 {name=l170 lab=VSS}
T {wire estimate, 15 um} 2570 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=MSWC9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l171 lab=RESN}
C {lab_pin.sym} 2680 -300 0 0 {name=l172 lab=C9}
C {lab_pin.sym} 2720 -270 0 1 {name=l173 lab=nc9}
C {lab_pin.sym} 2720 -300 0 1 {name=l174 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 2640 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -300 0 0 {name=MSWB9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -330 0 1 {name=l175 lab=RESP}
C {lab_pin.sym} 2830 -300 0 0 {name=l176 lab=CB9}
C {lab_pin.sym} 2870 -270 0 1 {name=l177 lab=nc9}
C {lab_pin.sym} 2870 -300 0 1 {name=l178 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 2790 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -150 0 0 {name=MCASC9 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 1 {name=l179 lab=nc9}
C {lab_pin.sym} 2680 -150 0 0 {name=l180 lab=IREF}
C {lab_pin.sym} 2720 -120 0 1 {name=l181 lab=ns9}
C {lab_pin.sym} 2720 -150 0 1 {name=l182 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 2640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MSINK9 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l183 lab=ns9}
C {lab_pin.sym} 2680 0 0 0 {name=l184 lab=vbn}
C {lab_pin.sym} 2720 30 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l186 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 2640 40 0 0 0.15 0.15 {}
C {capa.sym} 2850 -150 0 0 {name=CNC9 m=1 value=3f}
C {lab_pin.sym} 2850 -180 0 0 {name=l187 lab=nc9}
C {lab_pin.sym} 2850 -120 0 0 {name=l188 lab=VSS}
T {wire estimate, 15 um} 2870 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MSWC10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l189 lab=RESN}
C {lab_pin.sym} 2980 -300 0 0 {name=l190 lab=C10}
C {lab_pin.sym} 3020 -270 0 1 {name=l191 lab=nc10}
C {lab_pin.sym} 3020 -300 0 1 {name=l192 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 2940 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -300 0 0 {name=MSWB10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 -330 0 1 {name=l193 lab=RESP}
C {lab_pin.sym} 3130 -300 0 0 {name=l194 lab=CB10}
C {lab_pin.sym} 3170 -270 0 1 {name=l195 lab=nc10}
C {lab_pin.sym} 3170 -300 0 1 {name=l196 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 3090 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -150 0 0 {name=MCASC10 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l197 lab=nc10}
C {lab_pin.sym} 2980 -150 0 0 {name=l198 lab=IREF}
C {lab_pin.sym} 3020 -120 0 1 {name=l199 lab=ns10}
C {lab_pin.sym} 3020 -150 0 1 {name=l200 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 2940 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MSINK10 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l201 lab=ns10}
C {lab_pin.sym} 2980 0 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 3020 30 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l204 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 2940 40 0 0 0.15 0.15 {}
C {capa.sym} 3150 -150 0 0 {name=CNC10 m=1 value=3f}
C {lab_pin.sym} 3150 -180 0 0 {name=l205 lab=nc10}
C {lab_pin.sym} 3150 -120 0 0 {name=l206 lab=VSS}
T {wire estimate, 15 um} 3170 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -300 0 0 {name=MSWC11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l207 lab=RESN}
C {lab_pin.sym} 3280 -300 0 0 {name=l208 lab=C11}
C {lab_pin.sym} 3320 -270 0 1 {name=l209 lab=nc11}
C {lab_pin.sym} 3320 -300 0 1 {name=l210 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 3240 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -300 0 0 {name=MSWB11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -330 0 1 {name=l211 lab=RESP}
C {lab_pin.sym} 3430 -300 0 0 {name=l212 lab=CB11}
C {lab_pin.sym} 3470 -270 0 1 {name=l213 lab=nc11}
C {lab_pin.sym} 3470 -300 0 1 {name=l214 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 3390 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -150 0 0 {name=MCASC11 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -180 0 1 {name=l215 lab=nc11}
C {lab_pin.sym} 3280 -150 0 0 {name=l216 lab=IREF}
C {lab_pin.sym} 3320 -120 0 1 {name=l217 lab=ns11}
C {lab_pin.sym} 3320 -150 0 1 {name=l218 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 3240 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MSINK11 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l219 lab=ns11}
C {lab_pin.sym} 3280 0 0 0 {name=l220 lab=vbn}
C {lab_pin.sym} 3320 30 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 3320 0 0 1 {name=l222 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 3240 40 0 0 0.15 0.15 {}
C {capa.sym} 3450 -150 0 0 {name=CNC11 m=1 value=3f}
C {lab_pin.sym} 3450 -180 0 0 {name=l223 lab=nc11}
C {lab_pin.sym} 3450 -120 0 0 {name=l224 lab=VSS}
T {wire estimate, 15 um} 3470 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MSWC12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l225 lab=RESN}
C {lab_pin.sym} 3580 -300 0 0 {name=l226 lab=C12}
C {lab_pin.sym} 3620 -270 0 1 {name=l227 lab=nc12}
C {lab_pin.sym} 3620 -300 0 1 {name=l228 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 3540 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -300 0 0 {name=MSWB12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 -330 0 1 {name=l229 lab=RESP}
C {lab_pin.sym} 3730 -300 0 0 {name=l230 lab=CB12}
C {lab_pin.sym} 3770 -270 0 1 {name=l231 lab=nc12}
C {lab_pin.sym} 3770 -300 0 1 {name=l232 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 3690 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -150 0 0 {name=MCASC12 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -180 0 1 {name=l233 lab=nc12}
C {lab_pin.sym} 3580 -150 0 0 {name=l234 lab=IREF}
C {lab_pin.sym} 3620 -120 0 1 {name=l235 lab=ns12}
C {lab_pin.sym} 3620 -150 0 1 {name=l236 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 3540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MSINK12 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l237 lab=ns12}
C {lab_pin.sym} 3580 0 0 0 {name=l238 lab=vbn}
C {lab_pin.sym} 3620 30 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l240 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 3540 40 0 0 0.15 0.15 {}
C {capa.sym} 3750 -150 0 0 {name=CNC12 m=1 value=3f}
C {lab_pin.sym} 3750 -180 0 0 {name=l241 lab=nc12}
C {lab_pin.sym} 3750 -120 0 0 {name=l242 lab=VSS}
T {wire estimate, 15 um} 3770 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -300 0 0 {name=MSWC13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -330 0 1 {name=l243 lab=RESN}
C {lab_pin.sym} 3880 -300 0 0 {name=l244 lab=C13}
C {lab_pin.sym} 3920 -270 0 1 {name=l245 lab=nc13}
C {lab_pin.sym} 3920 -300 0 1 {name=l246 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 3840 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 -300 0 0 {name=MSWB13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 -330 0 1 {name=l247 lab=RESP}
C {lab_pin.sym} 4030 -300 0 0 {name=l248 lab=CB13}
C {lab_pin.sym} 4070 -270 0 1 {name=l249 lab=nc13}
C {lab_pin.sym} 4070 -300 0 1 {name=l250 lab=VSS}
T {W=3u: 30 mV drop at slow, little charge to move on nc} 3990 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -150 0 0 {name=MCASC13 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -180 0 1 {name=l251 lab=nc13}
C {lab_pin.sym} 3880 -150 0 0 {name=l252 lab=IREF}
C {lab_pin.sym} 3920 -120 0 1 {name=l253 lab=ns13}
C {lab_pin.sym} 3920 -150 0 1 {name=l254 lab=VSS}
T {L=0.3u W=16u in two fingers: vdss 0.12 V slow} 3840 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MSINK13 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l255 lab=ns13}
C {lab_pin.sym} 3880 0 0 0 {name=l256 lab=vbn}
C {lab_pin.sym} 3920 30 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 3920 0 0 1 {name=l258 lab=VSS}
T {L=2u W=16u in two fingers: sigma 0.7%, vdss 0.16 V slow, low 1/f} 3840 40 0 0 0.15 0.15 {}
C {capa.sym} 4050 -150 0 0 {name=CNC13 m=1 value=3f}
C {lab_pin.sym} 4050 -180 0 0 {name=l259 lab=nc13}
C {lab_pin.sym} 4050 -120 0 0 {name=l260 lab=VSS}
T {wire estimate, 15 um} 4070 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MMCASC0 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l261 lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l262 lab=IREF}
C {lab_pin.sym} 20 330 0 1 {name=l263 lab=nm}
C {lab_pin.sym} 20 300 0 1 {name=l264 lab=VSS}
T {copy of the unit cascode} -60 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MMSINK0 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l265 lab=nm}
C {lab_pin.sym} -20 450 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 20 480 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 20 450 0 1 {name=l268 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} -60 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MMCASC1 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l269 lab=vbn}
C {lab_pin.sym} 280 300 0 0 {name=l270 lab=IREF}
C {lab_pin.sym} 320 330 0 1 {name=l271 lab=nm}
C {lab_pin.sym} 320 300 0 1 {name=l272 lab=VSS}
T {copy of the unit cascode} 240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MMSINK1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l273 lab=nm}
C {lab_pin.sym} 280 450 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 320 480 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 320 450 0 1 {name=l276 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 240 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MMCASC2 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l277 lab=vbn}
C {lab_pin.sym} 580 300 0 0 {name=l278 lab=IREF}
C {lab_pin.sym} 620 330 0 1 {name=l279 lab=nm}
C {lab_pin.sym} 620 300 0 1 {name=l280 lab=VSS}
T {copy of the unit cascode} 540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MMSINK2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l281 lab=nm}
C {lab_pin.sym} 580 450 0 0 {name=l282 lab=vbn}
C {lab_pin.sym} 620 480 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l284 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 540 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MMCASC3 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l285 lab=vbn}
C {lab_pin.sym} 880 300 0 0 {name=l286 lab=IREF}
C {lab_pin.sym} 920 330 0 1 {name=l287 lab=nm}
C {lab_pin.sym} 920 300 0 1 {name=l288 lab=VSS}
T {copy of the unit cascode} 840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=MMSINK3 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l289 lab=nm}
C {lab_pin.sym} 880 450 0 0 {name=l290 lab=vbn}
C {lab_pin.sym} 920 480 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 920 450 0 1 {name=l292 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 840 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MMCASC4 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l293 lab=vbn}
C {lab_pin.sym} 1180 300 0 0 {name=l294 lab=IREF}
C {lab_pin.sym} 1220 330 0 1 {name=l295 lab=nm}
C {lab_pin.sym} 1220 300 0 1 {name=l296 lab=VSS}
T {copy of the unit cascode} 1140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MMSINK4 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l297 lab=nm}
C {lab_pin.sym} 1180 450 0 0 {name=l298 lab=vbn}
C {lab_pin.sym} 1220 480 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=l300 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 1140 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MMCASC5 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l301 lab=vbn}
C {lab_pin.sym} 1480 300 0 0 {name=l302 lab=IREF}
C {lab_pin.sym} 1520 330 0 1 {name=l303 lab=nm}
C {lab_pin.sym} 1520 300 0 1 {name=l304 lab=VSS}
T {copy of the unit cascode} 1440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MMSINK5 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l305 lab=nm}
C {lab_pin.sym} 1480 450 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 1520 480 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=l308 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 1440 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MMCASC6 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l309 lab=vbn}
C {lab_pin.sym} 1780 300 0 0 {name=l310 lab=IREF}
C {lab_pin.sym} 1820 330 0 1 {name=l311 lab=nm}
C {lab_pin.sym} 1820 300 0 1 {name=l312 lab=VSS}
T {copy of the unit cascode} 1740 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MMSINK6 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l313 lab=nm}
C {lab_pin.sym} 1780 450 0 0 {name=l314 lab=vbn}
C {lab_pin.sym} 1820 480 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l316 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 1740 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MMCASC7 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l317 lab=vbn}
C {lab_pin.sym} 2080 300 0 0 {name=l318 lab=IREF}
C {lab_pin.sym} 2120 330 0 1 {name=l319 lab=nm}
C {lab_pin.sym} 2120 300 0 1 {name=l320 lab=VSS}
T {copy of the unit cascode} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 450 0 0 {name=MMSINK7 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 420 0 1 {name=l321 lab=nm}
C {lab_pin.sym} 2080 450 0 0 {name=l322 lab=vbn}
C {lab_pin.sym} 2120 480 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 2120 450 0 1 {name=l324 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 2040 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MMCASC8 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l325 lab=vbn}
C {lab_pin.sym} 2380 300 0 0 {name=l326 lab=IREF}
C {lab_pin.sym} 2420 330 0 1 {name=l327 lab=nm}
C {lab_pin.sym} 2420 300 0 1 {name=l328 lab=VSS}
T {copy of the unit cascode} 2340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 450 0 0 {name=MMSINK8 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=l329 lab=nm}
C {lab_pin.sym} 2380 450 0 0 {name=l330 lab=vbn}
C {lab_pin.sym} 2420 480 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 2420 450 0 1 {name=l332 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 2340 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MMCASC9 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l333 lab=vbn}
C {lab_pin.sym} 2680 300 0 0 {name=l334 lab=IREF}
C {lab_pin.sym} 2720 330 0 1 {name=l335 lab=nm}
C {lab_pin.sym} 2720 300 0 1 {name=l336 lab=VSS}
T {copy of the unit cascode} 2640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 450 0 0 {name=MMSINK9 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 420 0 1 {name=l337 lab=nm}
C {lab_pin.sym} 2680 450 0 0 {name=l338 lab=vbn}
C {lab_pin.sym} 2720 480 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 2720 450 0 1 {name=l340 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 2640 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MMCASC10 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l341 lab=vbn}
C {lab_pin.sym} 2980 300 0 0 {name=l342 lab=IREF}
C {lab_pin.sym} 3020 330 0 1 {name=l343 lab=nm}
C {lab_pin.sym} 3020 300 0 1 {name=l344 lab=VSS}
T {copy of the unit cascode} 2940 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 450 0 0 {name=MMSINK10 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 420 0 1 {name=l345 lab=nm}
C {lab_pin.sym} 2980 450 0 0 {name=l346 lab=vbn}
C {lab_pin.sym} 3020 480 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 3020 450 0 1 {name=l348 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 2940 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=MMCASC11 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l349 lab=vbn}
C {lab_pin.sym} 3280 300 0 0 {name=l350 lab=IREF}
C {lab_pin.sym} 3320 330 0 1 {name=l351 lab=nm}
C {lab_pin.sym} 3320 300 0 1 {name=l352 lab=VSS}
T {copy of the unit cascode} 3240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 450 0 0 {name=MMSINK11 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 420 0 1 {name=l353 lab=nm}
C {lab_pin.sym} 3280 450 0 0 {name=l354 lab=vbn}
C {lab_pin.sym} 3320 480 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 3320 450 0 1 {name=l356 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 3240 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MMCASC12 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l357 lab=vbn}
C {lab_pin.sym} 3580 300 0 0 {name=l358 lab=IREF}
C {lab_pin.sym} 3620 330 0 1 {name=l359 lab=nm}
C {lab_pin.sym} 3620 300 0 1 {name=l360 lab=VSS}
T {copy of the unit cascode} 3540 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 450 0 0 {name=MMSINK12 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 420 0 1 {name=l361 lab=nm}
C {lab_pin.sym} 3580 450 0 0 {name=l362 lab=vbn}
C {lab_pin.sym} 3620 480 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 3620 450 0 1 {name=l364 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 3540 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 300 0 0 {name=MMCASC13 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 270 0 1 {name=l365 lab=vbn}
C {lab_pin.sym} 3880 300 0 0 {name=l366 lab=IREF}
C {lab_pin.sym} 3920 330 0 1 {name=l367 lab=nm}
C {lab_pin.sym} 3920 300 0 1 {name=l368 lab=VSS}
T {copy of the unit cascode} 3840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 450 0 0 {name=MMSINK13 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 420 0 1 {name=l369 lab=nm}
C {lab_pin.sym} 3880 450 0 0 {name=l370 lab=vbn}
C {lab_pin.sym} 3920 480 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 3920 450 0 1 {name=l372 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 3840 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=MMCASC14 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l373 lab=vbn}
C {lab_pin.sym} 4180 300 0 0 {name=l374 lab=IREF}
C {lab_pin.sym} 4220 330 0 1 {name=l375 lab=nm}
C {lab_pin.sym} 4220 300 0 1 {name=l376 lab=VSS}
T {copy of the unit cascode} 4140 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 450 0 0 {name=MMSINK14 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 420 0 1 {name=l377 lab=nm}
C {lab_pin.sym} 4180 450 0 0 {name=l378 lab=vbn}
C {lab_pin.sym} 4220 480 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 4220 450 0 1 {name=l380 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 4140 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 300 0 0 {name=MMCASC15 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l381 lab=vbn}
C {lab_pin.sym} 4480 300 0 0 {name=l382 lab=IREF}
C {lab_pin.sym} 4520 330 0 1 {name=l383 lab=nm}
C {lab_pin.sym} 4520 300 0 1 {name=l384 lab=VSS}
T {copy of the unit cascode} 4440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 450 0 0 {name=MMSINK15 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 420 0 1 {name=l385 lab=nm}
C {lab_pin.sym} 4480 450 0 0 {name=l386 lab=vbn}
C {lab_pin.sym} 4520 480 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 4520 450 0 1 {name=l388 lab=VSS}
T {copy of the unit sink, 16 set the 16:1 ratio} 4440 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 300 0 0 {name=RBIAS w=4u l=5.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 270 0 0 {name=l389 lab=IREF}
C {lab_pin.sym} -300 330 0 0 {name=l390 lab=vbn}
T {345 Ohm: IREF drop sets sink drains near 0.23 V} -280 340 0 0 0.2 0.2 {}
C {capa.sym} -300 500 0 0 {name=CVBN m=1 value=70f}
C {lab_pin.sym} -300 470 0 0 {name=l391 lab=vbn}
C {lab_pin.sym} -300 530 0 0 {name=l392 lab=VSS}
T {wire estimate, 350 um} -280 540 0 0 0.2 0.2 {}
C {capa.sym} -150 500 0 0 {name=CVBC m=1 value=70f}
C {lab_pin.sym} -150 470 0 0 {name=l393 lab=IREF}
C {lab_pin.sym} -150 530 0 0 {name=l394 lab=VSS}
T {wire estimate, 350 um} -130 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MIBCCASC0 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l395 lab=IBC}
C {lab_pin.sym} -20 700 0 0 {name=l396 lab=IREF}
C {lab_pin.sym} 20 730 0 1 {name=l397 lab=nbc}
C {lab_pin.sym} 20 700 0 1 {name=l398 lab=VSS}
T {copy of the unit cascode} -60 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MIBCSINK0 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l399 lab=nbc}
C {lab_pin.sym} -20 850 0 0 {name=l400 lab=vbn}
C {lab_pin.sym} 20 880 0 1 {name=l401 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l402 lab=VSS}
T {copy of the unit sink, two sink 2 Iu} -60 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MIBCCASC1 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l403 lab=IBC}
C {lab_pin.sym} 580 700 0 0 {name=l404 lab=IREF}
C {lab_pin.sym} 620 730 0 1 {name=l405 lab=nbc}
C {lab_pin.sym} 620 700 0 1 {name=l406 lab=VSS}
T {copy of the unit cascode} 540 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=MIBCSINK1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l407 lab=nbc}
C {lab_pin.sym} 580 850 0 0 {name=l408 lab=vbn}
C {lab_pin.sym} 620 880 0 1 {name=l409 lab=VSS}
C {lab_pin.sym} 620 850 0 1 {name=l410 lab=VSS}
T {copy of the unit sink, two sink 2 Iu} 540 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MIBFCASC0 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l411 lab=IBF}
C {lab_pin.sym} 1180 700 0 0 {name=l412 lab=IREF}
C {lab_pin.sym} 1220 730 0 1 {name=l413 lab=nbf}
C {lab_pin.sym} 1220 700 0 1 {name=l414 lab=VSS}
T {copy of the unit cascode} 1140 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=MIBFSINK0 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 1 {name=l415 lab=nbf}
C {lab_pin.sym} 1180 850 0 0 {name=l416 lab=vbn}
C {lab_pin.sym} 1220 880 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} 1220 850 0 1 {name=l418 lab=VSS}
T {copy of the unit sink, two sink 2 Iu} 1140 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MIBFCASC1 l=0.3u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l419 lab=IBF}
C {lab_pin.sym} 1780 700 0 0 {name=l420 lab=IREF}
C {lab_pin.sym} 1820 730 0 1 {name=l421 lab=nbf}
C {lab_pin.sym} 1820 700 0 1 {name=l422 lab=VSS}
T {copy of the unit cascode} 1740 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 850 0 0 {name=MIBFSINK1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 1 {name=l423 lab=nbf}
C {lab_pin.sym} 1780 850 0 0 {name=l424 lab=vbn}
C {lab_pin.sym} 1820 880 0 1 {name=l425 lab=VSS}
C {lab_pin.sym} 1820 850 0 1 {name=l426 lab=VSS}
T {copy of the unit sink, two sink 2 Iu} 1740 890 0 0 0.15 0.15 {}
