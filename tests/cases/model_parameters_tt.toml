# Block model parameters at tt for the sequencer bench
# Copied from the figures that the model bench printed at tt in the clean-clone
# sign-off run of 2026-12-22 (commit 58e0dd0, 16 mismatch samples).

cell_sigma_mv = 18.965
sa_mean_mv = -0.484
sa_sigma_mv = 1.480
step_mv = 1.0005
enroll_noise_mv = 0.488
cell_tempco_uv_per_k = 12.67

[read_noise_mv]
"-40" = 0.446
"27" = 0.488
"110" = 0.512

[cell_shift_mv]
"-40" = [-0.016, 0.128]
"27" = [0.000, 0.000]
"110" = [0.035, 0.150]

[sa_shift_mv]
"-40" = [0.031, 0.174]
"27" = [0.000, 0.000]
"110" = [-0.082, 0.202]
