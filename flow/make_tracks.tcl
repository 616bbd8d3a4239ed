# Routing tracks, written by flow/tracks.py from template/evf16.toml
# li1 and met1 follow the cells' pin tracks; the upper metals take pitch and
# offset from the technology LEF
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met2
make_tracks met3
make_tracks met4
make_tracks met5
