/* datapath_ff.lib: datapath slices at ff,
   written by char/char.tcl from the extracted netlists; do not edit */

library (datapath_ff) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  nom_process : 1;
  nom_voltage : 1.95;
  nom_temperature : -40;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    voltage : 1.95;
    temperature : -40;
  }
  default_operating_conditions : ff_n40C_1v95;
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.210375;
    leakage_power () {
      when : "!MFZ & !MFZ_N & !MFY & !MFY_N & !CI & !CI_N & !CK";
      value : 0.180333;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!MFZ & !MFZ_N & !MFY & !MFY_N & !CI & !CI_N & CK";
      value : 0.207572;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "MFZ & !MFZ_N & !MFY & MFY_N & !CI & CI_N & CK";
      value : 0.221945;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!MFZ & MFZ_N & !MFY & MFY_N & CI & !CI_N & CK";
      value : 0.231648;
      related_pg_pin : VPWR;
    }
    pin (MFZ) {
      direction : input;
      capacitance : 0.00145484;
      rise_capacitance : 0.00156224;
      fall_capacitance : 0.00134744;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.000622781"); }
      }
    }
    pin (MFZ_N) {
      direction : input;
      capacitance : 0.00148744;
      rise_capacitance : 0.00160823;
      fall_capacitance : 0.00136666;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.00317157"); }
        fall_power (scalar) { values ("0.00111318"); }
      }
    }
    pin (MFY) {
      direction : input;
      capacitance : 0.00140151;
      rise_capacitance : 0.00146596;
      fall_capacitance : 0.00133706;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000178605"); }
        fall_power (scalar) { values ("0.000140828"); }
      }
    }
    pin (MFY_N) {
      direction : input;
      capacitance : 0.00142256;
      rise_capacitance : 0.00149848;
      fall_capacitance : 0.00134664;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000264307"); }
        fall_power (scalar) { values ("0.00027384"); }
      }
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00148224;
      rise_capacitance : 0.0016043;
      fall_capacitance : 0.00136018;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.000885673"); }
        fall_power (scalar) { values ("0.00103742"); }
      }
    }
    pin (CI_N) {
      direction : input;
      capacitance : 0.00140886;
      rise_capacitance : 0.00147542;
      fall_capacitance : 0.0013423;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000176259"); }
        fall_power (scalar) { values ("0.000182452"); }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00667687;
      rise_capacitance : 0.00666954;
      fall_capacitance : 0.00668421;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00257308"); }
        fall_power (scalar) { values ("0.0218905"); }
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
          values ("0.084259, 0.0891934, 0.101794, 0.133594, 0.213512, 0.418463", \
                  "0.0889278, 0.0938187, 0.106402, 0.138254, 0.218239, 0.423463", \
                  "0.0999771, 0.104743, 0.117085, 0.148633, 0.228981, 0.434928", \
                  "0.122737, 0.12739, 0.139557, 0.170905, 0.251318, 0.458107", \
                  "0.160751, 0.165506, 0.177594, 0.208518, 0.28834, 0.495394", \
                  "0.216575, 0.221889, 0.234769, 0.266396, 0.345776, 0.551974", \
                  "0.303699, 0.309792, 0.324481, 0.358359, 0.438916, 0.645841");
        }
        rise_transition (delay_grid) {
          values ("0.0479245, 0.0542975, 0.0710757, 0.115958, 0.231768, 0.535728", \
                  "0.0479418, 0.0543468, 0.0713072, 0.115864, 0.232042, 0.535714", \
                  "0.0479116, 0.0545051, 0.0713562, 0.115647, 0.231923, 0.535718", \
                  "0.0490255, 0.0553405, 0.0718835, 0.116026, 0.231953, 0.535627", \
                  "0.0524435, 0.0580966, 0.0738815, 0.11695, 0.232112, 0.535646", \
                  "0.0607603, 0.0666613, 0.080519, 0.121433, 0.232781, 0.535635", \
                  "0.0744837, 0.0802845, 0.0939259, 0.131733, 0.238464, 0.536957");
        }
        cell_fall (delay_grid) {
          values ("0.0770565, 0.0794957, 0.0852904, 0.0981988, 0.126812, 0.192212", \
                  "0.0818348, 0.0842476, 0.0900449, 0.102961, 0.131456, 0.196981", \
                  "0.092774, 0.095195, 0.10107, 0.11403, 0.142494, 0.20822", \
                  "0.117104, 0.119616, 0.12564, 0.138965, 0.167779, 0.233297", \
                  "0.156653, 0.159786, 0.166706, 0.181865, 0.212893, 0.279568", \
                  "0.193185, 0.197143, 0.206262, 0.225796, 0.263021, 0.334094", \
                  "0.180707, 0.186008, 0.19838, 0.224726, 0.27516, 0.36128");
        }
        fall_transition (delay_grid) {
          values ("0.0263558, 0.0281804, 0.0332386, 0.0453457, 0.0759927, 0.156295", \
                  "0.0264785, 0.0284647, 0.0332513, 0.0454594, 0.0756999, 0.156279", \
                  "0.026271, 0.0280769, 0.0332589, 0.0453976, 0.0760065, 0.156198", \
                  "0.0275416, 0.0293738, 0.0340275, 0.0461893, 0.0760979, 0.155964", \
                  "0.0357708, 0.0374639, 0.0423294, 0.0530701, 0.0810757, 0.157967", \
                  "0.0525716, 0.054565, 0.0598399, 0.0703785, 0.096417, 0.167373", \
                  "0.08377, 0.085912, 0.0916205, 0.105302, 0.133657, 0.19706");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0292633, 0.0296568, 0.0307036, 0.0335298, 0.0393493, 0.0526952", \
                  "0.0287697, 0.0291625, 0.0301784, 0.0330371, 0.0388633, 0.0523502", \
                  "0.0280778, 0.02844, 0.0293046, 0.0319864, 0.0380443, 0.0519162", \
                  "0.0275447, 0.0277869, 0.0286077, 0.0311082, 0.0372133, 0.0515972", \
                  "0.028412, 0.0286846, 0.0294759, 0.0316844, 0.0376643, 0.0522592", \
                  "0.0328708, 0.0331286, 0.0338285, 0.0361128, 0.0418813, 0.0565122", \
                  "0.0474512, 0.0475774, 0.0483114, 0.0505547, 0.0560403, 0.0700332");
        }
        fall_power (energy_grid) {
          values ("0.0282619, 0.028255, 0.0283504, 0.0282109, 0.0278473, 0.0202172", \
                  "0.0280352, 0.0281321, 0.0281459, 0.0280306, 0.0277316, 0.0200612", \
                  "0.0279078, 0.0279611, 0.0280697, 0.0280396, 0.0276885, 0.0200302", \
                  "0.0275305, 0.0276028, 0.0277894, 0.0279638, 0.0278543, 0.0200475", \
                  "0.0280109, 0.0280811, 0.0281409, 0.0284266, 0.0284723, 0.0206832", \
                  "0.0300762, 0.0300188, 0.0298235, 0.0298668, 0.030047, 0.0215289", \
                  "0.0370123, 0.0367058, 0.0360237, 0.0350635, 0.0345783, 0.0238059");
        }
      }
      timing () {
        related_pin : "MFZ";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0687074, 0.0734765, 0.0857312, 0.11717, 0.197097, 0.402478", \
                  "0.0729725, 0.0776749, 0.0898907, 0.121331, 0.201383, 0.406918", \
                  "0.0825721, 0.0871759, 0.0992041, 0.130444, 0.210578, 0.416495", \
                  "0.100137, 0.104739, 0.11663, 0.147369, 0.227352, 0.433307", \
                  "0.123012, 0.127816, 0.140026, 0.170443, 0.24951, 0.455317", \
                  "0.14636, 0.151649, 0.164407, 0.195514, 0.273959, 0.478637", \
                  "0.153802, 0.159797, 0.174411, 0.207517, 0.286319, 0.491183");
        }
        rise_transition (delay_grid) {
          values ("0.0453884, 0.0520021, 0.0692618, 0.114393, 0.230647, 0.534465", \
                  "0.0453559, 0.0520209, 0.0692808, 0.114381, 0.23093, 0.534524", \
                  "0.045422, 0.0520151, 0.0692651, 0.11428, 0.23068, 0.534403", \
                  "0.0469402, 0.0531632, 0.0698688, 0.114523, 0.230679, 0.534509", \
                  "0.0512585, 0.0574116, 0.0727043, 0.115362, 0.231054, 0.534504", \
                  "0.0610022, 0.0657732, 0.0805082, 0.120379, 0.232223, 0.534895", \
                  "0.0743136, 0.0790796, 0.0925823, 0.129499, 0.235337, 0.535476");
        }
      }
      internal_power () {
        related_pin : "MFZ";
        rise_power (energy_grid) {
          values ("0.0297494, 0.0299788, 0.0306898, 0.033108, 0.0387712, 0.0521311", \
                  "0.0297583, 0.0299638, 0.0306636, 0.0330597, 0.0387842, 0.0522101", \
                  "0.0299975, 0.0301665, 0.0307586, 0.0330564, 0.0387972, 0.0524321", \
                  "0.0310861, 0.0312274, 0.0317589, 0.0338862, 0.0395332, 0.0532581", \
                  "0.0332506, 0.0334197, 0.0340274, 0.035861, 0.0412522, 0.0549621", \
                  "0.0379516, 0.0380596, 0.0384509, 0.0404625, 0.0457602, 0.0588811", \
                  "0.0476277, 0.0477071, 0.0481131, 0.0501307, 0.0551352, 0.0682571");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.079909, 0.0847685, 0.0972503, 0.129031, 0.209587, 0.416245", \
                  "0.0841498, 0.0888757, 0.101387, 0.132928, 0.213573, 0.420276", \
                  "0.0943131, 0.0991804, 0.111312, 0.142792, 0.223009, 0.43018", \
                  "0.113532, 0.118287, 0.13056, 0.161709, 0.241955, 0.448903", \
                  "0.141659, 0.146527, 0.159247, 0.190392, 0.269956, 0.476336", \
                  "0.175665, 0.18119, 0.193794, 0.225482, 0.304165, 0.510125", \
                  "0.206836, 0.212677, 0.226628, 0.259475, 0.338541, 0.544374");
        }
        rise_transition (delay_grid) {
          values ("0.0478702, 0.0544626, 0.0714482, 0.115789, 0.23194, 0.535663", \
                  "0.0479463, 0.0542623, 0.07147, 0.116027, 0.23196, 0.535632", \
                  "0.0480393, 0.0543622, 0.071404, 0.115948, 0.232054, 0.53571", \
                  "0.0491201, 0.0553063, 0.0719206, 0.116277, 0.23186, 0.535719", \
                  "0.053362, 0.0587303, 0.0745584, 0.117644, 0.232505, 0.535689", \
                  "0.060642, 0.0658927, 0.0800631, 0.121385, 0.233635, 0.536523", \
                  "0.0712891, 0.0772236, 0.0900999, 0.12835, 0.235825, 0.537028");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_grid) {
          values ("0.0290327, 0.0292342, 0.0299339, 0.0324433, 0.0383865, 0.0522444", \
                  "0.0291572, 0.0293199, 0.0300007, 0.0324169, 0.0383735, 0.0522764", \
                  "0.0295826, 0.0297133, 0.0303262, 0.0326844, 0.0385175, 0.0525344", \
                  "0.0306504, 0.0307734, 0.0313496, 0.0335288, 0.0392795, 0.0532494", \
                  "0.0331147, 0.0332294, 0.0340069, 0.0358709, 0.0413635, 0.0552594", \
                  "0.0383856, 0.0385329, 0.0389024, 0.0410217, 0.0462185, 0.0596844", \
                  "0.0492021, 0.0492951, 0.0496929, 0.0516958, 0.0567195, 0.0700814");
        }
      }
      timing () {
        related_pin : "MFY";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0827644, 0.0876485, 0.100092, 0.131769, 0.212294, 0.41889", \
                  "0.0866179, 0.0914537, 0.103904, 0.13559, 0.216182, 0.422879", \
                  "0.0953375, 0.10011, 0.112419, 0.143941, 0.224431, 0.431329", \
                  "0.111555, 0.116411, 0.128686, 0.160011, 0.240333, 0.447317", \
                  "0.137342, 0.142401, 0.154654, 0.185937, 0.265556, 0.472242", \
                  "0.167288, 0.172506, 0.185404, 0.217296, 0.296196, 0.502301", \
                  "0.189155, 0.195316, 0.209458, 0.242459, 0.321859, 0.527959");
        }
        rise_transition (delay_grid) {
          values ("0.0479356, 0.0542851, 0.0714497, 0.116016, 0.231916, 0.535674", \
                  "0.0479586, 0.0542825, 0.0714053, 0.115822, 0.231888, 0.535732", \
                  "0.0479739, 0.054479, 0.0713565, 0.115823, 0.232007, 0.535725", \
                  "0.0487708, 0.0549753, 0.0717364, 0.116026, 0.232084, 0.535724", \
                  "0.0519218, 0.0580851, 0.0737834, 0.11712, 0.232318, 0.535743", \
                  "0.0590499, 0.0649057, 0.0793762, 0.120647, 0.233249, 0.536044", \
                  "0.070822, 0.0752709, 0.089746, 0.127954, 0.235992, 0.536729");
        }
      }
      internal_power () {
        related_pin : "MFY";
        rise_power (energy_grid) {
          values ("0.0300611, 0.030259, 0.0309688, 0.0334077, 0.0392588, 0.0528837", \
                  "0.0301072, 0.0302667, 0.030946, 0.033377, 0.0392598, 0.0529657", \
                  "0.0305046, 0.0306821, 0.0312559, 0.033629, 0.0394508, 0.0531667", \
                  "0.0312117, 0.031409, 0.0319634, 0.0341358, 0.0398748, 0.0536747", \
                  "0.0332178, 0.0334198, 0.0339876, 0.0359173, 0.0414328, 0.0551837", \
                  "0.0372762, 0.0373855, 0.0378537, 0.0399496, 0.0452038, 0.0587087", \
                  "0.0459931, 0.0460725, 0.0464732, 0.0483396, 0.0536028, 0.0669377");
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
          values ("0.0868791, 0.0918243, 0.10447, 0.136513, 0.216441, 0.421387", \
                  "0.091441, 0.0963732, 0.109066, 0.140983, 0.221141, 0.426442", \
                  "0.102282, 0.107172, 0.119574, 0.151263, 0.231582, 0.437738", \
                  "0.124709, 0.1295, 0.14159, 0.173082, 0.253895, 0.460648", \
                  "0.162385, 0.167206, 0.179316, 0.210207, 0.29021, 0.497684", \
                  "0.218502, 0.223686, 0.236412, 0.267843, 0.34699, 0.5536", \
                  "0.306362, 0.312587, 0.326677, 0.360242, 0.440614, 0.64748");
        }
        rise_transition (delay_grid) {
          values ("0.05034, 0.0565645, 0.0741319, 0.118076, 0.234136, 0.537796", \
                  "0.0505262, 0.0570916, 0.0736318, 0.117842, 0.234097, 0.537726", \
                  "0.0502941, 0.0571304, 0.0743842, 0.117831, 0.234134, 0.537744", \
                  "0.0513908, 0.0581968, 0.07445, 0.118103, 0.234083, 0.537835", \
                  "0.0550231, 0.0609486, 0.0766258, 0.118843, 0.234023, 0.537826", \
                  "0.062991, 0.0680039, 0.0839213, 0.123065, 0.234782, 0.537656", \
                  "0.0776037, 0.0829358, 0.0962246, 0.133652, 0.240341, 0.538949");
        }
        cell_fall (delay_grid) {
          values ("0.0788932, 0.081366, 0.0871414, 0.100123, 0.128562, 0.194019", \
                  "0.0836538, 0.0861005, 0.0919317, 0.104855, 0.13337, 0.198825", \
                  "0.094448, 0.0970617, 0.102858, 0.115952, 0.144428, 0.20986", \
                  "0.118845, 0.12124, 0.127481, 0.140616, 0.169447, 0.234841", \
                  "0.158787, 0.161791, 0.168831, 0.183786, 0.214724, 0.280982", \
                  "0.196181, 0.200036, 0.208993, 0.228214, 0.26511, 0.335706", \
                  "0.187282, 0.19227, 0.20421, 0.229775, 0.27934, 0.364261");
        }
        fall_transition (delay_grid) {
          values ("0.0272103, 0.0289584, 0.0341337, 0.0464778, 0.0772281, 0.157237", \
                  "0.0270881, 0.029476, 0.0342609, 0.0464241, 0.0771375, 0.15719", \
                  "0.0272858, 0.0291894, 0.0342787, 0.0459511, 0.0769525, 0.156814", \
                  "0.0288074, 0.0308287, 0.0351327, 0.0472332, 0.0773684, 0.157193", \
                  "0.0371335, 0.0388969, 0.0436873, 0.0540857, 0.0818282, 0.159563", \
                  "0.055021, 0.0570933, 0.0616175, 0.0722248, 0.098297, 0.168648", \
                  "0.0875778, 0.0898434, 0.0949633, 0.107873, 0.135848, 0.198543");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0307756, 0.0312197, 0.0323939, 0.0352062, 0.0410163, 0.0543532", \
                  "0.0301997, 0.0306737, 0.0318072, 0.0345832, 0.0405063, 0.0539562", \
                  "0.0294107, 0.0298516, 0.0308095, 0.0335433, 0.0395503, 0.0534482", \
                  "0.0285598, 0.0289605, 0.0298647, 0.0324762, 0.0386203, 0.0530152", \
                  "0.0293814, 0.0296781, 0.0305716, 0.0327393, 0.0388703, 0.0536672", \
                  "0.033712, 0.0339907, 0.0348384, 0.0370954, 0.0428683, 0.0574992", \
                  "0.0483205, 0.0485491, 0.0494283, 0.0514764, 0.0570223, 0.0711332");
        }
        fall_power (energy_grid) {
          values ("0.0301341, 0.0302382, 0.0303683, 0.0302697, 0.0298231, 0.0219452", \
                  "0.0300477, 0.0300564, 0.0301334, 0.030028, 0.02973, 0.0217423", \
                  "0.0298543, 0.0300554, 0.0301585, 0.0300764, 0.0296888, 0.0216984", \
                  "0.02948, 0.0295705, 0.0297693, 0.0299748, 0.0298388, 0.0218131", \
                  "0.0299824, 0.0300374, 0.0301076, 0.0303672, 0.0304837, 0.0224268", \
                  "0.0319853, 0.0319095, 0.0317744, 0.0317939, 0.0320463, 0.023269", \
                  "0.0390479, 0.0386351, 0.0379564, 0.0370274, 0.0366185, 0.0255298");
        }
      }
      timing () {
        related_pin : "MFZ_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0818755, 0.0867745, 0.0992613, 0.13117, 0.211953, 0.418605", \
                  "0.0860473, 0.0909049, 0.103361, 0.135158, 0.216061, 0.42287", \
                  "0.0961774, 0.100864, 0.113232, 0.144765, 0.225443, 0.43219", \
                  "0.114773, 0.119641, 0.131914, 0.163035, 0.243607, 0.45064", \
                  "0.14109, 0.146147, 0.158487, 0.189603, 0.269506, 0.476196", \
                  "0.171228, 0.176652, 0.188907, 0.220114, 0.299145, 0.505691", \
                  "0.191761, 0.19785, 0.211411, 0.243986, 0.323224, 0.529323");
        }
        rise_transition (delay_grid) {
          values ("0.0501153, 0.0567339, 0.0737642, 0.117952, 0.233879, 0.537744", \
                  "0.0500023, 0.0566548, 0.0737283, 0.118315, 0.234147, 0.537804", \
                  "0.0502195, 0.0565641, 0.0737192, 0.118104, 0.233999, 0.537786", \
                  "0.0515084, 0.057657, 0.0744886, 0.118172, 0.234069, 0.53783", \
                  "0.0545157, 0.0605835, 0.0764941, 0.119603, 0.234562, 0.537779", \
                  "0.0618262, 0.0674692, 0.0817931, 0.122704, 0.235662, 0.538614", \
                  "0.0759793, 0.0802699, 0.0943445, 0.130447, 0.237949, 0.53918");
        }
      }
      internal_power () {
        related_pin : "MFZ_N";
        rise_power (energy_grid) {
          values ("0.026719, 0.0270519, 0.0279024, 0.030575, 0.0365826, 0.0504115", \
                  "0.0268477, 0.0271048, 0.0279821, 0.0306165, 0.0366056, 0.0505515", \
                  "0.027192, 0.0274316, 0.0281766, 0.0307141, 0.0366036, 0.0505605", \
                  "0.0279779, 0.0282405, 0.0289238, 0.0312604, 0.0371066, 0.0511985", \
                  "0.0299817, 0.0303339, 0.0310924, 0.0331381, 0.0387276, 0.0527655", \
                  "0.0344445, 0.0347022, 0.0352172, 0.0372938, 0.0426696, 0.0564525", \
                  "0.0438406, 0.0439244, 0.0445868, 0.0464443, 0.0516446, 0.0652925");
        }
      }
      timing () {
        related_pin : "CI_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0863921, 0.0911583, 0.103632, 0.135566, 0.216276, 0.423022", \
                  "0.09039, 0.0951031, 0.107658, 0.139563, 0.220314, 0.427005", \
                  "0.0993853, 0.104084, 0.11649, 0.148133, 0.228852, 0.435736", \
                  "0.115501, 0.120154, 0.132428, 0.163853, 0.244281, 0.451452", \
                  "0.140078, 0.145314, 0.157718, 0.18894, 0.268694, 0.475681", \
                  "0.167819, 0.172977, 0.186021, 0.217387, 0.296787, 0.503286", \
                  "0.18252, 0.188384, 0.202796, 0.236142, 0.315718, 0.522046");
        }
        rise_transition (delay_grid) {
          values ("0.049924, 0.0565995, 0.0738753, 0.118304, 0.234035, 0.537808", \
                  "0.05002, 0.0569421, 0.0737152, 0.118058, 0.234163, 0.537833", \
                  "0.0501482, 0.0565998, 0.0737254, 0.118283, 0.234037, 0.537773", \
                  "0.0507833, 0.057399, 0.0743236, 0.117967, 0.234133, 0.537834", \
                  "0.0543577, 0.060209, 0.0765508, 0.11905, 0.234273, 0.53777", \
                  "0.0615808, 0.0672476, 0.0819804, 0.122809, 0.235128, 0.538142", \
                  "0.0748815, 0.0805755, 0.0942334, 0.131801, 0.238698, 0.538968");
        }
      }
      internal_power () {
        related_pin : "CI_N";
        rise_power (energy_grid) {
          values ("0.0300574, 0.0303191, 0.0311688, 0.0338036, 0.0396174, 0.0531334", \
                  "0.0300427, 0.0303238, 0.0311545, 0.0337326, 0.0395864, 0.0531094", \
                  "0.0303672, 0.0305875, 0.0314025, 0.0339124, 0.0396924, 0.0532824", \
                  "0.0308748, 0.0311008, 0.03178, 0.0341421, 0.0398424, 0.0535564", \
                  "0.0323484, 0.0326859, 0.0334821, 0.035493, 0.0409994, 0.0547554", \
                  "0.0357034, 0.035895, 0.0365886, 0.0386721, 0.0440294, 0.0575514", \
                  "0.0431099, 0.043245, 0.0439014, 0.0458577, 0.0510684, 0.0643984");
        }
      }
      timing () {
        related_pin : "MFY_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.086339, 0.0911088, 0.103745, 0.13559, 0.216397, 0.423057", \
                  "0.090409, 0.0953956, 0.107876, 0.13961, 0.220453, 0.427265", \
                  "0.0994297, 0.104288, 0.116375, 0.148149, 0.228861, 0.435855", \
                  "0.115346, 0.120119, 0.132513, 0.163832, 0.244309, 0.451478", \
                  "0.140066, 0.145249, 0.157631, 0.188896, 0.26865, 0.475622", \
                  "0.167468, 0.17273, 0.185693, 0.217153, 0.296535, 0.502979", \
                  "0.181752, 0.187682, 0.202253, 0.235432, 0.315042, 0.521365");
        }
        rise_transition (delay_grid) {
          values ("0.0501374, 0.0566303, 0.0737521, 0.11831, 0.234006, 0.537833", \
                  "0.0503403, 0.0564301, 0.0737186, 0.118199, 0.233995, 0.537825", \
                  "0.0501633, 0.0566224, 0.0737003, 0.118196, 0.233978, 0.537732", \
                  "0.0510445, 0.0570307, 0.0743319, 0.118108, 0.2341, 0.53783", \
                  "0.0542023, 0.0602836, 0.0765817, 0.11928, 0.234293, 0.537772", \
                  "0.0618402, 0.0672428, 0.0823942, 0.12271, 0.235217, 0.538227", \
                  "0.07485, 0.0806941, 0.0946711, 0.131873, 0.238745, 0.539006");
        }
      }
      internal_power () {
        related_pin : "MFY_N";
        rise_power (energy_grid) {
          values ("0.0299956, 0.0302666, 0.0311276, 0.0337404, 0.0395085, 0.0528404", \
                  "0.0299874, 0.030307, 0.0311437, 0.0336769, 0.0394615, 0.0528524", \
                  "0.0303103, 0.0305498, 0.0313318, 0.033831, 0.0395545, 0.0529834", \
                  "0.0308204, 0.031033, 0.031713, 0.0340571, 0.0397005, 0.0532484", \
                  "0.0322878, 0.0325742, 0.0333611, 0.0353509, 0.0408185, 0.0543844", \
                  "0.0355227, 0.0357093, 0.0363607, 0.0384654, 0.0437635, 0.0570834", \
                  "0.0427561, 0.0428989, 0.04353, 0.0454785, 0.0506265, 0.0637774");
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
