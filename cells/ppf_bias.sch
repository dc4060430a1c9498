v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 ppf_bias.sch  constant-gm core, Vbe/R blend and replicas
------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=ntail}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vg_buf}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=vg_pair}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=pd}

T {beta-multiplier core} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 40/4: core unit, 12.5 uA; L 4 keeps DIBL low at a low knee} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=4u w=320u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 8 against MN1: ln K sets the drop on Rb} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=rb}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB w=1u l=21u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rb 5.5 k: 12.5 uA with the cascode bias current} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rb}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 120/1.5: low Vsg leaves MN2 and MN2C room at 1.08 V} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=1.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 120/1.5: as MP1} 1640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=ng}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2C l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: MN2 drain no longer follows vdd} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=pg}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=ngc}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP3 l=1.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/4 core into MN3} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=ngc}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias diode on rb: MN2 keeps Vgs(MN3) - Vgs(MN2C) over rb} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=ngc}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=ngc}
C {lab_pin.sym} 820 330 0 0 {name=l29 lab=rb}
C {lab_pin.sym} 820 300 0 0 {name=l30 lab=vss}

T {core start-up} -200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start sense, W/L 0.5/10: weak, so little current leaves pg while running} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 0 {name=l31 lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=ng}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears start when the core runs, 20x MS1} 440 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 0 {name=l35 lab=start}
C {lab_pin.sym} 380 800 0 0 {name=l36 lab=ng}
C {lab_pin.sym} 420 830 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick from pg into ng} 840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 780 800 0 0 {name=l40 lab=start}
C {lab_pin.sym} 820 830 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 820 800 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens MS1's branch while pd is high; on MS1's drain and minimum size, so wake-up draws no charge out of start} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 830 0 0 {name=l204 lab=start}
C {lab_pin.sym} 1180 800 0 0 {name=l205 lab=pd}
C {lab_pin.sym} 1220 770 0 0 {name=l206 lab=s1}
C {lab_pin.sym} 1220 800 0 0 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MS8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds start at vss while pd is high, so MS3 cannot bridge the clamps} 1640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 0 {name=l208 lab=start}
C {lab_pin.sym} 1580 800 0 0 {name=l209 lab=pd}
C {lab_pin.sym} 1620 830 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l211 lab=vss}

T {Vbe/R current} -200 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/pnpMPA.sym} 0 1300 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=5e-6 l=8e-6 m=1}
T {substrate pnp, 40 um2: Vbe 0.52 V at 125 C to 0.83 V at -40 C} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 20 1270 0 0 {name=l45 lab=ea}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RV w=0.5u l=171u model=rppd body=vss spiceprefix=X b=0 m=1}
T {RV 87 k: Vbe/RV, 8 uA, is the CTAT part of ntail} 440 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1270 0 0 {name=l46 lab=eb}
C {lab_pin.sym} 400 1330 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MP10 l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
T {with MP11 holds eb at ea; W 240 for low Vsg at 125 C} 840 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1330 0 0 {name=l48 lab=gp}
C {lab_pin.sym} 780 1300 0 0 {name=l49 lab=gp}
C {lab_pin.sym} 820 1270 0 0 {name=l50 lab=ea}
C {lab_pin.sym} 820 1300 0 0 {name=l51 lab=ea}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MP11 l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP10, bulk on its source} 1240 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1330 0 0 {name=l52 lab=gn}
C {lab_pin.sym} 1180 1300 0 0 {name=l53 lab=gp}
C {lab_pin.sym} 1220 1270 0 0 {name=l54 lab=eb}
C {lab_pin.sym} 1220 1300 0 0 {name=l55 lab=eb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MN11 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 40/2: mirror of the loop current} 1640 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1270 0 0 {name=l56 lab=gn}
C {lab_pin.sym} 1580 1300 0 0 {name=l57 lab=gn}
C {lab_pin.sym} 1620 1330 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN12 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN11: gives MP10 the current of MP11} 40 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l60 lab=gp}
C {lab_pin.sym} -20 1600 0 0 {name=l61 lab=gn}
C {lab_pin.sym} 20 1630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MN13 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN11: takes the loop current back out of ntail} 440 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l64 lab=ntail}
C {lab_pin.sym} 380 1600 0 0 {name=l65 lab=gn}
C {lab_pin.sym} 420 1630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MN14 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one ntail unit: the feed follows ntail, so the loop current stays small} 840 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 0 {name=l68 lab=pf}
C {lab_pin.sym} 780 1600 0 0 {name=l69 lab=ntail}
C {lab_pin.sym} 820 1630 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MP12 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feed mirror, W/L 80/2: low knee, so the feeds hold at 0.97 V and -40 C} 1240 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1630 0 0 {name=l72 lab=pf}
C {lab_pin.sym} 1180 1600 0 0 {name=l73 lab=pf}
C {lab_pin.sym} 1220 1570 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MP13 l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.25 x feed into Q1} 1640 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1630 0 0 {name=l76 lab=ea}
C {lab_pin.sym} 1580 1600 0 0 {name=l77 lab=pf}
C {lab_pin.sym} 1620 1570 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MP14 l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.25 x feed into RV and MP11} 40 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1930 0 0 {name=l80 lab=eb}
C {lab_pin.sym} -20 1900 0 0 {name=l81 lab=pf}
C {lab_pin.sym} 20 1870 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=MP15 l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MP14: with MN13 puts Vbe/RV into ntail} 440 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1930 0 0 {name=l84 lab=ntail}
C {lab_pin.sym} 380 1900 0 0 {name=l85 lab=pf}
C {lab_pin.sym} 420 1870 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 420 1900 0 0 {name=l87 lab=vdd}

T {Vbe/R start-up} -200 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MS4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.1 x feed: holds sv high while the loop is off} 40 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2430 0 0 {name=l88 lab=sv}
C {lab_pin.sym} -20 2400 0 0 {name=l89 lab=pf}
C {lab_pin.sym} 20 2370 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MS5 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN11: clears sv once the loop carries 0.1 x feed, 5 x under its running share} 440 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 0 {name=l92 lab=sv}
C {lab_pin.sym} 380 2400 0 0 {name=l93 lab=gn}
C {lab_pin.sym} 420 2430 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MS6 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick: pulls gp down; L 5 for low leakage at 125 C} 840 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 0 {name=l96 lab=gp}
C {lab_pin.sym} 780 2400 0 0 {name=l97 lab=sv}
C {lab_pin.sym} 820 2430 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l99 lab=vss}

T {ntail} -200 2780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=MP4 l=1.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.42 x core, 5 uA: PTAT part of ntail} 40 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2930 0 0 {name=l100 lab=ntc}
C {lab_pin.sym} -20 2900 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 20 2870 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 20 2900 0 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2900 0 0 {name=MN4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias diode at the density of MN7C} 440 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2870 0 0 {name=l104 lab=ntc}
C {lab_pin.sym} 380 2900 0 0 {name=l105 lab=ntc}
C {lab_pin.sym} 420 2930 0 0 {name=l106 lab=ntail}
C {lab_pin.sym} 420 2900 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2900 0 0 {name=MN5 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ntail unit 6/2: 12.5 uA, finger as the output tails} 840 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2870 0 0 {name=l108 lab=ntail}
C {lab_pin.sym} 780 2900 0 0 {name=l109 lab=ntail}
C {lab_pin.sym} 820 2930 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 820 2900 0 0 {name=l111 lab=vss}

T {follower bias and replica follower} -200 3280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MN6 l=4u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.9 x core into the pbias diode} 40 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3370 0 0 {name=l112 lab=pbias}
C {lab_pin.sym} -20 3400 0 0 {name=l113 lab=ng}
C {lab_pin.sym} 20 3430 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MP5 l=0.5u w=45u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 buffer current-source fingers, 11 uA} 440 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3430 0 0 {name=l116 lab=pbias}
C {lab_pin.sym} 380 3400 0 0 {name=l117 lab=pbias}
C {lab_pin.sym} 420 3370 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 420 3400 0 0 {name=l119 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 3400 0 0 {name=RC w=1u l=7.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {V_cs = (8 units + 3.6 core) x 1.9 k: rises with the follower current} 840 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 3370 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 800 3430 0 0 {name=l121 lab=vs_rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3400 0 0 {name=MN7 l=2u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 ntail units into RC} 1240 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3370 0 0 {name=l122 lab=x7}
C {lab_pin.sym} 1180 3400 0 0 {name=l123 lab=ntail}
C {lab_pin.sym} 1220 3430 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1220 3400 0 0 {name=l125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3400 0 0 {name=MN7C l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode on ntc: MN7 drain sits at ntail} 1640 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3370 0 0 {name=l126 lab=vs_rep}
C {lab_pin.sym} 1580 3400 0 0 {name=l127 lab=ntc}
C {lab_pin.sym} 1620 3430 0 0 {name=l128 lab=x7}
C {lab_pin.sym} 1620 3400 0 0 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MF l=0.3u w=120u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/4 of the buffer follower at its density: stiff vg_buf for fast settling; drain on MW1, so pd can open its path} 40 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3730 0 0 {name=l130 lab=vgr}
C {lab_pin.sym} -20 3700 0 0 {name=l131 lab=vg_buf}
C {lab_pin.sym} 20 3670 0 0 {name=l132 lab=vs_rep}
C {lab_pin.sym} 20 3700 0 0 {name=l133 lab=vs_rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3700 0 0 {name=MW1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens MF's path in power-down, so the divider holds vg_buf; inside MF's diode loop, so its drop does not reach vg_buf} 840 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3670 0 0 {name=l300 lab=vgr}
C {lab_pin.sym} 780 3700 0 0 {name=l301 lab=pdb}
C {lab_pin.sym} 820 3730 0 0 {name=l302 lab=vg_buf}
C {lab_pin.sym} 820 3700 0 0 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3700 0 0 {name=MN8 l=4u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica follower current, 3.6 x core} 440 3740 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3670 0 0 {name=l134 lab=vg_buf}
C {lab_pin.sym} 380 3700 0 0 {name=l135 lab=ng}
C {lab_pin.sym} 420 3730 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 420 3700 0 0 {name=l137 lab=vss}

T {output-stage gate bias} -200 4080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MN9 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 ntail units for the pair replica} 40 4240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4170 0 0 {name=l138 lab=x9}
C {lab_pin.sym} -20 4200 0 0 {name=l139 lab=ntail}
C {lab_pin.sym} 20 4230 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4200 0 0 {name=MN9C l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode on ntc, density of MN7C} 440 4240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4170 0 0 {name=l142 lab=p7}
C {lab_pin.sym} 380 4200 0 0 {name=l143 lab=ntc}
C {lab_pin.sym} 420 4230 0 0 {name=l144 lab=x9}
C {lab_pin.sym} 420 4200 0 0 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4200 0 0 {name=MP7 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica current mirror} 840 4240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4230 0 0 {name=l146 lab=p7}
C {lab_pin.sym} 780 4200 0 0 {name=l147 lab=p7}
C {lab_pin.sym} 820 4170 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 820 4200 0 0 {name=l149 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4200 0 0 {name=MP8 l=1u w=480u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 x MP7: 100 uA into the replica at MP7's density, knee under vdd - vg_pair} 1240 4240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4230 0 0 {name=l150 lab=vg_pair}
C {lab_pin.sym} 1180 4200 0 0 {name=l151 lab=p7}
C {lab_pin.sym} 1220 4170 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1220 4200 0 0 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4200 0 0 {name=MN10 l=0.15u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair replica: 100 uA at the pair's density and finger} 1640 4240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 4170 0 0 {name=l154 lab=vg_pair}
C {lab_pin.sym} 1580 4200 0 0 {name=l155 lab=vg_pair}
C {lab_pin.sym} 1620 4230 0 0 {name=l156 lab=xr}
C {lab_pin.sym} 1620 4200 0 0 {name=l157 lab=vss}
C {sg13g2_pr/rppd.sym} 0 4500 0 0 {name=RR w=1u l=13.45u model=rppd body=vss spiceprefix=X b=0 m=1}
T {RR 3.5 k: tail drains 0.34 to 0.39 V; low so vg_pair holds the 8 pF gates} 40 4540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4470 0 0 {name=l158 lab=xr}
C {lab_pin.sym} 0 4530 0 0 {name=l159 lab=xrr}

T {wire loads} -200 4880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 5000 0 0 {name=C900 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l160 lab=ng}
C {lab_pin.sym} 0 5030 0 0 {name=l161 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5000 0 0 {name=C901 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 4970 0 0 {name=l162 lab=pg}
C {lab_pin.sym} 200 5030 0 0 {name=l163 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 5000 0 0 {name=C902 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 4970 0 0 {name=l164 lab=rb}
C {lab_pin.sym} 400 5030 0 0 {name=l165 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5000 0 0 {name=C903 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 4970 0 0 {name=l166 lab=d2}
C {lab_pin.sym} 600 5030 0 0 {name=l167 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5000 0 0 {name=C904 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 4970 0 0 {name=l168 lab=ngc}
C {lab_pin.sym} 800 5030 0 0 {name=l169 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 5000 0 0 {name=C905 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 4970 0 0 {name=l170 lab=start}
C {lab_pin.sym} 1000 5030 0 0 {name=l171 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 5000 0 0 {name=C906 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 4970 0 0 {name=l172 lab=ea}
C {lab_pin.sym} 1200 5030 0 0 {name=l173 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5000 0 0 {name=C907 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 4970 0 0 {name=l174 lab=eb}
C {lab_pin.sym} 1400 5030 0 0 {name=l175 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5150 0 0 {name=C908 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 5120 0 0 {name=l176 lab=gp}
C {lab_pin.sym} 0 5180 0 0 {name=l177 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5150 0 0 {name=C909 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 200 5120 0 0 {name=l178 lab=gn}
C {lab_pin.sym} 200 5180 0 0 {name=l179 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 5150 0 0 {name=C910 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 5120 0 0 {name=l180 lab=pf}
C {lab_pin.sym} 400 5180 0 0 {name=l181 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5150 0 0 {name=C911 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 5120 0 0 {name=l182 lab=sv}
C {lab_pin.sym} 600 5180 0 0 {name=l183 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5150 0 0 {name=C912 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 5120 0 0 {name=l184 lab=ntc}
C {lab_pin.sym} 800 5180 0 0 {name=l185 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 5150 0 0 {name=C913 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1000 5120 0 0 {name=l186 lab=ntail}
C {lab_pin.sym} 1000 5180 0 0 {name=l187 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 5150 0 0 {name=C914 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 5120 0 0 {name=l188 lab=pbias}
C {lab_pin.sym} 1200 5180 0 0 {name=l189 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5150 0 0 {name=C915 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1400 5120 0 0 {name=l190 lab=vs_rep}
C {lab_pin.sym} 1400 5180 0 0 {name=l191 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5300 0 0 {name=C916 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 5270 0 0 {name=l192 lab=x7}
C {lab_pin.sym} 0 5330 0 0 {name=l193 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5300 0 0 {name=C917 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 5270 0 0 {name=l194 lab=vg_buf}
C {lab_pin.sym} 200 5330 0 0 {name=l195 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 5300 0 0 {name=C918 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 5270 0 0 {name=l196 lab=x9}
C {lab_pin.sym} 400 5330 0 0 {name=l197 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5300 0 0 {name=C919 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 5270 0 0 {name=l198 lab=p7}
C {lab_pin.sym} 600 5330 0 0 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5300 0 0 {name=C920 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 5270 0 0 {name=l200 lab=vg_pair}
C {lab_pin.sym} 800 5330 0 0 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 5300 0 0 {name=C921 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 5270 0 0 {name=l202 lab=xr}
C {lab_pin.sym} 1000 5330 0 0 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 5450 0 0 {name=C922 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 5420 0 0 {name=l260 lab=s1}
C {lab_pin.sym} 1200 5480 0 0 {name=l261 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 5450 0 0 {name=C923 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 5420 0 0 {name=l262 lab=pd}
C {lab_pin.sym} 1400 5480 0 0 {name=l263 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5600 0 0 {name=C924 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 5570 0 0 {name=l264 lab=pdb}
C {lab_pin.sym} 0 5630 0 0 {name=l265 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 5600 0 0 {name=C925 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 5570 0 0 {name=l266 lab=xrr}
C {lab_pin.sym} 200 5630 0 0 {name=l267 lab=vss}

T {power-down} -200 5880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=MD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd inverter: drives only gates, L 0.5 for low leakage} 40 6040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 5970 0 0 {name=l212 lab=pdb}
C {lab_pin.sym} -20 6000 0 0 {name=l213 lab=pd}
C {lab_pin.sym} 20 6030 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 20 6000 0 0 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6000 0 0 {name=MD2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverter, 2 x MD1 for a balanced edge} 440 6040 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 6030 0 0 {name=l216 lab=pdb}
C {lab_pin.sym} 380 6000 0 0 {name=l217 lab=pd}
C {lab_pin.sym} 420 5970 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 420 6000 0 0 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6000 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ng to vss: core NMOS mirrors off; 1/0.5 like every clamp, which only holds a node at zero current} 840 6040 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 5970 0 0 {name=l220 lab=ng}
C {lab_pin.sym} 780 6000 0 0 {name=l221 lab=pd}
C {lab_pin.sym} 820 6030 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 820 6000 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6000 0 0 {name=MD4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pg to vdd: core PMOS mirrors off; 8/0.5 holds pg within 3 mV of vdd against the core's leakage at fast_hot} 1240 6040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 6030 0 0 {name=l224 lab=pg}
C {lab_pin.sym} 1180 6000 0 0 {name=l225 lab=pdb}
C {lab_pin.sym} 1220 5970 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1220 6000 0 0 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 6000 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pf to vdd: feeds off, so Q1, RV and MS4 carry nothing} 1640 6040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 6030 0 0 {name=l228 lab=pf}
C {lab_pin.sym} 1580 6000 0 0 {name=l229 lab=pdb}
C {lab_pin.sym} 1620 5970 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1620 6000 0 0 {name=l231 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6300 0 0 {name=MD6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gn to vss: loop mirrors and MS5 off} 40 6340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6270 0 0 {name=l232 lab=gn}
C {lab_pin.sym} -20 6300 0 0 {name=l233 lab=pd}
C {lab_pin.sym} 20 6330 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 20 6300 0 0 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6300 0 0 {name=MD7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sv to vss: the Vbe/R kick MS6 stays off} 440 6340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 6270 0 0 {name=l236 lab=sv}
C {lab_pin.sym} 380 6300 0 0 {name=l237 lab=pd}
C {lab_pin.sym} 420 6330 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 420 6300 0 0 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6300 0 0 {name=MD8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ntail to vss: output tails and ntail copies off} 840 6340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 6270 0 0 {name=l240 lab=ntail}
C {lab_pin.sym} 780 6300 0 0 {name=l241 lab=pd}
C {lab_pin.sym} 820 6330 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 820 6300 0 0 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6300 0 0 {name=MD9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias to vdd: buffer current sources off} 1240 6340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 6330 0 0 {name=l244 lab=pbias}
C {lab_pin.sym} 1180 6300 0 0 {name=l245 lab=pdb}
C {lab_pin.sym} 1220 6270 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1220 6300 0 0 {name=l247 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6600 0 0 {name=MD12 l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens MN10 and RR in power-down; gate from pr, so it closes only once MP8 carries current and vg_pair does not dip; 80/0.13, 0.3 mV in series with RR} 440 6640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 6570 0 0 {name=l256 lab=xrr}
C {lab_pin.sym} 380 6600 0 0 {name=l257 lab=pr}
C {lab_pin.sym} 420 6630 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 420 6600 0 0 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6300 0 0 {name=MW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vg_pair to the hold in power-down: the pair gates sit at the RCPF's held level, so each coupling cap keeps about its running charge} 1640 6340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 6270 0 0 {name=l304 lab=vg_pair}
C {lab_pin.sym} 1580 6300 0 0 {name=l305 lab=pd}
C {lab_pin.sym} 1620 6330 0 0 {name=l306 lab=vg_buf}
C {lab_pin.sym} 1620 6300 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6600 0 0 {name=MD13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p7 to vdd: MP8 does not leak into the held vg_pair} 40 6640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 6570 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} -20 6600 0 0 {name=l309 lab=pdb}
C {lab_pin.sym} 20 6630 0 0 {name=l310 lab=p7}
C {lab_pin.sym} 20 6600 0 0 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6600 0 0 {name=MQ1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises pr once MP7 and MP8 conduct; 1/24 of MP8, and it carries no current once pr is at vdd} 840 6640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 6570 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 780 6600 0 0 {name=l313 lab=p7}
C {lab_pin.sym} 820 6630 0 0 {name=l314 lab=pr}
C {lab_pin.sym} 820 6600 0 0 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6600 0 0 {name=MQ2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds pr low in power-down, off in use} 1240 6640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 6570 0 0 {name=l316 lab=pr}
C {lab_pin.sym} 1180 6600 0 0 {name=l317 lab=pd}
C {lab_pin.sym} 1220 6630 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1220 6600 0 0 {name=l319 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 6600 0 0 {name=RD1 w=0.5u l=900u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {hold divider, upper leg: 0.42 vdd, within 0.10 V of the running vg_buf at every corner} 1640 6640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 6570 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 1600 6630 0 0 {name=l321 lab=vg_buf}
C {sg13g2_pr/rhigh.sym} 2000 6600 0 0 {name=RD2 w=0.5u l=660u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {lower leg: 5.1 Mohm in all at tt (3.0 to 7.3 over the corners), 0.24 uA; its 1.2 Mohm source moves vg_buf by under 1 mV in use} 2040 6640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 6570 0 0 {name=l322 lab=vg_buf}
C {lab_pin.sym} 2000 6630 0 0 {name=l323 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 5600 0 0 {name=C926 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 5570 0 0 {name=l324 lab=vgr}
C {lab_pin.sym} 400 5630 0 0 {name=l325 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 5600 0 0 {name=C927 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 5570 0 0 {name=l326 lab=pr}
C {lab_pin.sym} 600 5630 0 0 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6300 0 0 {name=MD14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rb to vss: MN2's leakage at 125 C (2 uA at fast_hot) would lift rb 11 mV through RB; 4/0.13 holds it under 1 mV} 2040 6340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 6270 0 0 {name=l340 lab=rb}
C {lab_pin.sym} 1980 6300 0 0 {name=l341 lab=pd}
C {lab_pin.sym} 2020 6330 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 2020 6300 0 0 {name=l343 lab=vss}
