* ------------------------------------------------------------------
* corners.lib: sections that load the unit devices
* ------------------------------------------------------------------

.lib units_mismatch
.param unit_scale=1
.include units.lib
.endl units_mismatch
