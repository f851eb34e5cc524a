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
      capacitance : 0.00137507;
      rise_capacitance : 0.00147341;
      fall_capacitance : 0.00127672;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.000504287"); }
      }
    }
    pin (MFZ_N) {
      direction : input;
      capacitance : 0.00141053;
      rise_capacitance : 0.00152812;
      fall_capacitance : 0.00129293;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.00230777"); }
        fall_power (scalar) { values ("0.000650072"); }
      }
    }
    pin (MFY) {
      direction : input;
      capacitance : 0.00132505;
      rise_capacitance : 0.00138268;
      fall_capacitance : 0.00126742;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000135562"); }
        fall_power (scalar) { values ("8.78099e-05"); }
      }
    }
    pin (MFY_N) {
      direction : input;
      capacitance : 0.00134466;
      rise_capacitance : 0.00141234;
      fall_capacitance : 0.00127699;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000186174"); }
        fall_power (scalar) { values ("0.000178345"); }
      }
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00140462;
      rise_capacitance : 0.00152069;
      fall_capacitance : 0.00128854;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.000779517"); }
        fall_power (scalar) { values ("0.000629058"); }
      }
    }
    pin (CI_N) {
      direction : input;
      capacitance : 0.00133185;
      rise_capacitance : 0.0013925;
      fall_capacitance : 0.00127121;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000128954"); }
        fall_power (scalar) { values ("0.000117671"); }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00658344;
      rise_capacitance : 0.00656569;
      fall_capacitance : 0.00660119;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00146282"); }
        fall_power (scalar) { values ("0.0147174"); }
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
          values ("0.173516, 0.181623, 0.201653, 0.250595, 0.371982, 0.684536", \
                  "0.179221, 0.187175, 0.207152, 0.256298, 0.377719, 0.690356", \
                  "0.192059, 0.200047, 0.219937, 0.26918, 0.391231, 0.704056", \
                  "0.223101, 0.231027, 0.25079, 0.29982, 0.422359, 0.736267", \
                  "0.294148, 0.30203, 0.321611, 0.370438, 0.493482, 0.808922", \
                  "0.42845, 0.436688, 0.457213, 0.506919, 0.630335, 0.946488", \
                  "0.656023, 0.665523, 0.688342, 0.741191, 0.866334, 1.18364");
        }
        rise_transition (delay_grid) {
          values ("0.0834439, 0.0933703, 0.11748, 0.182495, 0.356593, 0.815329", \
                  "0.0834363, 0.0933449, 0.117224, 0.182703, 0.356582, 0.815406", \
                  "0.083545, 0.0932024, 0.117904, 0.182706, 0.356564, 0.815347", \
                  "0.0836465, 0.0933415, 0.117729, 0.182789, 0.356569, 0.815406", \
                  "0.0857347, 0.0945547, 0.118843, 0.183345, 0.356683, 0.815342", \
                  "0.0947846, 0.103766, 0.126098, 0.188234, 0.358353, 0.815413", \
                  "0.114753, 0.12222, 0.143529, 0.201041, 0.364263, 0.817641");
        }
        cell_fall (delay_grid) {
          values ("0.146675, 0.151051, 0.162255, 0.187119, 0.24269, 0.365856", \
                  "0.151818, 0.156516, 0.167184, 0.191995, 0.247751, 0.371549", \
                  "0.163872, 0.168782, 0.179441, 0.204477, 0.259918, 0.384205", \
                  "0.192901, 0.197447, 0.208566, 0.233695, 0.289651, 0.415594", \
                  "0.256805, 0.261578, 0.272885, 0.298787, 0.355395, 0.483383", \
                  "0.35533, 0.361132, 0.374555, 0.40366, 0.464184, 0.594695", \
                  "0.453888, 0.461587, 0.479003, 0.515212, 0.584784, 0.719547");
        }
        fall_transition (delay_grid) {
          values ("0.0509423, 0.0541912, 0.0654729, 0.090323, 0.153719, 0.32572", \
                  "0.0510011, 0.0547256, 0.0656602, 0.0904624, 0.153557, 0.325757", \
                  "0.0501255, 0.0547865, 0.0655876, 0.0901624, 0.153307, 0.325683", \
                  "0.0507804, 0.0543499, 0.0649737, 0.0901412, 0.153225, 0.32549", \
                  "0.0536533, 0.0565317, 0.066945, 0.0909879, 0.154043, 0.325432", \
                  "0.0677313, 0.0709666, 0.0804377, 0.103265, 0.162187, 0.32904", \
                  "0.0957543, 0.100297, 0.108743, 0.130447, 0.186268, 0.343343");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.020977, 0.0212674, 0.0218665, 0.0231457, 0.0259683, 0.0324782", \
                  "0.020743, 0.0210257, 0.0216234, 0.0229894, 0.0257726, 0.0322912", \
                  "0.0204357, 0.0207128, 0.0212598, 0.0226612, 0.0255618, 0.0320712", \
                  "0.0199131, 0.0201241, 0.0206459, 0.0219876, 0.0249667, 0.0317622", \
                  "0.0194034, 0.0196064, 0.0200804, 0.0213669, 0.0244656, 0.0315922", \
                  "0.0199573, 0.0201437, 0.0205771, 0.021756, 0.024868, 0.0322252", \
                  "0.0223655, 0.0225073, 0.0229302, 0.0241077, 0.0271538, 0.0345782");
        }
        fall_power (energy_grid) {
          values ("0.0201898, 0.0202312, 0.0202198, 0.0200905, 0.0197131, -0.0342423", \
                  "0.0200833, 0.0201135, 0.020132, 0.0199894, 0.0196311, -0.0344512", \
                  "0.0199024, 0.019955, 0.0199975, 0.0198777, 0.0195144, -0.0348827", \
                  "0.0197143, 0.0197715, 0.0199058, 0.0197946, 0.0194844, -0.0357416", \
                  "0.0194533, 0.01953, 0.0196176, 0.0197016, 0.019564, -0.0377771", \
                  "0.0193705, 0.0194306, 0.0195229, 0.0196357, 0.019583, -0.043902", \
                  "0.0198497, 0.0198313, 0.0198412, 0.0198626, 0.01982, -0.0595691");
        }
      }
      timing () {
        related_pin : "MFZ";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.127666, 0.13512, 0.154074, 0.201907, 0.323101, 0.635829", \
                  "0.133163, 0.140493, 0.159582, 0.207158, 0.328516, 0.641422", \
                  "0.145712, 0.153176, 0.172012, 0.220009, 0.3415, 0.654569", \
                  "0.175246, 0.182623, 0.201298, 0.248911, 0.370654, 0.684117", \
                  "0.235718, 0.243068, 0.261723, 0.309125, 0.430844, 0.744455", \
                  "0.334723, 0.342683, 0.36251, 0.410719, 0.532047, 0.84596", \
                  "0.495162, 0.504546, 0.526706, 0.577702, 0.699899, 1.01423");
        }
        rise_transition (delay_grid) {
          values ("0.0764734, 0.0860824, 0.111439, 0.177739, 0.353054, 0.812147", \
                  "0.0761862, 0.0861348, 0.111445, 0.177543, 0.352975, 0.812187", \
                  "0.0764325, 0.0856815, 0.111548, 0.177855, 0.353028, 0.812131", \
                  "0.0766018, 0.0860374, 0.111621, 0.177927, 0.353077, 0.812165", \
                  "0.0799376, 0.0896566, 0.113262, 0.178514, 0.353244, 0.812168", \
                  "0.0911388, 0.1005, 0.121921, 0.183591, 0.354437, 0.812271", \
                  "0.113009, 0.11922, 0.139597, 0.194766, 0.358694, 0.81366");
        }
      }
      internal_power () {
        related_pin : "MFZ";
        rise_power (energy_grid) {
          values ("0.0207417, 0.0208623, 0.021188, 0.0221813, 0.024601, 0.0305384", \
                  "0.020737, 0.0208503, 0.0211865, 0.0221418, 0.0245893, 0.0305364", \
                  "0.020717, 0.0208305, 0.0211387, 0.0221255, 0.0245979, 0.0305824", \
                  "0.0208739, 0.020964, 0.0212329, 0.0221491, 0.0247065, 0.0307734", \
                  "0.0215463, 0.0216274, 0.0218883, 0.0227541, 0.0252784, 0.0314244", \
                  "0.0232029, 0.0232745, 0.0234984, 0.0243371, 0.0267732, 0.0330074", \
                  "0.0266932, 0.0267433, 0.0269216, 0.027684, 0.0301227, 0.0363694");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.166553, 0.174713, 0.194713, 0.243908, 0.367025, 0.682224", \
                  "0.171589, 0.179587, 0.199554, 0.248896, 0.371783, 0.687254", \
                  "0.183178, 0.191545, 0.211494, 0.260421, 0.383857, 0.699295", \
                  "0.212676, 0.220611, 0.240349, 0.289394, 0.412516, 0.728198", \
                  "0.276273, 0.28419, 0.304247, 0.353195, 0.475927, 0.791927", \
                  "0.390729, 0.398971, 0.419354, 0.469082, 0.592113, 0.907945", \
                  "0.583394, 0.592519, 0.614539, 0.666004, 0.789503, 1.10612");
        }
        rise_transition (delay_grid) {
          values ("0.084817, 0.0939096, 0.118996, 0.183513, 0.356674, 0.815339", \
                  "0.0845516, 0.0940868, 0.119061, 0.183507, 0.356848, 0.815319", \
                  "0.0845818, 0.0945627, 0.119109, 0.183383, 0.356713, 0.815345", \
                  "0.0849908, 0.0939426, 0.118762, 0.183239, 0.356709, 0.815404", \
                  "0.0860621, 0.0958574, 0.119734, 0.184317, 0.356956, 0.815367", \
                  "0.0952313, 0.104268, 0.126874, 0.188643, 0.358743, 0.815523", \
                  "0.111054, 0.118175, 0.139753, 0.197431, 0.362508, 0.817804");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_grid) {
          values ("0.0204715, 0.0206113, 0.0209769, 0.0220415, 0.0248435, 0.0314338", \
                  "0.0204973, 0.020625, 0.0209794, 0.022054, 0.0248085, 0.0314348", \
                  "0.0205307, 0.0206821, 0.0210167, 0.0220661, 0.0248589, 0.0314798", \
                  "0.0207783, 0.0208984, 0.0212013, 0.0222215, 0.0250262, 0.0317048", \
                  "0.0214878, 0.0215898, 0.0218674, 0.0228089, 0.0255089, 0.0322538", \
                  "0.0236148, 0.0237014, 0.0239139, 0.0247651, 0.0274002, 0.0341818", \
                  "0.0279348, 0.0279872, 0.0281761, 0.0289696, 0.0315477, 0.0382558");
        }
      }
      timing () {
        related_pin : "MFY";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.17293, 0.180974, 0.20094, 0.250156, 0.372957, 0.688052", \
                  "0.177918, 0.186186, 0.206157, 0.25513, 0.378264, 0.693186", \
                  "0.189401, 0.197468, 0.217411, 0.266654, 0.389707, 0.704972", \
                  "0.215366, 0.223231, 0.243106, 0.292315, 0.415303, 0.730746", \
                  "0.268851, 0.27673, 0.296895, 0.345922, 0.468927, 0.784765", \
                  "0.370155, 0.378385, 0.399118, 0.449043, 0.572117, 0.888125", \
                  "0.543736, 0.5528, 0.575056, 0.627125, 0.75135, 1.06787");
        }
        rise_transition (delay_grid) {
          values ("0.0847668, 0.094312, 0.118992, 0.183577, 0.356754, 0.815317", \
                  "0.0849017, 0.0946264, 0.119072, 0.183224, 0.356793, 0.815378", \
                  "0.0845638, 0.0946966, 0.118989, 0.183517, 0.356819, 0.815353", \
                  "0.0846828, 0.0947001, 0.118738, 0.183475, 0.356824, 0.815387", \
                  "0.0859218, 0.0951085, 0.119523, 0.183972, 0.356955, 0.815396", \
                  "0.0940958, 0.102537, 0.125916, 0.188042, 0.35834, 0.8155", \
                  "0.107986, 0.116559, 0.138133, 0.197268, 0.36257, 0.816996");
        }
      }
      internal_power () {
        related_pin : "MFY";
        rise_power (energy_grid) {
          values ("0.021301, 0.0214253, 0.0217492, 0.0227394, 0.0253073, 0.0314299", \
                  "0.0211979, 0.0213713, 0.0216888, 0.0226724, 0.0252486, 0.0313809", \
                  "0.0212527, 0.0213968, 0.0216912, 0.0226801, 0.0252654, 0.0314219", \
                  "0.0214478, 0.0215628, 0.0218423, 0.0228539, 0.0254473, 0.0316299", \
                  "0.0217616, 0.0218636, 0.0221384, 0.0230388, 0.0256076, 0.0318479", \
                  "0.0231603, 0.0232368, 0.0234582, 0.0242911, 0.0267975, 0.0331329", \
                  "0.0262091, 0.0262557, 0.0264236, 0.0271957, 0.0296649, 0.0359769");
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
          values ("0.177335, 0.185407, 0.205332, 0.254522, 0.375845, 0.688246", \
                  "0.182649, 0.190643, 0.210609, 0.259815, 0.381591, 0.693757", \
                  "0.195113, 0.203199, 0.223193, 0.272394, 0.394631, 0.707319", \
                  "0.226111, 0.233948, 0.253645, 0.302711, 0.425544, 0.739412", \
                  "0.297035, 0.30492, 0.324532, 0.373358, 0.496591, 0.81228", \
                  "0.430446, 0.438631, 0.459002, 0.508611, 0.632232, 0.948657", \
                  "0.657777, 0.666949, 0.689334, 0.741719, 0.866768, 1.18418");
        }
        rise_transition (delay_grid) {
          values ("0.0869181, 0.0963575, 0.120342, 0.185699, 0.360025, 0.818892", \
                  "0.0865143, 0.0963644, 0.120474, 0.185931, 0.360042, 0.818952", \
                  "0.0869072, 0.0964116, 0.120679, 0.185952, 0.360021, 0.81893", \
                  "0.0867319, 0.0965172, 0.12087, 0.185821, 0.36007, 0.818903", \
                  "0.088601, 0.0976575, 0.122369, 0.186381, 0.36007, 0.8189", \
                  "0.0970629, 0.10638, 0.128984, 0.191336, 0.361954, 0.819027", \
                  "0.116762, 0.124645, 0.145638, 0.203773, 0.367602, 0.821208");
        }
        cell_fall (delay_grid) {
          values ("0.149234, 0.153882, 0.1647, 0.189673, 0.245135, 0.367163", \
                  "0.154483, 0.159127, 0.170125, 0.194858, 0.250523, 0.372554", \
                  "0.166407, 0.170985, 0.182132, 0.207058, 0.262633, 0.385807", \
                  "0.195331, 0.199908, 0.211014, 0.236247, 0.292052, 0.416856", \
                  "0.259192, 0.263903, 0.275219, 0.301099, 0.357532, 0.48438", \
                  "0.357655, 0.363239, 0.376499, 0.405449, 0.465786, 0.594686", \
                  "0.456365, 0.463727, 0.480894, 0.51669, 0.585711, 0.717868");
        }
        fall_transition (delay_grid) {
          values ("0.0522557, 0.0565507, 0.066163, 0.0918305, 0.15508, 0.327736", \
                  "0.0524978, 0.0563575, 0.067398, 0.0917469, 0.154935, 0.327673", \
                  "0.0519913, 0.056864, 0.0663961, 0.0918881, 0.155157, 0.32762", \
                  "0.0524932, 0.0563343, 0.0665481, 0.0916198, 0.154823, 0.3274", \
                  "0.0551952, 0.0584853, 0.0687044, 0.0931079, 0.155547, 0.327483", \
                  "0.0700543, 0.0735937, 0.0829407, 0.105241, 0.164281, 0.331278", \
                  "0.100155, 0.103992, 0.112224, 0.13346, 0.189076, 0.34627");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0220004, 0.0222704, 0.022919, 0.0243116, 0.0270626, 0.0335342", \
                  "0.0217799, 0.0220433, 0.0226915, 0.0241043, 0.0268595, 0.0333172", \
                  "0.0213442, 0.0216509, 0.0222683, 0.0236976, 0.0265736, 0.0330872", \
                  "0.0207032, 0.0209294, 0.0215436, 0.0229061, 0.0259124, 0.0327232", \
                  "0.0202708, 0.0204721, 0.0210027, 0.0223312, 0.0254777, 0.0326442", \
                  "0.0207099, 0.0208871, 0.0213678, 0.0225984, 0.0257841, 0.0332132", \
                  "0.0230368, 0.0231901, 0.0236378, 0.024865, 0.0279863, 0.0355072");
        }
        fall_power (energy_grid) {
          values ("0.0212998, 0.021364, 0.0213461, 0.0211836, 0.0208481, -0.0341299", \
                  "0.0211538, 0.0212416, 0.021245, 0.0210991, 0.0207595, -0.0343512", \
                  "0.0209734, 0.021021, 0.021085, 0.0210023, 0.02061, -0.0347602", \
                  "0.0208056, 0.0208395, 0.0209513, 0.0209042, 0.0205736, -0.0355826", \
                  "0.0205157, 0.0205928, 0.0206819, 0.0207806, 0.0206815, -0.0376378", \
                  "0.0203958, 0.0204802, 0.0205777, 0.0206828, 0.0206733, -0.0438493", \
                  "0.0207973, 0.0208097, 0.02084, 0.0208779, 0.0208691, -0.0597534");
        }
      }
      timing () {
        related_pin : "MFZ_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.168164, 0.176028, 0.19597, 0.24533, 0.368531, 0.683914", \
                  "0.173148, 0.180982, 0.200859, 0.250124, 0.373547, 0.688906", \
                  "0.184674, 0.192732, 0.212499, 0.261826, 0.385119, 0.700811", \
                  "0.214031, 0.221848, 0.241477, 0.290464, 0.41351, 0.729492", \
                  "0.276584, 0.28434, 0.304083, 0.352811, 0.475974, 0.792164", \
                  "0.386671, 0.394748, 0.414836, 0.464091, 0.587359, 0.903387", \
                  "0.56793, 0.576804, 0.598272, 0.648989, 0.77228, 1.08901");
        }
        rise_transition (delay_grid) {
          values ("0.0877509, 0.0968576, 0.121009, 0.186344, 0.360243, 0.818929", \
                  "0.0876791, 0.0971157, 0.121058, 0.18631, 0.360224, 0.818952", \
                  "0.0875278, 0.0966321, 0.121503, 0.186369, 0.360244, 0.818969", \
                  "0.0874114, 0.0970655, 0.121545, 0.18635, 0.360163, 0.818891", \
                  "0.0886661, 0.0984154, 0.122495, 0.187188, 0.360305, 0.81891", \
                  "0.0966862, 0.105461, 0.128978, 0.191437, 0.362051, 0.819101", \
                  "0.11255, 0.120703, 0.14178, 0.199736, 0.365829, 0.821489");
        }
      }
      internal_power () {
        related_pin : "MFZ_N";
        rise_power (energy_grid) {
          values ("0.0188773, 0.0190437, 0.0194833, 0.0207193, 0.0235715, 0.0302096", \
                  "0.0188963, 0.0190626, 0.0194877, 0.0206864, 0.0235493, 0.0301866", \
                  "0.0188963, 0.0190554, 0.0194679, 0.0207088, 0.0235306, 0.0302306", \
                  "0.0191285, 0.0192616, 0.0196437, 0.0207803, 0.0236563, 0.0303506", \
                  "0.0196833, 0.0197914, 0.0201444, 0.0211738, 0.0240177, 0.0308046", \
                  "0.0214535, 0.0215428, 0.0218309, 0.0227892, 0.0255371, 0.0323966", \
                  "0.0250952, 0.0251504, 0.0254024, 0.0263141, 0.0289913, 0.0357866");
        }
      }
      timing () {
        related_pin : "CI_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.177971, 0.18602, 0.205845, 0.254908, 0.378173, 0.693465", \
                  "0.183313, 0.191161, 0.210978, 0.260125, 0.383523, 0.698778", \
                  "0.195392, 0.203104, 0.222977, 0.271981, 0.395484, 0.710965", \
                  "0.222042, 0.229832, 0.249529, 0.29867, 0.421916, 0.737337", \
                  "0.275315, 0.283165, 0.302866, 0.352025, 0.475254, 0.79125", \
                  "0.375067, 0.383221, 0.403778, 0.453376, 0.576694, 0.892912", \
                  "0.541973, 0.550884, 0.572926, 0.624799, 0.749164, 1.06595");
        }
        rise_transition (delay_grid) {
          values ("0.0875477, 0.0967979, 0.120953, 0.186303, 0.360232, 0.818923", \
                  "0.0876982, 0.0971717, 0.120978, 0.18626, 0.360238, 0.818959", \
                  "0.0878347, 0.0969953, 0.121076, 0.186313, 0.36024, 0.818951", \
                  "0.0877008, 0.0972336, 0.121355, 0.186371, 0.360241, 0.818939", \
                  "0.0881923, 0.0979384, 0.12223, 0.186995, 0.360252, 0.818919", \
                  "0.0961531, 0.10561, 0.128488, 0.19091, 0.361795, 0.819103", \
                  "0.111015, 0.119822, 0.141315, 0.200838, 0.366317, 0.820679");
        }
      }
      internal_power () {
        related_pin : "CI_N";
        rise_power (energy_grid) {
          values ("0.0209843, 0.0211336, 0.0214987, 0.0225211, 0.0249765, 0.0305883", \
                  "0.020955, 0.0210867, 0.0214509, 0.0224856, 0.0249499, 0.0305633", \
                  "0.0209099, 0.0210342, 0.0213945, 0.0224181, 0.024913, 0.0305523", \
                  "0.0210651, 0.0211892, 0.0215305, 0.0225391, 0.0250029, 0.0306463", \
                  "0.0212147, 0.0213281, 0.0216285, 0.0225845, 0.0250402, 0.0307843", \
                  "0.0221621, 0.0222439, 0.0225271, 0.0233908, 0.0257934, 0.0316533", \
                  "0.0242514, 0.0243078, 0.0245165, 0.0253404, 0.0277202, 0.0335863");
        }
      }
      timing () {
        related_pin : "MFY_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.177981, 0.185875, 0.205641, 0.254877, 0.378112, 0.693458", \
                  "0.183448, 0.191468, 0.211213, 0.260358, 0.38373, 0.69888", \
                  "0.19523, 0.203265, 0.222684, 0.272224, 0.395642, 0.710978", \
                  "0.222032, 0.229827, 0.249315, 0.298619, 0.421908, 0.737394", \
                  "0.275322, 0.283175, 0.302946, 0.352007, 0.475244, 0.791249", \
                  "0.374849, 0.383, 0.403545, 0.453168, 0.576513, 0.89274", \
                  "0.54127, 0.550175, 0.572222, 0.624102, 0.748488, 1.06531");
        }
        rise_transition (delay_grid) {
          values ("0.0878514, 0.097248, 0.120787, 0.186304, 0.360222, 0.818929", \
                  "0.0876843, 0.0969822, 0.120818, 0.186332, 0.360228, 0.818895", \
                  "0.0877755, 0.0966898, 0.121062, 0.186299, 0.360164, 0.818922", \
                  "0.0877109, 0.0972282, 0.121402, 0.186377, 0.360231, 0.818946", \
                  "0.0884952, 0.0975961, 0.122141, 0.187027, 0.360289, 0.818939", \
                  "0.0962185, 0.105616, 0.128368, 0.190935, 0.361823, 0.819108", \
                  "0.111061, 0.119842, 0.14126, 0.20088, 0.366372, 0.820747");
        }
      }
      internal_power () {
        related_pin : "MFY_N";
        rise_power (energy_grid) {
          values ("0.0208418, 0.0209765, 0.0213132, 0.0223064, 0.0246385, 0.0298375", \
                  "0.0208042, 0.0209546, 0.0212941, 0.0222844, 0.0246125, 0.0298115", \
                  "0.0207508, 0.0208814, 0.0212242, 0.0222152, 0.0245551, 0.0297785", \
                  "0.0208972, 0.0210152, 0.0212909, 0.0222997, 0.0246234, 0.0298735", \
                  "0.0210038, 0.0211124, 0.0213969, 0.0223, 0.0246078, 0.0299365", \
                  "0.0218305, 0.0219054, 0.0221633, 0.0229809, 0.0252313, 0.0306705", \
                  "0.0236348, 0.0236835, 0.0238698, 0.0246382, 0.0268577, 0.0322955");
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
