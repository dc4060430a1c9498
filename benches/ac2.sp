wakiq-polyphase band-2 ac testbench
* ==================================================================
* ac2.sp: complex T11 T21 T12 T22 in band 2, one port at a time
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
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* port 1 driven: T11, T21
ac dec 100 1e6 41e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata ac_port1.dat out_i out_q

* port 2 driven: T12, T22
alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac dec 100 1e6 41e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata ac_port2.dat out_i out_q
.endc

.end
