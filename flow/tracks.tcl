# The kit's own tracks could not be used. The platform's make_tracks.tcl puts the horizontal layers (Metal1,
# Metal3) on a 0.48 um pitch in y and the vertical ones (Metal2, Metal4) on 0.42 um in x, the reverse of the
# pitches in the kit's technology LEF and of the cells' 0.48 by 3.78 um site. The stock flow with this
# configuration but without MAKE_TRACKS (seed 7, 2 cores, on a shared machine at a load of 4 to 6) held three
# Metal3 violations, two shorts and a spacing, from the 3rd to the 26th detailed routing iteration and routed
# clean only at the 27th. Detailed routing took 19.2 minutes against 1.6 with the tracks below, and the whole
# flow 22.6 minutes against 3.5, with slack within 0.01 ns, which the sign-off's time budget cannot carry.

# SIGNAL LAYERS
# One pitch in x and one in y on every signal layer, so that the tracks fall on the cells' pins.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# TOP METALS
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
