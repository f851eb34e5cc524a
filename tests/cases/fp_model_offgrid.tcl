cellname case_wide portlist {} portinfo {} functions {} ties {16.612}
