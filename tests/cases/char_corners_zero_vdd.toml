# ---------------------------------------------------------------------------
# char_corners_zero_vdd.toml: a corner at 0 V
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0
temp    = 25
