* ------------------------------------------------------------------
* cells.spice: four blocks in the form of signoff's netlist
* ------------------------------------------------------------------

* ppf_rcpf, extracted
.subckt ppf_rcpf ph0 ph90 ph180 ph270 o0 o90 o180 o270 vss
X0 ph0 a0 untied_substrate rppd l=14.35u w=3u
X1 a0 o90 cap_cmim l=42.13u w=42.13u
X2 vss vss cap_cmim l=5u w=92.04u
Rfloat1 net_1 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ppf_rcpf

* ppf_bias
.subckt ppf_bias vdd vss pbias ntail vg_buf vg_pair pd
XMN1 ng ng vss vss sg13_lv_nmos w=40u l=4u ng=10 m=1
XQ1 vss vss ea pnpMPA a=4e-11 p=2.6e-05 m=1
XRB rb vss vss rppd w=1u l=21u
+ m=1 b=0
Xcore ng pg vdd bias_core
XC900 ng vss cparasitic C=10f
.ends ppf_bias

.subckt bias_core ng pg vdd
XMP1 pg pg vdd vdd sg13_lv_pmos w=120u l=1.5u ng=24 m=1 mm_ok=1
.ends bias_core

* ppf_buffer
.subckt ppf_buffer vdd vss in_p in_n out_p out_n pbias vg_buf
XCp in_p gate_p cap_cmim w=73u l=73u m=1
XRp gate_p vg_buf vss rhigh w=0.5u l=29.4u m=1 b=0
XMFp d_p gate_p out_p out_p sg13_lv_pmos w=480u l=0.3u ng=60 m=1
.ends ppf_buffer

* ppf_outstage
.subckt ppf_outstage vdd vss in_p in_n out_p out_n ntail vg_pair
XR1 vdd out_n vss rppd w=2e-6 l=5.95e-6 m=1 b=0
XM1 out_n gate_p src_p vss sg13_lv_nmos w = 280u l=0.15u ng=56 m=1
XC1 out_p vss cparasitic C=5f
.ends ppf_outstage
