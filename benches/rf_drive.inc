* ==============================================================================
* rf_drive.inc                         41 GHz source of 50 ohm, ramped envelope
* ==============================================================================
* The deck sets frf, prf (available power), ton and tramp before including
* this file. The envelope ramps to avoid a step at the input.

* open-circuit peak that makes prf available from 50 ohm
.param vpk={sqrt(8*50*prf)}

brf    rfs   0     v = {vpk}*sin(6.283185307*{frf}*time)*min(1, max(0, (time-{ton})/{tramp}))
rrf    rfs   rfin  50
