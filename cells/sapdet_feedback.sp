* ==============================================================================
* sapdet_feedback.sp                   gain string and tester isolation
* ==============================================================================
* R1 and R2 are built from one rhigh unit (w=0.5u l=90u, about 270 kohm at
* tt), so the ratio of 9 is set by identical units. R1 has one unit's value,
* which keeps the replica's share of the gain under 0.5 % at ff, 100 C,
* because the replica runs at 48 uA. It is drawn as three runs of three
* units in parallel to give it nine units' area, since a single unit left
* the ratio's mismatch too wide for the tester's gain window. Wider units
* narrow it as well, but their capacitance to the substrate along R2 spoils
* the settling.
*
* The string's time constant sets the slow part of the step response. The
* bypass capacitors are small on purpose: with R1 || R2 near 240 kohm they
* leave a pole-zero pair near 0.3 us, so a ratio mismatch of a few percent
* between the capacitive and the resistive divider is gone within 1 us.
* The bypass across R1 is 6 units against 1 across R2, not 9, because the
* op-amp's input and the string add about 0.35 pF at fb.

.subckt sapdet_feedback out fb ref tout tref vss

* ------------------------------------------------------------------------------
* R2, out to fb, 9 units, 2.4 Mohm
* ------------------------------------------------------------------------------
xr2a   out  n2a  vss  rhigh w=0.5u l=90u
xr2b   n2a  n2b  vss  rhigh w=0.5u l=90u
xr2c   n2b  n2c  vss  rhigh w=0.5u l=90u
xr2d   n2c  n2d  vss  rhigh w=0.5u l=90u
xr2e   n2d  n2e  vss  rhigh w=0.5u l=90u
xr2f   n2e  n2f  vss  rhigh w=0.5u l=90u
xr2g   n2f  n2g  vss  rhigh w=0.5u l=90u
xr2h   n2g  n2h  vss  rhigh w=0.5u l=90u
xr2i   n2h  fb   vss  rhigh w=0.5u l=90u

* ------------------------------------------------------------------------------
* R1, fb to ref, 3 x 3 units, 268 kohm
* ------------------------------------------------------------------------------
xr1a   fb   n1a  vss  rhigh w=0.5u l=90u
xr1b   n1a  n1b  vss  rhigh w=0.5u l=90u
xr1c   n1b  ref  vss  rhigh w=0.5u l=90u

xr1d   fb   n1d  vss  rhigh w=0.5u l=90u
xr1e   n1d  n1e  vss  rhigh w=0.5u l=90u
xr1f   n1e  ref  vss  rhigh w=0.5u l=90u

xr1g   fb   n1g  vss  rhigh w=0.5u l=90u
xr1h   n1g  n1h  vss  rhigh w=0.5u l=90u
xr1i   n1h  ref  vss  rhigh w=0.5u l=90u

* ------------------------------------------------------------------------------
* bypass, 0.12 pF units
* ------------------------------------------------------------------------------
xc2    out  fb        cap_cmim w=9u  l=9u

xc1a   fb   ref       cap_cmim w=9u  l=9u
xc1b   fb   ref       cap_cmim w=9u  l=9u
xc1c   fb   ref       cap_cmim w=9u  l=9u
xc1d   fb   ref       cap_cmim w=9u  l=9u
xc1e   fb   ref       cap_cmim w=9u  l=9u
xc1f   fb   ref       cap_cmim w=9u  l=9u

* ------------------------------------------------------------------------------
* tester access, 100 kohm each
* ------------------------------------------------------------------------------
* The tester's probe card and meter hang on tout and tref, never on vout and
* vref. Above a few tens of kHz the loop then sees 100 kohm in place of up to
* 200 pF. The unit is the test divider's rppd unit, 390 squares in ten stripes.
xrtout out  tout vss  rppd  w=1u  l=37.86u b=9
xrtref ref  tref vss  rppd  w=1u  l=37.86u b=9

.ends sapdet_feedback
