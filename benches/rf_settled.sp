sapdet rf bench, settled output
* ==============================================================================
* rf_settled.sp                        channel at 41 GHz, read after 1.5 us
* ==============================================================================

.param tstop=1.5u

.include ../cells/sapdet.sp
.include rf_channel.inc

* output along the approach, against the dark reading
.meas tran out_200n   avg par('v(vout)-v(vref)')           from=190n  to=200n
.meas tran out_500n   avg par('v(vout)-v(vref)')           from=490n  to=500n
.meas tran out_1u     avg par('v(vout)-v(vref)')           from=990n  to=1u
.meas tran output_200n_vpw param='(out_dark-out_200n)/prf'
.meas tran output_500n_vpw param='(out_dark-out_500n)/prf'
.meas tran output_1u_vpw   param='(out_dark-out_1u)/prf'

.end
