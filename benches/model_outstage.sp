wakiq-polyphase model bench: output stages
* ==================================================================
* model_outstage.sp: output-stage gain and input capacitance
* ==================================================================

* Both stages are biased by ppf_bias as in ppf_top and carry the
* fixture's 0.5 pF loads. Each input pair is driven differentially
* from ideal sources at the RCPF common mode, one port at a time, at
* 10 and 20 MHz, the tones of both bands.

.param cload = 0.5p

xbias    vdd 0 pbias ntail vg_buf vg_pair 0 ppf_bias
xout_i   vdd 0 o0  o180 out_i_p out_i_n ntail vg_pair ppf_outstage
xout_q   vdd 0 o90 o270 out_q_p out_q_n ntail vg_pair ppf_outstage

vdd      vdd  0    dc {vdd}
vcm      vdd  cm   dc 0.25

vin_0    o0   cm   dc 0 ac 0.5 0
vin_180  o180 cm   dc 0 ac 0.5 180
vin_90   o90  cm   dc 0 ac 0   0
vin_270  o270 cm   dc 0 ac 0   180

cl_ip    out_i_p 0 {cload}
cl_in    out_i_n 0 {cload}
cl_qp    out_q_p 0 {cload}
cl_qn    out_q_n 0 {cload}

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(o0) v(o90) v(o180) v(o270) i(vin_0) i(vin_90) i(vin_180) i(vin_270)

* port 1 driven
ac lin 3 10e6 20e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_i = v(o0) - v(o180)
let y_0 = -i(vin_0) / v(o0)
let y_180 = -i(vin_180) / v(o180)
wrdata model_outstage_port1.dat out_i out_q in_i y_0 y_180

* port 2 driven
alter vin_0 acmag=0
alter vin_180 acmag=0
alter vin_90 acmag=0.5
alter vin_270 acmag=0.5
ac lin 3 10e6 20e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let in_q = v(o90) - v(o270)
let y_90 = -i(vin_90) / v(o90)
let y_270 = -i(vin_270) / v(o270)
wrdata model_outstage_port2.dat out_i out_q in_q y_90 y_270
.endc

.end
