# ---------------------------------------------------------------------------
# fp_edge_past_left.fp: tie-distance case of the floorplan tests
# ---------------------------------------------------------------------------

design  case
netlist case.v
margin  0.46 0.00

row case_tie case_tie
row case_edge30 case_tie case_edge29
