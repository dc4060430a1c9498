wakiq-polyphase model bench: RCPF core alone in band 2
* ==================================================================
* model_core2.sp: core T11 T21 T12 T22 in band 2, ideal drive
* ==================================================================

* As model_core.sp with every bank switched out. The sweep is doubled
* with the band, at the same density.

xcore ph0 ph90 ph180 ph270 o0 o90 o180 o270 0 vdd band ppf_rcpf

* band 2: every bank switched out
vband    band    0   dc {vdd}

vcm      vdd     cm  dc 0.25
vdd      vdd     0   dc {vdd}
vdrive_i drive_i 0   dc 0 ac 1
vdrive_q drive_q 0   dc 0 ac 0

* port 1: ph0 and ph180
e0       ph0     cm  drive_i 0   0.5
e180     ph180   cm  drive_i 0  -0.5

* port 2: ph90 and ph270
e90      ph90    cm  drive_q 0   0.5
e270     ph270   cm  drive_q 0  -0.5

.control
set wr_singlescale
set wr_vecnames
save v(o0) v(o90) v(o180) v(o270)

* port 1 driven: T11, T21
ac dec 2000 4e6 80e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata model_core2_port1.dat out_i out_q

* port 2 driven: T12, T22
alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac dec 2000 4e6 80e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata model_core2_port2.dat out_i out_q
.endc

.end
