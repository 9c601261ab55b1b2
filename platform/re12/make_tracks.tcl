# Routing tracks on the kit's hd pitches; the 4.08 um row is twelve met1 tracks
# Vertical met1 tracks sit on the site centres, the access grid that every re12 pin reaches, and
# not on the kit's 0.34 um pitch, which would put each placement on another offset. The offsets
# count from the die origin, so a block's core must start on a whole number of sites.
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
