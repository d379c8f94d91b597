known reflection and charge curves for the wrdata reader
* ==============================================================================
* known_curves.sp                      port into R||C, then an RC charge
* ==============================================================================
* The port's 2 V source behind 50 ohm makes v(rfin) - 1 the reflection of the
* load, so S11 = (Z - 50)/(Z + 50) with Z = 150 ohm || 20 fF. The transient
* charges 1 nF through 1 kohm from a 1 V step at 0, so tau is 1 us.

vport  rfs   0     dc 0 ac 2
rport  rfs   rfin  50
rload  rfin  0     150
cload  rfin  0     20f

vstep  in    0     pwl(0 0 1p 1)
rcharge in   out   1k
ccharge out  0     1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 27 35g 48g
let reflection = db(v(rfin) - 1)
wrdata reflection.dat reflection
tran 10n 3u 0 10n
let readout = v(out)
wrdata charge.dat readout
.endc

.end
