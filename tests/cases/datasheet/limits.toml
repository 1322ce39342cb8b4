# Limits for the datasheet table cases
kind = "models"
kit = "sky130"

[[spec]]
name = "clip_current"
figure = "clip.peak_cm_ua"
max = 300
unit = "uA"

[[spec]]
name = "zcm"
figure = "zcm.zcm_kohm"
min = 20
unit = "kOhm"

[[spec]]
name = "offset_common_mode"
figure = "offset.vcm_v"
min = -0.5
max = 0.5
unit = "V"
samples = 3

[[spec]]
name = "model_clip"
figure = "model_clip.peak_cm_ua"
max = 300
unit = "uA"
