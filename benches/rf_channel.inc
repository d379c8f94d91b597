* ==============================================================================
* rf_channel.inc                       channel at 41 GHz, -25 dBm, normal mode
* ==============================================================================
* The deck sets tstop and includes the channel before this file.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35
.param frf=41g prf=3.1623u ton=4n tramp=2n

.include pins.inc
.include rf_drive.inc

xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

* KLU factors the matrix in a third of the time of the default solver
.option method=gear reltol=1e-4 klu
.save v(vout) v(vref) v(xdut.xcore.det)
.tran 1p {tstop} 0 1.2p

* dark reading before the envelope starts
.meas tran det_dark   avg par('v(xdut.xcore.det)-v(vref)') from=1n   to=3n
.meas tran out_dark   avg par('v(vout)-v(vref)')           from=1n   to=3n

* both read at the end, the detector behind its 15 kohm and the amplifier input
.meas tran det_rf     avg par('v(xdut.xcore.det)-v(vref)') from={tstop-10n} to={tstop}
.meas tran out_mid    avg par('v(vout)-v(vref)')           from={tstop-60n} to={tstop-50n}
.meas tran out_rf     avg par('v(vout)-v(vref)')           from={tstop-10n} to={tstop}
.meas tran vout_min   min v(vout)                from=1n   to={tstop}

.meas tran responsivity_vpw param='(det_dark-det_rf)/prf'
.meas tran output_vpw       param='(out_dark-out_rf)/prf'
* fraction still to settle, from the last 50 ns of an exponential approach
.meas tran out_creep_pct    param='100*(out_mid-out_rf)/(out_dark-out_rf)'
