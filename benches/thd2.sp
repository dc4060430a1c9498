wakiq-polyphase band-2 thd testbench
* ==================================================================
* thd2.sp: both ports in quadrature at 400 mVppd and 20 MHz, band 2
* ==================================================================

.include spice/ppf_top.spice
.include benches/fixture.inc
.param band_select = 1

* As in thd.sp at twice the tone: Q starts a quarter period (12.5 ns)
* early, and the last 16 periods (0.8 us) end 12.5 us after power-up,
* because the coupling time constants do not scale with the band. The
* step stays at 0.5 ns (11 samples a period at harmonic 9, 180 MHz).
* Halving it moved thd_dbc at tt by 0.03 dB on the schematic core.
vdd      vdd     0  dc {vdd} pwl(0 0 100n {vdd})
vdrive_i drive_i 0  dc 0 sin(0 0.2 20e6 1u 0 0)
vdrive_q drive_q 0  dc 0 sin(0 0.2 20e6 987.5n 0 0)

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
* devices held above their knee
save @n.xdut.xbuf_i.xmcp.nsg13_lv_pmos[vsat] @n.xdut.xbuf_i.xmcn.nsg13_lv_pmos[vsat] @n.xdut.xbuf_q.xmcp.nsg13_lv_pmos[vsat] @n.xdut.xbuf_q.xmcn.nsg13_lv_pmos[vsat]
save @n.xdut.xbuf_i.xmsp.nsg13_lv_nmos[vsat] @n.xdut.xbuf_i.xmsn.nsg13_lv_nmos[vsat] @n.xdut.xbuf_q.xmsp.nsg13_lv_nmos[vsat] @n.xdut.xbuf_q.xmsn.nsg13_lv_nmos[vsat]
save @n.xdut.xbuf_i.xmep.nsg13_lv_nmos[vsat] @n.xdut.xbuf_i.xmen.nsg13_lv_nmos[vsat] @n.xdut.xbuf_q.xmep.nsg13_lv_nmos[vsat] @n.xdut.xbuf_q.xmen.nsg13_lv_nmos[vsat] @n.xdut.xbuf_i.xmr.nsg13_lv_pmos[vsat] @n.xdut.xbuf_q.xmr.nsg13_lv_pmos[vsat]
save @n.xdut.xbuf_i.xmfp.nsg13_lv_pmos[vsat] @n.xdut.xbuf_i.xmfn.nsg13_lv_pmos[vsat] @n.xdut.xbuf_q.xmfp.nsg13_lv_pmos[vsat] @n.xdut.xbuf_q.xmfn.nsg13_lv_pmos[vsat]
save @n.xdut.xout_i.xm1.nsg13_lv_nmos[vsat] @n.xdut.xout_i.xm2.nsg13_lv_nmos[vsat] @n.xdut.xout_q.xm1.nsg13_lv_nmos[vsat] @n.xdut.xout_q.xm2.nsg13_lv_nmos[vsat]
save @n.xdut.xout_i.xm3.nsg13_lv_nmos[vsat] @n.xdut.xout_i.xm4.nsg13_lv_nmos[vsat] @n.xdut.xout_q.xm3.nsg13_lv_nmos[vsat] @n.xdut.xout_q.xm4.nsg13_lv_nmos[vsat]
save @n.xdut.xbias.xmn2.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmn2c.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmp2.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmp3.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmp4.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmp15.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmn6.nsg13_lv_nmos[vsat]
save @n.xdut.xbias.xmn7.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmn7c.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmn8.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmn9.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmn9c.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmp8.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmn10.nsg13_lv_nmos[vsat]
save @n.xdut.xbias.xmp11.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmn12.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmn13.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmp13.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmp14.nsg13_lv_pmos[vsat]
save v(xdut.o0) v(xdut.o90) v(xdut.o180) v(xdut.o270) v(vdd)
tran 0.5n 12.5u 0 0.5n uic
linearize
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata thd.dat out_i out_q

* margin above the knee, PSP vsat = |vds| - vdss
let m_buffer_cs_1    = @n.xdut.xbuf_i.xmcp.nsg13_lv_pmos[vsat]
let m_buffer_cs_2    = @n.xdut.xbuf_i.xmcn.nsg13_lv_pmos[vsat]
let m_buffer_cs_3    = @n.xdut.xbuf_q.xmcp.nsg13_lv_pmos[vsat]
let m_buffer_cs_4    = @n.xdut.xbuf_q.xmcn.nsg13_lv_pmos[vsat]
let m_buffer_cs_5    = @n.xdut.xbuf_i.xmsp.nsg13_lv_nmos[vsat]
let m_buffer_cs_6    = @n.xdut.xbuf_i.xmsn.nsg13_lv_nmos[vsat]
let m_buffer_cs_7    = @n.xdut.xbuf_q.xmsp.nsg13_lv_nmos[vsat]
let m_buffer_cs_8    = @n.xdut.xbuf_q.xmsn.nsg13_lv_nmos[vsat]
let m_buffer_cs_9    = @n.xdut.xbuf_i.xmep.nsg13_lv_nmos[vsat]
let m_buffer_cs_10   = @n.xdut.xbuf_i.xmen.nsg13_lv_nmos[vsat]
let m_buffer_cs_11   = @n.xdut.xbuf_q.xmep.nsg13_lv_nmos[vsat]
let m_buffer_cs_12   = @n.xdut.xbuf_q.xmen.nsg13_lv_nmos[vsat]
let m_buffer_cs_13   = @n.xdut.xbuf_i.xmr.nsg13_lv_pmos[vsat]
let m_buffer_cs_14   = @n.xdut.xbuf_q.xmr.nsg13_lv_pmos[vsat]
let m_follower_1     = @n.xdut.xbuf_i.xmfp.nsg13_lv_pmos[vsat]
let m_follower_2     = @n.xdut.xbuf_i.xmfn.nsg13_lv_pmos[vsat]
let m_follower_3     = @n.xdut.xbuf_q.xmfp.nsg13_lv_pmos[vsat]
let m_follower_4     = @n.xdut.xbuf_q.xmfn.nsg13_lv_pmos[vsat]
let m_pair_1         = @n.xdut.xout_i.xm1.nsg13_lv_nmos[vsat]
let m_pair_2         = @n.xdut.xout_i.xm2.nsg13_lv_nmos[vsat]
let m_pair_3         = @n.xdut.xout_q.xm1.nsg13_lv_nmos[vsat]
let m_pair_4         = @n.xdut.xout_q.xm2.nsg13_lv_nmos[vsat]
let m_tail_1         = @n.xdut.xout_i.xm3.nsg13_lv_nmos[vsat]
let m_tail_2         = @n.xdut.xout_i.xm4.nsg13_lv_nmos[vsat]
let m_tail_3         = @n.xdut.xout_q.xm3.nsg13_lv_nmos[vsat]
let m_tail_4         = @n.xdut.xout_q.xm4.nsg13_lv_nmos[vsat]
let m_bias_1         = @n.xdut.xbias.xmn2.nsg13_lv_nmos[vsat]
let m_bias_2         = @n.xdut.xbias.xmn2c.nsg13_lv_nmos[vsat]
let m_bias_3         = @n.xdut.xbias.xmp2.nsg13_lv_pmos[vsat]
let m_bias_4         = @n.xdut.xbias.xmp3.nsg13_lv_pmos[vsat]
let m_bias_5         = @n.xdut.xbias.xmp4.nsg13_lv_pmos[vsat]
let m_bias_6         = @n.xdut.xbias.xmp15.nsg13_lv_pmos[vsat]
let m_bias_7         = @n.xdut.xbias.xmn6.nsg13_lv_nmos[vsat]
let m_bias_8         = @n.xdut.xbias.xmn7.nsg13_lv_nmos[vsat]
let m_bias_9         = @n.xdut.xbias.xmn7c.nsg13_lv_nmos[vsat]
let m_bias_10        = @n.xdut.xbias.xmn8.nsg13_lv_nmos[vsat]
let m_bias_11        = @n.xdut.xbias.xmn9.nsg13_lv_nmos[vsat]
let m_bias_12        = @n.xdut.xbias.xmn9c.nsg13_lv_nmos[vsat]
let m_bias_13        = @n.xdut.xbias.xmp8.nsg13_lv_pmos[vsat]
let m_bias_14        = @n.xdut.xbias.xmn10.nsg13_lv_nmos[vsat]
let m_bias_15        = @n.xdut.xbias.xmp11.nsg13_lv_pmos[vsat]
let m_bias_16        = @n.xdut.xbias.xmn12.nsg13_lv_nmos[vsat]
let m_bias_17        = @n.xdut.xbias.xmn13.nsg13_lv_nmos[vsat]
let m_bias_18        = @n.xdut.xbias.xmp13.nsg13_lv_pmos[vsat]
let m_bias_19        = @n.xdut.xbias.xmp14.nsg13_lv_pmos[vsat]
let rcpf_cm   = (v(xdut.o0) + v(xdut.o90) + v(xdut.o180) + v(xdut.o270)) / 4
let output_cm = (v(out_i_p) + v(out_i_n) + v(out_q_p) + v(out_q_n)) / 4
let supply    = v(vdd)
wrdata headroom.dat m_buffer_cs_1 m_buffer_cs_2 m_buffer_cs_3 m_buffer_cs_4 m_buffer_cs_5 m_buffer_cs_6 m_buffer_cs_7 m_buffer_cs_8 m_buffer_cs_9 m_buffer_cs_10 m_buffer_cs_11 m_buffer_cs_12 m_buffer_cs_13 m_buffer_cs_14 m_follower_1 m_follower_2 m_follower_3 m_follower_4 m_pair_1 m_pair_2 m_pair_3 m_pair_4 m_tail_1 m_tail_2 m_tail_3 m_tail_4 m_bias_1 m_bias_2 m_bias_3 m_bias_4 m_bias_5 m_bias_6 m_bias_7 m_bias_8 m_bias_9 m_bias_10 m_bias_11 m_bias_12 m_bias_13 m_bias_14 m_bias_15 m_bias_16 m_bias_17 m_bias_18 m_bias_19 rcpf_cm output_cm supply

.endc

.end
