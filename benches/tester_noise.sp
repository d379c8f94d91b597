sapdet tester noise bench
* ==============================================================================
* tester_noise.sp                      noise of the wafer-sort readings
* ==============================================================================
* The channel dark with the tester's loads, its noise spectrum at each pin
* pair that the procedure reads, in offset, gain and normal mode. The
* reading of the spectra through each reading's average and spacing is
* models/tester_noise.py, run after the deck.

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.40

.include ../cells/sapdet.sp
.include pins.inc
.include tester_procedure.inc

* the probe card's 200 pF and a meter at its bound on each access pin, the
* tip resistors bypassed
ctout  tout  0     200p
rtout  tout  0     {rbound}
ctref  tref  0     200p
rtref  tref  0     {rbound}

rrf    rfin  0     50

* input of the noise analyses, which only the gains' normalisation uses
iac    tin   0     dc 0 ac 1
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale

* offset mode
op
let offset_output_mv = 1000*(v(tout) - v(tref))
echo offset_output_mv = $&offset_output_mv
noise v(tout,tref) iac dec 10 1m 100meg
setplot previous
wrdata offset_access.txt onoise_spectrum

* gain mode at the middle tin level
alterparam tm0v=0
alterparam tm1v=1
reset
op
let gain_vout_v = v(vout)
let gain_vref_v = v(vref)
echo gain_vout_v = $&gain_vout_v
echo gain_vref_v = $&gain_vref_v
wrdata gain_levels.txt gain_vout_v gain_vref_v
noise v(tout) iac dec 10 1m 100meg
setplot previous
wrdata gain_tout.txt onoise_spectrum
noise v(tref) iac dec 10 1m 100meg
setplot previous
wrdata gain_tref.txt onoise_spectrum

* normal mode, dark, on the access pins and at the ADC
alterparam tm1v=0
reset
op
let dark_output_mv = 1000*(v(tout) - v(tref))
echo dark_output_mv = $&dark_output_mv
noise v(tout,tref) iac dec 10 1m 100meg
setplot previous
wrdata dark_access.txt onoise_spectrum
noise v(vout,vref) iac dec 10 1m 100meg
setplot previous
wrdata dark_adc.txt onoise_spectrum
.endc

.end
