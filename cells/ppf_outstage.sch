v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 ppf_outstage.sch  degenerated NMOS output stage, polyphase filter
------------------------------------------------------------} -200 -460 0 0 0.3 0.3 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -300 0 0 {name=p3 lab=in_p}
C {iopin.sym} -200 -270 0 0 {name=p4 lab=in_n}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=out_p}
C {iopin.sym} -200 -210 0 0 {name=p6 lab=out_n}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=ntail}
C {iopin.sym} -200 -150 0 0 {name=p8 lab=vg_pair}

C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=2e-6 l=5.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RL 800: 0.32 V drop at 400 uA, sets gain with Rs} 20 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=out_n}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R2 w=2e-6 l=5.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RL 800: as R1} 420 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l4 lab=out_p}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.15u w=280u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 280/0.15: gm/I 22 tt, 18 at fast_hot; wider adds input C for little gm} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=src_p}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.15u w=280u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 280/0.15: as M1} 430 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=src_n}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}

C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R3 w=2e-6 l=6.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rs 856: gm Rs/2 3.14 at fast_hot, the least gm; sets the gain in the middle of its window with the bank switches in} 220 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 70 0 0 {name=l13 lab=src_p}
C {lab_pin.sym} 200 130 0 0 {name=l14 lab=src_n}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=2u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 192/2: 32 ntail units, 400 uA for noise; L 2 for a steady ratio} 30 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=src_p}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=ntail}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=2u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 192/2: as M3} 430 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l19 lab=src_n}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=ntail}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l22 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CC1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF: gate bias apart from the RCPF's; large against the pair's input C} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l37 lab=gate_p}
C {lab_pin.sym} 0 430 0 0 {name=l38 lab=in_p}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CC2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF: as CC1, top plate on the gate} 440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 0 {name=l39 lab=gate_n}
C {lab_pin.sym} 400 430 0 0 {name=l40 lab=in_n}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RG1 w=0.5u l=46u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {125 k rhigh: 1 us with CC1 for settling; its noise falls as CC1 grows} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=vg_pair}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=RG2 w=0.5u l=46u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {125 k rhigh: as RG1} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 400 630 0 0 {name=l44 lab=vg_pair}

T {wire loads} 700 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {5 fF: route to next block} 710 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -230 0 0 {name=l23 lab=out_p}
C {lab_pin.sym} 700 -170 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {5 fF: as C1} 810 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -230 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 800 -170 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -50 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {3 fF: RCPF to coupling caps} 710 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -80 0 0 {name=l27 lab=in_p}
C {lab_pin.sym} 700 -20 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -50 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {3 fF: as C3} 810 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -80 0 0 {name=l29 lab=in_n}
C {lab_pin.sym} 800 -20 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
T {3 fF: source, Rs and tail} 710 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 70 0 0 {name=l31 lab=src_p}
C {lab_pin.sym} 700 130 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
T {3 fF: as C5} 810 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 70 0 0 {name=l33 lab=src_n}
C {lab_pin.sym} 800 130 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 250 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {2 fF: tail gate strap} 710 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 220 0 0 {name=l35 lab=ntail}
C {lab_pin.sym} 700 280 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
T {3 fF: gate and bias resistor} 810 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 220 0 0 {name=l45 lab=gate_p}
C {lab_pin.sym} 800 280 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
T {3 fF: as C8} 710 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 370 0 0 {name=l47 lab=gate_n}
C {lab_pin.sym} 700 430 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
T {2 fF: gate bias strap} 810 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=vg_pair}
C {lab_pin.sym} 800 430 0 0 {name=l50 lab=vss}
