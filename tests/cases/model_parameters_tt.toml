# Block model parameters at tt for the sequencer bench
# Taken from the tt figures of the offsets and noise benches in the sign-off run of 2026-12-22
# (cell sigma 20.8 mV, sense amplifier sigma 1.56 mV, noise 0.49 mV) with a 1.0 mV step.

cell_sigma_mv = 20.8
sa_mean_mv = 0.0
sa_sigma_mv = 1.56
step_mv = 1.0
enroll_noise_mv = 0.49
cell_tempco_uv_per_k = 13.9

[read_noise_mv]
"-40" = 0.46
"27" = 0.49
"110" = 0.51

[cell_shift_mv]
"-40" = [0.0, 0.1]
"27" = [0.0, 0.0]
"110" = [0.0, 0.1]

[sa_shift_mv]
"-40" = [0.0, 0.21]
"27" = [0.0, 0.0]
"110" = [0.0, 0.21]
