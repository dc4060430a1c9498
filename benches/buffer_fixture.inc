* ==================================================================
* buffer_fixture.inc: port, core load and bias of the buffer benches
* ==================================================================

* The bench defines vdd and the port's EMF drive.

xdut vdd_dut 0 in_p in_n out_p out_n pbias vg_buf 0 ppf_buffer
vdut     vdd     vdd_dut  dc 0

* ------------------------------------------------------------------
* Port
* ------------------------------------------------------------------

* As in the thd bench's fixture: the EMF split around half the supply
* and fed through 200 ohm per side.
ecm      cm      0  vdd     0        0.5
esrc_p   src_p   cm drive   0        0.5
esrc_n   src_n   cm drive   0       -0.5
rsrc_p   src_p   in_p  200
rsrc_n   src_n   in_n  200

* ------------------------------------------------------------------
* Core's input impedance
* ------------------------------------------------------------------

* The extracted core with its output stages presents 1019 - j933 ohm at
* each phase in the passband sequence at 10 MHz (tt). An rppd in series
* with a cap_cmim gives it without a DC path, which the core has none
* of. Over the corners its magnitude stays within 1.5 % of the core's.
xrl_p    out_p   load_p  0  rppd w=3e-6 l=11.54e-6 b=0 m=1
xcl_p    load_p  0          cap_cmim w=106.6e-6 l=106.6e-6
xrl_n    out_n   load_n  0  rppd w=3e-6 l=11.54e-6 b=0 m=1
xcl_n    load_n  0          cap_cmim w=106.6e-6 l=106.6e-6

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------

* pbias and vg_buf come from the bias cell's own schematic netlist,
* which each bench includes, so the followers' current and V_cs follow
* the corner as in ppf_top. Power-down is held low.
xbias    vdd     0  pbias ntail vg_buf vg_pair 0 ppf_bias
