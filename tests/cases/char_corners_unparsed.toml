# ---------------------------------------------------------------------------
# char_corners_unparsed.toml: a line inside a corner that is no key
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     1.8
temp    = 25
