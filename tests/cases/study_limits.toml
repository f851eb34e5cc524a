# ---------------------------------------------------------------------------
# study_limits.toml: limit rows with good and bad parameters
# ---------------------------------------------------------------------------
# A made-up test input, not the limits of the datapath slices.

kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25

# No parameters, followed by a row that has them
[[spec]]
name   = "plain_row"
figure = "hold.plain"
min    = 0.9
unit   = "VDD"

[[spec]]
name   = "hold_row"
figure = "hold.made_up"
min    = 0.9
at     = {temp = 85, noise = 0.25}
unit   = "VDD"

[[spec]]
name   = "garbled_row"
figure = "hold.garbled"
min    = 0.9
at     = {temp = 85, noise = abc}
unit   = "VDD"

# No parameters, last in the file
[[spec]]
name   = "last_row"
figure = "hold.last"
min    = 0.9
unit   = "VDD"
