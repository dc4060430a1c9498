wakiq-polyphase band-2 function testbench
* ==================================================================
* function2.sp: 20 MHz tone on each port in turn, band 2
* ==================================================================

.include spice/ppf_top.spice
.include benches/fixture.inc
.param band_select = 1

vdd      vdd     0  dc {vdd} pwl(0 0 100n {vdd})
vdrive_i drive_i 0  dc 0 sin(0 0.02 20e6 1u 0 0)
vdrive_q drive_q 0  dc 0 sin(0 0 20e6 1u 0 0)

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(src_i_p) v(src_i_n) v(src_q_p) v(src_q_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* tone on port 1
tran 0.5n 5u 0 0.5n uic
linearize
let src = v(src_i_p) - v(src_i_n)
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata function_port1.dat src out_i out_q

* tone on port 2, again from power-up
reset
alter @vdrive_i[sin] = [ 0 0 20e6 1e-6 0 0 ]
alter @vdrive_q[sin] = [ 0 0.02 20e6 1e-6 0 0 ]
tran 0.5n 5u 0 0.5n uic
linearize
let src = v(src_q_p) - v(src_q_n)
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata function_port2.dat src out_i out_q
.endc

.end
