one-stage RC polyphase section at 20 MHz for the measurement tests
* ------------------------------------------------------------------
* one_stage_20m.sp: ideal-drive RCPF section, pole at 20 MHz
* ------------------------------------------------------------------
* Run with ngspice -b one_stage_20m.sp inside this folder to rewrite the
* four data files. Drive is an ideal EMF, so only the section's own
* resistors are noisy.

.param rs=3.2k cs=2.48679599e-12   $ 1/(2 pi 20 MHz rs)
vdrive_i drive_i 0 dc 0 ac 1
vdrive_q drive_q 0 dc 0 ac 0
ei_p ph0   0 drive_i 0  0.5
ei_n ph180 0 drive_i 0 -0.5
eq_p ph90  0 drive_q 0  0.5
eq_n ph270 0 drive_q 0 -0.5
r0   o0   ph0   {rs}
r90  o90  ph90  {rs}
r180 o180 ph180 {rs}
r270 o270 ph270 {rs}
c0   o0   ph270 {cs}
c90  o90  ph0   {cs}
c180 o180 ph90  {cs}
c270 o270 ph180 {cs}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e6 41e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata ac_port1.dat out_i out_q
noise v(o0,o180) vdrive_i dec 20 1e6 41e6
setplot noise1                    $ spectra, not the integrated plot
wrdata noise_port1.dat onoise_spectrum
alter vdrive_i ac = 0
alter vdrive_q ac = 1
ac dec 20 1e6 41e6
let out_i = v(o0) - v(o180)
let out_q = v(o90) - v(o270)
wrdata ac_port2.dat out_i out_q
noise v(o90,o270) vdrive_q dec 20 1e6 41e6
setplot noise3
wrdata noise_port2.dat onoise_spectrum
alter vdrive_q ac = 0
alter vdrive_i ac = 1
noise v(o0,o180) vdrive_i lin 2 10e6 20e6 1
setplot noise5                    $ contributors at 10 and 20 MHz
set filetype=ascii
write noise_contrib.raw all
.endc
.end
