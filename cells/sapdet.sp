* ==============================================================================
* sapdet.sp                            detector channel with its input lines
* ==============================================================================

.include sapdet_lines.sp
.include sapdet_core.sp

.subckt sapdet rfin vout vref tout tref tin iref tm0 tm1 vdd vss
xlines rfin rfn ptcn ptcr vss                 sapdet_lines
xcore  rfn ptcn ptcr vout vref tout tref tin iref tm0 tm1 vdd vss
+      sapdet_core
.ends sapdet
