# Routing tracks. The row is 4.08 um = 12 x 0.34 um, so with the core origin on a multiple
# of 0.34 um (y) and 0.46 um (x) the horizontal li1/met1 tracks sit at 0.17 + k*0.34 um from
# every row edge, upright or flipped, and the li1 x tracks on the cells' pin grid
# (0.23 + k*0.46 um). Pitches are the technology LEF's.
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
