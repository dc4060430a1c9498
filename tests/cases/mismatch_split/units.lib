* ------------------------------------------------------------------
* units.lib: two unit devices with the kit's form of mismatch switch
* ------------------------------------------------------------------

.subckt unit_r a b
.param r=1k mm_ok=1
R1 a b r='agauss(r, 0.01*r, (mm_ok != 1 ? 0 : 1))'
.ends unit_r

.subckt unit_c a b
.param c=1p
.param mm_ok=1
.param scale_mm='gauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
C1 a b c='c*scale_mm'
.ends unit_c

.subckt unit_wire a b
.param c=0
C1 a b c='c'
.ends unit_wire
