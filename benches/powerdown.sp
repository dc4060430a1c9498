wakiq-polyphase powerdown testbench
* ==================================================================
* powerdown.sp: pd current, wake-up and the filter after pd falls
* ==================================================================

.include spice/ppf_top.spice
.include benches/fixture.inc

vdd      vdd     0  dc {vdd}
vdrive_i drive_i 0  dc 0 ac 1 sin(0 0.02 10e6 2u 0 0)
vdrive_q drive_q 0  dc 0 ac 0 sin(0 0    10e6 0 0 0)

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(pd) v(drive_i) v(drive_q)
save v(xdut.xbias.rb) v(xdut.xbias.ng) v(xdut.xbias.pg)
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
save v(xdut.xout_i.gate_p) v(xdut.xout_i.gate_n) v(xdut.xout_q.gate_p) v(xdut.xout_q.gate_n)
save v(xdut.xout_i.src_p) v(xdut.xout_i.src_n) v(xdut.xout_q.src_p) v(xdut.xout_q.src_n)

* running state, pd low
op
let core     = v(xdut.xbias.rb)
let out_i_cm = (v(out_i_p) + v(out_i_n)) / 2
let out_q_cm = (v(out_q_p) + v(out_q_n)) / 2
let isupply  = -i(vdd)
wrdata powerdown_op.dat core out_i_cm out_q_cm isupply
let vdd_running = v(vdd)
set vdd_running = "$&vdd_running"

* running gain at 10 MHz, each port in turn
ac lin 3 9.9e6 10.1e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata powerdown_ac_port1.dat out_i out_q

alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac lin 3 9.9e6 10.1e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata powerdown_ac_port2.dat out_i out_q

* The wake-up runs start from the operating point with pd high.
* ngspice solves that point with each source's DC value, so pd's DC
* value is set to the supply beside its PWL. In the first run pd
* falls at 2.1 us, after the 2 us over which the current in
* power-down is read, and the run goes on 4.1 us for the wake-up.
* The tone starts 0.1 us before the edge in both runs.
alter vpd dc = $vdd_running
alter @vpd[pwl] = [ 0 $vdd_running 2.1e-6 $vdd_running 2.101e-6 0 ]

* tone on port 1
tran 0.5n 6.2u 0 0.5n
linearize
let isupply  = -i(vdd)
let core     = v(xdut.xbias.rb)
let ng       = v(xdut.xbias.ng)
let pg       = v(xdut.xbias.pg)
let src      = v(drive_i)
let out_i    = v(out_i_p) - v(out_i_n)
let out_q    = v(out_q_p) - v(out_q_n)
let out_i_cm = (v(out_i_p) + v(out_i_n)) / 2
let out_q_cm = (v(out_q_p) + v(out_q_n)) / 2
let gate_i_p = v(xdut.xout_i.gate_p)
let gate_i_n = v(xdut.xout_i.gate_n)
let gate_q_p = v(xdut.xout_q.gate_p)
let gate_q_n = v(xdut.xout_q.gate_n)
let tail_i_p = v(xdut.xout_i.src_p)
let tail_i_n = v(xdut.xout_i.src_n)
let tail_q_p = v(xdut.xout_q.src_p)
let tail_q_n = v(xdut.xout_q.src_n)
wrdata powerdown_port1.dat vdd pd isupply core ng pg src out_i out_q out_i_cm out_q_cm gate_i_p gate_i_n gate_q_p gate_q_n tail_i_p tail_i_n tail_q_p tail_q_n

* tone on port 2, pd falling at 0.1 us, to just past the window
alter @vpd[pwl] = [ 0 $vdd_running 0.1e-6 $vdd_running 0.101e-6 0 ]
alter @vdrive_i[sin] = [ 0 0    10e6 0 0 0 ]
alter @vdrive_q[sin] = [ 0 0.02 10e6 0 0 0 ]
tran 0.5n 2.2u 0 0.5n
linearize
let isupply  = -i(vdd)
let core     = v(xdut.xbias.rb)
let ng       = v(xdut.xbias.ng)
let pg       = v(xdut.xbias.pg)
let src      = v(drive_q)
let out_i    = v(out_i_p) - v(out_i_n)
let out_q    = v(out_q_p) - v(out_q_n)
let out_i_cm = (v(out_i_p) + v(out_i_n)) / 2
let out_q_cm = (v(out_q_p) + v(out_q_n)) / 2
let gate_i_p = v(xdut.xout_i.gate_p)
let gate_i_n = v(xdut.xout_i.gate_n)
let gate_q_p = v(xdut.xout_q.gate_p)
let gate_q_n = v(xdut.xout_q.gate_n)
let tail_i_p = v(xdut.xout_i.src_p)
let tail_i_n = v(xdut.xout_i.src_n)
let tail_q_p = v(xdut.xout_q.src_p)
let tail_q_n = v(xdut.xout_q.src_n)
wrdata powerdown_port2.dat vdd pd isupply core ng pg src out_i out_q out_i_cm out_q_cm gate_i_p gate_i_n gate_q_p gate_q_n tail_i_p tail_i_n tail_q_p tail_q_n

* power-up from 0 V with pd following the supply, no tone
alter @vdrive_q[sin] = [ 0 0 10e6 0 0 0 ]
alter @vdd[pwl] = [ 0 0 100e-9 $vdd_running ]
alter @vpd[pwl] = [ 0 0 100e-9 $vdd_running ]
tran 5n 12u uic
let isupply  = -i(vdd)
let gate_i_p = v(xdut.xout_i.gate_p)
let gate_i_n = v(xdut.xout_i.gate_n)
let gate_q_p = v(xdut.xout_q.gate_p)
let gate_q_n = v(xdut.xout_q.gate_n)
wrdata powerdown_powerup.dat vdd pd isupply gate_i_p gate_i_n gate_q_p gate_q_n
.endc

.end
