sapdet rf bench
* ==============================================================================
* rf.sp                                whole channel at 41 GHz, -25 dBm
* ==============================================================================
* The output is read 200 ns after the RF starts, before the readout has
* settled. rf_settled.sp runs the same channel for 1.5 us.

.param tstop=200n

.include ../cells/sapdet.sp
.include rf_channel.inc

.end
