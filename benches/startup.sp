wakiq-polyphase startup testbench
* ==================================================================
* startup.sp: bias start-up from three starts, and supply power
* ==================================================================

.include spice/ppf_top.spice
.include benches/fixture.inc

vdd      vdd     0  dc {vdd} pwl(0 0 100n {vdd})
vdrive_i drive_i 0  dc 0
vdrive_q drive_q 0  dc 0

* Zero-current state of the beta-multiplier core. Every node is at 0 V
* in the first two runs, and the third run holds pg at the supply.
.param ic_pg = 0
.ic v(xdut.xbias.pg)={ic_pg} v(xdut.xbias.ng)=0 v(xdut.xbias.rb)=0 v(xdut.xbias.start)=0

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(xdut.xbias.rb) v(xdut.pbias) v(xdut.ntail) v(xdut.vg_buf)

* running values, from the operating point at full supply
op
let core      = v(xdut.xbias.rb)
let pbias_sg  = v(vdd) - v(xdut.pbias)
let ntail     = v(xdut.ntail)
let vg_buf_sg = v(vdd) - v(xdut.vg_buf)
wrdata startup_op.dat core pbias_sg ntail vg_buf_sg
let vdd_running = v(vdd)
set vdd_running = "$&vdd_running"

* run 1: 100 ns ramp, every node at 0 V
tran 1n 6u uic
let isupply   = -i(vdd)
let core      = v(xdut.xbias.rb)
let pbias_sg  = v(vdd) - v(xdut.pbias)
let ntail     = v(xdut.ntail)
let vg_buf_sg = v(vdd) - v(xdut.vg_buf)
wrdata startup_run1.dat vdd isupply core pbias_sg ntail vg_buf_sg

* run 2: 50 us ramp
alter @vdd[pwl] = [ 0 0 50e-6 $vdd_running ]
tran 10n 56u uic
let isupply   = -i(vdd)
let core      = v(xdut.xbias.rb)
let pbias_sg  = v(vdd) - v(xdut.pbias)
let ntail     = v(xdut.ntail)
let vg_buf_sg = v(vdd) - v(xdut.vg_buf)
wrdata startup_run2.dat vdd isupply core pbias_sg ntail vg_buf_sg

* run 3: full supply, core held off
alterparam ic_pg=$vdd_running
reset
alter @vdd[pwl] = [ 0 $vdd_running 1 $vdd_running ]
tran 1n 6u uic
let isupply   = -i(vdd)
let core      = v(xdut.xbias.rb)
let pbias_sg  = v(vdd) - v(xdut.pbias)
let ntail     = v(xdut.ntail)
let vg_buf_sg = v(vdd) - v(xdut.vg_buf)
wrdata startup_run3.dat vdd isupply core pbias_sg ntail vg_buf_sg
.endc

.end
