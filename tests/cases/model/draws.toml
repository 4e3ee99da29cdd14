# ----------------------------------------------------------------------------
# draws.toml   Draw spreads of round values for the model tests
# ----------------------------------------------------------------------------

[offset]
sigma    = 0.0007
mean     = 0.0003

[drift]
sigma    = 3e-07
curve    = -0.003
fraction = -8e-05

[step]
sigma    = 0.02
bits     = [0.012, 0.009, 0.0064, 0.0049, 0.0035, 0.0026, 0.0017]
