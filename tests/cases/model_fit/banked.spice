* ------------------------------------------------------------------
* banked.spice: small banked core for the reduction tests
* ------------------------------------------------------------------

* Stage 1 has a bank of two units on every phase, stage 3 a bank of
* one unit, stage 2 none. Each bank plate has a PMOS switch to its
* stage output (gate on band) and a hold to vdd (gate on the band
* inverter's output). The switch of stage 1 phase 90 is drawn with
* drain and source the other way round. Net names are the extractor's
* kind, so only the topology can name them.

.subckt ppf_rcpf ph0 ph90 ph180 ph270 o0 o90 o180 o270 vss vdd band

* stage 1
X1  ph0    n_a0   vss rppd l=10u w=3u
X2  ph90   n_a90  vss rppd l=10u w=3u
X3  ph180  n_a180 vss rppd l=10u w=3u
X4  ph270  n_a270 vss rppd l=10u w=3u
X5  ph270  n_a0   cap_cmim l=30u w=30u
X6  ph0    n_a90  cap_cmim l=30u w=30u
X7  ph90   n_a180 cap_cmim l=30u w=30u
X8  ph180  n_a270 cap_cmim l=30u w=30u
X9  ph270  net_40 cap_cmim l=20u w=20u
X10 ph270  net_40 cap_cmim l=20u w=20u
X11 ph0    net_41 cap_cmim l=20u w=20u
X12 ph0    net_41 cap_cmim l=20u w=20u
X13 ph90   net_42 cap_cmim l=20u w=20u
X14 ph90   net_42 cap_cmim l=20u w=20u
X15 ph180  net_43 cap_cmim l=20u w=20u
X16 ph180  net_43 cap_cmim l=20u w=20u
X17 net_40 band   n_a0   vdd sg13_lv_pmos w=80u l=0.13u ng=8
X18 n_a90  band   net_41 vdd sg13_lv_pmos w=80u l=0.13u ng=8
X19 net_42 band   n_a180 vdd sg13_lv_pmos w=80u l=0.13u ng=8
X20 net_43 band   n_a270 vdd sg13_lv_pmos w=80u l=0.13u ng=8
X21 net_40 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=6u
X22 net_41 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=6u
X23 net_42 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=6u
X24 net_43 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=6u

* stage 2
X25 n_a0   q_b0   vss rppd l=20u w=3u
X26 n_a90  q_b90  vss rppd l=20u w=3u
X27 n_a180 q_b180 vss rppd l=20u w=3u
X28 n_a270 q_b270 vss rppd l=20u w=3u
X29 n_a270 q_b0   cap_cmim l=25u w=25u
X30 n_a0   q_b90  cap_cmim l=25u w=25u
X31 n_a90  q_b180 cap_cmim l=25u w=25u
X32 n_a180 q_b270 cap_cmim l=25u w=25u

* stage 3
X33 q_b0   o0     vss rppd l=30u w=3u
X34 q_b90  o90    vss rppd l=30u w=3u
X35 q_b180 o180   vss rppd l=30u w=3u
X36 q_b270 o270   vss rppd l=30u w=3u
X37 q_b270 o0     cap_cmim l=15u w=15u
X38 q_b0   o90    cap_cmim l=15u w=15u
X39 q_b90  o180   cap_cmim l=15u w=15u
X40 q_b180 o270   cap_cmim l=15u w=15u
X41 q_b270 net_60 cap_cmim l=15u w=15u
X42 q_b0   net_61 cap_cmim l=15u w=15u
X43 q_b90  net_62 cap_cmim l=15u w=15u
X44 q_b180 net_63 cap_cmim l=15u w=15u
X45 net_60 band   o0     vdd sg13_lv_pmos w=16u l=0.13u ng=2
X46 net_61 band   o90    vdd sg13_lv_pmos w=16u l=0.13u ng=2
X47 net_62 band   o180   vdd sg13_lv_pmos w=16u l=0.13u ng=2
X48 net_63 band   o270   vdd sg13_lv_pmos w=16u l=0.13u ng=2
X49 net_60 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=28u
X50 net_61 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=28u
X51 net_62 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=28u
X52 net_63 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=28u

* band inverter
X53 net_bb band   vdd    vdd sg13_lv_pmos w=1u l=0.13u
X54 net_bb band   vss    vss sg13_lv_nmos w=0.5u l=0.13u

* wiring: a plate's bottom plate, a plate to its own input phase, a
* plate to vdd and to the inverter's output (both AC ground)
C1  net_40 vss    3f
C2  net_40 ph270  1f
C3  net_60 vdd    2f
C4  net_61 net_bb 2f
C5  n_a0   n_a90  100f

.ends ppf_rcpf
