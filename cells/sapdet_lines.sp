* ==============================================================================
* sapdet_lines.sp                      lumped input lines, Q of 20
* ==============================================================================
* Each line is an inductor with the series loss for Q = 20 at 41.5 GHz,
* r = 2*pi*41.5 GHz*L/20. The kit has no inductor model.

.subckt sapdet_lines rfin rfn ptcn ptcr vss

* ------------------------------------------------------------------------------
* L-section
* ------------------------------------------------------------------------------

* series line, brings the 480 ohm node down to 50 ohm against about 25 fF
lser   rfin   ser      555p
rser   ser    rfn      7.24

* shunt stub, shorted and near a quarter wave, so it adds little susceptance
* because the PTC diode already supplies the node's shunt capacitance
lstub  rfn    stub     10n
rstub  stub   vss      130.4

* ------------------------------------------------------------------------------
* PTC line
* ------------------------------------------------------------------------------

* resonates part of the PTC diode and carries its bias from ptcr
lptc   ptcn   ptcmid   4n
rptc   ptcmid ptcr     52.15

.ends sapdet_lines
