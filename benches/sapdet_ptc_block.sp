sapdet_ptc block bench
* ==============================================================================
* sapdet_ptc_block.sp                  input reflection of the drawn PTC block
* ==============================================================================

.param vdd=1.2

.include ../cells/sapdet_lines.sp
.include ../cells/sapdet_ptc.sp
.include ../cells/sapdet_detector.sp
.include ../cells/sapdet_bias.sp

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsup   vdd   0     {vdd}

* reference current sunk by the chip's bias generator
iiref  iref  0     10u
rref   iref  0     10meg
ciref  iref  0     1p

* ------------------------------------------------------------------------------
* Port and blocks
* ------------------------------------------------------------------------------

* port of 50 ohm; with 2 V behind it the incident wave at rfin is 1 V
vport  rfs   0     dc 0 ac 2
rport  rfs   rfin  50

xlines rfin  rfn   ptcn  ptcr 0              sapdet_lines
xptc   rfn   ptcn  ptcr  0                   sapdet_ptc
xdet   rfn   det   rep   0                   sapdet_detector
xbias  iref  det   rep   ptcr vdd 0          sapdet_bias

.control
set num_threads=1
ac lin 41 40.5g 42.5g
let reflection = db(v(rfin) - 1)
let worst = vecmax(reflection)
echo s11_db = $&worst
.endc

.end
