wakiq-polyphase model bench: core devices alone
* ==================================================================
* model_devices.sp: each core device geometry at 10 MHz
* ==================================================================

* model_devices.inc holds one fixture for each distinct rppd and
* capacitor card of the core, and for each kind of bank plate (its
* switch and hold) in each band, written from the netlist. Ends sit at
* the RCPF common mode and the body at ground, as in ppf_top.

.param vcm = {vdd - 0.25}

.include model_devices.inc

.control
set filetype=ascii
ac lin 1 10e6 10e6
write model_devices.raw
.endc

.end
