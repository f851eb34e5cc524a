/* datapath_tt.lib: datapath slices at tt,
   written by char/char.tcl from the extracted netlists; do not edit */

library (datapath_tt) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);

  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;

  lu_table_template (delay_grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815");
  }
  power_lut_template (energy_grid) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815");
  }

  cell (dp_carry) {
    area : 60.0576;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    cell_leakage_power : 0.84241;
    leakage_power () {
      when : "!MFZ & !MFZ_N & !MFY & !MFY_N & !CI & !CI_N & !CK";
      value : 0.780287;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!MFZ & !MFZ_N & !MFY & !MFY_N & !CI & !CI_N & CK";
      value : 0.851789;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "MFZ & !MFZ_N & !MFY & MFY_N & !CI & CI_N & CK";
      value : 0.864499;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!MFZ & MFZ_N & !MFY & MFY_N & CI & !CI_N & CK";
      value : 0.873067;
      related_pg_pin : VPWR;
    }
    pin (MFZ) {
      direction : input;
      capacitance : 0.00141865;
      rise_capacitance : 0.00152202;
      fall_capacitance : 0.00131528;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.00057382"); }
      }
    }
    pin (MFZ_N) {
      direction : input;
      capacitance : 0.00144304;
      rise_capacitance : 0.00155308;
      fall_capacitance : 0.00133299;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.00288324"); }
        fall_power (scalar) { values ("0.000895304"); }
      }
    }
    pin (MFY) {
      direction : input;
      capacitance : 0.00136647;
      rise_capacitance : 0.00142751;
      fall_capacitance : 0.00130544;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000161272"); }
        fall_power (scalar) { values ("0.000117213"); }
      }
    }
    pin (MFY_N) {
      direction : input;
      capacitance : 0.00138406;
      rise_capacitance : 0.00145311;
      fall_capacitance : 0.001315;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000225512"); }
        fall_power (scalar) { values ("0.0002308"); }
      }
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00144039;
      rise_capacitance : 0.00155304;
      fall_capacitance : 0.00132773;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.00089504"); }
        fall_power (scalar) { values ("0.000847215"); }
      }
    }
    pin (CI_N) {
      direction : input;
      capacitance : 0.00137238;
      rise_capacitance : 0.00143299;
      fall_capacitance : 0.00131177;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000151941"); }
        fall_power (scalar) { values ("0.000153011"); }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00664069;
      rise_capacitance : 0.006621;
      fall_capacitance : 0.00666039;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00199683"); }
        fall_power (scalar) { values ("0.0186143"); }
      }
    }
    pin (CO) {
      direction : output;
      function : "CK & (MFZ | (CI & MFY))";
      max_capacitance : 0.0600815;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_grid) {
          values ("0.114699, 0.120591, 0.135617, 0.172892, 0.26593, 0.50529", \
                  "0.119814, 0.125785, 0.140705, 0.178, 0.271227, 0.510794", \
                  "0.131877, 0.137745, 0.152709, 0.189883, 0.283554, 0.523477", \
                  "0.159838, 0.165561, 0.180312, 0.217226, 0.31119, 0.552243", \
                  "0.214771, 0.220557, 0.235417, 0.272365, 0.366241, 0.608205", \
                  "0.303811, 0.31028, 0.325861, 0.363462, 0.457002, 0.699081", \
                  "0.447147, 0.45451, 0.471995, 0.512262, 0.607318, 0.849862");
        }
        rise_transition (delay_grid) {
          values ("0.0597015, 0.0673058, 0.0868131, 0.138201, 0.272879, 0.6276", \
                  "0.0597158, 0.0673722, 0.0867591, 0.137901, 0.273053, 0.627623", \
                  "0.060064, 0.0674275, 0.0870363, 0.137853, 0.273069, 0.627692", \
                  "0.060383, 0.0675737, 0.0870396, 0.137844, 0.27307, 0.627593", \
                  "0.0638948, 0.0707412, 0.0894758, 0.139771, 0.273223, 0.627682", \
                  "0.0732049, 0.0798752, 0.0977592, 0.14433, 0.274631, 0.628037", \
                  "0.0893873, 0.0956865, 0.112007, 0.155528, 0.280033, 0.628933");
        }
        cell_fall (delay_grid) {
          values ("0.101137, 0.104423, 0.111815, 0.128899, 0.167063, 0.254614", \
                  "0.106079, 0.109485, 0.116893, 0.133941, 0.172028, 0.259744", \
                  "0.117603, 0.121057, 0.128616, 0.145823, 0.183936, 0.271889", \
                  "0.1453, 0.148725, 0.156337, 0.173805, 0.212263, 0.300363", \
                  "0.199176, 0.202846, 0.211153, 0.229815, 0.269297, 0.358013", \
                  "0.266208, 0.27099, 0.281538, 0.304153, 0.348687, 0.43998", \
                  "0.31069, 0.317204, 0.3314, 0.362015, 0.41797, 0.51757");
        }
        fall_transition (delay_grid) {
          values ("0.0344213, 0.0371228, 0.0440282, 0.0608577, 0.102981, 0.214317", \
                  "0.0344673, 0.0370835, 0.0438064, 0.0605779, 0.102911, 0.214283", \
                  "0.0341063, 0.0368073, 0.0440578, 0.060923, 0.102455, 0.213989", \
                  "0.0348036, 0.0369592, 0.0437964, 0.0605895, 0.102687, 0.214174", \
                  "0.0409323, 0.0431687, 0.0489052, 0.064888, 0.105282, 0.215006", \
                  "0.0567221, 0.0589319, 0.0643195, 0.0801252, 0.11663, 0.220795", \
                  "0.0858943, 0.0891871, 0.0950435, 0.11114, 0.145926, 0.239996");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0255288, 0.0258025, 0.0267027, 0.0286735, 0.0327261, 0.0420728", \
                  "0.0252534, 0.0255201, 0.0264328, 0.0284081, 0.0325111, 0.0419408", \
                  "0.0247656, 0.0250515, 0.0258677, 0.0278275, 0.0320041, 0.0415588", \
                  "0.0240496, 0.0242979, 0.0250261, 0.0269452, 0.0312761, 0.0412468", \
                  "0.0239462, 0.0241171, 0.0247929, 0.0265839, 0.0309361, 0.0412908", \
                  "0.0258044, 0.0260187, 0.02664, 0.0284005, 0.0325941, 0.0430588", \
                  "0.031833, 0.0320417, 0.0325999, 0.0342408, 0.0383341, 0.0486678");
        }
        fall_power (energy_grid) {
          values ("0.0248667, 0.0249363, 0.0249274, 0.0247935, 0.0244929, 0.0056716", \
                  "0.0246647, 0.0246778, 0.0247454, 0.0246266, 0.0243256, 0.0054582", \
                  "0.0243988, 0.0245272, 0.0245946, 0.0245577, 0.0242268, 0.0052414", \
                  "0.0242363, 0.0243018, 0.0243974, 0.0244627, 0.0242441, 0.0049531", \
                  "0.024068, 0.0241412, 0.0241945, 0.0244001, 0.0245193, 0.0045637", \
                  "0.0244864, 0.0245761, 0.0246548, 0.0248456, 0.0249802, 0.0029483", \
                  "0.0268352, 0.0266997, 0.0265906, 0.0264776, 0.0264245, -0.0009939");
        }
      }
      timing () {
        related_pin : "MFZ";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0891362, 0.0948228, 0.109255, 0.145932, 0.238941, 0.478662", \
                  "0.094028, 0.0996074, 0.113909, 0.150547, 0.243709, 0.483576", \
                  "0.105248, 0.110754, 0.125118, 0.161687, 0.255157, 0.495304", \
                  "0.129628, 0.134931, 0.149055, 0.18538, 0.27861, 0.519264", \
                  "0.169788, 0.175409, 0.189831, 0.225873, 0.318753, 0.559121", \
                  "0.226379, 0.23247, 0.247779, 0.28469, 0.376845, 0.617187", \
                  "0.300958, 0.308026, 0.325335, 0.364548, 0.457496, 0.697829");
        }
        rise_transition (delay_grid) {
          values ("0.0556386, 0.0631729, 0.0830843, 0.135498, 0.271048, 0.625687", \
                  "0.0556699, 0.0632725, 0.0831324, 0.135671, 0.271206, 0.625697", \
                  "0.0557266, 0.0632789, 0.0833422, 0.135343, 0.271226, 0.625715", \
                  "0.0564493, 0.0638688, 0.0833539, 0.135632, 0.270973, 0.625777", \
                  "0.0614995, 0.0686126, 0.0866142, 0.136713, 0.271411, 0.625753", \
                  "0.0716053, 0.0780084, 0.0947561, 0.142005, 0.272749, 0.626166", \
                  "0.0886479, 0.0941277, 0.110349, 0.152189, 0.276355, 0.627049");
        }
      }
      internal_power () {
        related_pin : "MFZ";
        rise_power (energy_grid) {
          values ("0.0257564, 0.0258948, 0.0264319, 0.0280483, 0.0318182, 0.0409119", \
                  "0.0257512, 0.0258491, 0.0263798, 0.0279824, 0.0318022, 0.0409359", \
                  "0.0258553, 0.0259386, 0.0264273, 0.0279999, 0.0318712, 0.0410909", \
                  "0.0263348, 0.0263684, 0.0267741, 0.028271, 0.0320982, 0.0414719", \
                  "0.0277137, 0.0278049, 0.028112, 0.0293951, 0.0332412, 0.0426689", \
                  "0.0306922, 0.0307046, 0.0310477, 0.032417, 0.0360502, 0.0454719", \
                  "0.0367317, 0.0368, 0.0371234, 0.0383901, 0.0419712, 0.0512959");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.109204, 0.115158, 0.130072, 0.167495, 0.261639, 0.503063", \
                  "0.11371, 0.119685, 0.134552, 0.172066, 0.266226, 0.507562", \
                  "0.125154, 0.131043, 0.145903, 0.183155, 0.277237, 0.519012", \
                  "0.150329, 0.15612, 0.170792, 0.207701, 0.301489, 0.543343", \
                  "0.196374, 0.202306, 0.217288, 0.254244, 0.34752, 0.589182", \
                  "0.264883, 0.271193, 0.286674, 0.324224, 0.417279, 0.659125", \
                  "0.366051, 0.372967, 0.389871, 0.428876, 0.522393, 0.764052");
        }
        rise_transition (delay_grid) {
          values ("0.0601944, 0.067781, 0.0872327, 0.138057, 0.273137, 0.627693", \
                  "0.0602372, 0.067719, 0.0871623, 0.138412, 0.273078, 0.627636", \
                  "0.0600346, 0.067822, 0.0873638, 0.138393, 0.272951, 0.627696", \
                  "0.0609038, 0.0682381, 0.0875726, 0.138676, 0.273019, 0.62765", \
                  "0.0648543, 0.0713778, 0.0904556, 0.140145, 0.273348, 0.627668", \
                  "0.0727695, 0.0792233, 0.0968043, 0.144325, 0.275223, 0.628508", \
                  "0.0857521, 0.0920414, 0.108859, 0.152038, 0.277715, 0.629602");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_grid) {
          values ("0.0251324, 0.0252441, 0.0257973, 0.0275227, 0.0316412, 0.0412919", \
                  "0.025176, 0.0253348, 0.0258295, 0.0275268, 0.0316462, 0.0413079", \
                  "0.0254196, 0.0255526, 0.0260205, 0.0276536, 0.0317762, 0.0414929", \
                  "0.0259419, 0.0260068, 0.0264719, 0.0279663, 0.0319562, 0.0417599", \
                  "0.0275483, 0.0276311, 0.0279634, 0.0294135, 0.0332822, 0.0430969", \
                  "0.030967, 0.0310523, 0.0313943, 0.0327894, 0.0365082, 0.0462559", \
                  "0.0380392, 0.0381314, 0.0384842, 0.0396888, 0.0433252, 0.0529079");
        }
      }
      timing () {
        related_pin : "MFY";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.113166, 0.119124, 0.134073, 0.171469, 0.265491, 0.50687", \
                  "0.117655, 0.123602, 0.138572, 0.175807, 0.270016, 0.511445", \
                  "0.127519, 0.133485, 0.148459, 0.185924, 0.280014, 0.521577", \
                  "0.148642, 0.154435, 0.169167, 0.206368, 0.300241, 0.541936", \
                  "0.188886, 0.194732, 0.209742, 0.246789, 0.340534, 0.58226", \
                  "0.251027, 0.257407, 0.273285, 0.310793, 0.404266, 0.645745", \
                  "0.340308, 0.347106, 0.364121, 0.403466, 0.497513, 0.739326");
        }
        rise_transition (delay_grid) {
          values ("0.0602278, 0.0676492, 0.0871753, 0.138405, 0.273078, 0.627608", \
                  "0.0602575, 0.0677154, 0.0871239, 0.13845, 0.272996, 0.627592", \
                  "0.0602773, 0.0675964, 0.0872815, 0.138552, 0.273056, 0.627697", \
                  "0.0606183, 0.067923, 0.0873449, 0.138702, 0.272964, 0.62759", \
                  "0.0640661, 0.0710444, 0.0894143, 0.139287, 0.273381, 0.627622", \
                  "0.07128, 0.0777719, 0.0956861, 0.143403, 0.274755, 0.628064", \
                  "0.0839211, 0.0899033, 0.107407, 0.151642, 0.278025, 0.628992");
        }
      }
      internal_power () {
        related_pin : "MFY";
        rise_power (energy_grid) {
          values ("0.0261515, 0.0262982, 0.026816, 0.028435, 0.0324375, 0.0417832", \
                  "0.0261117, 0.0262258, 0.0267428, 0.028381, 0.0323835, 0.0417532", \
                  "0.0263282, 0.026431, 0.0269295, 0.0285468, 0.0325415, 0.0419422", \
                  "0.0266694, 0.0267504, 0.0271807, 0.0287086, 0.0326545, 0.0420882", \
                  "0.0277031, 0.027753, 0.0281083, 0.0295651, 0.0335165, 0.0430342", \
                  "0.0302721, 0.0303312, 0.0307946, 0.0321174, 0.0358125, 0.0453242", \
                  "0.0357808, 0.0358438, 0.0361757, 0.0374451, 0.0410885, 0.0505072");
        }
      }
    }
    pin (CO_N) {
      direction : output;
      function : "CK & (MFZ_N & (CI_N | MFY_N))";
      max_capacitance : 0.0600815;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_grid) {
          values ("0.117754, 0.123665, 0.138732, 0.176068, 0.269174, 0.508505", \
                  "0.122776, 0.128702, 0.143748, 0.18126, 0.274578, 0.513988", \
                  "0.134704, 0.140619, 0.155407, 0.192745, 0.286492, 0.52652", \
                  "0.162301, 0.168073, 0.182736, 0.219704, 0.313837, 0.555174", \
                  "0.217056, 0.222773, 0.237406, 0.274636, 0.368726, 0.610953", \
                  "0.305757, 0.311976, 0.327522, 0.364997, 0.4586, 0.700992", \
                  "0.44972, 0.457024, 0.473995, 0.513729, 0.608595, 0.851187");
        }
        rise_transition (delay_grid) {
          values ("0.0633206, 0.0707467, 0.0899052, 0.140566, 0.275487, 0.630298", \
                  "0.0626263, 0.0705292, 0.0899421, 0.140624, 0.27565, 0.630294", \
                  "0.0629323, 0.0709375, 0.0898661, 0.140592, 0.275441, 0.630189", \
                  "0.0631839, 0.0711841, 0.0897994, 0.140655, 0.275441, 0.630302", \
                  "0.0664621, 0.0735376, 0.0924803, 0.142247, 0.275988, 0.630288", \
                  "0.0759128, 0.082914, 0.100191, 0.146343, 0.277225, 0.630607", \
                  "0.0921499, 0.0988139, 0.1147, 0.157211, 0.282535, 0.631413");
        }
        cell_fall (delay_grid) {
          values ("0.103108, 0.106332, 0.114013, 0.131102, 0.169339, 0.256306", \
                  "0.108262, 0.111326, 0.119124, 0.136079, 0.174313, 0.261557", \
                  "0.11989, 0.123131, 0.130993, 0.148113, 0.186246, 0.273705", \
                  "0.147446, 0.150681, 0.158373, 0.175735, 0.214071, 0.301747", \
                  "0.201282, 0.204855, 0.213321, 0.231735, 0.27145, 0.359456", \
                  "0.268859, 0.273346, 0.283831, 0.306087, 0.350553, 0.440955", \
                  "0.314703, 0.320835, 0.334943, 0.364638, 0.420355, 0.518431");
        }
        fall_transition (delay_grid) {
          values ("0.03544, 0.0379509, 0.0453362, 0.0622203, 0.104051, 0.215329", \
                  "0.0354793, 0.0379215, 0.0451833, 0.0617209, 0.104196, 0.215428", \
                  "0.0355058, 0.038243, 0.0447072, 0.0617644, 0.103856, 0.215516", \
                  "0.0356775, 0.0382543, 0.045235, 0.0622413, 0.103625, 0.215535", \
                  "0.0424644, 0.0452068, 0.0502679, 0.0664761, 0.106613, 0.216301", \
                  "0.0590722, 0.0617379, 0.0664301, 0.0817129, 0.118522, 0.222433", \
                  "0.0896039, 0.0926741, 0.0984894, 0.113899, 0.148536, 0.242202");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.026824, 0.0271116, 0.0280382, 0.0300633, 0.0341051, 0.0435148", \
                  "0.0264901, 0.0268488, 0.0277353, 0.0297838, 0.0338681, 0.0432758", \
                  "0.0258952, 0.0262116, 0.0270424, 0.0290281, 0.0332471, 0.0428438", \
                  "0.02509, 0.0253958, 0.0261302, 0.0279519, 0.0324211, 0.0424638", \
                  "0.0248618, 0.0250222, 0.0257289, 0.0276305, 0.0320641, 0.0424918", \
                  "0.0264944, 0.0267567, 0.0274245, 0.0292634, 0.0335541, 0.0441808", \
                  "0.0326539, 0.0329135, 0.0334653, 0.0350642, 0.0392351, 0.0496948");
        }
        fall_power (energy_grid) {
          values ("0.0263879, 0.0264298, 0.0264948, 0.0263052, 0.0259805, 0.006489", \
                  "0.0262411, 0.0263035, 0.0263404, 0.0261645, 0.0258247, 0.0064321", \
                  "0.0260278, 0.0261137, 0.0261933, 0.0261284, 0.0258142, 0.006223", \
                  "0.0257428, 0.0258497, 0.0259669, 0.0260232, 0.0258444, 0.0059828", \
                  "0.0255505, 0.0256126, 0.0257212, 0.0260026, 0.0261262, 0.0055845", \
                  "0.0259775, 0.0260379, 0.0261567, 0.0263334, 0.0265315, 0.003943", \
                  "0.0283012, 0.0281795, 0.0280598, 0.0279717, 0.0279784, -0.0001164");
        }
      }
      timing () {
        related_pin : "MFZ_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.111179, 0.11716, 0.131988, 0.169356, 0.263711, 0.505193", \
                  "0.115881, 0.121684, 0.136449, 0.173913, 0.26823, 0.509871", \
                  "0.127004, 0.132765, 0.147534, 0.184825, 0.278996, 0.520947", \
                  "0.151402, 0.157262, 0.171872, 0.208833, 0.303, 0.545073", \
                  "0.195926, 0.201927, 0.216791, 0.253468, 0.347182, 0.588974", \
                  "0.260415, 0.266691, 0.281887, 0.318992, 0.412465, 0.654535", \
                  "0.35061, 0.357616, 0.374009, 0.412527, 0.505953, 0.747713");
        }
        rise_transition (delay_grid) {
          values ("0.0626782, 0.0704163, 0.0896183, 0.140392, 0.275543, 0.630272", \
                  "0.0632215, 0.0705764, 0.0900757, 0.140792, 0.27555, 0.630289", \
                  "0.063212, 0.0704787, 0.090085, 0.140626, 0.275636, 0.630274", \
                  "0.0632827, 0.0708736, 0.0902125, 0.140969, 0.27566, 0.630233", \
                  "0.0666761, 0.0735122, 0.0920942, 0.142356, 0.275859, 0.63027", \
                  "0.0751654, 0.0806155, 0.0982052, 0.145645, 0.277742, 0.63113", \
                  "0.0895853, 0.0955252, 0.111073, 0.153937, 0.28045, 0.632334");
        }
      }
      internal_power () {
        related_pin : "MFZ_N";
        rise_power (energy_grid) {
          values ("0.0230839, 0.0233127, 0.0239602, 0.025828, 0.030024, 0.0396947", \
                  "0.0231761, 0.0233281, 0.0239935, 0.0258088, 0.030033, 0.0397367", \
                  "0.0233391, 0.0234883, 0.0241057, 0.0258604, 0.029994, 0.0398227", \
                  "0.023625, 0.023789, 0.0243302, 0.025976, 0.030129, 0.0399797", \
                  "0.0250264, 0.0251394, 0.0255497, 0.0271074, 0.031135, 0.0410447", \
                  "0.0277235, 0.0279175, 0.0283869, 0.0298116, 0.033712, 0.0436017", \
                  "0.033937, 0.0340458, 0.034461, 0.0357585, 0.039573, 0.0492957");
        }
      }
      timing () {
        related_pin : "CI_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.117768, 0.123512, 0.138391, 0.175768, 0.270024, 0.511536", \
                  "0.122153, 0.128112, 0.142899, 0.180231, 0.274622, 0.516171", \
                  "0.132825, 0.138058, 0.152935, 0.19037, 0.284756, 0.526602", \
                  "0.15351, 0.159292, 0.173918, 0.211092, 0.305064, 0.54709", \
                  "0.193208, 0.199097, 0.213986, 0.250773, 0.344873, 0.586713", \
                  "0.253512, 0.259537, 0.275297, 0.312705, 0.406181, 0.648247", \
                  "0.335235, 0.342135, 0.359089, 0.398564, 0.492859, 0.73486");
        }
        rise_transition (delay_grid) {
          values ("0.0632198, 0.0704624, 0.0900738, 0.140642, 0.275563, 0.630262", \
                  "0.0626446, 0.0705737, 0.0899995, 0.140639, 0.275609, 0.630204", \
                  "0.0632315, 0.0701, 0.0898712, 0.14042, 0.275618, 0.630283", \
                  "0.0632334, 0.070723, 0.0902816, 0.140921, 0.275535, 0.630258", \
                  "0.0667825, 0.0727927, 0.0918293, 0.141735, 0.275904, 0.63025", \
                  "0.0745712, 0.0804619, 0.097867, 0.145837, 0.277337, 0.630612", \
                  "0.0882104, 0.0953654, 0.110713, 0.154866, 0.28113, 0.631772");
        }
      }
      internal_power () {
        related_pin : "CI_N";
        rise_power (energy_grid) {
          values ("0.0260797, 0.0262423, 0.0268523, 0.0285904, 0.0325632, 0.0416739", \
                  "0.0259625, 0.0261502, 0.0267777, 0.0284966, 0.0324882, 0.0416199", \
                  "0.0261066, 0.0262301, 0.0268119, 0.0285304, 0.0325262, 0.0417089", \
                  "0.0263129, 0.0264496, 0.0269953, 0.0286154, 0.0325162, 0.0417689", \
                  "0.0271126, 0.0271993, 0.0276252, 0.0291577, 0.0331502, 0.0423319", \
                  "0.0289991, 0.0291822, 0.0296695, 0.0310677, 0.0348172, 0.0441819", \
                  "0.0334885, 0.033604, 0.0340218, 0.035364, 0.0390802, 0.0483699");
        }
      }
      timing () {
        related_pin : "MFY_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.117476, 0.123438, 0.138399, 0.175732, 0.269972, 0.511524", \
                  "0.122202, 0.128301, 0.143131, 0.180336, 0.274675, 0.516449", \
                  "0.132263, 0.138506, 0.153202, 0.190648, 0.284773, 0.526629", \
                  "0.153529, 0.159234, 0.173929, 0.211111, 0.305148, 0.54715", \
                  "0.193151, 0.199055, 0.213934, 0.250841, 0.3447, 0.587005", \
                  "0.25329, 0.259281, 0.275061, 0.312454, 0.4061, 0.648087", \
                  "0.334451, 0.341425, 0.358386, 0.397844, 0.492157, 0.734183");
        }
        rise_transition (delay_grid) {
          values ("0.0630108, 0.0704983, 0.0900041, 0.140804, 0.275557, 0.630207", \
                  "0.0632452, 0.0705861, 0.0899987, 0.140323, 0.275623, 0.630234", \
                  "0.0627416, 0.0699065, 0.0897989, 0.140706, 0.275625, 0.630301", \
                  "0.0631941, 0.0704232, 0.090249, 0.140917, 0.275571, 0.630197", \
                  "0.066789, 0.0728378, 0.0918801, 0.14194, 0.275772, 0.63028", \
                  "0.0743919, 0.0805153, 0.0979676, 0.145864, 0.277377, 0.630655", \
                  "0.0882882, 0.0954802, 0.110863, 0.154802, 0.281166, 0.631835");
        }
      }
      internal_power () {
        related_pin : "MFY_N";
        rise_power (energy_grid) {
          values ("0.0259754, 0.0261135, 0.0267773, 0.0284875, 0.0323827, 0.0412465", \
                  "0.0259019, 0.0260704, 0.0267119, 0.0284211, 0.0323107, 0.0411955", \
                  "0.0259576, 0.026137, 0.0267066, 0.0284079, 0.0323177, 0.0412575", \
                  "0.0262124, 0.0263373, 0.0268896, 0.0284828, 0.0323067, 0.0413025", \
                  "0.0269715, 0.0270607, 0.0274789, 0.0290324, 0.0328087, 0.0419805", \
                  "0.0287841, 0.0289555, 0.029437, 0.0308049, 0.0344917, 0.0435965", \
                  "0.0330666, 0.0331783, 0.0335898, 0.0348963, 0.0385147, 0.0475415");
        }
      }
    }
  }

  cell (dp_tap) {
    area : 3.7536;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    dont_use : true;
    dont_touch : true;
  }

  cell (dp_end) {
    area : 5.6304;
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    dont_use : true;
    dont_touch : true;
  }
}
