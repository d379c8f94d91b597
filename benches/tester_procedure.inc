* ==============================================================================
* tester_procedure.inc                 wafer-sort levels, timing and windows
* ==============================================================================
* The tester bench runs the sequence with these values, and the tester noise
* bench's reading (models/tester_noise.py) judges each window against the
* noise of its reading.

* ------------------------------------------------------------------------------
* Levels and timing
* ------------------------------------------------------------------------------

* tin levels in gain mode, 100 mV apart
.param tin1       = 0.30
.param tin2       = 0.40
.param tin3       = 0.50

* waits before a reading, and each reading's average
.param tpowerup   = 400u
.param twait      = 300u
.param taverage   = 1m

* The tip resistors charge the card's 200 pF through 1.1 Mohm (220 us), so
* the reading behind them waits for 1e-5 of its level.
.param ttip       = 3m

* ------------------------------------------------------------------------------
* Probe card
* ------------------------------------------------------------------------------
* 1 Mohm in series with each access needle, bypassed by a relay, and the
* meter's least input resistance

.param rtip       = 1meg
.param rbound     = 100meg

* ------------------------------------------------------------------------------
* Windows
* ------------------------------------------------------------------------------

* offset mode, tout - tref about zero (the specification's 4.5 mV)
.param offset_window = 45m

* gain mode, each gain within 2% of the design, the two within 0.4% of
* each other, relative
.param gain_nominal  = 9.94
.param gain_window   = 0.02
.param agree_window  = 0.004

* meter check, the reading behind the tip resistor over the bypassed one
.param ratio_floor   = 0.98965

* normal mode, tout - tref about zero
.param dark_window   = 0.1
