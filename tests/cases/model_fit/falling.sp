RCPF core with R falling along the stages, for the model fit tests
* ------------------------------------------------------------------
* falling.sp: ideal RCPF core with unequal elements
* ------------------------------------------------------------------

* Drive and load as in the model bench's core deck: ideal sources on
* the four inputs and open outputs. The substrate net floats, held at
* DC by 1e15 ohm as the extractor does.

vcm      cm      0   dc 0.95
vdrive_i drive_i 0   dc 0 ac 1
vdrive_q drive_q 0   dc 0 ac 0
e0       ph0     cm  drive_i 0   0.5
e180     ph180   cm  drive_i 0  -0.5
e90      ph90    cm  drive_q 0   0.5
e270     ph270   cm  drive_q 0  -0.5
rfloat   sub     0   1e15

* stage 1
r10  ph0    a0     5000
r11  ph90   a90    5020
r12  ph180  a180   4985
r13  ph270  a270   5010
c10  ph270  a0     5.33182e-12
c11  ph0    a90    5.32116e-12
c12  ph90   a180   5.34782e-12
c13  ph180  a270   5.33716e-12

* stage 2
r20  a0     b0     3500
r21  a90    b90    3514
r22  a180   b180   3489.5
r23  a270   b270   3507
c20  a270   b0     4.62122e-12
c21  a0     b90    4.61198e-12
c22  a90    b180   4.63509e-12
c23  a180   b270   4.62584e-12

* stage 3
r30  b0     o0     2500
r31  b90    o90    2510
r32  b180   o180   2492.5
r33  b270   o270   2505
c30  b270   o0     3.92249e-12
c31  b0     o90    3.91464e-12
c32  b90    o180   3.93426e-12
c33  b180   o270   3.92641e-12

* wiring
cc0   ph0    a180   1.4e-15
cc1   ph270  sub    9.7e-15
cc2   a0     a90    1.37e-13
cc3   a0     a180   6.7e-14
cc4   a0     a270   1.35e-13
cc5   a0     sub    7.9e-14
cc6   a90    a180   1.36e-13
cc7   a90    a270   6.8e-14
cc8   a90    b180   1.1e-15
cc9   a90    sub    8e-14
cc10  a180   a270   1.38e-13
cc11  a180   sub    7.8e-14
cc12  a270   sub    8.1e-14
cc13  b0     b90    9e-14
cc14  b0     b270   8.8e-14
cc15  b90    b180   8.9e-14
cc16  b180   b270   9.1e-14
cc17  o0     o90    4e-14
cc18  o0     o270   4.1e-14
cc19  o0     sub    2.1e-14
cc20  o90    o180   3.9e-14
cc21  o90    sub    2.2e-14
cc22  o180   o270   4e-14
cc23  o180   sub    2.1e-14
cc24  o270   sub    2.3e-14
cg0   a0     0      1.16e-13
cg1   a90    0      1.17e-13
cg2   a180   0      1.15e-13
cg3   a270   0      1.18e-13
cg4   b0     0      8.6e-14
cg5   b90    0      8.7e-14
cg6   b180   0      8.6e-14
cg7   b270   0      8.8e-14
cg8   o0     0      4e-14
cg9   o90    0      3.9e-14
cg10  o180   0      4e-14
cg11  o270   0      4.1e-14

.control
set wr_singlescale
set wr_vecnames
ac dec 1000 2e6 40e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata model_core_port1.dat out_i out_q
alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac dec 1000 2e6 40e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata model_core_port2.dat out_i out_q
.endc

.end
