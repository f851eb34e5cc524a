/* summary_cells.lib: a made-up library of slices on a 2 x 2 grid whose
   first point is the datasheet's, for tests/test_summary.tcl; no figure
   in it was simulated */

library (summary_cells) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  lu_table_template (grid2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0531329, 0.2");
    index_2 ("0.0033953, 0.02");
  }

  cell (case_gate) {
    area : 8.0;
    leakage_power () {
      when : "!A & !B & !CK";
      value : 0.75;
    }
    leakage_power () {
      when : "A & B & CK";
      value : 2.125;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001374;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00452;
    }
    pin (Z) {
      direction : output;
      function : "A & B";
      timing () {
        related_pin : "CK";
        timing_type : combinational;
        cell_rise (grid2) {
          values ("0.2100, 0.3000", \
                  "0.2500, 0.3400");
        }
        rise_transition (grid2) {
          values ("0.0800, 0.1500", \
                  "0.1000, 0.1700");
        }
        cell_fall (grid2) {
          values ("0.1200, 0.1800", \
                  "0.1400, 0.2000");
        }
        fall_transition (grid2) {
          values ("0.0400, 0.4700", \
                  "0.0500, 0.0900");
        }
      }
    }
    pin (Z_N) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "CK";
        timing_type : combinational;
        cell_rise (grid2) {
          values ("0.2300, 0.3100", \
                  "0.2600, 0.3500");
        }
        rise_transition (grid2) {
          values ("0.0850, 0.1550", \
                  "0.1050, 0.1750");
        }
        cell_fall (grid2) {
          values ("0.1300, 0.1900", \
                  "0.1500, 0.2100");
        }
        fall_transition (grid2) {
          values ("0.0450, 0.0750", \
                  "0.0550, 0.0950");
        }
      }
    }
  }

  cell (case_sum) {
    area : 6.0;
    leakage_power () {
      when : "!D & !CK";
      value : 0.5;
    }
    leakage_power () {
      when : "D & CK";
      value : 1.25;
    }
    pin (D) {
      direction : input;
      capacitance : 0.00141;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00388;
    }
    pin (S) {
      direction : output;
      function : "D";
      timing () {
        related_pin : "CK";
        timing_type : combinational;
        cell_rise (grid2) {
          values ("0.1600, 0.2400", \
                  "0.1900, 0.2700");
        }
        rise_transition (grid2) {
          values ("0.0700, 0.1300", \
                  "0.0900, 0.1600");
        }
        cell_fall (grid2) {
          values ("0.1100, 0.1700", \
                  "0.1300, 0.1950");
        }
        fall_transition (grid2) {
          values ("0.0350, 0.0650", \
                  "0.0450, 0.0850");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational_rise;
        cell_rise (grid2) {
          values ("0.1450, 0.2250", \
                  "0.1750, 0.2550");
        }
        rise_transition (grid2) {
          values ("0.0750, 0.1400", \
                  "0.0950, 0.5200");
        }
      }
    }
  }

  cell (case_tap) {
    area : 1.0;
  }
}
