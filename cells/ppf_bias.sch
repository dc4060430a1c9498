v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf_bias.sch: constant-gm bias, start-up and replica follower} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ntail}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vg_buf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=8u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 20/8: core unit, 12.5 uA; long L for low DIBL} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=8u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 8 against MN1: ln K sets I Rb, so supply drift is small} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=rb}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB w=1u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rb 9.6 k sets 12.5 uA, 120 mV} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=rb}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=1.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 40/1.5: core mirror, low Vsg leaves the cascode room at 1.08 V} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=1.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 40/1.5: core mirror, low Vsg leaves the cascode room at 1.08 V} 1640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=ngc}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start sense, W/L 0.5/10: weak, so little current leaves pg while running} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=start}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=ng}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears start when the core runs, 20x MS1} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=start}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick from pg into ng} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=start}
C {lab_pin.sym} 820 330 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 820 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP3 l=1.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 x core into the Vgs/R node, L as mirror} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=vgs_ref}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN3 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 20/1: weak inversion, where Vgs falls with temperature} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vgs_ref}
C {lab_pin.sym} 1580 300 0 0 {name=l36 lab=vgs_ref}
C {lab_pin.sym} 1620 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RV w=0.5u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Vgs/R current, 22 uA: CTAT part of ntail} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=vgs_ref}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP4 l=1.5u w=130u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3.25 x core into ntail: leaves 0.25 x core PTAT in it} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 0 {name=l41 lab=ntail}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN4 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN3, subtracted at ntail} 840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=ntail}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=vgs_ref}
C {lab_pin.sym} 820 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN5 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ntail unit 8/0.5 ng 4: 25 uA, finger as the output tails} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=ntail}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=ntail}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN6 l=8u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.9 x core into the pbias diode: the buffers land near 250 uA with their DIBL} 1640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 1580 600 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 1620 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP5 l=0.5u w=45u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 buffer current-source fingers, 11 uA} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP6 l=0.5u w=180u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of buffer current source, 4 x MP5} 440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 930 0 0 {name=l61 lab=vs_rep}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 420 870 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RC w=1u l=10.7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {V_cs = 100 uA x 2.7 k, 0.27 V: buffer sources keep 50 mV at peak} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 800 930 0 0 {name=l66 lab=vs_rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN7 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 ntail units, 100 uA: low RC keeps V_cs stiff} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l67 lab=x7}
C {lab_pin.sym} 1180 900 0 0 {name=l68 lab=ntail}
C {lab_pin.sym} 1220 930 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MF l=0.2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/5 replica of buffer follower: stiff vg_buf for fast settling} 1640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 930 0 0 {name=l71 lab=vg_buf}
C {lab_pin.sym} 1580 900 0 0 {name=l72 lab=vg_buf}
C {lab_pin.sym} 1620 870 0 0 {name=l73 lab=vs_rep}
C {lab_pin.sym} 1620 900 0 0 {name=l74 lab=vs_rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN8 l=8u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica follower current, 4 x 0.9 x core} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l75 lab=vg_buf}
C {lab_pin.sym} -20 1200 0 0 {name=l76 lab=ng}
C {lab_pin.sym} 20 1230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C900 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l79 lab=ng}
C {lab_pin.sym} 0 1630 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=C901 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 200 1630 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1600 0 0 {name=C902 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l83 lab=rb}
C {lab_pin.sym} 400 1630 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C903 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l85 lab=start}
C {lab_pin.sym} 600 1630 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1600 0 0 {name=C904 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l87 lab=vgs_ref}
C {lab_pin.sym} 800 1630 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1600 0 0 {name=C905 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l89 lab=ntail}
C {lab_pin.sym} 1000 1630 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=C906 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 1200 1630 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1600 0 0 {name=C907 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l93 lab=vs_rep}
C {lab_pin.sym} 1400 1630 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=C908 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l95 lab=vg_buf}
C {lab_pin.sym} 0 1780 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN1C l=1u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias diode, 1.25 x MN2C: splits the room between MN2 and MN2C} 2040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l200 lab=ngc}
C {lab_pin.sym} 1980 0 0 0 {name=l201 lab=ngc}
C {lab_pin.sym} 2020 30 0 0 {name=l202 lab=ng}
C {lab_pin.sym} 2020 0 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN2C l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: holds MN2 drain at ng, so Vds no longer tracks vdd} 2440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l204 lab=pg}
C {lab_pin.sym} 2380 0 0 0 {name=l205 lab=ngc}
C {lab_pin.sym} 2420 30 0 0 {name=l206 lab=d2}
C {lab_pin.sym} 2420 0 0 0 {name=l207 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1600 0 0 {name=C909 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l208 lab=ngc}
C {lab_pin.sym} 1600 1630 0 0 {name=l209 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1600 0 0 {name=C910 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l210 lab=d2}
C {lab_pin.sym} 1800 1630 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN7C l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode on ngc: MN7 drain stays near the diode's Vds, so V_cs ignores vdd} 2040 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 0 {name=l212 lab=vs_rep}
C {lab_pin.sym} 1980 900 0 0 {name=l213 lab=ngc}
C {lab_pin.sym} 2020 930 0 0 {name=l214 lab=x7}
C {lab_pin.sym} 2020 900 0 0 {name=l215 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1600 0 0 {name=C911 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l216 lab=x7}
C {lab_pin.sym} 2000 1630 0 0 {name=l217 lab=vss}
