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
      capacitance : 0.00145854;
      rise_capacitance : 0.00156785;
      fall_capacitance : 0.00134922;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0"); }
        fall_power (scalar) { values ("0.000639293"); }
      }
    }
    pin (MFZ_N) {
      direction : input;
      capacitance : 0.00149099;
      rise_capacitance : 0.00161617;
      fall_capacitance : 0.00136582;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.00317982"); }
        fall_power (scalar) { values ("0.00110625"); }
      }
    }
    pin (MFY) {
      direction : input;
      capacitance : 0.00141115;
      rise_capacitance : 0.00148237;
      fall_capacitance : 0.00133993;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00019758"); }
        fall_power (scalar) { values ("0.000138692"); }
      }
    }
    pin (MFY_N) {
      direction : input;
      capacitance : 0.00142924;
      rise_capacitance : 0.00150904;
      fall_capacitance : 0.00134944;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00028081"); }
        fall_power (scalar) { values ("0.000273152"); }
      }
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00148588;
      rise_capacitance : 0.00161056;
      fall_capacitance : 0.0013612;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("0.000878111"); }
        fall_power (scalar) { values ("0.00103305"); }
      }
    }
    pin (CI_N) {
      direction : input;
      capacitance : 0.00141654;
      rise_capacitance : 0.00148816;
      fall_capacitance : 0.00134493;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.000194377"); }
        fall_power (scalar) { values ("0.000181867"); }
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00669977;
      rise_capacitance : 0.00669195;
      fall_capacitance : 0.00670759;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) { values ("-0.00248264"); }
        fall_power (scalar) { values ("0.0220159"); }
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
          values ("0.0840635, 0.088981, 0.101571, 0.133375, 0.213512, 0.418463", \
                  "0.0887359, 0.0936345, 0.106194, 0.137912, 0.218239, 0.423463", \
                  "0.099798, 0.104578, 0.116892, 0.14842, 0.228981, 0.434928", \
                  "0.12275, 0.127477, 0.13962, 0.170837, 0.251318, 0.458107", \
                  "0.160383, 0.165126, 0.1772, 0.207943, 0.28834, 0.495394", \
                  "0.21673, 0.221802, 0.234387, 0.265442, 0.345776, 0.551974", \
                  "0.305035, 0.311058, 0.325372, 0.358412, 0.438916, 0.645841");
        }
        rise_transition (delay_grid) {
          values ("0.0477015, 0.0540797, 0.0708441, 0.115113, 0.231768, 0.535728", \
                  "0.0476878, 0.0540203, 0.0707943, 0.115123, 0.232042, 0.535714", \
                  "0.0477402, 0.0541242, 0.0708675, 0.115141, 0.231923, 0.535718", \
                  "0.0488197, 0.0550838, 0.071494, 0.115291, 0.231953, 0.535627", \
                  "0.0512037, 0.0570727, 0.0727712, 0.115922, 0.232112, 0.535646", \
                  "0.0588077, 0.0643455, 0.0788507, 0.119275, 0.232781, 0.535635", \
                  "0.0727513, 0.0780534, 0.0916225, 0.128798, 0.238464, 0.536957");
        }
        cell_fall (delay_grid) {
          values ("0.0769511, 0.0794153, 0.0851934, 0.0980882, 0.126761, 0.193183", \
                  "0.0816419, 0.0841162, 0.089909, 0.102805, 0.131335, 0.197856", \
                  "0.0929061, 0.0953745, 0.101206, 0.114166, 0.142469, 0.209086", \
                  "0.11795, 0.120507, 0.126503, 0.139697, 0.167805, 0.234135", \
                  "0.157283, 0.160351, 0.167446, 0.182483, 0.212806, 0.280511", \
                  "0.193442, 0.197434, 0.206724, 0.226284, 0.26297, 0.335385", \
                  "0.180424, 0.185742, 0.198193, 0.224709, 0.275084, 0.363039");
        }
        fall_transition (delay_grid) {
          values ("0.0259145, 0.0279668, 0.032754, 0.044708, 0.0759205, 0.156072", \
                  "0.0258856, 0.0279446, 0.0326973, 0.0445836, 0.0758526, 0.156236", \
                  "0.0260487, 0.0278577, 0.032738, 0.0445191, 0.0759876, 0.156148", \
                  "0.0269175, 0.0288194, 0.0333561, 0.0450025, 0.0760207, 0.155934", \
                  "0.0345826, 0.0362249, 0.0405227, 0.051228, 0.0810629, 0.157867", \
                  "0.0509163, 0.052771, 0.0576049, 0.0687573, 0.0963882, 0.167231", \
                  "0.0827207, 0.0847657, 0.0902152, 0.103657, 0.133675, 0.196488");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0292663, 0.0297454, 0.030878, 0.0335348, 0.0392588, 0.0526047", \
                  "0.0288583, 0.0292997, 0.0304463, 0.0331046, 0.0387728, 0.0522597", \
                  "0.028122, 0.0285096, 0.029507, 0.032033, 0.0379538, 0.0518257", \
                  "0.0274529, 0.0277777, 0.0286731, 0.0310782, 0.0371228, 0.0515067", \
                  "0.028283, 0.0285672, 0.0293734, 0.0316146, 0.0375738, 0.0521687", \
                  "0.0328616, 0.0331169, 0.0338552, 0.0359482, 0.0417908, 0.0564217", \
                  "0.047612, 0.0478571, 0.0485728, 0.0505876, 0.0559498, 0.0699427");
        }
        fall_power (energy_grid) {
          values ("0.0282934, 0.0283052, 0.0282545, 0.0280451, 0.0278388, 0.0270537", \
                  "0.028089, 0.0280994, 0.0280784, 0.0279202, 0.0276794, 0.0269201", \
                  "0.0280001, 0.028013, 0.0280185, 0.0279494, 0.0276353, 0.0269369", \
                  "0.0277908, 0.0278366, 0.0279137, 0.027989, 0.027787, 0.0270548", \
                  "0.0280928, 0.0281178, 0.028167, 0.0283083, 0.0284265, 0.0280132", \
                  "0.0301249, 0.0300018, 0.0298358, 0.0297905, 0.0300152, 0.0296967", \
                  "0.0368863, 0.0365603, 0.0358865, 0.0349303, 0.0345705, 0.0340113");
        }
      }
      timing () {
        related_pin : "MFZ";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0686796, 0.0734195, 0.0856798, 0.117071, 0.197097, 0.402478", \
                  "0.0729098, 0.0776049, 0.08979, 0.121178, 0.201383, 0.406918", \
                  "0.0826682, 0.0872731, 0.0993145, 0.130502, 0.210578, 0.416495", \
                  "0.100419, 0.104943, 0.116753, 0.147568, 0.227352, 0.433307", \
                  "0.123592, 0.128146, 0.139854, 0.170256, 0.24951, 0.455317", \
                  "0.147454, 0.15243, 0.16469, 0.195019, 0.273959, 0.478637", \
                  "0.155626, 0.161666, 0.175969, 0.208175, 0.286319, 0.491183");
        }
        rise_transition (delay_grid) {
          values ("0.0452233, 0.0517101, 0.0689219, 0.113746, 0.230647, 0.534465", \
                  "0.0451657, 0.0517427, 0.0688924, 0.113721, 0.23093, 0.534524", \
                  "0.0452538, 0.0517127, 0.0688873, 0.113741, 0.23068, 0.534403", \
                  "0.0463183, 0.0526178, 0.0693145, 0.113844, 0.230679, 0.534509", \
                  "0.0499688, 0.055706, 0.0714372, 0.114638, 0.231054, 0.534504", \
                  "0.0583821, 0.0636004, 0.0776863, 0.117795, 0.232223, 0.534895", \
                  "0.0718732, 0.0771124, 0.0902176, 0.126559, 0.235337, 0.535476");
        }
      }
      internal_power () {
        related_pin : "MFZ";
        rise_power (energy_grid) {
          values ("0.0298506, 0.0301241, 0.0309561, 0.0332411, 0.0386842, 0.0519711", \
                  "0.0297983, 0.0300487, 0.0308346, 0.033152, 0.0386972, 0.0520501", \
                  "0.0301099, 0.0303068, 0.0310083, 0.0331884, 0.0387082, 0.0522701", \
                  "0.0312229, 0.0313883, 0.0319731, 0.0339948, 0.0394402, 0.0530911", \
                  "0.0334788, 0.033603, 0.0340997, 0.03595, 0.0411502, 0.0547861", \
                  "0.0382037, 0.0383091, 0.0387582, 0.0404741, 0.0456362, 0.0586841", \
                  "0.0479837, 0.0480952, 0.0485705, 0.0502499, 0.0549602, 0.0680121");
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0797352, 0.0845665, 0.0970148, 0.128763, 0.209587, 0.416245", \
                  "0.0839511, 0.0887651, 0.101166, 0.132848, 0.213573, 0.420276", \
                  "0.0943083, 0.0990579, 0.111311, 0.142743, 0.223009, 0.43018", \
                  "0.114167, 0.118854, 0.130941, 0.162037, 0.241955, 0.448903", \
                  "0.142328, 0.147024, 0.159063, 0.189935, 0.269956, 0.476336", \
                  "0.176937, 0.181893, 0.194238, 0.224951, 0.304165, 0.510125", \
                  "0.209009, 0.214784, 0.228576, 0.260368, 0.338541, 0.544374");
        }
        rise_transition (delay_grid) {
          values ("0.047555, 0.0540281, 0.0708645, 0.115187, 0.23194, 0.535663", \
                  "0.0476323, 0.0540701, 0.070856, 0.115214, 0.23196, 0.535632", \
                  "0.0476631, 0.0540571, 0.0709095, 0.115202, 0.232054, 0.53571", \
                  "0.0485295, 0.0548999, 0.0713907, 0.115409, 0.23186, 0.535719", \
                  "0.0512501, 0.0572667, 0.0732708, 0.116628, 0.232505, 0.535689", \
                  "0.0580533, 0.0634618, 0.0779937, 0.118831, 0.233635, 0.536523", \
                  "0.0697086, 0.0747727, 0.0881463, 0.12539, 0.235825, 0.537028");
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (energy_grid) {
          values ("0.0292269, 0.029471, 0.0302773, 0.0326619, 0.0383661, 0.052195", \
                  "0.0293002, 0.0295322, 0.0303075, 0.0326776, 0.0383521, 0.052227", \
                  "0.0297313, 0.029936, 0.030637, 0.0328664, 0.0384961, 0.052484", \
                  "0.0309312, 0.0310893, 0.0316852, 0.0337312, 0.0392571, 0.053198", \
                  "0.0334908, 0.0336181, 0.0341302, 0.0360106, 0.0413381, 0.055205", \
                  "0.03877, 0.0388792, 0.039341, 0.0410913, 0.0461861, 0.059622", \
                  "0.0497015, 0.0498129, 0.0502891, 0.0519931, 0.0566711, 0.070001");
        }
      }
      timing () {
        related_pin : "MFY";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0825572, 0.0873956, 0.0998469, 0.131555, 0.212294, 0.41889", \
                  "0.0865351, 0.0913496, 0.103759, 0.135417, 0.216182, 0.422879", \
                  "0.0954122, 0.100178, 0.112471, 0.143982, 0.224431, 0.431329", \
                  "0.112236, 0.116958, 0.129127, 0.160371, 0.240333, 0.447317", \
                  "0.137853, 0.142599, 0.154733, 0.185728, 0.265556, 0.472242", \
                  "0.168051, 0.173053, 0.185546, 0.216549, 0.296196, 0.502301", \
                  "0.191187, 0.196992, 0.210876, 0.243086, 0.321859, 0.527959");
        }
        rise_transition (delay_grid) {
          values ("0.0476453, 0.0539797, 0.0708992, 0.11519, 0.231916, 0.535674", \
                  "0.0475653, 0.0540372, 0.0708681, 0.115214, 0.231888, 0.535732", \
                  "0.0475857, 0.0540303, 0.0709005, 0.115219, 0.232007, 0.535725", \
                  "0.0483448, 0.054603, 0.0712638, 0.115319, 0.232084, 0.535724", \
                  "0.050783, 0.0568209, 0.0729443, 0.116247, 0.232318, 0.535743", \
                  "0.0569979, 0.0625769, 0.077448, 0.118675, 0.233249, 0.536044", \
                  "0.0683689, 0.0737161, 0.0874421, 0.125281, 0.235992, 0.536729");
        }
      }
      internal_power () {
        related_pin : "MFY";
        rise_power (energy_grid) {
          values ("0.0302502, 0.0304907, 0.0312804, 0.0336138, 0.0391918, 0.0527427", \
                  "0.0303483, 0.030575, 0.0313386, 0.0336275, 0.0391918, 0.0528247", \
                  "0.0305779, 0.0307861, 0.0315018, 0.0337217, 0.0393818, 0.0530237", \
                  "0.0314365, 0.031602, 0.0322111, 0.0342958, 0.0398008, 0.0535277", \
                  "0.0334094, 0.0335457, 0.0340797, 0.035994, 0.0413488, 0.0550277", \
                  "0.037583, 0.0376951, 0.0381731, 0.0399587, 0.0450988, 0.0585307", \
                  "0.0463448, 0.0464548, 0.0469327, 0.0486653, 0.0534478, 0.0667117");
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
          values ("0.0866535, 0.0916057, 0.104269, 0.136218, 0.216441, 0.421387", \
                  "0.0912722, 0.096197, 0.108797, 0.140666, 0.221141, 0.426442", \
                  "0.102325, 0.107156, 0.119526, 0.151174, 0.231582, 0.437738", \
                  "0.125016, 0.129753, 0.141933, 0.173273, 0.253895, 0.460648", \
                  "0.162385, 0.167101, 0.179142, 0.209922, 0.29021, 0.497684", \
                  "0.218835, 0.223819, 0.236269, 0.267238, 0.34699, 0.5536", \
                  "0.307742, 0.313545, 0.327524, 0.360186, 0.440614, 0.64748");
        }
        rise_transition (delay_grid) {
          values ("0.0496789, 0.0560635, 0.0728574, 0.117198, 0.234136, 0.537796", \
                  "0.049626, 0.0560261, 0.0728535, 0.117162, 0.234097, 0.537726", \
                  "0.0497276, 0.0561307, 0.0728878, 0.117213, 0.234134, 0.537744", \
                  "0.0508211, 0.0570215, 0.0735116, 0.117356, 0.234083, 0.537835", \
                  "0.0529499, 0.0587793, 0.074571, 0.117921, 0.234023, 0.537826", \
                  "0.0604841, 0.0658531, 0.0805706, 0.121182, 0.234782, 0.537656", \
                  "0.0743005, 0.0795127, 0.0930264, 0.130368, 0.240341, 0.538949");
        }
        cell_fall (delay_grid) {
          values ("0.0788499, 0.081294, 0.087036, 0.0999267, 0.128626, 0.195143", \
                  "0.0835141, 0.085978, 0.0917617, 0.104667, 0.13335, 0.199922", \
                  "0.0947442, 0.0972161, 0.103036, 0.115997, 0.14449, 0.210887", \
                  "0.119792, 0.122307, 0.128271, 0.141478, 0.169462, 0.235866", \
                  "0.159354, 0.162358, 0.169381, 0.184345, 0.214718, 0.282118", \
                  "0.196447, 0.200317, 0.209406, 0.228713, 0.265166, 0.337288", \
                  "0.187062, 0.192144, 0.204138, 0.229943, 0.279418, 0.366394");
        }
        fall_transition (delay_grid) {
          values ("0.0270264, 0.0289578, 0.0337709, 0.0457094, 0.0770046, 0.157198", \
                  "0.0270155, 0.0289903, 0.0337366, 0.0456652, 0.0768098, 0.157109", \
                  "0.0270258, 0.0289947, 0.0336863, 0.0456382, 0.0770459, 0.157092", \
                  "0.0281194, 0.0298293, 0.0345032, 0.0459582, 0.0771817, 0.156926", \
                  "0.035954, 0.0376609, 0.0419025, 0.0524712, 0.0816928, 0.15933", \
                  "0.0531836, 0.0550363, 0.0596689, 0.0705828, 0.0983158, 0.168346", \
                  "0.0867807, 0.0886491, 0.093725, 0.106446, 0.135838, 0.197958");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_grid) {
          values ("0.0307436, 0.0312383, 0.0324447, 0.0351683, 0.0409258, 0.0542627", \
                  "0.0303034, 0.0307703, 0.0319083, 0.034623, 0.0404158, 0.0538657", \
                  "0.0294678, 0.0298842, 0.0309157, 0.03352, 0.0394598, 0.0533577", \
                  "0.0286226, 0.0289734, 0.0299041, 0.0324051, 0.0385298, 0.0529247", \
                  "0.0292463, 0.0295565, 0.0304133, 0.0327428, 0.0387798, 0.0535767", \
                  "0.0337156, 0.0339939, 0.0347737, 0.0369314, 0.0427778, 0.0574087", \
                  "0.04838, 0.0486465, 0.0494029, 0.0514792, 0.0569318, 0.0710427");
        }
        fall_power (energy_grid) {
          values ("0.0302258, 0.0302426, 0.0301998, 0.0300528, 0.0297389, 0.0289667", \
                  "0.0301002, 0.0301034, 0.03004, 0.0299221, 0.0296442, 0.0288401", \
                  "0.0299875, 0.0300172, 0.0300429, 0.0299941, 0.0296729, 0.0288326", \
                  "0.0297437, 0.0297887, 0.0299171, 0.0300161, 0.0298036, 0.029029", \
                  "0.030016, 0.0300445, 0.0301147, 0.0303058, 0.0304596, 0.0299959", \
                  "0.0320551, 0.0319448, 0.0317834, 0.0317723, 0.0320274, 0.031697", \
                  "0.0388233, 0.0385107, 0.0378585, 0.036931, 0.0366258, 0.0360629");
        }
      }
      timing () {
        related_pin : "MFZ_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.081771, 0.086627, 0.0991276, 0.130952, 0.211953, 0.418605", \
                  "0.0859241, 0.0907537, 0.103191, 0.134981, 0.216061, 0.42287", \
                  "0.0961889, 0.10095, 0.113236, 0.144751, 0.225443, 0.43219", \
                  "0.115472, 0.120172, 0.132279, 0.163443, 0.243607, 0.45064", \
                  "0.142021, 0.146694, 0.158706, 0.189604, 0.269506, 0.476196", \
                  "0.172586, 0.177458, 0.189662, 0.220276, 0.299145, 0.505691", \
                  "0.193772, 0.199465, 0.213102, 0.244739, 0.323224, 0.529323");
        }
        rise_transition (delay_grid) {
          values ("0.0495005, 0.0559997, 0.0728812, 0.117204, 0.233879, 0.537744", \
                  "0.0495263, 0.0559948, 0.0728711, 0.117222, 0.234147, 0.537804", \
                  "0.0495534, 0.0560074, 0.0728818, 0.117233, 0.233999, 0.537786", \
                  "0.0505051, 0.056773, 0.0734331, 0.117399, 0.234069, 0.53783", \
                  "0.0529542, 0.0589129, 0.0751158, 0.118599, 0.234562, 0.537779", \
                  "0.0596096, 0.0650742, 0.0796618, 0.120716, 0.235662, 0.538614", \
                  "0.0724048, 0.0774571, 0.0906877, 0.127732, 0.237949, 0.53918");
        }
      }
      internal_power () {
        related_pin : "MFZ_N";
        rise_power (energy_grid) {
          values ("0.0268989, 0.0272159, 0.0281818, 0.0307016, 0.0365454, 0.0503423", \
                  "0.026969, 0.0272781, 0.0281902, 0.0307166, 0.0365674, 0.0504873", \
                  "0.0272998, 0.0275797, 0.0284204, 0.0307809, 0.0365614, 0.0504903", \
                  "0.0282427, 0.0284719, 0.0292006, 0.0313945, 0.0370664, 0.0511313", \
                  "0.0303738, 0.0305667, 0.0312126, 0.03324, 0.0386844, 0.0526953", \
                  "0.0348468, 0.0350187, 0.0356136, 0.0375135, 0.0426194, 0.0563753", \
                  "0.0441287, 0.0443029, 0.0449016, 0.0467562, 0.0515764, 0.0651983");
        }
      }
      timing () {
        related_pin : "CI_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0862193, 0.0910707, 0.103562, 0.135362, 0.216276, 0.423022", \
                  "0.0903234, 0.0951687, 0.107617, 0.13934, 0.220314, 0.427005", \
                  "0.0992558, 0.104039, 0.116392, 0.148009, 0.228852, 0.435736", \
                  "0.115934, 0.120668, 0.13286, 0.164202, 0.244281, 0.451452", \
                  "0.140983, 0.145723, 0.157863, 0.188915, 0.268694, 0.475681", \
                  "0.16887, 0.173866, 0.186341, 0.217368, 0.296787, 0.503286", \
                  "0.184079, 0.189943, 0.204018, 0.236487, 0.315718, 0.522046");
        }
        rise_transition (delay_grid) {
          values ("0.0495278, 0.0560263, 0.0728408, 0.11723, 0.234035, 0.537808", \
                  "0.0496058, 0.0559993, 0.07287, 0.117224, 0.234163, 0.537833", \
                  "0.0495729, 0.0560248, 0.0728415, 0.117237, 0.234037, 0.537773", \
                  "0.0502216, 0.0565272, 0.0732189, 0.11732, 0.234133, 0.537834", \
                  "0.0527466, 0.0587583, 0.0748999, 0.118252, 0.234273, 0.53777", \
                  "0.0594938, 0.06493, 0.0798891, 0.120917, 0.235128, 0.538142", \
                  "0.072377, 0.0776819, 0.0913424, 0.128718, 0.238698, 0.538968");
        }
      }
      internal_power () {
        related_pin : "CI_N";
        rise_power (energy_grid) {
          values ("0.0302102, 0.0305223, 0.0314289, 0.0338471, 0.0394886, 0.0528845", \
                  "0.0302215, 0.0305168, 0.0314164, 0.0337872, 0.0394566, 0.0528595", \
                  "0.030411, 0.030685, 0.0315294, 0.0338448, 0.0395596, 0.0530295", \
                  "0.0309967, 0.0312342, 0.0319572, 0.034165, 0.0397026, 0.0532965", \
                  "0.0325616, 0.0327629, 0.0334236, 0.0354582, 0.0408436, 0.0544805", \
                  "0.035966, 0.0361419, 0.0367489, 0.0386643, 0.0438366, 0.0572405", \
                  "0.0431949, 0.0433688, 0.0439714, 0.0458455, 0.0507896, 0.0640065");
        }
      }
      timing () {
        related_pin : "MFY_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_grid) {
          values ("0.0861795, 0.0910295, 0.103558, 0.135377, 0.216397, 0.423057", \
                  "0.090296, 0.0951212, 0.107627, 0.1394, 0.220453, 0.427265", \
                  "0.0992848, 0.10407, 0.116429, 0.148048, 0.228861, 0.435855", \
                  "0.115942, 0.120678, 0.132871, 0.164216, 0.244309, 0.451478", \
                  "0.140896, 0.145641, 0.157785, 0.188845, 0.26865, 0.475622", \
                  "0.168586, 0.173587, 0.186064, 0.217095, 0.296535, 0.502979", \
                  "0.183338, 0.189201, 0.203291, 0.235769, 0.315042, 0.521365");
        }
        rise_transition (delay_grid) {
          values ("0.0495726, 0.0560179, 0.0728725, 0.1172, 0.234006, 0.537833", \
                  "0.0495563, 0.0560285, 0.0728505, 0.11723, 0.233995, 0.537825", \
                  "0.0495508, 0.0560237, 0.0728496, 0.117237, 0.233978, 0.537732", \
                  "0.0502451, 0.0565218, 0.0732251, 0.11732, 0.2341, 0.53783", \
                  "0.0527536, 0.0588373, 0.0749191, 0.11828, 0.234293, 0.537772", \
                  "0.0595207, 0.0649702, 0.0799064, 0.120937, 0.235217, 0.538227", \
                  "0.0724588, 0.0777819, 0.0914466, 0.128749, 0.238745, 0.539006");
        }
      }
      internal_power () {
        related_pin : "MFY_N";
        rise_power (energy_grid) {
          values ("0.0301161, 0.0304332, 0.0313256, 0.0337225, 0.039317, 0.0524819", \
                  "0.0301121, 0.0304214, 0.0313191, 0.0336884, 0.039268, 0.0524919", \
                  "0.0303066, 0.0305829, 0.0314356, 0.0337387, 0.039357, 0.0526189", \
                  "0.030884, 0.0311216, 0.0318441, 0.0340281, 0.039493, 0.0528749", \
                  "0.0324084, 0.0326079, 0.0332626, 0.0352729, 0.040588, 0.0539899", \
                  "0.0357178, 0.0358928, 0.0364926, 0.0383799, 0.04348, 0.0566389", \
                  "0.0427453, 0.0429169, 0.043508, 0.0453506, 0.050221, 0.0632189");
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
