# ---------------------------------------------------------------------------
# char_corners_no_vdd.toml: the second corner gives no supply
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
temp    = 100
