wakiq-polyphase buffer loop-gain testbench
* ==================================================================
* buffer_loop.sp: loop gain of each follower into the core's load
* ==================================================================

.include $ROOT/build/xschem/ppf_bias.spice
.include benches/buffer_fixture.inc

* measure/loop_bench.py opens each side's loop at the follower's drain
* and adds the sources vbreak_d_p, ibreak_d_p, vbreak_d_n and ibreak_d_n
* to the cell, all at zero.
vdd      vdd     0  dc {vdd}
vdrive   drive   0  dc 0

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
op
let i_follower_ua = 1e6 * i(vdut) / 2
echo "i_follower_ua = $&i_follower_ua"

* side p: series source, then shunt current
alter @v.xdut.vbreak_d_p[acmag] = 1
ac dec 40 1e4 3e9
alter @v.xdut.vbreak_d_p[acmag] = 0
alter @i.xdut.ibreak_d_p[acmag] = 1
ac dec 40 1e4 3e9
alter @i.xdut.ibreak_d_p[acmag] = 0
let forward  = ac1.v(xdut.d_p)
let returned = ac1.v(xdut.d_p_return)
let probe    = i(v.xdut.vbreak_d_p)
wrdata loop_p.dat forward returned probe

* side n
alter @v.xdut.vbreak_d_n[acmag] = 1
ac dec 40 1e4 3e9
alter @v.xdut.vbreak_d_n[acmag] = 0
alter @i.xdut.ibreak_d_n[acmag] = 1
ac dec 40 1e4 3e9
let forward  = ac3.v(xdut.d_n)
let returned = ac3.v(xdut.d_n_return)
let probe    = i(v.xdut.vbreak_d_n)
wrdata loop_n.dat forward returned probe
.endc

.end
