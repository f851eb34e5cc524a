# ---------------------------------------------------------------------------
# study_bounds.toml: limit rows with good, missing and garbled bounds
# ---------------------------------------------------------------------------
# A made-up test input, not the limits of the datapath slices.

kind = "cells"

[[spec]]
name   = "bound_row"
figure = "hold.made_up"
min    = 0.85
at     = {temp = 85, noise = 0.25}
unit   = "VDD"

[[spec]]
name   = "garbled_bound"
figure = "hold.garbled"
min    = 0.9x
at     = {temp = 85, noise = 0.25}
unit   = "VDD"

# No bound, last in the file
[[spec]]
name   = "no_bound"
figure = "hold.none"
at     = {temp = 85, noise = 0.25}
unit   = "VDD"
