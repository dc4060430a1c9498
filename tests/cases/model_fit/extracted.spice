* ------------------------------------------------------------------
* extracted.spice: small extraction-like core for the reduction tests
* ------------------------------------------------------------------

* Stage 1 has two series halves per resistor and two units per
* capacitor, stages 2 and 3 one of each. Net names of the inner nodes
* are the extractor's kind, so only the topology can name them.

.subckt ppf_rcpf ph0 ph90 ph180 ph270 o0 o90 o180 o270 vss

* stage 1
X1  ph0    net_1_895 untied_substrate rppd l=10u w=3u
X2  net_1_895 n_a0   untied_substrate rppd l=10u w=3u
X3  ph90   net_2_895 untied_substrate rppd l=10u w=3u
X4  net_2_895 n_a90  untied_substrate rppd l=10u w=3u
X5  ph180  net_3_895 untied_substrate rppd l=10u w=3u
X6  net_3_895 n_a180 untied_substrate rppd l=10u w=3u
X7  n_a270 net_4_895 untied_substrate rppd l=10u w=3u
X8  net_4_895 ph270  untied_substrate rppd l=10u w=3u
X9  ph270  n_a0   cap_cmim l=40u w=40u
X10 ph270  n_a0   cap_cmim l=40u w=40u
X11 ph0    n_a90  cap_cmim l=40u w=40u
X12 ph0    n_a90  cap_cmim l=40u w=40u
X13 ph90   n_a180 cap_cmim l=40u w=40u
X14 ph90   n_a180 cap_cmim l=40u w=40u
X15 ph180  n_a270 cap_cmim l=40u w=40u
X16 ph180  n_a270 cap_cmim l=40u w=40u

* stage 2
X17 n_a0   q_b0   untied_substrate rppd l=20u w=3u
X18 n_a90  q_b90  untied_substrate rppd l=20u w=3u
X19 n_a180 q_b180 untied_substrate rppd l=20u w=3u
X20 n_a270 q_b270 untied_substrate rppd l=20u w=3u
X21 n_a270 q_b0   cap_cmim l=30u w=30u
X22 n_a0   q_b90  cap_cmim l=30u w=30u
X23 n_a90  q_b180 cap_cmim l=30u w=30u
X24 n_a180 q_b270 cap_cmim l=30u w=30u

* stage 3
X25 q_b0   o0     untied_substrate rppd l=30u w=3u
X26 q_b90  o90    untied_substrate rppd l=30u w=3u
X27 q_b180 o180   untied_substrate rppd l=30u w=3u
X28 q_b270 o270   untied_substrate rppd l=30u w=3u
X29 q_b270 o0     cap_cmim l=20u w=20u
X30 q_b0   o90    cap_cmim l=20u w=20u
X31 q_b90  o180   cap_cmim l=20u w=20u
X32 q_b180 o270   cap_cmim l=20u w=20u

* dummies
X33 vss vss untied_substrate rppd l=10u w=3u
X34 vss vss cap_cmim l=50u w=5u

* wiring
C1  n_a0   q_b90  2f
C2  n_a0   n_a90  100f
C3  net_1_895 vss 4f
C4  net_1_895 net_2_895 6f
C5  n_a0   untied_substrate 80f
C6  untied_substrate vss 200f
C7  net_9_465 n_a0  2f
C8  net_9_465 n_a90 2f
C9  net_9_465 vss   4f
Rfloat0    net_9_465 0 1e15
Rsubstrate untied_substrate 0 1m

.ends ppf_rcpf
