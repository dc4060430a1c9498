* ==================================================================
* fixture.inc: ports, sources and loads shared by the testbenches
* ==================================================================

* The bench defines vdd, drive_i and drive_q. Each drive is the
* differential EMF of its port, split around the common mode and fed
* through 200 ohm per side. Source resistors are noiseless, so .noise
* sees only the IP.

.param rsource = 200
.param cload   = 0.5p

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n pd band ppf_top

* power-down held low; the powerdown bench alters its PWL
vpd     pd      0   dc 0

* band 1 (7 to 14 MHz) unless the deck sets band_select = 1 after
* this file, which selects band 2 (14 to 28 MHz)
.param band_select = 0
vband   band    0   dc {band_select * vdd}

* input common mode, half the supply
ecm     cm      0   vdd     0        0.5

* port 1 (I)
esrc_ip src_i_p cm  drive_i 0        0.5
esrc_in src_i_n cm  drive_i 0       -0.5
rsrc_ip src_i_p in_i_p  {rsource}    noisy=0
rsrc_in src_i_n in_i_n  {rsource}    noisy=0

* port 2 (Q)
esrc_qp src_q_p cm  drive_q 0        0.5
esrc_qn src_q_n cm  drive_q 0       -0.5
rsrc_qp src_q_p in_q_p  {rsource}    noisy=0
rsrc_qn src_q_n in_q_n  {rsource}    noisy=0

* next stage's input
cl_ip   out_i_p 0   {cload}
cl_in   out_i_n 0   {cload}
cl_qp   out_q_p 0   {cload}
cl_qn   out_q_n 0   {cload}
