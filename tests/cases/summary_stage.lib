/* summary_stage.lib: a made-up two-cell library on a 3 x 3 grid, for
   tests/test_summary.tcl; no figure in it was simulated */

library (summary_stage) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (grid3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1");
    index_2 ("0.001, 0.005, 0.01");
  }

  cell (case_a) {
    area : 4.0;
    pin (CK) {
      direction : input;
      capacitance : 0.0025;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "CK";
      timing () {
        related_pin : "CK";
        timing_type : combinational_fall;
        cell_fall (grid3) {
          values ("0.500, 0.540, 0.600", \
                  "0.520, 0.580, 0.660", \
                  "0.550, 0.630, 0.730");
        }
        fall_transition (grid3) {
          values ("0.200, 0.240, 0.300", \
                  "0.220, 0.280, 0.360", \
                  "0.250, 0.330, 0.430");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : combinational_rise;
        cell_rise (grid3) {
          values ("0.100, 0.140, 0.200", \
                  "0.120, 0.180, 0.260", \
                  "0.150, 0.230, 0.330");
        }
        rise_transition (grid3) {
          values ("0.020, 0.040, 0.070", \
                  "0.030, 0.050, 0.080", \
                  "0.040, 0.060, 0.090");
        }
      }
    }
  }

  cell (case_b) {
    area : 3.0;
    pin (CI) {
      direction : input;
      capacitance : 0.0012;
      rise_capacitance : 0.001;
      fall_capacitance : 0.0014;
    }
    pin (CO) {
      direction : output;
      function : "CI";
      timing () {
        related_pin : "CI";
        timing_type : combinational_rise;
        cell_rise (grid3) {
          values ("0.050, 0.070, 0.100", \
                  "0.060, 0.085, 0.120", \
                  "0.080, 0.110, 0.150");
        }
        rise_transition (grid3) {
          values ("0.015, 0.030, 0.050", \
                  "0.025, 0.040, 0.060", \
                  "0.035, 0.050, 0.070");
        }
      }
    }
  }
}
