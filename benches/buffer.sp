wakiq-polyphase buffer testbench
* ==================================================================
* buffer.sp: one input buffer alone at 400 mVppd and 10 MHz
* ==================================================================

.include $ROOT/build/xschem/ppf_bias.spice
.include benches/buffer_fixture.inc

* The tone starts from zero at 1 us, after the bias has started.
vdd      vdd     0        dc {vdd} pwl(0 0 100n {vdd})
vdrive   drive   0  dc 0 sin(0 0.2 10e6 1u 0 0)

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(vdd) i(vdut)

* The last 16 periods start 9.9 us after the tone, seven times the
* input coupling's 1.4 us at slow_cold.
tran 0.5n 12.5u 0 0.5n uic
linearize
let out_diff = v(out_p) - v(out_n)
wrdata thd.dat out_p out_n out_diff

* supply current of each side and V_cs over the last 16 periods
let last          = length(time) - 1
let i_follower_ua = 1e6 * mean(i(vdut)[last - 3200, last]) / 2
let v_cs_v        = mean(v(vdd)[last - 3200, last]) - mean(v(out_p)[last - 3200, last])
echo "i_follower_ua = $&i_follower_ua"
echo "v_cs_v = $&v_cs_v"
.endc

.end
