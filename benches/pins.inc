* ==============================================================================
* pins.inc                             pin drive common to the channel benches
* ==============================================================================
* The deck sets tm0v, tm1v (0 or 1) and tinv before including this file.

* supply
vsup   vdd   0     {vdd}

* reference current sunk by the chip's bias generator
iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p

* static mode pins and the tester's tin, each through its source resistance
vtm0   tm0s  0     {tm0v*vdd}
rtm0   tm0s  tm0   1k
vtm1   tm1s  0     {tm1v*vdd}
rtm1   tm1s  tm1   1k
vtin   tins  0     {tinv}
rtin   tins  tin   1k

* next stage: the ADC's sampling capacitors
cout   vout  0     2p
cvref  vref  0     2p
