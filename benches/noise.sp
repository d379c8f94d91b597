sapdet noise bench
* ==============================================================================
* noise.sp                             noise-equivalent power at 10 kHz
* ==============================================================================
* An estimate: output noise density from .noise, divided by the readout gain
* at 10 kHz and the detector's responsivity from a short transient.

.param vdd=1.2 tm0v=1 tm1v=0 tinv=0.35
.param frf=41g prf=3.1623u ton=4n tramp=2n

.include ../cells/sapdet_core.sp
.include ../cells/sapdet_lines.sp
.include probed.inc
.include pins.inc
.include rf_drive.inc
xdut   rfin det vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet_probed

* small-signal current at the detector for the readout gain, returned into
* the common foot as the detector's own rectified current would be
iinj   det   xdut.xdet.foot dc 0 ac 1n

.option method=gear reltol=1e-4
* With the supply block's damped bars, the operating point at tt was lost
* in the mux's and the string's resistor nodes, as in the offset bench, and
* a 1 Tohm shunt on every node finds it. The shunt is a conductance in the
* matrix and adds no noise; the readout gain and output density read as
* before (9.888, 1.620 uV/rtHz).
.option rshunt=1e12

.control
set num_threads=1
* results kept in the constant plot, which outlives each analysis
let gamma = 0
let readout_gain = 0
let density = 0

* detector read in offset mode, where it settles within 20 ns
tran 1p 25n 0 1.2p
let signal = v(det) - v(vref)
meas tran det_dark avg signal from=1n  to=3n
meas tran det_rf   avg signal from=20n to=25n
let const.gamma = (det_dark - det_rf)/3.1623e-6

* readout gain and noise in normal mode
alterparam tm0v=0
reset
ac dec 1 10k 10k
let const.readout_gain = mag((v(vout) - v(vref))/(v(det) - v(xdut.xdet.foot)))

noise v(vout,vref) iinj dec 1 10k 10k
setplot noise1
let const.density = onoise_spectrum

setplot const
let nep = 1e12*density/(readout_gain*gamma)
let density_nv = 1e9*density
echo detector_vpw = $&gamma
echo readout_gain = $&readout_gain
echo output_noise_nv = $&density_nv
echo nep_pw = $&nep
.endc

.end
