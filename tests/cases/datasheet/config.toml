include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "clip_overrange_swing"
figure = "clip_overrange.outp_peak_v"
min = 3.9
unit = "V"
out_of_reach = ["a.md", "b.md", "c.md"]

[[spec]]
name = "noise"
figure = "noise.vod_noise_nv"
max = 60
unit = "nV/rtHz"
stretch = true
