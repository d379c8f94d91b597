sapdet_ptc block bench
* ==============================================================================
* sapdet_ptc_block.sp                  41 GHz resistance of the drawn PTC block
* ==============================================================================
* The PTC block's admittance is read at its own rfn port, on its bias from
* the bias bank and with its line to ptcr, at 27 and 100 C on the corner's
* process and supply. The reference holds 10 uA at both, so the rise is the
* block's own and not the pin's.

.param vdd=1.2

.include ../cells/sapdet_lines.sp
.include ../cells/sapdet_ptc.sp
.include ../cells/sapdet_detector.sp
.include ../cells/sapdet_bias.sp
.include ../cells/sapdet_supply.sp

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

* port of 50 ohm; 2 V behind it makes 10 mW available
vport  rfs   0     dc 0 ac 2
rport  rfs   rfin  50

xlines rfin  rfn   ptcn  ptcr 0              sapdet_lines
xptc   rfp   ptcn  ptcr  0                   sapdet_ptc
xdet   rfn   det   rep   0                   sapdet_detector
xbias  iref  det   rep   iptc vdd 0          sapdet_bias
xsup   vdd   vddq  iref 0                     sapdet_supply

* ammeters on the PTC block's rfn port and its bias
vrfp   rfn   rfp   0
viptc  iptc  ptcr  0

.control
set num_threads=1
* readings kept in the constant plot, which outlives each analysis
let resistance = vector(2)
let transfer = vector(2)
let current = vector(2)
let index = 0
foreach celsius 27 100
  option temp=$celsius
  op
  let current[index] = 1e6*i(viptc)
  ac lin 1 41g 41g
  let admittance = i(vrfp)/v(rfn)
  let resistance[index] = 1/real(admittance)
  let transfer[index] = mag(v(rfn))^2/0.01
  let index = index + 1
  destroy all
end

let r27 = resistance[0]
let r100 = resistance[1]
let rise = 100*(r100/r27 - 1)
let node_rise = 100*(transfer[1]/transfer[0] - 1)
let node27 = transfer[0]
let i27 = current[0]
let i100 = current[1]
echo ptc_r27_ohm = $&r27
echo ptc_r100_ohm = $&r100
echo iptc_27c_ua = $&i27
echo iptc_100c_ua = $&i100
echo node_27c_v2_per_w = $&node27
echo node_rise_pct = $&node_rise
echo ptc_rise_pct = $&rise
.endc

.end
