wakiq-polyphase band-2 noise testbench
* ==================================================================
* noise2.sp: output noise of each port in band 2, referred after
* ==================================================================

.include spice/ppf_top.spice
.include benches/fixture.inc
.param band_select = 1

vdd      vdd     0  dc {vdd}
vdrive_i drive_i 0  dc 0 ac 1
vdrive_q drive_q 0  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* gains for the referral
ac dec 20 1e6 40e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata ac_port1.dat out_i out_q
alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac dec 20 1e6 40e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata ac_port2.dat out_i out_q

* output noise, each port against its own source
noise v(out_i_p,out_i_n) vdrive_i dec 20 1e6 40e6
setplot previous
wrdata noise_port1.dat onoise_spectrum
noise v(out_q_p,out_q_n) vdrive_q dec 20 1e6 40e6
setplot previous
wrdata noise_port2.dat onoise_spectrum

* contributors by device at 10 and 20 MHz, port 1
noise v(out_i_p,out_i_n) vdrive_i lin 2 10e6 20e6 1
setplot previous
set filetype=ascii
write noise_contrib.raw all
.endc

.end
