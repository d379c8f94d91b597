* ==============================================================================
* sapdet_feedback.sp                   gain-of-10 string returned to vref
* ==============================================================================
* R1 and R2 are built from one rhigh unit (w=1u l=180u, about 268 kohm at tt),
* so the ratio of 9 is set by identical units. R1 stays above 330 kohm at ff,
* 100 C, which keeps the replica's share of the gain under 0.5 %.
*
* The bypass across R1 is 7 units against 1 across R2, not 9. The op-amp's
* input pair and the string's own substrate capacitance add about 1 pF at fb,
* and with 9 units the closed-loop gain rose by up to 14 % near 300 kHz.
* Recheck this ratio whenever the input pair or the unit changes.

.subckt sapdet_feedback out fb ref vss

* ------------------------------------------------------------------------------
* R2, out to fb, 18 units, 4.8 Mohm
* ------------------------------------------------------------------------------
xr2a   out  n2a  vss  rhigh w=1u l=180u
xr2b   n2a  n2b  vss  rhigh w=1u l=180u
xr2c   n2b  n2c  vss  rhigh w=1u l=180u
xr2d   n2c  n2d  vss  rhigh w=1u l=180u
xr2e   n2d  n2e  vss  rhigh w=1u l=180u
xr2f   n2e  n2f  vss  rhigh w=1u l=180u
xr2g   n2f  n2g  vss  rhigh w=1u l=180u
xr2h   n2g  n2h  vss  rhigh w=1u l=180u
xr2i   n2h  n2i  vss  rhigh w=1u l=180u
xr2j   n2i  n2j  vss  rhigh w=1u l=180u
xr2k   n2j  n2k  vss  rhigh w=1u l=180u
xr2l   n2k  n2l  vss  rhigh w=1u l=180u
xr2m   n2l  n2m  vss  rhigh w=1u l=180u
xr2n   n2m  n2n  vss  rhigh w=1u l=180u
xr2o   n2n  n2o  vss  rhigh w=1u l=180u
xr2p   n2o  n2p  vss  rhigh w=1u l=180u
xr2q   n2p  n2q  vss  rhigh w=1u l=180u
xr2r   n2q  fb   vss  rhigh w=1u l=180u

* ------------------------------------------------------------------------------
* R1, fb to ref, 2 units, 536 kohm
* ------------------------------------------------------------------------------
xr1a   fb   n1a  vss  rhigh w=1u l=180u
xr1b   n1a  ref  vss  rhigh w=1u l=180u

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
