wakiq-polyphase band-2 rcpf testbench
* ==================================================================
* rcpf2.sp: the RCPF core alone in band 2, one port at a time
* ==================================================================

* Drive and loads are those of rcpf.sp, the buffers' output resistance
* and the output stage's input capacitance at 10 MHz, with band at vdd.

.param rsource   = 20
.param cin_stage = 327f

xdut ph0 ph90 ph180 ph270 o0 o90 o180 o270 0 vdd band ppf_rcpf

* band 2: every bank switched out
vband    band    0   dc {vdd}

vdd      vdd     0   dc {vdd}
vcm      vdd     cm  dc 0.28
vdrive_i drive_i 0   dc 0 ac 1
vdrive_q drive_q 0   dc 0 ac 0

* port 1: ph0 and ph180
esrc_0   src_0   cm  drive_i 0   0.5
esrc_180 src_180 cm  drive_i 0  -0.5
rsrc_0   src_0   ph0    {rsource}
rsrc_180 src_180 ph180  {rsource}

* port 2: ph90 and ph270
esrc_90  src_90  cm  drive_q 0   0.5
esrc_270 src_270 cm  drive_q 0  -0.5
rsrc_90  src_90  ph90   {rsource}
rsrc_270 src_270 ph270  {rsource}

* output stage inputs, 327 fF each at 10 MHz (model bench, differential AC
* run of ppf_outstage at tt; 311 to 342 fF over the corners)
cin_0    o0      0   {cin_stage}
cin_90   o90     0   {cin_stage}
cin_180  o180    0   {cin_stage}
cin_270  o270    0   {cin_stage}

.control
set wr_singlescale
set wr_vecnames
save v(o0) v(o90) v(o180) v(o270)

* port 1 driven: T11, T21
ac dec 100 1e6 41e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata ac_port1.dat out_i out_q

* port 2 driven: T12, T22
alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac dec 100 1e6 41e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata ac_port2.dat out_i out_q
.endc

.end
