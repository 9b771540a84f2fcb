* channel rig: the rig of rig_channel.spice with the nominal gain code 9 on static pins
.include benches/lib/rig_channel.spice
.param gain = 9

* gain code: tail (code + 1) x iref
vg0 g0 0 {vdd*(gain - 2*floor(gain/2))}
vg1 g1 0 {vdd*(floor(gain/2) - 2*floor(gain/4))}
vg2 g2 0 {vdd*(floor(gain/4) - 2*floor(gain/8))}
vg3 g3 0 {vdd*floor(gain/8)}
