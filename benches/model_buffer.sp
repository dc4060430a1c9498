wakiq-polyphase model bench: input buffers
* ==================================================================
* model_buffer.sp: buffer gain, coupling corner and output resistance
* ==================================================================

* Both buffers are biased by ppf_bias as in ppf_top and fed from the
* fixture's 200 ohm per side. Their outputs are open for the gain and
* the corner, then take a differential test current of 1 A per port
* for the output resistance.

.param rsource = 200

xbias    vdd 0 pbias ntail vg_buf vg_pair 0 ppf_bias
xbuf_i   vdd 0 in_i_p in_i_n ph0  ph180 pbias vg_buf 0 ppf_buffer
xbuf_q   vdd 0 in_q_p in_q_n ph90 ph270 pbias vg_buf 0 ppf_buffer

vdd      vdd     0   dc {vdd}
vdrive_i drive_i 0   dc 0 ac 1
vdrive_q drive_q 0   dc 0 ac 0
ecm      cm      0   vdd     0   0.5

* port 1 (I)
esrc_ip  src_i_p cm  drive_i 0   0.5
esrc_in  src_i_n cm  drive_i 0  -0.5
rsrc_ip  src_i_p in_i_p  {rsource}
rsrc_in  src_i_n in_i_n  {rsource}

* port 2 (Q)
esrc_qp  src_q_p cm  drive_q 0   0.5
esrc_qn  src_q_n cm  drive_q 0  -0.5
rsrc_qp  src_q_p in_q_p  {rsource}
rsrc_qn  src_q_n in_q_n  {rsource}

* test currents into the outputs
itest_0   0  ph0    dc 0 ac 0 0
itest_90  0  ph90   dc 0 ac 0 0
itest_180 0  ph180  dc 0 ac 0 180
itest_270 0  ph270  dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph90) v(ph180) v(ph270)

* port 1 driven
ac dec 100 1e4 40e6
let out_i = v(ph0) - v(ph180)
let out_q = v(ph90) - v(ph270)
wrdata model_buffer_port1.dat out_i out_q

* port 2 driven
alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac dec 100 1e4 40e6
let out_i = v(ph0) - v(ph180)
let out_q = v(ph90) - v(ph270)
wrdata model_buffer_port2.dat out_i out_q

* output resistance at 10 and 20 MHz, both ports at rest
alter vdrive_q acmag=0
alter itest_0 acmag=0.5
alter itest_90 acmag=0.5
alter itest_180 acmag=0.5
alter itest_270 acmag=0.5
ac lin 3 10e6 20e6
let v_0 = v(ph0)
let v_90 = v(ph90)
let v_180 = v(ph180)
let v_270 = v(ph270)
wrdata model_buffer_rout.dat v_0 v_90 v_180 v_270
.endc

.end
