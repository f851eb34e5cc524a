# ===========================================================================
# fp_slices.lef: slices of chosen widths for the tie-distance tests
# ===========================================================================
VERSION 5.7 ;
MACRO case_tie
  CLASS CORE WELLTAP ;
  SIZE 0.920 BY 4.080 ;
  SITE dp12t ;
END case_tie
MACRO case_gap58
  CLASS CORE ;
  SIZE 26.680 BY 4.080 ;
  SITE dp12t ;
END case_gap58
MACRO case_gap59
  CLASS CORE ;
  SIZE 27.140 BY 4.080 ;
  SITE dp12t ;
END case_gap59
MACRO case_edge29
  CLASS CORE ;
  SIZE 13.340 BY 4.080 ;
  SITE dp12t ;
END case_edge29
MACRO case_edge30
  CLASS CORE ;
  SIZE 13.800 BY 4.080 ;
  SITE dp12t ;
END case_edge30
MACRO case_wide
  CLASS CORE ;
  SIZE 33.580 BY 4.080 ;
  SITE dp12t ;
END case_wide
MACRO case_tall
  CLASS CORE ;
  SIZE 0.920 BY 8.160 ;
  SITE dp12t ;
END case_tall
END LIBRARY
