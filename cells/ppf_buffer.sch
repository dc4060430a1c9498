v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf_buffer.sch: AC-coupled PMOS source-follower input buffer} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=in_p}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=out_p}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=out_n}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=pbias}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vg_buf}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF: high-pass 0.19 MHz with 95 k at typical} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=Rp w=0.5u l=29.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {95 k rhigh at typical: corner under 0.5 MHz at every corner} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vg_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MFp l=0.2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 320/0.2: 0.8 uA/um, gm/I 22 for gain} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=out_p}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=out_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCp l=0.5u w=900u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 900/0.5: 60 fingers as pbias, 0.3 uA/um for a low knee} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cn model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF: high-pass 0.19 MHz with 95 k at typical} 1640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=in_n}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=gate_n}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rn w=0.5u l=29.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {95 k rhigh at typical: corner under 0.5 MHz at every corner} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=gate_n}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=vg_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MFn l=0.2u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 320/0.2: 0.8 uA/um, gm/I 22 for gain} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=gate_n}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=out_n}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=out_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MCn l=0.5u w=900u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 900/0.5: 60 fingers as pbias, 0.3 uA/um for a low knee} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 820 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C900 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l25 lab=in_p}
C {lab_pin.sym} 0 730 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=C901 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l27 lab=in_n}
C {lab_pin.sym} 200 730 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C902 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 400 730 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=C903 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l31 lab=gate_n}
C {lab_pin.sym} 600 730 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C904 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l33 lab=out_p}
C {lab_pin.sym} 800 730 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=C905 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 1000 730 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=C906 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 1200 730 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=C907 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l39 lab=vg_buf}
C {lab_pin.sym} 1400 730 0 0 {name=l40 lab=vss}
