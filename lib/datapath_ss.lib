/* datapath_ss.lib: datapath slices at ss,
   written by char/char.tcl from the extracted netlists; do not edit */

library (datapath_ss) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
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
    cell_leakage_power : 4.93616;
    leakage_power () {
      when : "!MFZ & !MFZ_N & !MFY & !MFY_N & !CI & !CI_N & !CK";
      value : 4.4907;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!MFZ & !MFZ_N & !MFY & !MFY_N & !CI & !CI_N & CK";
      value : 5.02552;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "MFZ & !MFZ_N & !MFY & MFY_N & !CI & CI_N & CK";
      value : 5.10738;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!MFZ & MFZ_N & !MFY & MFY_N & CI & !CI_N & CK";
      value : 5.12104;
      related_pg_pin : VPWR;
    }
    pin (MFZ) {
      direction : input;
      capacitance : 0.00137852;
      rise_capacitance : 0.00147925;
      fall_capacitance : 0.00127779;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.00051158"); }
      }
    }
    pin (MFZ_N) {
      direction : input;
      capacitance : 0.00141128;
      rise_capacitance : 0.00152959;
      fall_capacitance : 0.00129297;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.00229949"); }
        fall_power (scalar) { values ("0.000637653"); }
      }
    }
    pin (MFY) {
      direction : input;
      capacitance : 0.00132975;
      rise_capacitance : 0.00139041;
      fall_capacitance : 0.00126909;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00015561"); }
        fall_power (scalar) { values ("8.46661e-05"); }
      }
    }
    pin (MFY_N) {
      direction : input;
      capacitance : 0.00134654;
      rise_capacitance : 0.00141464;
      fall_capacitance : 0.00127844;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000206312"); }
        fall_power (scalar) { values ("0.000175793"); }
      }
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00140639;
      rise_capacitance : 0.00152424;
      fall_capacitance : 0.00128854;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.000766814"); }
        fall_power (scalar) { values ("0.000621413"); }
      }
    }
    pin (CI_N) {
      direction : input;
      capacitance : 0.00133422;
      rise_capacitance : 0.0013944;
      fall_capacitance : 0.00127404;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000149118"); }
        fall_power (scalar) { values ("0.000115316"); }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00658944;
      rise_capacitance : 0.0065785;
      fall_capacitance : 0.00660038;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00133682"); }
        fall_power (scalar) { values ("0.0147854"); }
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
          values ("0.173058, 0.181014, 0.200956, 0.249927, 0.371982, 0.684536", \
                  "0.1785, 0.186465, 0.206447, 0.255566, 0.377719, 0.690356", \
                  "0.191811, 0.199752, 0.21971, 0.268955, 0.391231, 0.704056", \
                  "0.222941, 0.230775, 0.250516, 0.299596, 0.422359, 0.736267", \
                  "0.294238, 0.30201, 0.321618, 0.370548, 0.493482, 0.808922", \
                  "0.428204, 0.436393, 0.456707, 0.506245, 0.630335, 0.946488", \
                  "0.656568, 0.66593, 0.6885, 0.74096, 0.866334, 1.18364");
        }
        rise_transition (delay_grid) {
          values ("0.0816406, 0.0911802, 0.116108, 0.181854, 0.356593, 0.815329", \
                  "0.0816491, 0.0911717, 0.116098, 0.181848, 0.356582, 0.815406", \
                  "0.0816805, 0.0912337, 0.116135, 0.181843, 0.356564, 0.815347", \
                  "0.0818547, 0.0913738, 0.116291, 0.181948, 0.356569, 0.815406", \
                  "0.0833102, 0.0927013, 0.117266, 0.182424, 0.356683, 0.815342", \
                  "0.0914443, 0.100334, 0.123635, 0.186897, 0.358353, 0.815413", \
                  "0.111149, 0.119381, 0.140812, 0.198961, 0.364263, 0.817641");
        }
        cell_fall (delay_grid) {
          values ("0.146382, 0.150886, 0.161659, 0.186313, 0.243094, 0.378764", \
                  "0.151918, 0.156447, 0.167272, 0.191928, 0.248286, 0.383999", \
                  "0.164717, 0.169276, 0.18015, 0.204861, 0.26003, 0.395804", \
                  "0.193533, 0.198127, 0.209096, 0.233993, 0.289956, 0.425665", \
                  "0.257376, 0.262117, 0.273408, 0.298836, 0.355765, 0.491653", \
                  "0.355852, 0.361509, 0.374745, 0.403525, 0.464742, 0.603075", \
                  "0.454156, 0.461743, 0.479164, 0.515318, 0.585686, 0.731006");
        }
        fall_transition (delay_grid) {
          values ("0.0485462, 0.052548, 0.0625858, 0.087759, 0.153693, 0.325206", \
                  "0.0485306, 0.0524897, 0.0625311, 0.0877158, 0.153437, 0.325252", \
                  "0.0485396, 0.0524587, 0.0624589, 0.0876347, 0.15365, 0.325214", \
                  "0.0486509, 0.0525715, 0.0625389, 0.087575, 0.153244, 0.325053", \
                  "0.0508631, 0.0546762, 0.0641585, 0.0885348, 0.154, 0.32514", \
                  "0.0642091, 0.0677053, 0.0767528, 0.0999483, 0.162093, 0.328669", \
                  "0.0939738, 0.0975366, 0.106377, 0.128051, 0.186104, 0.342654");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0209236, 0.0211702, 0.0217691, 0.0230813, 0.0258423, 0.0323522", \
                  "0.0206876, 0.0209317, 0.021532, 0.0228665, 0.0256466, 0.0321652", \
                  "0.0203729, 0.0206086, 0.0211971, 0.0225519, 0.0254358, 0.0319452", \
                  "0.0198544, 0.020063, 0.0206001, 0.0219193, 0.0248407, 0.0316362", \
                  "0.0193165, 0.0194985, 0.0199863, 0.0212626, 0.0243396, 0.0314662", \
                  "0.019766, 0.0199291, 0.0203788, 0.0216022, 0.024742, 0.0320992", \
                  "0.0222403, 0.0223889, 0.0228111, 0.0239888, 0.0270278, 0.0344522");
        }
        fall_power (energy_grid) {
          values ("0.0201744, 0.0201806, 0.0201646, 0.0200894, 0.0198317, 0.0191784", \
                  "0.0200262, 0.0200399, 0.0200392, 0.0199664, 0.0197292, 0.0190708", \
                  "0.0199507, 0.0199728, 0.0199911, 0.0199423, 0.0195717, 0.018922", \
                  "0.0197953, 0.0198248, 0.0198697, 0.0198836, 0.0195425, 0.0188477", \
                  "0.0194955, 0.0195301, 0.0196034, 0.019709, 0.0196573, 0.0190476", \
                  "0.0193741, 0.019399, 0.0194605, 0.0195847, 0.0196904, 0.0191896", \
                  "0.0197939, 0.0197884, 0.0197951, 0.0198566, 0.0199647, 0.0194232");
        }
      }
      timing () {
        related_pin : "MFZ";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.127369, 0.134793, 0.1537, 0.201499, 0.323101, 0.635829", \
                  "0.132958, 0.14038, 0.159285, 0.20706, 0.328516, 0.641422", \
                  "0.146038, 0.153437, 0.17231, 0.220132, 0.3415, 0.654569", \
                  "0.175675, 0.183004, 0.201771, 0.249578, 0.370654, 0.684117", \
                  "0.235451, 0.242797, 0.261487, 0.309036, 0.430844, 0.744455", \
                  "0.334943, 0.342736, 0.362151, 0.41017, 0.532047, 0.84596", \
                  "0.496144, 0.505294, 0.527134, 0.577662, 0.699899, 1.01423");
        }
        rise_transition (delay_grid) {
          values ("0.0749749, 0.0846441, 0.110061, 0.177095, 0.353054, 0.812147", \
                  "0.0749808, 0.0846634, 0.110078, 0.177098, 0.352975, 0.812187", \
                  "0.0749665, 0.084706, 0.110132, 0.177099, 0.353028, 0.812131", \
                  "0.075292, 0.0848656, 0.110249, 0.177118, 0.353077, 0.812165", \
                  "0.0780801, 0.0872798, 0.111814, 0.177738, 0.353244, 0.812168", \
                  "0.0878708, 0.0962333, 0.118924, 0.181789, 0.354437, 0.812271", \
                  "0.10934, 0.116578, 0.136244, 0.192758, 0.358694, 0.81366");
        }
      }
      internal_power () {
        related_pin : "MFZ";
        rise_power (energy_grid) {
          values ("0.0207498, 0.0208584, 0.021161, 0.0220646, 0.0243829, 0.0301094", \
                  "0.0207379, 0.0208438, 0.0211432, 0.022042, 0.0243693, 0.0301064", \
                  "0.0207611, 0.0208599, 0.0211478, 0.02205, 0.0243734, 0.0301474", \
                  "0.0209013, 0.0209853, 0.0212437, 0.0221326, 0.0244716, 0.0303274", \
                  "0.0215393, 0.0216085, 0.0218274, 0.0226604, 0.0250195, 0.0309544", \
                  "0.0230526, 0.0231095, 0.0232959, 0.0240669, 0.026459, 0.0324794", \
                  "0.0263776, 0.0264278, 0.0265975, 0.027335, 0.029681, 0.0357114");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.166145, 0.174099, 0.194118, 0.243661, 0.367025, 0.682224", \
                  "0.171255, 0.179205, 0.199221, 0.2487, 0.371783, 0.687254", \
                  "0.183548, 0.19148, 0.211455, 0.2609, 0.383857, 0.699295", \
                  "0.212307, 0.220173, 0.240008, 0.289287, 0.412516, 0.728198", \
                  "0.276753, 0.284562, 0.304247, 0.353249, 0.475927, 0.791927", \
                  "0.39094, 0.399054, 0.419266, 0.468776, 0.592113, 0.907945", \
                  "0.584345, 0.593335, 0.615081, 0.666161, 0.789503, 1.10612");
        }
        rise_transition (delay_grid) {
          values ("0.0825242, 0.0920603, 0.116997, 0.182609, 0.356674, 0.815339", \
                  "0.0825303, 0.0920766, 0.117023, 0.182619, 0.356848, 0.815319", \
                  "0.0825199, 0.0921101, 0.117054, 0.18263, 0.356713, 0.815345", \
                  "0.0826637, 0.092216, 0.117158, 0.182714, 0.356709, 0.815404", \
                  "0.084122, 0.0934651, 0.118035, 0.183158, 0.356956, 0.815367", \
                  "0.0913688, 0.100283, 0.123824, 0.187262, 0.358743, 0.815523", \
                  "0.107496, 0.115379, 0.136486, 0.195187, 0.362508, 0.817804");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_grid) {
          values ("0.0205728, 0.0206903, 0.021034, 0.02211, 0.0248276, 0.0313895", \
                  "0.0205822, 0.0206976, 0.0210378, 0.0221062, 0.0247924, 0.0313895", \
                  "0.0206389, 0.0207498, 0.0210799, 0.0221368, 0.0248422, 0.0314335", \
                  "0.0208338, 0.0209304, 0.0212271, 0.0222388, 0.0250081, 0.0316575", \
                  "0.021655, 0.0217327, 0.0219808, 0.0229113, 0.0254877, 0.0322035", \
                  "0.0236358, 0.0236997, 0.0239103, 0.0247638, 0.0273717, 0.0341235", \
                  "0.0279492, 0.0280041, 0.0281899, 0.0289871, 0.0315025, 0.0381805");
        }
      }
      timing () {
        related_pin : "MFY";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.172221, 0.180168, 0.200173, 0.249616, 0.372957, 0.688052", \
                  "0.177884, 0.185829, 0.205832, 0.255278, 0.378264, 0.693186", \
                  "0.189827, 0.197765, 0.217747, 0.267178, 0.389707, 0.704972", \
                  "0.214685, 0.222578, 0.24248, 0.291844, 0.415303, 0.730746", \
                  "0.268999, 0.276862, 0.296668, 0.345872, 0.468927, 0.784765", \
                  "0.370133, 0.378342, 0.398776, 0.448595, 0.572117, 0.888125", \
                  "0.544418, 0.553451, 0.575433, 0.627183, 0.75135, 1.06787");
        }
        rise_transition (delay_grid) {
          values ("0.082521, 0.0920688, 0.117019, 0.182617, 0.356754, 0.815317", \
                  "0.0825243, 0.0920726, 0.117021, 0.18262, 0.356793, 0.815378", \
                  "0.0825376, 0.0920607, 0.117027, 0.182636, 0.356819, 0.815353", \
                  "0.0826286, 0.0921767, 0.117108, 0.182683, 0.356824, 0.815387", \
                  "0.0839074, 0.0933207, 0.117949, 0.183067, 0.356955, 0.815396", \
                  "0.0904783, 0.0996259, 0.123418, 0.186802, 0.35834, 0.8155", \
                  "0.104234, 0.11276, 0.135065, 0.195207, 0.36257, 0.816996");
        }
      }
      internal_power () {
        related_pin : "MFY";
        rise_power (energy_grid) {
          values ("0.0212818, 0.0213822, 0.0216833, 0.0226476, 0.0251094, 0.031021", \
                  "0.0212003, 0.0213016, 0.0216045, 0.0225722, 0.0250488, 0.030971", \
                  "0.0212543, 0.0213518, 0.0216466, 0.0226063, 0.025061, 0.031007", \
                  "0.0213502, 0.0214388, 0.0217133, 0.0226502, 0.0252325, 0.031204", \
                  "0.0217794, 0.0218521, 0.0220874, 0.0229665, 0.0253688, 0.031398", \
                  "0.0230071, 0.023065, 0.0232611, 0.024068, 0.0265034, 0.032626", \
                  "0.0259154, 0.025962, 0.0261276, 0.0268727, 0.0292433, 0.035339");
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
          values ("0.176662, 0.184626, 0.2046, 0.253648, 0.375845, 0.688246", \
                  "0.182161, 0.190136, 0.21016, 0.259385, 0.381591, 0.693757", \
                  "0.195412, 0.203365, 0.223368, 0.272736, 0.394631, 0.707319", \
                  "0.226348, 0.234177, 0.25394, 0.303137, 0.425544, 0.739412", \
                  "0.297098, 0.304857, 0.324466, 0.373492, 0.496591, 0.81228", \
                  "0.430144, 0.438241, 0.458435, 0.507929, 0.632232, 0.948657", \
                  "0.658194, 0.66731, 0.68944, 0.741485, 0.866768, 1.18418");
        }
        rise_transition (delay_grid) {
          values ("0.0846532, 0.0941996, 0.119198, 0.185174, 0.360025, 0.818892", \
                  "0.0846572, 0.0941932, 0.119192, 0.185149, 0.360042, 0.818952", \
                  "0.084623, 0.0942388, 0.119245, 0.185167, 0.360021, 0.81893", \
                  "0.0848419, 0.0943599, 0.119375, 0.185257, 0.36007, 0.818903", \
                  "0.0862764, 0.0957015, 0.120344, 0.185706, 0.36007, 0.8189", \
                  "0.0940166, 0.102914, 0.126386, 0.190071, 0.361954, 0.819027", \
                  "0.113322, 0.121543, 0.143086, 0.20172, 0.367602, 0.821208");
        }
        cell_fall (delay_grid) {
          values ("0.149045, 0.15354, 0.164319, 0.188917, 0.245693, 0.381451", \
                  "0.154499, 0.159006, 0.169786, 0.194391, 0.250894, 0.38655", \
                  "0.167306, 0.171844, 0.18268, 0.207348, 0.262911, 0.398584", \
                  "0.196075, 0.200646, 0.21159, 0.236467, 0.292503, 0.428158", \
                  "0.259655, 0.264365, 0.275618, 0.301053, 0.357997, 0.493887", \
                  "0.357927, 0.363504, 0.376611, 0.405279, 0.466424, 0.604736", \
                  "0.456437, 0.46384, 0.480941, 0.516706, 0.586734, 0.731803");
        }
        fall_transition (delay_grid) {
          values ("0.050337, 0.0541979, 0.0642789, 0.0895547, 0.154968, 0.327224", \
                  "0.0502979, 0.0541718, 0.0642678, 0.0894671, 0.154985, 0.327098", \
                  "0.0502535, 0.0541746, 0.0642202, 0.0893727, 0.15518, 0.327176", \
                  "0.0504882, 0.0543066, 0.064221, 0.0894042, 0.154886, 0.327109", \
                  "0.0528549, 0.0564651, 0.0659796, 0.0903409, 0.155994, 0.327103", \
                  "0.0666208, 0.0701674, 0.0790516, 0.102125, 0.16419, 0.330884", \
                  "0.0981499, 0.101605, 0.110163, 0.131438, 0.188885, 0.345291");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0219125, 0.0221745, 0.0228015, 0.024134, 0.0269366, 0.0334082", \
                  "0.021695, 0.0219523, 0.0225791, 0.0239495, 0.0267335, 0.0331912", \
                  "0.0213873, 0.0216378, 0.0222563, 0.0236491, 0.0264476, 0.0329612", \
                  "0.0208182, 0.0210396, 0.0216024, 0.0229606, 0.0257864, 0.0325972", \
                  "0.0201687, 0.0203646, 0.020881, 0.0222038, 0.0253517, 0.0325182", \
                  "0.0205134, 0.02069, 0.0211694, 0.0224472, 0.0256581, 0.0330872", \
                  "0.0229127, 0.0230715, 0.0235181, 0.0247447, 0.0278603, 0.0353812");
        }
        fall_power (energy_grid) {
          values ("0.0212511, 0.0212674, 0.0212781, 0.0212063, 0.0209171, 0.0202008", \
                  "0.0211339, 0.0211551, 0.0211649, 0.021095, 0.0208188, 0.020063", \
                  "0.0210672, 0.0210984, 0.0211303, 0.0210897, 0.020692, 0.0199428", \
                  "0.0209026, 0.0209405, 0.0210017, 0.0210328, 0.0206915, 0.0199164", \
                  "0.0205536, 0.0205979, 0.0206908, 0.0208257, 0.0207856, 0.0201006", \
                  "0.0203792, 0.0204122, 0.0204916, 0.0206502, 0.0207922, 0.0202421", \
                  "0.0207727, 0.0207722, 0.0207922, 0.0208806, 0.0210287, 0.0204483");
        }
      }
      timing () {
        related_pin : "MFZ_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.167472, 0.17536, 0.195267, 0.244708, 0.368531, 0.683914", \
                  "0.172579, 0.180464, 0.200366, 0.249765, 0.373547, 0.688906", \
                  "0.184885, 0.192752, 0.212611, 0.261968, 0.385119, 0.700811", \
                  "0.213531, 0.221324, 0.241034, 0.290216, 0.41351, 0.729492", \
                  "0.276787, 0.284513, 0.304054, 0.352933, 0.475974, 0.792164", \
                  "0.386683, 0.394629, 0.414539, 0.463743, 0.587359, 0.903387", \
                  "0.568719, 0.577401, 0.598568, 0.64895, 0.77228, 1.08901");
        }
        rise_transition (delay_grid) {
          values ("0.0850829, 0.0947274, 0.119766, 0.185591, 0.360243, 0.818929", \
                  "0.0851178, 0.0946876, 0.119749, 0.185589, 0.360224, 0.818952", \
                  "0.0851643, 0.0947393, 0.119762, 0.185602, 0.360244, 0.818969", \
                  "0.0852472, 0.0948518, 0.11987, 0.185662, 0.360163, 0.818891", \
                  "0.0866052, 0.0960502, 0.120746, 0.186097, 0.360305, 0.81891", \
                  "0.0932853, 0.102311, 0.126096, 0.190034, 0.362051, 0.819101", \
                  "0.109151, 0.117093, 0.138408, 0.19769, 0.365829, 0.821489");
        }
      }
      internal_power () {
        related_pin : "MFZ_N";
        rise_power (energy_grid) {
          values ("0.0189563, 0.0191055, 0.0195323, 0.0207153, 0.0235492, 0.0301579", \
                  "0.0189642, 0.0191111, 0.0195341, 0.0207117, 0.0235274, 0.0301389", \
                  "0.0190154, 0.0191572, 0.0195689, 0.0207346, 0.023508, 0.0301769", \
                  "0.0191613, 0.019286, 0.0196605, 0.0207812, 0.0236317, 0.0303009", \
                  "0.0198055, 0.0199069, 0.0202283, 0.0212711, 0.0239898, 0.0307459", \
                  "0.0214454, 0.021529, 0.0218072, 0.0227733, 0.0255013, 0.0323309", \
                  "0.0250777, 0.0251494, 0.025398, 0.0263088, 0.0289377, 0.0357019");
        }
      }
      timing () {
        related_pin : "CI_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.177249, 0.185139, 0.205014, 0.25436, 0.378173, 0.693465", \
                  "0.182986, 0.190863, 0.21074, 0.260092, 0.383523, 0.698778", \
                  "0.195634, 0.203504, 0.223363, 0.272703, 0.395484, 0.710965", \
                  "0.221161, 0.228987, 0.248771, 0.298046, 0.421916, 0.737337", \
                  "0.275217, 0.283004, 0.302681, 0.351797, 0.475254, 0.79125", \
                  "0.374891, 0.382995, 0.40324, 0.452892, 0.576694, 0.892912", \
                  "0.542413, 0.551325, 0.573127, 0.624707, 0.749164, 1.06595");
        }
        rise_transition (delay_grid) {
          values ("0.0851531, 0.0946985, 0.119773, 0.185569, 0.360232, 0.818923", \
                  "0.0851553, 0.0947225, 0.119745, 0.185594, 0.360238, 0.818959", \
                  "0.0851354, 0.0947093, 0.119784, 0.185584, 0.36024, 0.818951", \
                  "0.0852063, 0.0947492, 0.119815, 0.185637, 0.360241, 0.818939", \
                  "0.0863711, 0.0957953, 0.120541, 0.185995, 0.360252, 0.818919", \
                  "0.0930045, 0.102115, 0.126081, 0.189747, 0.361795, 0.819103", \
                  "0.107559, 0.11613, 0.138587, 0.198824, 0.366317, 0.820679");
        }
      }
      internal_power () {
        related_pin : "CI_N";
        rise_power (energy_grid) {
          values ("0.0208135, 0.0209333, 0.021264, 0.0222013, 0.0244832, 0.0296405", \
                  "0.0207714, 0.0208849, 0.0212202, 0.0221712, 0.024452, 0.0296105", \
                  "0.020751, 0.0208626, 0.021191, 0.0221369, 0.0244045, 0.0295895", \
                  "0.0207856, 0.0208862, 0.0211954, 0.022121, 0.0244698, 0.0296595", \
                  "0.0209959, 0.0210782, 0.0213471, 0.0222237, 0.0244507, 0.0297415", \
                  "0.0217205, 0.0217843, 0.0220102, 0.0228199, 0.0250735, 0.0304825", \
                  "0.0235077, 0.0235566, 0.0237475, 0.0245003, 0.0267001, 0.0321205");
        }
      }
      timing () {
        related_pin : "MFY_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.177135, 0.185014, 0.20491, 0.254284, 0.378112, 0.693458", \
                  "0.183015, 0.190894, 0.210773, 0.260133, 0.38373, 0.69888", \
                  "0.195656, 0.203527, 0.223388, 0.272734, 0.395642, 0.710978", \
                  "0.221166, 0.228993, 0.248778, 0.298056, 0.421908, 0.737394", \
                  "0.275185, 0.282972, 0.30265, 0.351765, 0.475244, 0.791249", \
                  "0.374661, 0.382768, 0.403018, 0.452679, 0.576513, 0.89274", \
                  "0.541685, 0.550606, 0.572419, 0.624007, 0.748488, 1.06531");
        }
        rise_transition (delay_grid) {
          values ("0.085143, 0.0946906, 0.119716, 0.185582, 0.360222, 0.818929", \
                  "0.0851424, 0.0947258, 0.119747, 0.185577, 0.360228, 0.818895", \
                  "0.0851122, 0.0947126, 0.119773, 0.185562, 0.360164, 0.818922", \
                  "0.0851967, 0.0947399, 0.119804, 0.185624, 0.360231, 0.818946", \
                  "0.0863683, 0.0957915, 0.120538, 0.185984, 0.360289, 0.818939", \
                  "0.0930198, 0.102146, 0.126115, 0.189783, 0.361823, 0.819108", \
                  "0.107583, 0.116207, 0.138642, 0.198867, 0.366372, 0.820747");
        }
      }
      internal_power () {
        related_pin : "MFY_N";
        rise_power (energy_grid) {
          values ("0.0205962, 0.0207002, 0.02101, 0.0218861, 0.0239492, 0.0284667", \
                  "0.02055, 0.0206545, 0.0209652, 0.0218435, 0.0239168, 0.0284337", \
                  "0.0205161, 0.0206185, 0.020922, 0.0217947, 0.0238447, 0.0283857", \
                  "0.020519, 0.0206102, 0.020894, 0.0217449, 0.0238791, 0.0284467", \
                  "0.0206585, 0.020731, 0.0209735, 0.0217736, 0.0237854, 0.0284297", \
                  "0.021214, 0.0212669, 0.0214645, 0.0221948, 0.0242289, 0.0289797", \
                  "0.0226003, 0.0226373, 0.0227978, 0.023467, 0.0254404, 0.0301807");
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
