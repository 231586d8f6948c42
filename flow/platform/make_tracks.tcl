# li1 and met1 have tracks in both directions, as in the cell template
make_tracks li1 \
  -x_offset $::env(XL_LI_TRACK_OFFSET) -x_pitch $::env(XL_LI_TRACK_PITCH) \
  -y_offset $::env(XL_H_TRACK_OFFSET) -y_pitch $::env(XL_TRACK)
make_tracks met1 \
  -x_offset $::env(XL_M1_V_TRACK_OFFSET) -x_pitch $::env(XL_M1_V_TRACK_PITCH) \
  -y_offset $::env(XL_H_TRACK_OFFSET) -y_pitch $::env(XL_TRACK)
make_tracks met2 \
  -x_offset $::env(XL_LI_TRACK_OFFSET) -x_pitch $::env(XL_LI_TRACK_PITCH) \
  -y_offset $::env(XL_LI_TRACK_OFFSET) -y_pitch $::env(XL_LI_TRACK_PITCH)

# met3 and up keep the pitch and offset of the technology LEF
make_tracks met3
make_tracks met4
make_tracks met5
