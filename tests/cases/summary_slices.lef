# ---------------------------------------------------------------------------
# summary_slices.lef: made-up macros for tests/test_summary.tcl
# ---------------------------------------------------------------------------
VERSION 5.7 ;
MACRO case_slice_wide
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.20 BY 4.08 ;
  SITE dp12t ;
END case_slice_wide
MACRO case_slice
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.52 BY 4.08 ;
  SITE dp12t ;
END case_slice
MACRO case_nosize
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE dp12t ;
END case_nosize
MACRO case_badsize
  CLASS CORE ;
  SIZE 5.52 4.08 ;
END case_badsize
END LIBRARY
