# ---------------------------------------------------------------------------
# char_corners_good.toml: three corners among other tables
# ---------------------------------------------------------------------------

kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "ss"        # slow corner
process = "ss"
vdd     = 1.6
temp    = 100

[[spec]]
name   = "hold_dp_mf_mfy"
min    = 0.9
about  = "ignored: not a corner"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.95
temp    = -40
