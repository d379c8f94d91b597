known clip for the range reading
* ==============================================================================
* known_clip.sp                        readout that clips at a known shift
* ==============================================================================
* The detector falls by the swept current in volts per amp, and the output
* follows ten times the fall up to the clip, then holds. The test puts the
* clip and the range bench's own reading in place of the capital words.

isweep 0     sweep 0
rsweep sweep 0     1
bdet   det   0     v = 0.3 - v(sweep)
bout   out   0     v = 0.02 - 10*min(v(sweep), CLIP)

.control
dc isweep 0 60m 0.25m
let detector = v(det)
let readout = v(out)
READING
.endc

.end
