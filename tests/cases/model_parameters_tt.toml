# Block model parameters at tt for the sequencer bench
# Copied from the figures that the model bench printed at tt
# (signoff sim signoff/puf.toml model --corner tt, 2026-12-22, 20 mismatch samples).

cell_sigma_mv = 22.39
sa_mean_mv = -0.27
sa_sigma_mv = 1.61
step_mv = 1.0005
enroll_noise_mv = 0.488
cell_tempco_uv_per_k = 14.96

[read_noise_mv]
"-40" = 0.446
"27" = 0.488
"110" = 0.512

[cell_shift_mv]
"-40" = [0.0, 0.126]
"27" = [0.0, 0.053]
"110" = [0.0, 0.153]

[sa_shift_mv]
"-40" = [0.006, 0.187]
"27" = [0.006, 0.035]
"110" = [-0.041, 0.216]
