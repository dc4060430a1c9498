wakiq-polyphase bias testbench
* ==================================================================
* bias.sp: start-up of the bias cell alone, loaded by its users
* ==================================================================

xdut vdd 0 pbias ntail vg_buf vg_pair 0 ppf_bias

vdd      vdd     0  dc {vdd} pwl(0 0 100n {vdd})

* ------------------------------------------------------------------
* Users
* ------------------------------------------------------------------

* The bias cell's users are the buffers' and output stages' own
* schematic netlists, so their gates and currents load it as in
* ppf_top. The ports sit at half the supply through 200 ohm, and each
* output stage is coupled to a buffer's outputs, which the core's
* resistors join to its inputs.
.include $ROOT/build/xschem/ppf_buffer.spice
.include $ROOT/build/xschem/ppf_outstage.spice

ecm      cm      0   vdd     0        0.5
rin_ip   cm      in_i_p  200
rin_in   cm      in_i_n  200
rin_qp   cm      in_q_p  200
rin_qn   cm      in_q_n  200

xbuf_i   vdd 0 in_i_p in_i_n ph0  ph180 pbias vg_buf 0 ppf_buffer
xbuf_q   vdd 0 in_q_p in_q_n ph90 ph270 pbias vg_buf 0 ppf_buffer
xout_i   vdd 0 ph0  ph180 out_i_p out_i_n ntail vg_pair ppf_outstage
xout_q   vdd 0 ph90 ph270 out_q_p out_q_n ntail vg_pair ppf_outstage

cl_ip    out_i_p 0   0.5p
cl_in    out_i_n 0   0.5p
cl_qp    out_q_p 0   0.5p
cl_qn    out_q_n 0   0.5p

* ------------------------------------------------------------------
* Starts
* ------------------------------------------------------------------

* Zero-current state of the beta-multiplier core and of the Vbe/R loop,
* as in the startup bench. Every node is at 0 V in the first two runs,
* and the third run holds pg and pf at the supply.
.param ic_pg = 0
.ic v(xdut.pg)={ic_pg} v(xdut.ng)=0 v(xdut.rb)=0 v(xdut.start)=0
.ic v(xdut.pf)={ic_pg} v(xdut.gn)=0 v(xdut.gp)=0 v(xdut.ea)=0 v(xdut.eb)=0 v(xdut.sv)=0

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(xdut.rb) v(xdut.eb) v(pbias) v(ntail) v(vg_buf) v(vg_pair) v(ph0)
save @n.xdut.xms6.nsg13_lv_nmos[ids] @n.xdut.xmn11.nsg13_lv_nmos[ids]
save @n.xbuf_i.xmcp.nsg13_lv_pmos[ids] @n.xout_i.xm3.nsg13_lv_nmos[ids]

* Running values, from the operating point at full supply. vg_pair is
* timed beside the startup bench's signals, because its gate networks
* make it the slowest output at the hot corners.
op
let core      = v(xdut.rb)
let vbe_loop  = v(xdut.eb)
let pbias_sg  = v(vdd) - v(pbias)
let ntail     = v(ntail)
let vg_buf_sg = v(vdd) - v(vg_buf)
let vg_pair   = v(vg_pair)
let kick      = @n.xdut.xms6.nsg13_lv_nmos[ids]
let loop      = @n.xdut.xmn11.nsg13_lv_nmos[ids]
wrdata startup_op.dat core vbe_loop pbias_sg ntail vg_buf_sg vg_pair kick loop

* users' currents and V_cs, beside ppf_top's
let i_follower_ua = 1e6 * @n.xbuf_i.xmcp.nsg13_lv_pmos[ids]
let i_tail_ua     = 1e6 * @n.xout_i.xm3.nsg13_lv_nmos[ids]
let v_cs          = v(vdd) - v(ph0)
echo "i_follower_ua = $&i_follower_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "v_cs_v = $&v_cs"
let vdd_running = v(vdd)
set vdd_running = "$&vdd_running"

* run 1: 100 ns ramp, every node at 0 V
tran 1n 6u uic
let isupply   = -i(vdd)
let core      = v(xdut.rb)
let vbe_loop  = v(xdut.eb)
let pbias_sg  = v(vdd) - v(pbias)
let ntail     = v(ntail)
let vg_buf_sg = v(vdd) - v(vg_buf)
let vg_pair   = v(vg_pair)
let kick      = @n.xdut.xms6.nsg13_lv_nmos[ids]
let loop      = @n.xdut.xmn11.nsg13_lv_nmos[ids]
wrdata startup_run1.dat vdd isupply core vbe_loop pbias_sg ntail vg_buf_sg vg_pair kick loop

* run 2: 50 us ramp
alter @vdd[pwl] = [ 0 0 50e-6 $vdd_running ]
tran 10n 56u uic
let isupply   = -i(vdd)
let core      = v(xdut.rb)
let vbe_loop  = v(xdut.eb)
let pbias_sg  = v(vdd) - v(pbias)
let ntail     = v(ntail)
let vg_buf_sg = v(vdd) - v(vg_buf)
let vg_pair   = v(vg_pair)
let kick      = @n.xdut.xms6.nsg13_lv_nmos[ids]
let loop      = @n.xdut.xmn11.nsg13_lv_nmos[ids]
wrdata startup_run2.dat vdd isupply core vbe_loop pbias_sg ntail vg_buf_sg vg_pair kick loop

* run 3: full supply, core and Vbe/R loop held off
alterparam ic_pg=$vdd_running
reset
* reset clears the save list
save v(vdd) i(vdd) v(xdut.rb) v(xdut.eb) v(pbias) v(ntail) v(vg_buf) v(vg_pair) v(ph0)
save @n.xdut.xms6.nsg13_lv_nmos[ids] @n.xdut.xmn11.nsg13_lv_nmos[ids]
alter @vdd[pwl] = [ 0 $vdd_running 1 $vdd_running ]
tran 1n 6u uic
let isupply   = -i(vdd)
let core      = v(xdut.rb)
let vbe_loop  = v(xdut.eb)
let pbias_sg  = v(vdd) - v(pbias)
let ntail     = v(ntail)
let vg_buf_sg = v(vdd) - v(vg_buf)
let vg_pair   = v(vg_pair)
let kick      = @n.xdut.xms6.nsg13_lv_nmos[ids]
let loop      = @n.xdut.xmn11.nsg13_lv_nmos[ids]
wrdata startup_run3.dat vdd isupply core vbe_loop pbias_sg ntail vg_buf_sg vg_pair kick loop
.endc

.end
