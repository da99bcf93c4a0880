# Routing tracks for the cideq tall template (row 5.04 = 12 x 0.42, site 0.48).
# Metal1 horizontal on the cell's M1 tracks (y = k*0.42), Metal2 vertical through
# the middle of every site (x = 0.24 + k*0.48), so each signal pin's
# M1-track x M2-track crossing is an on-grid access point.  The core origin is a
# multiple of 0.48 in x and 0.42 in y (config.mk), so cell and die grids agree.
# Higher layers as in the tech LEF (pitch/offset of sg13g2_tech.lef).
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
