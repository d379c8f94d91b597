* ==============================================================================
* sapdet_bias.sp                       PMOS mirror bank from one reference
* ==============================================================================
* Unit device: sg13_lv_pmos w=2u l=1u, one finger, 1 uA at the 10 uA reference.
* Long L keeps the mirror ratio within a percent over the supply range.
* vss carries only the substrate ties around the bank.

.subckt sapdet_bias pbias idet irep iptc vdd vss

* reference diode, 10 units
xref   pbias pbias vdd vdd  sg13_lv_pmos w=20u  l=1u ng=10

* detector, 6 units, 3 uA for each detector finger
xdet   idet  pbias vdd vdd  sg13_lv_pmos w=12u  l=1u ng=6

* replica, 48 units, eight detector units at eight times the current
xrep   irep  pbias vdd vdd  sg13_lv_pmos w=96u  l=1u ng=48

* PTC diode, 70 units
xptc   iptc  pbias vdd vdd  sg13_lv_pmos w=140u l=1u ng=70

.ends sapdet_bias
