sapdet psrr bench
* ==============================================================================
* psrr.sp                              supply rejection at 100 kHz
* ==============================================================================

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35

.include ../cells/sapdet.sp

* supply with a 1 V test tone
vsup   vdd   0     dc {vdd} ac 1
iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p
rtm0   tm0   0     1k
rtm1   tm1   0     1k
vtin   tins  0     {tinv}
rtin   tins  tin   1k
cout   vout  0     2p
cvref  vref  0     2p

rrf    rfin  0     50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.control
set num_threads=1
ac dec 1 100k 100k
let on_vout = mag(v(vout))
let on_readout = mag(v(vout) - v(vref))
let worst = max(on_vout, on_readout)
let psrr_vout = 20*log10(10/on_vout)
let psrr_readout = 20*log10(10/on_readout)
let psrr = 20*log10(10/worst)
echo psrr_vout_db = $&psrr_vout
echo psrr_readout_db = $&psrr_readout
echo psrr_db = $&psrr

* supply gain of the readout up the spectrum of the chip's logic, printed
* for the datasheet
foreach hertz 1e6 1e7 1e8 1e9
  ac lin 1 $hertz $hertz
  let gain = 20*log10(mag(v(vout) - v(vref)))
  echo supply_gain_db_$hertz = $&gain
end
.endc

.end
