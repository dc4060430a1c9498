wakiq-polyphase ac testbench
* ==================================================================
* ac.sp: complex T11 T21 T12 T22, one port driven at a time
* ==================================================================

.include spice/ppf_top.spice
.include benches/fixture.inc

vdd      vdd     0  dc {vdd}
vdrive_i drive_i 0  dc 0 ac 1
vdrive_q drive_q 0  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(xdut.ph0) v(xdut.ph180)

* buffer gain and coupling corner, port 1 driven
ac dec 20 1e4 20e6
let buffer_db = db(v(xdut.ph0) - v(xdut.ph180))
meas ac buffer_7m_db find buffer_db at=7e6
meas ac buffer_14m_db find buffer_db at=14e6
meas ac buffer_peak_db max buffer_db
let corner_level = buffer_peak_db - 3
meas ac hp_corner_hz when buffer_db=$&corner_level
let hp_corner_mhz = hp_corner_hz / 1e6
echo "hp_corner_mhz = $&hp_corner_mhz"

* port 1 driven: T11, T21
ac dec 100 1e6 41e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata ac_port1.dat out_i out_q

* port 2 driven: T12, T22
alter vdrive_i acmag=0
alter vdrive_q acmag=1
ac dec 100 1e6 41e6
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
wrdata ac_port2.dat out_i out_q
.endc

.end
