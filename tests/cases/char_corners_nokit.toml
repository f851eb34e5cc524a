# ---------------------------------------------------------------------------
# char_corners_nokit.toml: a process that the kit does not have
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "nokit"
vdd     = 1.8
temp    = 25
