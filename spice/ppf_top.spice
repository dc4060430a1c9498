* ==================================================================
* ppf_top.spice: quadrature image-reject filter, top level
* ==================================================================

.subckt ppf_top vdd vss in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n pd band

* bias
xbias   vdd vss pbias ntail vg_buf vg_pair pd ppf_bias

* input buffers, phases ph0 ph90 ph180 ph270
xbuf_i  vdd vss in_i_p in_i_n ph0  ph180 pbias vg_buf pd ppf_buffer
xbuf_q  vdd vss in_q_p in_q_n ph90 ph270 pbias vg_buf pd ppf_buffer

* polyphase filter; band at vss selects band 1, at vdd band 2
xrcpf   ph0 ph90 ph180 ph270 o0 o90 o180 o270 vss vdd band ppf_rcpf

* output stages
xout_i  vdd vss o0  o180 out_i_p out_i_n ntail vg_pair ppf_outstage
xout_q  vdd vss o90 o270 out_q_p out_q_n ntail vg_pair ppf_outstage

.ends ppf_top
