v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 ppf_buffer.sch  class-AB super source follower input buffer
------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=in_p}
C {iopin.sym} -400 -400 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=out_p}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=out_n}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=pbias}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=vg_buf}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=pd}
T {positive side} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF: high-pass 0.19 MHz with 95 k at typical} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=Rp w=0.5u l=29.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {95 k rhigh at typical: corner under 0.5 MHz at every corner} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=vg_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MFp l=0.3u w=480u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 480/0.3: gm/I 21 at 190 uA for noise; L 0.3 for a flat Vsd pull} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l5 lab=d_p}
C {lab_pin.sym} 1180 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 1220 -30 0 0 {name=l7 lab=out_p}
C {lab_pin.sym} 1220 0 0 0 {name=l8 lab=out_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSp l=2u w=432u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 432/2: 24 units of MB fix MF's current at 190 uA; 0.44 uA/um for a low knee} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 lab=d_p}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MHp l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 15/0.5: sinks the load current; its Vgs sets d between MS's knee and MF's} 2440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=d_p}
C {lab_pin.sym} 2420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MCp l=0.5u w=870u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 870/0.5: 14.5 x MG, 245 uA at 0.28 uA/um for a low knee} 3040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 30 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 2980 0 0 0 {name=l18 lab=gc_p}
C {lab_pin.sym} 3020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CXp model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
T {3 pF: d drives MC's gate too, so MC and MH share the load (class AB)} 3640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 -30 0 0 {name=l21 lab=d_p}
C {lab_pin.sym} 3600 30 0 0 {name=l22 lab=gc_p}
C {sg13g2_pr/rhigh.sym} 4200 0 0 0 {name=RXp w=0.5u l=7.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {25 k rhigh: MC's gate bias; corner near 1 MHz with CX} 4240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 -30 0 0 {name=l23 lab=gc_p}
C {lab_pin.sym} 4200 30 0 0 {name=l24 lab=pg_p}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CDp model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
T {1.5 pF: lead network on d with RZ, 78 deg or more of phase margin} 4840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 4800 -30 0 0 {name=l25 lab=d_p}
C {lab_pin.sym} 4800 30 0 0 {name=l26 lab=z_p}
C {sg13g2_pr/rppd.sym} 5400 0 0 0 {name=RZp w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 k: zero of the lead network at 106 MHz} 5440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 5400 -30 0 0 {name=l27 lab=z_p}
C {lab_pin.sym} 5400 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 0 0 0 {name=MZp l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 0.5/2: holds d at vss in power-down, so MH stays off while the followers' gates are held; gate on pd, off in use} 6040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 -30 0 0 {name=l29 lab=d_p}
C {lab_pin.sym} 5980 0 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 6020 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 6020 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 0 0 0 {name=MGp l=0.5u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 60/0.5: four MC fingers as a diode; 4 x the current of one, so pg is within 10 mV of running 0.6 us after pd falls at slow_cold} 6640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 6620 30 0 0 {name=l33 lab=pg_p}
C {lab_pin.sym} 6580 0 0 0 {name=l34 lab=pg_p}
C {lab_pin.sym} 6620 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 6620 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 0 0 0 {name=MEp l=2u w=33.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 33.2/2: 1.84 x MB, 17 uA into MG at tt, so MC tracks MS; sized with MG for the wake-up slew} 7240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 7220 -30 0 0 {name=l37 lab=pg_p}
C {lab_pin.sym} 7180 0 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 7220 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 7220 0 0 0 {name=l40 lab=vss}
T {negative side} -200 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cn model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF: high-pass 0.19 MHz with 95 k at typical} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=in_n}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=gate_n}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=Rn w=0.5u l=29.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {95 k rhigh at typical: corner under 0.5 MHz at every corner} 640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 370 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 600 430 0 0 {name=l44 lab=vg_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MFn l=0.3u w=480u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 480/0.3: gm/I 21 at 190 uA for noise; L 0.3 for a flat Vsd pull} 1240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 430 0 0 {name=l45 lab=d_n}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=gate_n}
C {lab_pin.sym} 1220 370 0 0 {name=l47 lab=out_n}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MSn l=2u w=432u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 432/2: 24 units of MB fix MF's current at 190 uA; 0.44 uA/um for a low knee} 1840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 370 0 0 {name=l49 lab=d_n}
C {lab_pin.sym} 1780 400 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1820 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MHn l=0.5u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 15/0.5: sinks the load current; its Vgs sets d between MS's knee and MF's} 2440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 370 0 0 {name=l53 lab=out_n}
C {lab_pin.sym} 2380 400 0 0 {name=l54 lab=d_n}
C {lab_pin.sym} 2420 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MCn l=0.5u w=870u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 870/0.5: 14.5 x MG, 245 uA at 0.28 uA/um for a low knee} 3040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 430 0 0 {name=l57 lab=out_n}
C {lab_pin.sym} 2980 400 0 0 {name=l58 lab=gc_n}
C {lab_pin.sym} 3020 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CXn model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
T {3 pF: d drives MC's gate too, so MC and MH share the load (class AB)} 3640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 370 0 0 {name=l61 lab=d_n}
C {lab_pin.sym} 3600 430 0 0 {name=l62 lab=gc_n}
C {sg13g2_pr/rhigh.sym} 4200 400 0 0 {name=RXn w=0.5u l=7.6u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {25 k rhigh: MC's gate bias; corner near 1 MHz with CX} 4240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 370 0 0 {name=l63 lab=gc_n}
C {lab_pin.sym} 4200 430 0 0 {name=l64 lab=pg_n}
C {sg13g2_pr/cap_cmim.sym} 4800 400 0 0 {name=CDn model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
T {1.5 pF: lead network on d with RZ, 78 deg or more of phase margin} 4840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 4800 370 0 0 {name=l65 lab=d_n}
C {lab_pin.sym} 4800 430 0 0 {name=l66 lab=z_n}
C {sg13g2_pr/rppd.sym} 5400 400 0 0 {name=RZn w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 k: zero of the lead network at 106 MHz} 5440 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 5400 370 0 0 {name=l67 lab=z_n}
C {lab_pin.sym} 5400 430 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 400 0 0 {name=MZn l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 0.5/2: holds d at vss in power-down, so MH stays off while the followers' gates are held; gate on pd, off in use} 6040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 6020 370 0 0 {name=l69 lab=d_n}
C {lab_pin.sym} 5980 400 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 6020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 6020 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 400 0 0 {name=MGn l=0.5u w=60u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 60/0.5: four MC fingers as a diode; 4 x the current of one, so pg is within 10 mV of running 0.6 us after pd falls at slow_cold} 6640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 6620 430 0 0 {name=l73 lab=pg_n}
C {lab_pin.sym} 6580 400 0 0 {name=l74 lab=pg_n}
C {lab_pin.sym} 6620 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 6620 400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 400 0 0 {name=MEn l=2u w=33.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 33.2/2: 1.84 x MB, 17 uA into MG at tt, so MC tracks MS; sized with MG for the wake-up slew} 7240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 7220 370 0 0 {name=l77 lab=pg_n}
C {lab_pin.sym} 7180 400 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 7220 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 7220 400 0 0 {name=l80 lab=vss}
T {sink reference, both sides} -200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MR l=0.5u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 22/0.5: 22/15 of a pbias finger, 8 uA into MB, so nbias is within 5 mV of running 0.4 us after pd falls at slow_cold} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 0 {name=l81 lab=nbias}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 20 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MB l=2u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 18/2: two units of the sinks MS and of ME} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 0 {name=l85 lab=nbias}
C {lab_pin.sym} 580 800 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 620 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C900 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l89 lab=in_p}
C {lab_pin.sym} 0 1230 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=C901 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l91 lab=in_n}
C {lab_pin.sym} 200 1230 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C902 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l93 lab=gate_p}
C {lab_pin.sym} 400 1230 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C903 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l95 lab=gate_n}
C {lab_pin.sym} 600 1230 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C904 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l97 lab=out_p}
C {lab_pin.sym} 800 1230 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C905 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l99 lab=out_n}
C {lab_pin.sym} 1000 1230 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C906 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l101 lab=pbias}
C {lab_pin.sym} 1200 1230 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=C907 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l103 lab=vg_buf}
C {lab_pin.sym} 1400 1230 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=C908 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l105 lab=d_p}
C {lab_pin.sym} 1600 1230 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C909 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l107 lab=d_n}
C {lab_pin.sym} 1800 1230 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C910 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l109 lab=gc_p}
C {lab_pin.sym} 2000 1230 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 1200 0 0 {name=C911 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l111 lab=gc_n}
C {lab_pin.sym} 2200 1230 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=C912 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l113 lab=z_p}
C {lab_pin.sym} 2400 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 1200 0 0 {name=C913 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l115 lab=z_n}
C {lab_pin.sym} 2600 1230 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1200 0 0 {name=C914 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l117 lab=nbias}
C {lab_pin.sym} 2800 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=C915 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l119 lab=pg_p}
C {lab_pin.sym} 3000 1230 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 1200 0 0 {name=C916 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 0 {name=l121 lab=pg_n}
C {lab_pin.sym} 3200 1230 0 0 {name=l122 lab=vss}
T {power-down} -200 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd inverter: drives only gates, L 0.5 for low leakage} 40 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l200 lab=pdb}
C {lab_pin.sym} -20 1600 0 0 {name=l201 lab=pd}
C {lab_pin.sym} 20 1630 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd inverter, 2 x MI1 for a balanced edge} 440 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1570 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l205 lab=pd}
C {lab_pin.sym} 420 1630 0 0 {name=l206 lab=pdb}
C {lab_pin.sym} 420 1600 0 0 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MKp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pg to vdd: with the gates held low the followers conduct, so MC must be off} 840 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1570 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l209 lab=pdb}
C {lab_pin.sym} 820 1630 0 0 {name=l210 lab=pg_p}
C {lab_pin.sym} 820 1600 0 0 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MKn l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MKp} 1240 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l213 lab=pdb}
C {lab_pin.sym} 1220 1630 0 0 {name=l214 lab=pg_n}
C {lab_pin.sym} 1220 1600 0 0 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MKb l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias to vss: sinks and ME off} 1640 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l216 lab=nbias}
C {lab_pin.sym} 1580 1600 0 0 {name=l217 lab=pd}
C {lab_pin.sym} 1620 1630 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MYp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {out to the held vg_buf in power-down: the followers see no Vsg and the RCPF sits at a known level} 2040 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 0 {name=l220 lab=out_p}
C {lab_pin.sym} 1980 1600 0 0 {name=l221 lab=pd}
C {lab_pin.sym} 2020 1630 0 0 {name=l222 lab=vg_buf}
C {lab_pin.sym} 2020 1600 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MYn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MYp; 2/0.13 adds about 2 fF to each phase} 2440 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1570 0 0 {name=l224 lab=out_n}
C {lab_pin.sym} 2380 1600 0 0 {name=l225 lab=pd}
C {lab_pin.sym} 2420 1630 0 0 {name=l226 lab=vg_buf}
C {lab_pin.sym} 2420 1600 0 0 {name=l227 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 1200 0 0 {name=C917 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3400 1170 0 0 {name=l228 lab=pd}
C {lab_pin.sym} 3400 1230 0 0 {name=l229 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1200 0 0 {name=C918 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 0 {name=l230 lab=pdb}
C {lab_pin.sym} 3600 1230 0 0 {name=l231 lab=vss}
