# ----------------------------------------------------------------------------
# datasheet_demo.toml  Small configuration for the datasheet tests
# ----------------------------------------------------------------------------

include = "signoff/demo.limits.toml"

[[bench]]
name = "access"
deck = "bench/access.sp"

[[spec]]
name    = "word_line_lag"
figure  = "access.wl_lag_ps"
max     = 0
unit    = "ps"
about   = "Farthest word line's rise after the replica's"
corners = ["tt"]
reason  = "a load mismatch shows at the typical corner"
