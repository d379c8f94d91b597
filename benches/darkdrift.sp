sapdet darkdrift bench
* ==============================================================================
* darkdrift.sp                         dark offset left after a 27 C trim
* ==============================================================================
* The loop subtracts one dark reading taken at wafer sort (27 C). What moves
* from there by 0 and 100 C is an error of the power estimate.

.param vdd=1.2 tm0v=0 tm1v=0 tinv=0.35

.include ../cells/sapdet.sp
.include pins.inc

rrf    rfin  0     50
xdut   rfin vout vref tout tref tin iref tm0 tm1 vdd 0   sapdet

.control
set num_threads=1
let dark = vector(3)
let index = 0
foreach celsius 27 0 100
  option temp=$celsius
  op
  let dark[index] = (v(vout) - v(vref))/10
  let index = index + 1
  destroy all
end
let cold = 1e6*(dark[1] - dark[0])
let hot = 1e6*(dark[2] - dark[0])
let trimmed = 1e6*dark[0]
let worst = cold
if abs(hot) > abs(cold)
  let worst = hot
end
echo dark_27c_uv = $&trimmed
echo residue_0c_uv = $&cold
echo residue_100c_uv = $&hot
echo residue_uv = $&worst
.endc

.end
