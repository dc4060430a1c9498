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
T {Output k takes R from input k and C from input k-90 deg, so the sequence with ph90 leading ph0 passes.} -400 -500 0 0 0.25 0.25 {}
T {Stage 1} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R10 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.50 k: 9.6 sq at w 3 u, 86 um2 for 0.16 % match} 15 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -330 0 0 {name=lr10a lab=ph0}
C {lab_pin.sym} 0 -270 0 0 {name=lr10b lab=a0}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C10 model=cap_cmim w=84.26e-6 l=84.26e-6 m=1 spiceprefix=X}
T {10.66 pF: zero at 5.97 MHz with 2.50 k} 15 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -180 0 0 {name=lc10a lab=ph270}
C {lab_pin.sym} 0 -120 0 0 {name=lc10b lab=a0}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R11 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R10} 215 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -330 0 0 {name=lr11a lab=ph90}
C {lab_pin.sym} 200 -270 0 0 {name=lr11b lab=a90}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C11 model=cap_cmim w=84.26e-6 l=84.26e-6 m=1 spiceprefix=X}
T {as C10} 215 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -180 0 0 {name=lc11a lab=ph0}
C {lab_pin.sym} 200 -120 0 0 {name=lc11b lab=a90}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R12 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R10} 415 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -330 0 0 {name=lr12a lab=ph180}
C {lab_pin.sym} 400 -270 0 0 {name=lr12b lab=a180}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C12 model=cap_cmim w=84.26e-6 l=84.26e-6 m=1 spiceprefix=X}
T {as C10} 415 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -180 0 0 {name=lc12a lab=ph90}
C {lab_pin.sym} 400 -120 0 0 {name=lc12b lab=a180}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R13 w=3e-6 l=28.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R10} 615 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -330 0 0 {name=lr13a lab=ph270}
C {lab_pin.sym} 600 -270 0 0 {name=lr13b lab=a270}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C13 model=cap_cmim w=84.26e-6 l=84.26e-6 m=1 spiceprefix=X}
T {as C10} 615 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -180 0 0 {name=lc13a lab=ph180}
C {lab_pin.sym} 600 -120 0 0 {name=lc13b lab=a270}
T {Stage 2} 900 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R20 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.50 k: 13.4 sq, raised to cut loss} 915 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -330 0 0 {name=lr20a lab=a0}
C {lab_pin.sym} 900 -270 0 0 {name=lr20b lab=b0}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C20 model=cap_cmim w=55.45e-6 l=55.45e-6 m=1 spiceprefix=X}
T {4.62 pF: zero at 9.84 MHz with 3.50 k} 915 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -180 0 0 {name=lc20a lab=a270}
C {lab_pin.sym} 900 -120 0 0 {name=lc20b lab=b0}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=R21 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R20} 1115 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -330 0 0 {name=lr21a lab=a90}
C {lab_pin.sym} 1100 -270 0 0 {name=lr21b lab=b90}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=C21 model=cap_cmim w=55.45e-6 l=55.45e-6 m=1 spiceprefix=X}
T {as C20} 1115 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 -180 0 0 {name=lc21a lab=a0}
C {lab_pin.sym} 1100 -120 0 0 {name=lc21b lab=b90}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=R22 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R20} 1315 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -330 0 0 {name=lr22a lab=a180}
C {lab_pin.sym} 1300 -270 0 0 {name=lr22b lab=b180}
C {sg13g2_pr/cap_cmim.sym} 1300 -150 0 0 {name=C22 model=cap_cmim w=55.45e-6 l=55.45e-6 m=1 spiceprefix=X}
T {as C20} 1315 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -180 0 0 {name=lc22a lab=a90}
C {lab_pin.sym} 1300 -120 0 0 {name=lc22b lab=b180}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=R23 w=3e-6 l=40.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R20} 1515 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -330 0 0 {name=lr23a lab=a270}
C {lab_pin.sym} 1500 -270 0 0 {name=lr23b lab=b270}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=C23 model=cap_cmim w=55.45e-6 l=55.45e-6 m=1 spiceprefix=X}
T {as C20} 1515 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 -180 0 0 {name=lc23a lab=a180}
C {lab_pin.sym} 1500 -120 0 0 {name=lc23b lab=b270}
T {3.50 k: 13.4 sq at w 3 u, raised to cut loss} 900 -250 0 0 0.2 0.2 {}
T {Stage 3} 1800 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R30 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.00 k: 19.2 sq, light load on stage 2} 1815 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -330 0 0 {name=lr30a lab=b0}
C {lab_pin.sym} 1800 -270 0 0 {name=lr30b lab=o0}
C {sg13g2_pr/cap_cmim.sym} 1800 -150 0 0 {name=C30 model=cap_cmim w=36.11e-6 l=36.11e-6 m=1 spiceprefix=X}
T {1.96 pF: zero at 16.23 MHz with 5.00 k} 1815 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -180 0 0 {name=lc30a lab=b270}
C {lab_pin.sym} 1800 -120 0 0 {name=lc30b lab=o0}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R31 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R30} 2015 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -330 0 0 {name=lr31a lab=b90}
C {lab_pin.sym} 2000 -270 0 0 {name=lr31b lab=o90}
C {sg13g2_pr/cap_cmim.sym} 2000 -150 0 0 {name=C31 model=cap_cmim w=36.11e-6 l=36.11e-6 m=1 spiceprefix=X}
T {as C30} 2015 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -180 0 0 {name=lc31a lab=b0}
C {lab_pin.sym} 2000 -120 0 0 {name=lc31b lab=o90}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=R32 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R30} 2215 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -330 0 0 {name=lr32a lab=b180}
C {lab_pin.sym} 2200 -270 0 0 {name=lr32b lab=o180}
C {sg13g2_pr/cap_cmim.sym} 2200 -150 0 0 {name=C32 model=cap_cmim w=36.11e-6 l=36.11e-6 m=1 spiceprefix=X}
T {as C30} 2215 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -180 0 0 {name=lc32a lab=b90}
C {lab_pin.sym} 2200 -120 0 0 {name=lc32b lab=o180}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=R33 w=3e-6 l=57.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R30} 2415 -310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 -330 0 0 {name=lr33a lab=b270}
C {lab_pin.sym} 2400 -270 0 0 {name=lr33b lab=o270}
C {sg13g2_pr/cap_cmim.sym} 2400 -150 0 0 {name=C33 model=cap_cmim w=36.11e-6 l=36.11e-6 m=1 spiceprefix=X}
T {as C30} 2415 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 -180 0 0 {name=lc33a lab=b180}
C {lab_pin.sym} 2400 -120 0 0 {name=lc33b lab=o270}
T {5.00 k: 19.2 sq at w 3 u, light load on stage 2} 1800 -250 0 0 0.2 0.2 {}
