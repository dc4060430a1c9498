v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf_rcpf.sch: three-stage RC polyphase filter} -400 -900 0 0 0.5 0.5 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=ph0}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=ph90}
C {iopin.sym} -400 -740 0 0 {name=p3 lab=ph180}
C {iopin.sym} -400 -710 0 0 {name=p4 lab=ph270}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=o0}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=o90}
C {iopin.sym} -400 -620 0 0 {name=p7 lab=o180}
C {iopin.sym} -400 -590 0 0 {name=p8 lab=o270}
C {iopin.sym} -400 -560 0 0 {name=p9 lab=vss}
C {iopin.sym} -400 -530 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=band}
T {Output k takes R from input k and C from input k-90 deg, so the sequence with ph90 leading ph0 passes.} -400 -460 0 0 0.25 0.25 {}
T {Stage 1} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R10 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.50 k: 9.6 sq at w 3 u, 86 um2 for 0.16 % match} 15 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -330 0 0 {name=lr10a lab=ph0}
C {lab_pin.sym} 0 -270 0 0 {name=lr10b lab=a0}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C10 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {fixed half, 5.33 pF: two units of the drawn array; R times it alone sets the band-2 zero} 15 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -180 0 0 {name=lc10a lab=ph270}
C {lab_pin.sym} 0 -120 0 0 {name=lc10b lab=a0}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R11 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R10} 215 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -330 0 0 {name=lr11a lab=ph90}
C {lab_pin.sym} 200 -270 0 0 {name=lr11b lab=a90}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C11 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {as C10} 215 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -180 0 0 {name=lc11a lab=ph0}
C {lab_pin.sym} 200 -120 0 0 {name=lc11b lab=a90}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R12 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R10} 415 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -330 0 0 {name=lr12a lab=ph180}
C {lab_pin.sym} 400 -270 0 0 {name=lr12b lab=a180}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C12 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {as C10} 415 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -180 0 0 {name=lc12a lab=ph90}
C {lab_pin.sym} 400 -120 0 0 {name=lc12b lab=a180}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R13 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R10} 615 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -330 0 0 {name=lr13a lab=ph270}
C {lab_pin.sym} 600 -270 0 0 {name=lr13b lab=a270}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C13 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {as C10} 615 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -180 0 0 {name=lc13a lab=ph180}
C {lab_pin.sym} 600 -120 0 0 {name=lc13b lab=a270}
T {Stage 2} 900 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R20 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.50 k: 13.4 sq, raised to cut loss} 915 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -330 0 0 {name=lr20a lab=a0}
C {lab_pin.sym} 900 -270 0 0 {name=lr20b lab=b0}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C20 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {fixed half, 2.31 pF: two units of the drawn array; R times it alone sets the band-2 zero} 915 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -180 0 0 {name=lc20a lab=a270}
C {lab_pin.sym} 900 -120 0 0 {name=lc20b lab=b0}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=R21 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R20} 1115 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -330 0 0 {name=lr21a lab=a90}
C {lab_pin.sym} 1100 -270 0 0 {name=lr21b lab=b90}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=C21 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {as C20} 1115 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -180 0 0 {name=lc21a lab=a0}
C {lab_pin.sym} 1100 -120 0 0 {name=lc21b lab=b90}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=R22 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R20} 1315 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -330 0 0 {name=lr22a lab=a180}
C {lab_pin.sym} 1300 -270 0 0 {name=lr22b lab=b180}
C {sg13g2_pr/cap_cmim.sym} 1300 -150 0 0 {name=C22 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {as C20} 1315 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -180 0 0 {name=lc22a lab=a90}
C {lab_pin.sym} 1300 -120 0 0 {name=lc22b lab=b180}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=R23 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R20} 1515 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -330 0 0 {name=lr23a lab=a270}
C {lab_pin.sym} 1500 -270 0 0 {name=lr23b lab=b270}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=C23 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {as C20} 1515 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -180 0 0 {name=lc23a lab=a180}
C {lab_pin.sym} 1500 -120 0 0 {name=lc23b lab=b270}
T {3.50 k: 13.4 sq at w 3 u, raised to cut loss} 900 -250 0 0 0.2 0.2 {}
T {Stage 3} 1800 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R30 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.00 k: 19.2 sq, light load on stage 2} 1815 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -330 0 0 {name=lr30a lab=b0}
C {lab_pin.sym} 1800 -270 0 0 {name=lr30b lab=o0}
C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=C30 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {fixed half, 0.98 pF: two units of the drawn array; R times it alone sets the band-2 zero} 1815 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -180 0 0 {name=lc30a lab=b270}
C {lab_pin.sym} 1800 -120 0 0 {name=lc30b lab=o0}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R31 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R30} 2015 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -330 0 0 {name=lr31a lab=b90}
C {lab_pin.sym} 2000 -270 0 0 {name=lr31b lab=o90}
C {sg13g2_pr/cap_cmim.sym} 2000 -150 0 0 {name=C31 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {as C30} 2015 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -180 0 0 {name=lc31a lab=b0}
C {lab_pin.sym} 2000 -120 0 0 {name=lc31b lab=o90}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=R32 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R30} 2215 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -330 0 0 {name=lr32a lab=b180}
C {lab_pin.sym} 2200 -270 0 0 {name=lr32b lab=o180}
C {sg13g2_pr/cap_cmim.sym} 2200 -150 0 0 {name=C32 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {as C30} 2215 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -180 0 0 {name=lc32a lab=b90}
C {lab_pin.sym} 2200 -120 0 0 {name=lc32b lab=o180}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=R33 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R30} 2415 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 -330 0 0 {name=lr33a lab=b270}
C {lab_pin.sym} 2400 -270 0 0 {name=lr33b lab=o270}
C {sg13g2_pr/cap_cmim.sym} 2400 -150 0 0 {name=C33 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {as C30} 2415 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 -180 0 0 {name=lc33a lab=b180}
C {lab_pin.sym} 2400 -120 0 0 {name=lc33b lab=o270}
T {5.00 k: 19.2 sq at w 3 u, light load on stage 2} 1800 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CB10 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {bank half, 5.33 pF: two units, exactly the fixed half, so the units stay equal} 15 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1000 lab=ph270}
C {lab_pin.sym} 0 30 0 0 {name=l1001 lab=ka0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MS10 l=0.13u w=88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bank switch, PMOS for the 0.77 V common mode at slow_hot; 62 ohm at slow_cold, its most (model bench): w Ron C_bank 0.029 at 14 MHz, not smaller, as its C loads every core node in band 1} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l1002 lab=a0}
C {lab_pin.sym} -20 150 0 0 {name=l1003 lab=band}
C {lab_pin.sym} 20 180 0 0 {name=l1004 lab=ka0}
C {lab_pin.sym} 20 150 0 0 {name=l1005 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MH10 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off bank's hold to vdd, on in band 2: 278 k at fast_cold, its least: 130 x the bank's 2.13 k at 14 MHz} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l1006 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l1007 lab=bandb}
C {lab_pin.sym} 20 330 0 0 {name=l1008 lab=ka0}
C {lab_pin.sym} 20 300 0 0 {name=l1009 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB11 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {as CB10} 215 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -30 0 0 {name=l1010 lab=ph0}
C {lab_pin.sym} 200 30 0 0 {name=l1011 lab=ka90}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MS11 l=0.13u w=88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS10} 240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 120 0 0 {name=l1012 lab=a90}
C {lab_pin.sym} 180 150 0 0 {name=l1013 lab=band}
C {lab_pin.sym} 220 180 0 0 {name=l1014 lab=ka90}
C {lab_pin.sym} 220 150 0 0 {name=l1015 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MH11 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH10} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l1016 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l1017 lab=bandb}
C {lab_pin.sym} 220 330 0 0 {name=l1018 lab=ka90}
C {lab_pin.sym} 220 300 0 0 {name=l1019 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CB12 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {as CB10} 415 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -30 0 0 {name=l1020 lab=ph90}
C {lab_pin.sym} 400 30 0 0 {name=l1021 lab=ka180}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MS12 l=0.13u w=88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS10} 440 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 120 0 0 {name=l1022 lab=a180}
C {lab_pin.sym} 380 150 0 0 {name=l1023 lab=band}
C {lab_pin.sym} 420 180 0 0 {name=l1024 lab=ka180}
C {lab_pin.sym} 420 150 0 0 {name=l1025 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MH12 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH10} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l1026 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l1027 lab=bandb}
C {lab_pin.sym} 420 330 0 0 {name=l1028 lab=ka180}
C {lab_pin.sym} 420 300 0 0 {name=l1029 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB13 model=cap_cmim w=42.13e-6 l=42.13e-6 m=2 spiceprefix=X}
T {as CB10} 615 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -30 0 0 {name=l1030 lab=ph180}
C {lab_pin.sym} 600 30 0 0 {name=l1031 lab=ka270}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MS13 l=0.13u w=88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS10} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 120 0 0 {name=l1032 lab=a270}
C {lab_pin.sym} 580 150 0 0 {name=l1033 lab=band}
C {lab_pin.sym} 620 180 0 0 {name=l1034 lab=ka270}
C {lab_pin.sym} 620 150 0 0 {name=l1035 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MH13 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH10} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l1036 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l1037 lab=bandb}
C {lab_pin.sym} 620 330 0 0 {name=l1038 lab=ka270}
C {lab_pin.sym} 620 300 0 0 {name=l1039 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CB20 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {bank half, 2.31 pF: two units, exactly the fixed half, so the units stay equal} 915 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -30 0 0 {name=l1040 lab=a270}
C {lab_pin.sym} 900 30 0 0 {name=l1041 lab=kb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=MS20 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bank switch, PMOS for the 0.77 V common mode at slow_hot; 136 ohm at slow_cold, its most (model bench): w Ron C_bank 0.028 at 14 MHz, not smaller, as its C loads every core node in band 1} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 120 0 0 {name=l1042 lab=b0}
C {lab_pin.sym} 880 150 0 0 {name=l1043 lab=band}
C {lab_pin.sym} 920 180 0 0 {name=l1044 lab=kb0}
C {lab_pin.sym} 920 150 0 0 {name=l1045 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MH20 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off bank's hold to vdd, on in band 2: 589 k at fast_cold, its least: 120 x the bank's 4.92 k at 14 MHz} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l1046 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l1047 lab=bandb}
C {lab_pin.sym} 920 330 0 0 {name=l1048 lab=kb0}
C {lab_pin.sym} 920 300 0 0 {name=l1049 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CB21 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {as CB20} 1115 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l1050 lab=a0}
C {lab_pin.sym} 1100 30 0 0 {name=l1051 lab=kb90}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 150 0 0 {name=MS21 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS20} 1140 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 120 0 0 {name=l1052 lab=b90}
C {lab_pin.sym} 1080 150 0 0 {name=l1053 lab=band}
C {lab_pin.sym} 1120 180 0 0 {name=l1054 lab=kb90}
C {lab_pin.sym} 1120 150 0 0 {name=l1055 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MH21 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH20} 1140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 270 0 0 {name=l1056 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l1057 lab=bandb}
C {lab_pin.sym} 1120 330 0 0 {name=l1058 lab=kb90}
C {lab_pin.sym} 1120 300 0 0 {name=l1059 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CB22 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {as CB20} 1315 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l1060 lab=a90}
C {lab_pin.sym} 1300 30 0 0 {name=l1061 lab=kb180}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MS22 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS20} 1340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 120 0 0 {name=l1062 lab=b180}
C {lab_pin.sym} 1280 150 0 0 {name=l1063 lab=band}
C {lab_pin.sym} 1320 180 0 0 {name=l1064 lab=kb180}
C {lab_pin.sym} 1320 150 0 0 {name=l1065 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MH22 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH20} 1340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 270 0 0 {name=l1066 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l1067 lab=bandb}
C {lab_pin.sym} 1320 330 0 0 {name=l1068 lab=kb180}
C {lab_pin.sym} 1320 300 0 0 {name=l1069 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CB23 model=cap_cmim w=27.73e-6 l=27.72e-6 m=2 spiceprefix=X}
T {as CB20} 1515 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l1070 lab=a180}
C {lab_pin.sym} 1500 30 0 0 {name=l1071 lab=kb270}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=MS23 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS20} 1540 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 120 0 0 {name=l1072 lab=b270}
C {lab_pin.sym} 1480 150 0 0 {name=l1073 lab=band}
C {lab_pin.sym} 1520 180 0 0 {name=l1074 lab=kb270}
C {lab_pin.sym} 1520 150 0 0 {name=l1075 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MH23 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH20} 1540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l1076 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l1077 lab=bandb}
C {lab_pin.sym} 1520 330 0 0 {name=l1078 lab=kb270}
C {lab_pin.sym} 1520 300 0 0 {name=l1079 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CB30 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {bank half, 0.98 pF: two units, exactly the fixed half, so the units stay equal} 1815 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l1080 lab=b270}
C {lab_pin.sym} 1800 30 0 0 {name=l1081 lab=ko0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MS30 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bank switch, PMOS for the 0.77 V common mode at slow_hot; 339 ohm at slow_cold, its most (model bench): w Ron C_bank 0.029 at 14 MHz, not smaller, as its C loads every core node in band 1} 1840 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 120 0 0 {name=l1082 lab=o0}
C {lab_pin.sym} 1780 150 0 0 {name=l1083 lab=band}
C {lab_pin.sym} 1820 180 0 0 {name=l1084 lab=ko0}
C {lab_pin.sym} 1820 150 0 0 {name=l1085 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MH30 l=28u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off bank's hold to vdd, on in band 2: 1.83 M at slow_cold, its least: 158 x the bank's 11.6 k at 14 MHz} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l1086 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l1087 lab=bandb}
C {lab_pin.sym} 1820 330 0 0 {name=l1088 lab=ko0}
C {lab_pin.sym} 1820 300 0 0 {name=l1089 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CB31 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {as CB30} 2015 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l1090 lab=b0}
C {lab_pin.sym} 2000 30 0 0 {name=l1091 lab=ko90}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MS31 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS30} 2040 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 120 0 0 {name=l1092 lab=o90}
C {lab_pin.sym} 1980 150 0 0 {name=l1093 lab=band}
C {lab_pin.sym} 2020 180 0 0 {name=l1094 lab=ko90}
C {lab_pin.sym} 2020 150 0 0 {name=l1095 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MH31 l=28u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH30} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l1096 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l1097 lab=bandb}
C {lab_pin.sym} 2020 330 0 0 {name=l1098 lab=ko90}
C {lab_pin.sym} 2020 300 0 0 {name=l1099 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CB32 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {as CB30} 2215 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -30 0 0 {name=l1100 lab=b90}
C {lab_pin.sym} 2200 30 0 0 {name=l1101 lab=ko180}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 150 0 0 {name=MS32 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS30} 2240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 120 0 0 {name=l1102 lab=o180}
C {lab_pin.sym} 2180 150 0 0 {name=l1103 lab=band}
C {lab_pin.sym} 2220 180 0 0 {name=l1104 lab=ko180}
C {lab_pin.sym} 2220 150 0 0 {name=l1105 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MH32 l=28u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH30} 2240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 270 0 0 {name=l1106 lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l1107 lab=bandb}
C {lab_pin.sym} 2220 330 0 0 {name=l1108 lab=ko180}
C {lab_pin.sym} 2220 300 0 0 {name=l1109 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CB33 model=cap_cmim w=18.06e-6 l=18.05e-6 m=2 spiceprefix=X}
T {as CB30} 2415 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 -30 0 0 {name=l1110 lab=b180}
C {lab_pin.sym} 2400 30 0 0 {name=l1111 lab=ko270}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=MS33 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MS30} 2440 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 120 0 0 {name=l1112 lab=o270}
C {lab_pin.sym} 2380 150 0 0 {name=l1113 lab=band}
C {lab_pin.sym} 2420 180 0 0 {name=l1114 lab=ko270}
C {lab_pin.sym} 2420 150 0 0 {name=l1115 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MH33 l=28u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MH30} 2440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 270 0 0 {name=l1116 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l1117 lab=bandb}
C {lab_pin.sym} 2420 330 0 0 {name=l1118 lab=ko270}
C {lab_pin.sym} 2420 300 0 0 {name=l1119 lab=vdd}
T {Band control: band at vss keeps each bank on (band 1), at vdd switches it out and holds its plate to vdd (band 2)} 0 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {band inverter: drives only the holds' gates} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 520 0 0 {name=l1120 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l1121 lab=band}
C {lab_pin.sym} 20 580 0 0 {name=l1122 lab=bandb}
C {lab_pin.sym} 20 550 0 0 {name=l1123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {band inverter} 240 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 520 0 0 {name=l1124 lab=bandb}
C {lab_pin.sym} 180 550 0 0 {name=l1125 lab=band}
C {lab_pin.sym} 220 580 0 0 {name=l1126 lab=vss}
C {lab_pin.sym} 220 550 0 0 {name=l1127 lab=vss}
