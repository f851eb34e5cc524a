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
      capacitance : 0.00142154;
      rise_capacitance : 0.00152654;
      fall_capacitance : 0.00131654;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.000586314"); }
      }
    }
    pin (MFZ_N) {
      direction : input;
      capacitance : 0.00145188;
      rise_capacitance : 0.00157122;
      fall_capacitance : 0.00133255;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.00287464"); }
        fall_power (scalar) { values ("0.000886526"); }
      }
    }
    pin (MFY) {
      direction : input;
      capacitance : 0.00137333;
      rise_capacitance : 0.00143918;
      fall_capacitance : 0.00130747;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000184025"); }
        fall_power (scalar) { values ("0.000114191"); }
      }
    }
    pin (MFY_N) {
      direction : input;
      capacitance : 0.00139042;
      rise_capacitance : 0.00146393;
      fall_capacitance : 0.00131691;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000246612"); }
        fall_power (scalar) { values ("0.000229013"); }
      }
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00144669;
      rise_capacitance : 0.00156537;
      fall_capacitance : 0.00132802;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.000880715"); }
        fall_power (scalar) { values ("0.000841452"); }
      }
    }
    pin (CI_N) {
      direction : input;
      capacitance : 0.00137813;
      rise_capacitance : 0.00144382;
      fall_capacitance : 0.00131244;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000172952"); }
        fall_power (scalar) { values ("0.000151338"); }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00665017;
      rise_capacitance : 0.00664078;
      fall_capacitance : 0.00665956;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00194358"); }
        fall_power (scalar) { values ("0.0186873"); }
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
          values ("0.114327, 0.120222, 0.135163, 0.172435, 0.26593, 0.50529", \
                  "0.119441, 0.125335, 0.140276, 0.177594, 0.271227, 0.510794", \
                  "0.131638, 0.137466, 0.152277, 0.189503, 0.283554, 0.523477", \
                  "0.159742, 0.16546, 0.180054, 0.217064, 0.31119, 0.552243", \
                  "0.214564, 0.220321, 0.234882, 0.272003, 0.366241, 0.608205", \
                  "0.303724, 0.309881, 0.325117, 0.362403, 0.457002, 0.699081", \
                  "0.448217, 0.455395, 0.472576, 0.512162, 0.607318, 0.849862");
        }
        rise_transition (delay_grid) {
          values ("0.0590811, 0.0664383, 0.0858908, 0.137162, 0.272879, 0.6276", \
                  "0.0590157, 0.0664362, 0.0858885, 0.137157, 0.273053, 0.627623", \
                  "0.0591598, 0.0665468, 0.0859387, 0.137192, 0.273069, 0.627692", \
                  "0.0594996, 0.0668526, 0.0861936, 0.137298, 0.27307, 0.627593", \
                  "0.0623181, 0.0695133, 0.0883408, 0.138518, 0.273223, 0.627682", \
                  "0.0704126, 0.0769942, 0.0945123, 0.142113, 0.274631, 0.628037", \
                  "0.0873252, 0.0934382, 0.109387, 0.152833, 0.280033, 0.628933");
        }
        cell_fall (delay_grid) {
          values ("0.101011, 0.104166, 0.111676, 0.128623, 0.167208, 0.257299", \
                  "0.106098, 0.109263, 0.116792, 0.133751, 0.172202, 0.262455", \
                  "0.118359, 0.121548, 0.129121, 0.146136, 0.18394, 0.27416", \
                  "0.146126, 0.149339, 0.157012, 0.174205, 0.212277, 0.302675", \
                  "0.199764, 0.203347, 0.211751, 0.230137, 0.269338, 0.36033", \
                  "0.266944, 0.271557, 0.282184, 0.304422, 0.3488, 0.44301", \
                  "0.31082, 0.317122, 0.3317, 0.362027, 0.418149, 0.521988");
        }
        fall_transition (delay_grid) {
          values ("0.0335615, 0.0361207, 0.0428061, 0.0592557, 0.102784, 0.214139", \
                  "0.033573, 0.0362002, 0.0427726, 0.0592327, 0.102885, 0.214086", \
                  "0.0335861, 0.0361982, 0.042742, 0.0591696, 0.10283, 0.21417", \
                  "0.0337599, 0.0364137, 0.0428548, 0.059154, 0.102435, 0.214086", \
                  "0.0390462, 0.0413143, 0.0472608, 0.0628778, 0.105389, 0.214766", \
                  "0.0542935, 0.0566381, 0.0624612, 0.0768011, 0.116612, 0.220664", \
                  "0.0840476, 0.0868265, 0.093677, 0.109325, 0.145878, 0.239394");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0256289, 0.0259723, 0.0268262, 0.0287427, 0.0326728, 0.0420195", \
                  "0.0253229, 0.0256602, 0.0265033, 0.0284223, 0.0324578, 0.0418875", \
                  "0.0248259, 0.0251325, 0.0259153, 0.0277998, 0.0319508, 0.0415055", \
                  "0.0240334, 0.0242941, 0.0249915, 0.0268027, 0.0312228, 0.0411935", \
                  "0.0239305, 0.0241533, 0.0247857, 0.0265024, 0.0308828, 0.0412375", \
                  "0.0256864, 0.0258854, 0.0264577, 0.0280712, 0.0325408, 0.0430055", \
                  "0.0319058, 0.0320889, 0.0326314, 0.0341803, 0.0382808, 0.0486145");
        }
        fall_power (energy_grid) {
          values ("0.0248597, 0.024859, 0.0248444, 0.0247273, 0.024465, 0.0238051", \
                  "0.0246453, 0.0246584, 0.0246432, 0.0245391, 0.0242963, 0.0236464", \
                  "0.0245868, 0.0246041, 0.0246244, 0.0245598, 0.0242175, 0.0234946", \
                  "0.0243886, 0.0244179, 0.0244805, 0.0245201, 0.0242252, 0.0235276", \
                  "0.024197, 0.0242219, 0.0242755, 0.0244376, 0.0245507, 0.0239447", \
                  "0.0246032, 0.0246078, 0.0246457, 0.0247605, 0.0250219, 0.0245215", \
                  "0.0266936, 0.026601, 0.0264584, 0.0263711, 0.0264897, 0.0259877");
        }
      }
      timing () {
        related_pin : "MFZ";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.088963, 0.0945683, 0.10895, 0.145567, 0.238941, 0.478662", \
                  "0.0938398, 0.09942, 0.113762, 0.150358, 0.243709, 0.483576", \
                  "0.105521, 0.111042, 0.125284, 0.16184, 0.255157, 0.495304", \
                  "0.129898, 0.135339, 0.149405, 0.185769, 0.27861, 0.519264", \
                  "0.1699, 0.175398, 0.189453, 0.22553, 0.318753, 0.559121", \
                  "0.22706, 0.232977, 0.247637, 0.283897, 0.376845, 0.617187", \
                  "0.302292, 0.309419, 0.326337, 0.364739, 0.457496, 0.697829");
        }
        rise_transition (delay_grid) {
          values ("0.0550731, 0.0626435, 0.0825517, 0.134682, 0.271048, 0.625687", \
                  "0.055118, 0.0626807, 0.0825604, 0.134678, 0.271206, 0.625697", \
                  "0.0551408, 0.0626882, 0.0825445, 0.13468, 0.271226, 0.625715", \
                  "0.0557151, 0.0631373, 0.0827959, 0.134728, 0.270973, 0.625777", \
                  "0.0594587, 0.0663862, 0.085004, 0.135735, 0.271411, 0.625753", \
                  "0.0686368, 0.0747901, 0.0916196, 0.139187, 0.272749, 0.626166", \
                  "0.0860802, 0.0917696, 0.106727, 0.149104, 0.276355, 0.627049");
        }
      }
      internal_power () {
        related_pin : "MFZ";
        rise_power (energy_grid) {
          values ("0.025824, 0.0259981, 0.0265125, 0.0280101, 0.0316752, 0.0406399", \
                  "0.025766, 0.025931, 0.0264287, 0.0279305, 0.0316582, 0.0406619", \
                  "0.0259161, 0.0260609, 0.0265197, 0.027984, 0.0317242, 0.0408139", \
                  "0.026426, 0.0265401, 0.026927, 0.028317, 0.0319442, 0.0411879", \
                  "0.02775, 0.0278427, 0.0281659, 0.029446, 0.0330722, 0.0423699", \
                  "0.0306131, 0.0306899, 0.0309725, 0.0321626, 0.0358452, 0.0451369", \
                  "0.0367409, 0.0368077, 0.0370794, 0.0382374, 0.0416832, 0.0508769");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.109084, 0.11493, 0.129803, 0.167158, 0.261639, 0.503063", \
                  "0.1137, 0.119534, 0.134381, 0.171712, 0.266226, 0.507562", \
                  "0.125005, 0.1308, 0.145563, 0.18279, 0.277237, 0.519012", \
                  "0.150696, 0.156411, 0.171004, 0.207983, 0.301489, 0.543343", \
                  "0.19642, 0.202188, 0.216823, 0.253773, 0.34752, 0.589182", \
                  "0.265707, 0.271707, 0.28668, 0.323628, 0.417279, 0.659125", \
                  "0.367794, 0.374638, 0.391089, 0.429343, 0.522393, 0.764052");
        }
        rise_transition (delay_grid) {
          values ("0.0593383, 0.0667458, 0.0861799, 0.137456, 0.273137, 0.627693", \
                  "0.0593337, 0.0667481, 0.0861684, 0.137448, 0.273078, 0.627636", \
                  "0.0593061, 0.066745, 0.0862022, 0.137491, 0.272951, 0.627696", \
                  "0.0596972, 0.0670394, 0.0864167, 0.137549, 0.273019, 0.62765", \
                  "0.0625339, 0.0696641, 0.0886171, 0.138879, 0.273348, 0.627668", \
                  "0.0694025, 0.0759425, 0.0934237, 0.141772, 0.275223, 0.628508", \
                  "0.0835571, 0.089469, 0.105073, 0.149015, 0.277715, 0.629602");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_grid) {
          values ("0.0253446, 0.0255117, 0.0260323, 0.0276405, 0.0316235, 0.0412432", \
                  "0.025375, 0.0255357, 0.0260431, 0.027639, 0.0316285, 0.0412602", \
                  "0.0255421, 0.025688, 0.0261605, 0.0277137, 0.0317575, 0.0414432", \
                  "0.0261411, 0.0262582, 0.0266605, 0.0281116, 0.0319355, 0.0417092", \
                  "0.0277259, 0.0278192, 0.0281533, 0.0294909, 0.0332585, 0.0430432", \
                  "0.0311084, 0.031186, 0.0314775, 0.0327075, 0.0364765, 0.0461942", \
                  "0.0382771, 0.0383445, 0.0386182, 0.0397956, 0.0432755, 0.0528272");
        }
      }
      timing () {
        related_pin : "MFY";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.113022, 0.118863, 0.133728, 0.171063, 0.265491, 0.50687", \
                  "0.117731, 0.123565, 0.13841, 0.175741, 0.270016, 0.511445", \
                  "0.127748, 0.133556, 0.148353, 0.185617, 0.280014, 0.521577", \
                  "0.148926, 0.154677, 0.169346, 0.206458, 0.300241, 0.541936", \
                  "0.189069, 0.194876, 0.209591, 0.246597, 0.340534, 0.58226", \
                  "0.2515, 0.257578, 0.272742, 0.310031, 0.404266, 0.645745", \
                  "0.341536, 0.348402, 0.364976, 0.40375, 0.497513, 0.739326");
        }
        rise_transition (delay_grid) {
          values ("0.059342, 0.0667469, 0.0861857, 0.137464, 0.273078, 0.627608", \
                  "0.0592679, 0.0667071, 0.0862026, 0.13746, 0.272996, 0.627592", \
                  "0.05937, 0.0667688, 0.0862191, 0.13747, 0.273056, 0.627697", \
                  "0.0595443, 0.0669444, 0.0863571, 0.137544, 0.272964, 0.62759", \
                  "0.0620735, 0.0692228, 0.088161, 0.138525, 0.273381, 0.627622", \
                  "0.0681998, 0.0749325, 0.0929273, 0.14156, 0.274755, 0.628064", \
                  "0.0811573, 0.0874532, 0.103853, 0.148829, 0.278025, 0.628992");
        }
      }
      internal_power () {
        related_pin : "MFY";
        rise_power (energy_grid) {
          values ("0.0263132, 0.0264691, 0.0269621, 0.0285059, 0.0323173, 0.041533", \
                  "0.0262896, 0.0264428, 0.0269297, 0.0284682, 0.0322623, 0.041502", \
                  "0.026414, 0.0265562, 0.0270185, 0.0285259, 0.0324173, 0.041688", \
                  "0.0267417, 0.0268619, 0.0272715, 0.0287112, 0.0325243, 0.041827", \
                  "0.0278294, 0.027926, 0.0282701, 0.0296057, 0.0333693, 0.042757", \
                  "0.0303341, 0.0304129, 0.0307099, 0.0319417, 0.0356303, 0.045011", \
                  "0.0358165, 0.0358833, 0.036155, 0.0373293, 0.0408223, 0.050111");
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
          values ("0.117331, 0.123245, 0.138262, 0.175661, 0.269174, 0.508505", \
                  "0.12232, 0.128243, 0.143257, 0.180714, 0.274578, 0.513988", \
                  "0.134626, 0.140477, 0.155349, 0.19273, 0.286492, 0.52652", \
                  "0.162459, 0.168194, 0.182837, 0.219973, 0.313837, 0.555174", \
                  "0.216711, 0.222448, 0.237051, 0.274282, 0.368726, 0.610953", \
                  "0.305639, 0.311691, 0.326803, 0.364027, 0.4586, 0.700992", \
                  "0.45077, 0.457728, 0.474445, 0.513592, 0.608595, 0.851187");
        }
        rise_transition (delay_grid) {
          values ("0.0613666, 0.068822, 0.0882356, 0.139642, 0.275487, 0.630298", \
                  "0.0613447, 0.0687857, 0.0882922, 0.139655, 0.27565, 0.630294", \
                  "0.0614514, 0.0688864, 0.0883328, 0.139672, 0.275441, 0.630189", \
                  "0.0617664, 0.0691545, 0.0885693, 0.13979, 0.275441, 0.630302", \
                  "0.0645925, 0.071811, 0.0907074, 0.140973, 0.275988, 0.630288", \
                  "0.0723006, 0.0789326, 0.0965283, 0.144387, 0.277225, 0.630607", \
                  "0.0889695, 0.0950485, 0.110902, 0.154801, 0.282535, 0.631413");
        }
        cell_fall (delay_grid) {
          values ("0.10307, 0.106217, 0.113715, 0.130659, 0.169306, 0.259665", \
                  "0.108227, 0.111364, 0.118873, 0.135808, 0.17443, 0.264725", \
                  "0.120488, 0.123652, 0.131203, 0.148205, 0.186179, 0.276627", \
                  "0.148172, 0.151384, 0.159027, 0.176234, 0.214254, 0.304471", \
                  "0.201759, 0.205303, 0.213651, 0.231997, 0.2715, 0.362379", \
                  "0.26935, 0.273871, 0.284345, 0.306406, 0.35064, 0.444641", \
                  "0.314828, 0.320911, 0.335078, 0.364831, 0.42048, 0.523778");
        }
        fall_transition (delay_grid) {
          values ("0.034712, 0.0374501, 0.0439984, 0.0605523, 0.10382, 0.215335", \
                  "0.0346927, 0.0373927, 0.0439585, 0.0605061, 0.104087, 0.215386", \
                  "0.034703, 0.0373818, 0.0439812, 0.0604781, 0.103743, 0.215504", \
                  "0.0351609, 0.0376841, 0.0441909, 0.0605334, 0.103746, 0.215254", \
                  "0.0404211, 0.0427774, 0.0487148, 0.0642847, 0.106605, 0.21608", \
                  "0.0565945, 0.0589175, 0.0645111, 0.0787147, 0.118513, 0.222307", \
                  "0.0879392, 0.0905351, 0.0970699, 0.112331, 0.148522, 0.241666");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0268804, 0.0272659, 0.0281553, 0.0301139, 0.0340518, 0.0434615", \
                  "0.0265156, 0.0268708, 0.027748, 0.0297136, 0.0338148, 0.0432225", \
                  "0.0260589, 0.0263845, 0.0272051, 0.029145, 0.0331938, 0.0427905", \
                  "0.025133, 0.0254125, 0.0261477, 0.0280198, 0.0323678, 0.0424105", \
                  "0.0248393, 0.0250858, 0.0257655, 0.0275574, 0.0320108, 0.0424385", \
                  "0.0264547, 0.0266734, 0.0272867, 0.0289718, 0.0335008, 0.0441275", \
                  "0.0326388, 0.0328361, 0.033407, 0.0350037, 0.0391818, 0.0496415");
        }
        fall_power (energy_grid) {
          values ("0.0263839, 0.0264129, 0.0264106, 0.0263124, 0.0260453, 0.025231", \
                  "0.0262145, 0.0262277, 0.0262282, 0.0261249, 0.0259078, 0.0250172", \
                  "0.026161, 0.0261886, 0.0262237, 0.0261692, 0.0257593, 0.0250176", \
                  "0.0259329, 0.0259747, 0.0260575, 0.0261236, 0.0258515, 0.0250062", \
                  "0.0256747, 0.0257097, 0.0257976, 0.0259995, 0.0261592, 0.0254834", \
                  "0.0260537, 0.0260664, 0.0261224, 0.0262776, 0.0265749, 0.0260742", \
                  "0.028169, 0.0280806, 0.0279458, 0.0278805, 0.0280488, 0.0275412");
        }
      }
      timing () {
        related_pin : "MFZ_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.11093, 0.116766, 0.131629, 0.16904, 0.263711, 0.505193", \
                  "0.115508, 0.121329, 0.136164, 0.173539, 0.26823, 0.509871", \
                  "0.126783, 0.132561, 0.147307, 0.184575, 0.278996, 0.520947", \
                  "0.1521, 0.157796, 0.172367, 0.209368, 0.303, 0.545073", \
                  "0.196208, 0.201926, 0.216492, 0.253433, 0.347182, 0.588974", \
                  "0.261308, 0.267189, 0.281954, 0.318718, 0.412465, 0.654535", \
                  "0.352113, 0.358778, 0.374865, 0.41271, 0.505953, 0.747713");
        }
        rise_transition (delay_grid) {
          values ("0.0614447, 0.0689167, 0.0884536, 0.139792, 0.275543, 0.630272", \
                  "0.0614724, 0.0689446, 0.0884576, 0.139787, 0.27555, 0.630289", \
                  "0.0615249, 0.0689769, 0.088461, 0.139823, 0.275636, 0.630274", \
                  "0.0617329, 0.0691428, 0.0886391, 0.139915, 0.27566, 0.630233", \
                  "0.0644633, 0.0716456, 0.0907583, 0.141177, 0.275859, 0.63027", \
                  "0.0708938, 0.0775374, 0.0952734, 0.143922, 0.277742, 0.63113", \
                  "0.0856915, 0.0915687, 0.107213, 0.15125, 0.28045, 0.632334");
        }
      }
      internal_power () {
        related_pin : "MFZ_N";
        rise_power (energy_grid) {
          values ("0.0232737, 0.0234933, 0.0241346, 0.0258829, 0.0300006, 0.0396443", \
                  "0.0233065, 0.0235191, 0.0241454, 0.0258753, 0.0300086, 0.0396853", \
                  "0.0234411, 0.0236361, 0.0242245, 0.0259089, 0.0299666, 0.0397713", \
                  "0.0238873, 0.0240478, 0.0245624, 0.0261484, 0.0301026, 0.0399273", \
                  "0.0251711, 0.0253019, 0.0257452, 0.0272215, 0.0311056, 0.0409883", \
                  "0.0280019, 0.0281125, 0.0285085, 0.0298788, 0.0336736, 0.0435373", \
                  "0.0340389, 0.0341388, 0.0345153, 0.0358358, 0.0395166, 0.0492133");
        }
      }
      timing () {
        related_pin : "CI_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.117318, 0.123112, 0.137987, 0.175334, 0.270024, 0.511536", \
                  "0.122038, 0.127858, 0.142708, 0.180071, 0.274622, 0.516171", \
                  "0.132533, 0.138328, 0.153122, 0.190426, 0.284756, 0.526602", \
                  "0.153677, 0.159419, 0.174076, 0.211234, 0.305064, 0.54709", \
                  "0.193412, 0.199191, 0.21386, 0.250889, 0.344873, 0.586713", \
                  "0.253905, 0.25993, 0.275023, 0.31228, 0.406181, 0.648247", \
                  "0.336309, 0.343172, 0.359784, 0.398632, 0.492859, 0.73486");
        }
        rise_transition (delay_grid) {
          values ("0.0615031, 0.0689519, 0.0884544, 0.139819, 0.275563, 0.630262", \
                  "0.0614757, 0.0689545, 0.0884557, 0.139795, 0.275609, 0.630204", \
                  "0.0615122, 0.0689397, 0.0884196, 0.13983, 0.275618, 0.630283", \
                  "0.0616882, 0.0691406, 0.088591, 0.139852, 0.275535, 0.630258", \
                  "0.0641115, 0.0712868, 0.0903372, 0.140835, 0.275904, 0.63025", \
                  "0.070503, 0.0773753, 0.0953909, 0.144014, 0.277337, 0.630612", \
                  "0.0848907, 0.0911705, 0.107588, 0.152313, 0.28113, 0.631772");
        }
      }
      internal_power () {
        related_pin : "CI_N";
        rise_power (energy_grid) {
          values ("0.0260968, 0.0262923, 0.0268827, 0.0284698, 0.0322982, 0.0411379", \
                  "0.025984, 0.026185, 0.0267811, 0.0283738, 0.0322202, 0.0410819", \
                  "0.0260864, 0.0262696, 0.0268322, 0.0284015, 0.0322532, 0.0411649", \
                  "0.0263015, 0.0264602, 0.0269652, 0.0284723, 0.0322292, 0.0412109", \
                  "0.0270847, 0.0272135, 0.0276512, 0.0290622, 0.0328322, 0.0417429", \
                  "0.0289858, 0.0290932, 0.0294806, 0.03079, 0.0344262, 0.0435189", \
                  "0.0332195, 0.0333133, 0.0336757, 0.034931, 0.0385222, 0.0475369");
        }
      }
      timing () {
        related_pin : "MFY_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.117265, 0.12306, 0.137919, 0.175317, 0.269972, 0.511524", \
                  "0.122068, 0.127889, 0.14274, 0.180104, 0.274675, 0.516449", \
                  "0.132556, 0.138352, 0.153148, 0.190456, 0.284773, 0.526629", \
                  "0.15369, 0.159432, 0.174092, 0.211251, 0.305148, 0.54715", \
                  "0.193354, 0.199135, 0.21381, 0.250849, 0.3447, 0.587005", \
                  "0.253645, 0.25967, 0.274766, 0.312028, 0.4061, 0.648087", \
                  "0.335561, 0.34242, 0.359042, 0.397905, 0.492157, 0.734183");
        }
        rise_transition (delay_grid) {
          values ("0.0614789, 0.0689131, 0.088409, 0.139807, 0.275557, 0.630207", \
                  "0.0614952, 0.0689559, 0.0884433, 0.139802, 0.275623, 0.630234", \
                  "0.0615009, 0.0689263, 0.0884286, 0.139825, 0.275625, 0.630301", \
                  "0.0616872, 0.0691381, 0.0885882, 0.139846, 0.275571, 0.630197", \
                  "0.0641318, 0.0713122, 0.0903632, 0.14085, 0.275772, 0.63028", \
                  "0.0705469, 0.0773998, 0.0954071, 0.144032, 0.277377, 0.630655", \
                  "0.0849952, 0.0912286, 0.107659, 0.15235, 0.281166, 0.631835");
        }
      }
      internal_power () {
        related_pin : "MFY_N";
        rise_power (energy_grid) {
          values ("0.0259788, 0.0261716, 0.0267365, 0.0282962, 0.0320038, 0.0405246", \
                  "0.0258521, 0.0260501, 0.0266365, 0.028183, 0.0319288, 0.0404696", \
                  "0.0259443, 0.0261244, 0.0266773, 0.0282029, 0.0319278, 0.0405236", \
                  "0.0261387, 0.0262937, 0.026788, 0.0282506, 0.0318968, 0.0405496", \
                  "0.0268718, 0.0269966, 0.0274226, 0.0287882, 0.0323548, 0.0411846", \
                  "0.0286573, 0.0287596, 0.0291329, 0.0303917, 0.0339358, 0.0427026", \
                  "0.0326236, 0.0327116, 0.0330581, 0.0342564, 0.0377258, 0.0464206");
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
