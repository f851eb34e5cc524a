cellname case_wide ties {16.610
