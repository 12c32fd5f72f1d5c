# The li1 and met1 tracks of the access cases' tracks.info as make_tracks lines

make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -y_pitch 0.37 -y_offset 0.185 -x_pitch 0.37 -x_offset 0.185
