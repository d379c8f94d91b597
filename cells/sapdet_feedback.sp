* ==============================================================================
* sapdet_feedback.sp                   gain-of-10 string returned to vref
* ==============================================================================
* R1 and R2 are built from one rhigh unit (w=0.5u l=90u, about 270 kohm at
* tt), so the ratio of 9 is set by identical units. R1 stays above 360 kohm
* at ff, 100 C, which keeps the replica's share of the gain under 0.5 %.
*
* The narrow unit has a quarter of the substrate capacitance of a 1u wide one.
* With w=1u the distributed capacitance of R2 lifted 1/beta by 12 % near
* 200 kHz, which no end-to-end bypass can cancel.
*
* The bypass across R1 is 7 units against 1 across R2, not 9, because the
* op-amp's input and the string add capacitance at fb. 1/beta stays within
* 1 % of 10 up to 300 kHz and falls to 9.5 at 2 MHz. Recheck this ratio
* whenever the input pair or the unit changes.

.subckt sapdet_feedback out fb ref vss

* ------------------------------------------------------------------------------
* R2, out to fb, 18 units, 4.8 Mohm
* ------------------------------------------------------------------------------
xr2a   out  n2a  vss  rhigh w=0.5u l=90u
xr2b   n2a  n2b  vss  rhigh w=0.5u l=90u
xr2c   n2b  n2c  vss  rhigh w=0.5u l=90u
xr2d   n2c  n2d  vss  rhigh w=0.5u l=90u
xr2e   n2d  n2e  vss  rhigh w=0.5u l=90u
xr2f   n2e  n2f  vss  rhigh w=0.5u l=90u
xr2g   n2f  n2g  vss  rhigh w=0.5u l=90u
xr2h   n2g  n2h  vss  rhigh w=0.5u l=90u
xr2i   n2h  n2i  vss  rhigh w=0.5u l=90u
xr2j   n2i  n2j  vss  rhigh w=0.5u l=90u
xr2k   n2j  n2k  vss  rhigh w=0.5u l=90u
xr2l   n2k  n2l  vss  rhigh w=0.5u l=90u
xr2m   n2l  n2m  vss  rhigh w=0.5u l=90u
xr2n   n2m  n2n  vss  rhigh w=0.5u l=90u
xr2o   n2n  n2o  vss  rhigh w=0.5u l=90u
xr2p   n2o  n2p  vss  rhigh w=0.5u l=90u
xr2q   n2p  n2q  vss  rhigh w=0.5u l=90u
xr2r   n2q  fb   vss  rhigh w=0.5u l=90u

* ------------------------------------------------------------------------------
* R1, fb to ref, 2 units, 536 kohm
* ------------------------------------------------------------------------------
xr1a   fb   n1a  vss  rhigh w=0.5u l=90u
xr1b   n1a  ref  vss  rhigh w=0.5u l=90u

* ------------------------------------------------------------------------------
* bypass, 0.49 pF units
* ------------------------------------------------------------------------------
xc2    out  fb        cap_cmim w=18u l=18u

xc1a   fb   ref       cap_cmim w=18u l=18u
xc1b   fb   ref       cap_cmim w=18u l=18u
xc1c   fb   ref       cap_cmim w=18u l=18u
xc1d   fb   ref       cap_cmim w=18u l=18u
xc1e   fb   ref       cap_cmim w=18u l=18u
xc1f   fb   ref       cap_cmim w=18u l=18u
xc1g   fb   ref       cap_cmim w=18u l=18u

.ends sapdet_feedback
