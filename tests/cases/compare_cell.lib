/* compare_cell.lib: a made-up dp_carry library on a 2 x 2 grid, for
   tests/test_compare.tcl; no figure in it was simulated */

library (compare_cell) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;

  lu_table_template (delay_grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0531329, 0.122474");
    index_2 ("0.0033953, 0.00884774");
  }
  power_lut_template (energy_grid) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0531329, 0.122474");
    index_2 ("0.0033953, 0.00884774");
  }

  cell (dp_carry) {
    leakage_power () {
      when : "!MFZ & !MFZ_N & !MFY & !MFY_N & !CI & !CI_N & CK";
      value : 0.85;
    }
    leakage_power () {
      when : "MFZ & !MFZ_N & !MFY & MFY_N & !CI & CI_N & CK";
      value : 0.864;
    }
    pin (MFZ) {
      direction : input;
      internal_power () {
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.0006"); }
      }
    }
    pin (MFZ_N) { direction : input; }
    pin (MFY) { direction : input; }
    pin (MFY_N) { direction : input; }
    pin (CI) { direction : input; }
    pin (CI_N) { direction : input; }
    pin (CK) {
      direction : input;
      internal_power () {
        rise_power (scalar) { values ("-0.002"); }
        fall_power (scalar) { values ("0.0186"); }
      }
    }
    pin (CO) {
      direction : output;
      timing () {
        related_pin : "CK";
        cell_rise (delay_grid) {
          values ("0.1527, 0.19", "0.18, 0.22");
        }
        rise_transition (delay_grid) {
          values ("0.087, 0.138", "0.088, 0.139");
        }
        cell_fall (delay_grid) {
          values ("0.1286, 0.146", "0.156, 0.174");
        }
        fall_transition (delay_grid) {
          values ("0.044, 0.061", "0.045, 0.062");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0259, 0.0278", "0.025, 0.027");
        }
        fall_power (energy_grid) {
          values ("0.0246, 0.0245", "0.0244, 0.0243");
        }
      }
      timing () {
        related_pin : "MFZ";
        cell_rise (delay_grid) {
          values ("0.09, 0.12", "0.1, 0.13");
        }
      }
      internal_power () {
        related_pin : "MFZ";
        rise_power (energy_grid) {
          values ("0.0264, 0.0283", "0.0261, 0.0280");
        }
      }
    }
  }
}
