wakiq-polyphase model bench: whole circuit in a transient
* ==================================================================
* model_tran.sp: the model's record on transistors, timed
* ==================================================================

* Port 1 takes the model's 10 MHz cosine over the model's settle and
* window periods at the model's step. Its EMF is 20 mV, since the
* model's unit amplitude would clip the transistors. The bench sets
* tran_step, tran_stop and tran_freq.

.include spice/ppf_top.spice
.include benches/fixture.inc

.csparam tran_step = {tran_step}
.csparam tran_stop = {tran_stop}

vdd      vdd     0  dc {vdd}
vdrive_i drive_i 0  dc 0 sin(0 0.02 {tran_freq} 0 0 90)
vdrive_q drive_q 0  dc 0

.control
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
tran $&tran_step $&tran_stop 0 $&tran_step
let out_i = v(out_i_p) - v(out_i_n)
meas tran out_i_peak max out_i
rusage time
.endc

.end
