library (timecell_ss) {
  comment : "timecell-sizer cells at ss: process ss, 1.08 V, 125 C; written by timecell views from ngspice runs on the extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit(1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 0.3;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (timecell_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : timecell_ss;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
    index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
    index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
  }
  cell (tdc_dly_1) {
    area : 16.3296;
    cell_leakage_power : 437.871;
    leakage_power () {
      value : 478.1;
      when : "!A";
    }
    leakage_power () {
      value : 397.643;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00271687;
      rise_capacitance : 0.0027168;
      fall_capacitance : 0.00271695;
      max_transition : 0.3;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0791259, 0.0964031, 0.131764, 0.19985, 0.320384", \
            "0.0910114, 0.108205, 0.143545, 0.21171, 0.33235", \
            "0.111849, 0.128921, 0.164223, 0.232489, 0.353254", \
            "0.147603, 0.164756, 0.199972, 0.268267, 0.38913", \
            "0.193404, 0.212245, 0.248028, 0.316088, 0.436901" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0249228, 0.0438018, 0.0902724, 0.185483, 0.35628", \
            "0.024934, 0.0438227, 0.0902769, 0.185485, 0.356287", \
            "0.0250518, 0.0439001, 0.0902959, 0.185488, 0.356281", \
            "0.026878, 0.0446578, 0.0904447, 0.185497, 0.356281", \
            "0.033093, 0.049087, 0.0923154, 0.185925, 0.356294" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0811333, 0.0970766, 0.126914, 0.181777, 0.278064", \
            "0.092684, 0.108571, 0.138428, 0.19335, 0.289717", \
            "0.112931, 0.128734, 0.158631, 0.213642, 0.310106", \
            "0.147226, 0.16326, 0.193269, 0.248394, 0.344937", \
            "0.189718, 0.20757, 0.23889, 0.294335, 0.390775" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0243607, 0.0391004, 0.0737084, 0.145193, 0.275029", \
            "0.0243869, 0.0391395, 0.0737176, 0.145195, 0.275031", \
            "0.0245145, 0.0392459, 0.0737589, 0.145201, 0.275029", \
            "0.0264836, 0.0403167, 0.0741311, 0.145278, 0.275036", \
            "0.0326903, 0.0456196, 0.0774594, 0.146513, 0.275193" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00269661, 0.00282182, 0.00293387, 0.00298756, 0.00298985", \
            "0.00262321, 0.00273614, 0.00284464, 0.00290763, 0.00291889", \
            "0.00254257, 0.00263748, 0.00274179, 0.00281873, 0.00284899", \
            "0.00248952, 0.00256685, 0.00266398, 0.0027485, 0.00279059", \
            "0.00250424, 0.0025616, 0.00264737, 0.00273267, 0.00278989" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00580502, 0.0059363, 0.00603389, 0.00607745, 0.006091", \
            "0.00573023, 0.00585131, 0.00595245, 0.00600296, 0.00602242", \
            "0.00565282, 0.0057569, 0.00586149, 0.00592694, 0.00595815", \
            "0.00560256, 0.00568847, 0.00579214, 0.00587302, 0.00592042", \
            "0.00561787, 0.00568115, 0.00577578, 0.00586255, 0.00592219" \
          );
        }
      }
    }
  }
  cell (inv_gr_4) {
    area : 19.9584;
    cell_leakage_power : 1127.49;
    leakage_power () {
      value : 402.926;
      when : "!A";
    }
    leakage_power () {
      value : 1852.04;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0119025;
      rise_capacitance : 0.0119021;
      fall_capacitance : 0.0119028;
      max_transition : 0.3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.0243566, 0.0382409, 0.0693069, 0.130444, 0.239471", \
            "0.0359918, 0.0499243, 0.0811978, 0.142747, 0.251829", \
            "0.05022, 0.0699573, 0.10167, 0.163406, 0.27294", \
            "0.0670142, 0.0967061, 0.138328, 0.200253, 0.309966", \
            "0.0848137, 0.127244, 0.187021, 0.260374, 0.37014" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.0155388, 0.0343058, 0.0780896, 0.16566, 0.322118", \
            "0.0190632, 0.034736, 0.0781148, 0.165667, 0.322155", \
            "0.0302931, 0.0423429, 0.0791476, 0.165662, 0.322183", \
            "0.0466299, 0.0626542, 0.091371, 0.167213, 0.322132", \
            "0.06824, 0.0910902, 0.123753, 0.184122, 0.32389" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.0243069, 0.0376289, 0.0673387, 0.125784, 0.229934", \
            "0.036237, 0.0495995, 0.0795343, 0.138399, 0.242636", \
            "0.0516133, 0.0702849, 0.100564, 0.159606, 0.264269", \
            "0.0710027, 0.0989607, 0.138385, 0.197433, 0.302297", \
            "0.09353, 0.133458, 0.189866, 0.259442, 0.364138" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.014029, 0.0310467, 0.0707105, 0.150088, 0.291836", \
            "0.0172113, 0.0313968, 0.0707454, 0.150068, 0.291905", \
            "0.0278324, 0.0384925, 0.0716649, 0.150083, 0.291918", \
            "0.0436104, 0.0579061, 0.08313, 0.151525, 0.291841", \
            "0.0647452, 0.0853663, 0.114267, 0.167468, 0.293478" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.0111848, 0.0116042, 0.0118296, 0.0117578, 0.0120691", \
            "0.0108556, 0.0112368, 0.0116074, 0.0117697, 0.0114816", \
            "0.0107537, 0.0109896, 0.0113472, 0.0116217, 0.0116846", \
            "0.0108738, 0.0109371, 0.0111505, 0.0114305, 0.0115949", \
            "0.0112872, 0.0111611, 0.0111634, 0.0113137, 0.0114955" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "-0.00228995, -0.00183871, -0.00156203, -0.00142339, -0.00137575", \
            "-0.00267334, -0.00223612, -0.00182398, -0.00157852, -0.00144046", \
            "-0.00281079, -0.00252555, -0.00210931, -0.00177424, -0.00157351", \
            "-0.00269669, -0.0026091, -0.00233789, -0.00199702, -0.00173436", \
            "-0.00226373, -0.00238177, -0.00235166, -0.00214056, -0.00188623" \
          );
        }
      }
    }
  }
  cell (dco_stage_1) {
    area : 38.1024;
    cell_leakage_power : 819.95;
    leakage_power () {
      value : 1152.4;
      when : "!A&!T0&!T1&!T2";
    }
    leakage_power () {
      value : 552.534;
      when : "!A&!T0&!T1&T2";
    }
    leakage_power () {
      value : 852.462;
      when : "!A&!T0&T1&!T2";
    }
    leakage_power () {
      value : 252.598;
      when : "!A&!T0&T1&T2";
    }
    leakage_power () {
      value : 1002.43;
      when : "!A&T0&!T1&!T2";
    }
    leakage_power () {
      value : 402.561;
      when : "!A&T0&!T1&T2";
    }
    leakage_power () {
      value : 702.489;
      when : "!A&T0&T1&!T2";
    }
    leakage_power () {
      value : 102.625;
      when : "!A&T0&T1&T2";
    }
    leakage_power () {
      value : 1512.2;
      when : "A&!T0&!T1&!T2";
    }
    leakage_power () {
      value : 940.994;
      when : "A&!T0&!T1&T2";
    }
    leakage_power () {
      value : 1226.59;
      when : "A&!T0&T1&!T2";
    }
    leakage_power () {
      value : 655.388;
      when : "A&!T0&T1&T2";
    }
    leakage_power () {
      value : 1369.39;
      when : "A&T0&!T1&!T2";
    }
    leakage_power () {
      value : 798.187;
      when : "A&T0&!T1&T2";
    }
    leakage_power () {
      value : 1083.78;
      when : "A&T0&T1&!T2";
    }
    leakage_power () {
      value : 512.581;
      when : "A&T0&T1&T2";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00387035;
      rise_capacitance : 0.00387021;
      fall_capacitance : 0.00387048;
      max_transition : 0.3;
    }
    pin (T0) {
      direction : input;
      capacitance : 0.00390216;
      rise_capacitance : 0.00390356;
      fall_capacitance : 0.00390075;
      max_transition : 0.3;
    }
    pin (T1) {
      direction : input;
      capacitance : 0.00677445;
      rise_capacitance : 0.00677693;
      fall_capacitance : 0.00677198;
      max_transition : 0.3;
    }
    pin (T2) {
      direction : input;
      capacitance : 0.0125901;
      rise_capacitance : 0.0125937;
      fall_capacitance : 0.0125865;
      max_transition : 0.3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b0 && T1 == 1'b0 && T2 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!T0&!T1&!T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0592176, 0.07223, 0.102438, 0.162611, 0.269844", \
            "0.0709948, 0.0840808, 0.114413, 0.174729, 0.282114", \
            "0.0915334, 0.104622, 0.135013, 0.19545, 0.302953", \
            "0.127119, 0.141669, 0.172016, 0.232474, 0.340085", \
            "0.171252, 0.192121, 0.23123, 0.292989, 0.400592" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0626562, 0.0809548, 0.123689, 0.209159, 0.36178", \
            "0.0626572, 0.0809541, 0.123688, 0.209159, 0.361779", \
            "0.0648689, 0.0816384, 0.12369, 0.209154, 0.36178", \
            "0.0798394, 0.0929659, 0.128362, 0.209162, 0.361771", \
            "0.113113, 0.124683, 0.151645, 0.219566, 0.362038" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0552119, 0.0668433, 0.0938507, 0.147675, 0.24361", \
            "0.0673344, 0.0790326, 0.10615, 0.160098, 0.256165", \
            "0.088412, 0.100112, 0.127277, 0.181318, 0.277491", \
            "0.124635, 0.138019, 0.165234, 0.219246, 0.315467", \
            "0.170328, 0.189454, 0.225469, 0.281337, 0.377421" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0534475, 0.0690939, 0.105602, 0.178626, 0.309025", \
            "0.0534481, 0.0690938, 0.105602, 0.178627, 0.309025", \
            "0.0558271, 0.0699745, 0.105602, 0.178622, 0.309017", \
            "0.0706218, 0.0813727, 0.110839, 0.178816, 0.309025", \
            "0.102243, 0.112334, 0.134224, 0.190248, 0.309802" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b0 && T1 == 1'b0 && T2 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!T0&!T1&T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0884358, 0.101369, 0.131482, 0.191598, 0.298809", \
            "0.100362, 0.113341, 0.143535, 0.203752, 0.311095", \
            "0.12093, 0.133936, 0.164191, 0.224511, 0.331953", \
            "0.157946, 0.170936, 0.20119, 0.261557, 0.369099", \
            "0.214348, 0.229993, 0.261722, 0.322059, 0.429613" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0913632, 0.109679, 0.15241, 0.237873, 0.390494", \
            "0.0913632, 0.10968, 0.152409, 0.237872, 0.390491", \
            "0.0913629, 0.10968, 0.152407, 0.237871, 0.390495", \
            "0.0985423, 0.114335, 0.153603, 0.237873, 0.390487", \
            "0.125239, 0.137597, 0.16987, 0.243517, 0.390494" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0641191, 0.0757458, 0.102749, 0.15657, 0.252506", \
            "0.0762467, 0.0879396, 0.11505, 0.168994, 0.265061", \
            "0.0973204, 0.109018, 0.136178, 0.190215, 0.286387", \
            "0.135074, 0.147084, 0.174131, 0.228141, 0.324361", \
            "0.185431, 0.202483, 0.235658, 0.290228, 0.386313" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0806551, 0.0963032, 0.132812, 0.205837, 0.336232", \
            "0.0806555, 0.0963041, 0.132812, 0.205837, 0.336235", \
            "0.0828211, 0.0970683, 0.132814, 0.205833, 0.336229", \
            "0.0971744, 0.108112, 0.137814, 0.205993, 0.336234", \
            "0.13261, 0.13935, 0.160837, 0.217186, 0.336962" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b0 && T1 == 1'b1 && T2 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!T0&T1&!T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0738572, 0.0868188, 0.116968, 0.177109, 0.284333", \
            "0.0857164, 0.0987361, 0.128987, 0.189247, 0.29661", \
            "0.10626, 0.1193, 0.149615, 0.209988, 0.317461", \
            "0.143303, 0.156319, 0.186612, 0.247022, 0.354599", \
            "0.194509, 0.212273, 0.247066, 0.30753, 0.41511" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0770066, 0.095322, 0.138053, 0.223521, 0.376139", \
            "0.0770071, 0.0953217, 0.138054, 0.223521, 0.376143", \
            "0.0775276, 0.0953218, 0.138054, 0.223518, 0.376137", \
            "0.0882926, 0.103007, 0.140631, 0.22352, 0.376146", \
            "0.119165, 0.130325, 0.160242, 0.231305, 0.376166" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0596661, 0.0712947, 0.0982997, 0.152123, 0.248058", \
            "0.0717898, 0.0834863, 0.1106, 0.164546, 0.260613", \
            "0.0928651, 0.104563, 0.131726, 0.185765, 0.281939", \
            "0.130012, 0.142639, 0.169681, 0.223692, 0.319913", \
            "0.178121, 0.196131, 0.230647, 0.285781, 0.381864" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0670512, 0.0826981, 0.119207, 0.19223, 0.322629", \
            "0.0670516, 0.0826986, 0.119207, 0.192228, 0.32263", \
            "0.069324, 0.0835205, 0.119207, 0.192232, 0.322621", \
            "0.0838938, 0.0947387, 0.124326, 0.1924, 0.32263", \
            "0.118233, 0.126201, 0.147531, 0.203719, 0.323383" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b0 && T1 == 1'b1 && T2 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!T0&T1&T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.102976, 0.115894, 0.14599, 0.206086, 0.313286", \
            "0.114955, 0.127909, 0.158071, 0.218255, 0.325579", \
            "0.135554, 0.148534, 0.178753, 0.23903, 0.346444", \
            "0.172558, 0.185529, 0.21576, 0.276087, 0.383601", \
            "0.231851, 0.245944, 0.276282, 0.336583, 0.444114" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.105715, 0.124033, 0.166766, 0.252227, 0.404842", \
            "0.105715, 0.124034, 0.166768, 0.252226, 0.404844", \
            "0.105716, 0.124033, 0.166768, 0.252226, 0.404838", \
            "0.110021, 0.126597, 0.167138, 0.252227, 0.404845", \
            "0.132734, 0.146197, 0.180343, 0.256152, 0.404842" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0685731, 0.0801969, 0.107197, 0.161019, 0.256954", \
            "0.0807037, 0.092394, 0.119501, 0.173443, 0.269509", \
            "0.101776, 0.113472, 0.140629, 0.194665, 0.290836", \
            "0.139865, 0.15153, 0.178581, 0.232591, 0.32881", \
            "0.192323, 0.208544, 0.240516, 0.294675, 0.390761" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0942611, 0.109908, 0.146419, 0.219439, 0.349836", \
            "0.0942608, 0.109909, 0.146419, 0.219439, 0.349839", \
            "0.0963233, 0.11062, 0.146419, 0.219442, 0.349836", \
            "0.110463, 0.121487, 0.151303, 0.21958, 0.349838", \
            "0.145797, 0.152495, 0.174148, 0.230659, 0.350541" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b1 && T1 == 1'b0 && T2 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "T0&!T1&!T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0665487, 0.079534, 0.109709, 0.169865, 0.277096", \
            "0.0783675, 0.0914186, 0.121707, 0.181994, 0.28937", \
            "0.0989062, 0.11197, 0.14232, 0.202725, 0.310214", \
            "0.135588, 0.149001, 0.179318, 0.239753, 0.347348", \
            "0.183407, 0.202559, 0.239339, 0.300264, 0.407858" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0698309, 0.0881455, 0.130879, 0.216347, 0.368969", \
            "0.0698322, 0.088145, 0.130878, 0.216346, 0.36897", \
            "0.0710242, 0.088358, 0.130877, 0.216342, 0.368967", \
            "0.0837958, 0.0978012, 0.134404, 0.216345, 0.368968", \
            "0.116147, 0.127308, 0.155803, 0.225374, 0.369093" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0574395, 0.069069, 0.0960751, 0.149899, 0.245835", \
            "0.0695617, 0.0812593, 0.108374, 0.162322, 0.25839", \
            "0.0906371, 0.102337, 0.1295, 0.18354, 0.279712", \
            "0.127365, 0.140368, 0.167457, 0.221468, 0.31769", \
            "0.174289, 0.192834, 0.228079, 0.283558, 0.379641" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0602493, 0.075896, 0.112404, 0.185426, 0.315824", \
            "0.0602499, 0.0758961, 0.112404, 0.185429, 0.315821", \
            "0.062576, 0.0767473, 0.112405, 0.185428, 0.315827", \
            "0.0772581, 0.0880548, 0.117583, 0.185609, 0.315822", \
            "0.110471, 0.119443, 0.140877, 0.196984, 0.316591" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b1 && T1 == 1'b0 && T2 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "T0&!T1&T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0957091, 0.108635, 0.138738, 0.198843, 0.306046", \
            "0.107663, 0.120628, 0.150805, 0.211004, 0.318336", \
            "0.128246, 0.141239, 0.171475, 0.231771, 0.339198", \
            "0.165259, 0.178235, 0.208477, 0.268823, 0.376352", \
            "0.223348, 0.238161, 0.269004, 0.329321, 0.436862" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0985392, 0.116857, 0.159589, 0.24505, 0.39767", \
            "0.0985395, 0.116857, 0.15959, 0.245049, 0.397671", \
            "0.0985391, 0.116858, 0.159589, 0.245049, 0.397668", \
            "0.104156, 0.120364, 0.160307, 0.245051, 0.397667", \
            "0.128807, 0.141753, 0.175013, 0.249785, 0.39767" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0663463, 0.0779709, 0.104974, 0.158795, 0.254731", \
            "0.0784754, 0.0901667, 0.117276, 0.171218, 0.267287", \
            "0.0995479, 0.111245, 0.138404, 0.19244, 0.288609", \
            "0.137501, 0.149307, 0.176357, 0.230365, 0.326587", \
            "0.188925, 0.205548, 0.238106, 0.292453, 0.388537" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.087458, 0.103106, 0.139616, 0.212638, 0.343037", \
            "0.0874578, 0.103106, 0.139615, 0.212639, 0.343037", \
            "0.0895709, 0.103843, 0.139617, 0.212638, 0.343036", \
            "0.103818, 0.114799, 0.144558, 0.212787, 0.343037", \
            "0.139274, 0.145923, 0.167491, 0.223922, 0.343744" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b1 && T1 == 1'b1 && T2 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "T0&T1&!T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.081153, 0.0940975, 0.124227, 0.184354, 0.291571", \
            "0.0930481, 0.106043, 0.136264, 0.196501, 0.303853", \
            "0.113603, 0.126623, 0.156905, 0.217251, 0.324705", \
            "0.150629, 0.163631, 0.193903, 0.254291, 0.361851", \
            "0.204774, 0.221389, 0.254437, 0.314795, 0.422361" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0841859, 0.102501, 0.145231, 0.230697, 0.383316", \
            "0.0841856, 0.102501, 0.145231, 0.230696, 0.383311", \
            "0.0843088, 0.102501, 0.145232, 0.230695, 0.383319", \
            "0.0932352, 0.108536, 0.147037, 0.230697, 0.383318", \
            "0.122084, 0.133773, 0.164942, 0.237353, 0.383315" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0618923, 0.0735206, 0.100524, 0.154346, 0.250283", \
            "0.0740177, 0.0857131, 0.112825, 0.16677, 0.262838", \
            "0.0950929, 0.106791, 0.133952, 0.18799, 0.284161", \
            "0.13258, 0.144862, 0.171907, 0.225917, 0.322139", \
            "0.181833, 0.199346, 0.233173, 0.288005, 0.384089" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.073853, 0.0895006, 0.126009, 0.199035, 0.329431", \
            "0.0738535, 0.0895014, 0.126009, 0.199033, 0.329429", \
            "0.0760724, 0.0902939, 0.12601, 0.199033, 0.329432", \
            "0.0905319, 0.101424, 0.13107, 0.199197, 0.32943", \
            "0.125595, 0.132775, 0.154183, 0.210453, 0.330168" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "T0 == 1'b1 && T1 == 1'b1 && T2 == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "T0&T1&T2";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.110239, 0.123151, 0.153241, 0.213331, 0.320525", \
            "0.122239, 0.135183, 0.165334, 0.225507, 0.33282", \
            "0.142853, 0.155823, 0.186028, 0.246289, 0.35369", \
            "0.179852, 0.19282, 0.22304, 0.283352, 0.390851", \
            "0.239935, 0.253363, 0.283558, 0.343844, 0.451365" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.112892, 0.13121, 0.173946, 0.259406, 0.412015", \
            "0.112891, 0.13121, 0.173946, 0.259405, 0.412016", \
            "0.112891, 0.131209, 0.173946, 0.259406, 0.412019", \
            "0.116109, 0.133007, 0.174083, 0.259407, 0.412022", \
            "0.136985, 0.150906, 0.185846, 0.262608, 0.412014" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0707996, 0.0824228, 0.109423, 0.163244, 0.259179", \
            "0.0829317, 0.0946209, 0.121727, 0.175668, 0.271735", \
            "0.104005, 0.115699, 0.142855, 0.196889, 0.293058", \
            "0.142158, 0.153754, 0.180806, 0.234816, 0.331036", \
            "0.195631, 0.211477, 0.242891, 0.296899, 0.392986" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.101064, 0.116711, 0.153222, 0.226244, 0.356643", \
            "0.101064, 0.116711, 0.153222, 0.226242, 0.356643", \
            "0.103076, 0.117397, 0.153222, 0.226245, 0.35664", \
            "0.117112, 0.128178, 0.15805, 0.226375, 0.356643", \
            "0.152316, 0.15907, 0.180805, 0.237394, 0.357324" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.110239, 0.123151, 0.153241, 0.213331, 0.320525", \
            "0.122239, 0.135183, 0.165334, 0.225507, 0.33282", \
            "0.142853, 0.155823, 0.186028, 0.246289, 0.35369", \
            "0.179852, 0.19282, 0.22304, 0.283352, 0.390851", \
            "0.239935, 0.253363, 0.283558, 0.343844, 0.451365" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.112892, 0.13121, 0.173946, 0.259406, 0.412015", \
            "0.112891, 0.13121, 0.173946, 0.259405, 0.412016", \
            "0.112891, 0.131209, 0.173946, 0.259406, 0.412019", \
            "0.116109, 0.133007, 0.174083, 0.259407, 0.412022", \
            "0.136985, 0.150906, 0.185846, 0.262608, 0.412014" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0707996, 0.0824228, 0.109423, 0.163244, 0.259179", \
            "0.0829317, 0.0946209, 0.121727, 0.175668, 0.271735", \
            "0.104005, 0.115699, 0.142855, 0.196889, 0.293058", \
            "0.142158, 0.153754, 0.180806, 0.234816, 0.331036", \
            "0.195631, 0.211477, 0.242891, 0.296899, 0.392986" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.101064, 0.116711, 0.153222, 0.226244, 0.356643", \
            "0.101064, 0.116711, 0.153222, 0.226242, 0.356643", \
            "0.103076, 0.117397, 0.153222, 0.226245, 0.35664", \
            "0.117112, 0.128178, 0.15805, 0.226375, 0.356643", \
            "0.152316, 0.15907, 0.180805, 0.237394, 0.357324" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!T0&!T1&!T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00821346, 0.00823685, 0.00826045, 0.00827767, 0.00826026", \
            "0.00812419, 0.00815936, 0.00820391, 0.00824223, 0.00824755", \
            "0.0080414, 0.00807828, 0.00813449, 0.00819188, 0.00821927", \
            "0.00798919, 0.00801548, 0.00806576, 0.00813048, 0.008176", \
            "0.00799958, 0.008008, 0.00803365, 0.00808271, 0.00813196" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00356102, 0.00357862, 0.00360117, 0.00361768, 0.0036274", \
            "0.00347828, 0.00350866, 0.00354951, 0.00358497, 0.00360846", \
            "0.00339215, 0.00342867, 0.003484, 0.00353886, 0.00357883", \
            "0.00332939, 0.00335963, 0.00341437, 0.00348045, 0.00353686", \
            "0.00333195, 0.00334457, 0.00337699, 0.0034322, 0.00349301" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!T0&!T1&T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0142374, 0.014246, 0.0142568, 0.0142654, 0.0142379", \
            "0.014173, 0.0141888, 0.0142127, 0.014236, 0.0142284", \
            "0.014098, 0.0141192, 0.0141536, 0.0141921, 0.0142038", \
            "0.0140309, 0.0140505, 0.014087, 0.0141353, 0.0141644", \
            "0.0140074, 0.0140186, 0.0140441, 0.0140863, 0.0141228" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00282239, 0.00283912, 0.0028609, 0.00287703, 0.00288662", \
            "0.00274065, 0.00277003, 0.00280976, 0.00284458, 0.00286777", \
            "0.0026551, 0.00269064, 0.00274475, 0.00279865, 0.00283825", \
            "0.00259128, 0.00262125, 0.00267535, 0.0027406, 0.00279637", \
            "0.00259138, 0.00260433, 0.00263727, 0.00269238, 0.00275271" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!T0&T1&!T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0112301, 0.0112425, 0.0112584, 0.0112705, 0.0112483", \
            "0.0111546, 0.0111766, 0.0112089, 0.0112385, 0.0112373", \
            "0.0110743, 0.0111009, 0.0111446, 0.0111916, 0.0112109", \
            "0.011011, 0.0110338, 0.0110768, 0.0111325, 0.0111696", \
            "0.0110014, 0.0110122, 0.0110386, 0.0110841, 0.011127" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00319181, 0.0032089, 0.00323106, 0.00324736, 0.00325701", \
            "0.00310943, 0.00313934, 0.00317963, 0.00321478, 0.00323812", \
            "0.0030236, 0.00305965, 0.00311438, 0.00316872, 0.00320854", \
            "0.0029602, 0.00299037, 0.00304488, 0.00311056, 0.00316659", \
            "0.00296127, 0.00297409, 0.00300706, 0.00306231, 0.0031229" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!T0&T1&T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0172391, 0.0172458, 0.0172545, 0.0172599, 0.0172271", \
            "0.0171831, 0.0171954, 0.0172149, 0.0172328, 0.0172189", \
            "0.0171145, 0.0171314, 0.0171601, 0.0171917, 0.0171961", \
            "0.0170464, 0.017063, 0.0170958, 0.0171373, 0.0171585", \
            "0.0170147, 0.0170254, 0.0170494, 0.017088, 0.0171182" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00245293, 0.0024693, 0.00249075, 0.00250672, 0.00251621", \
            "0.00237182, 0.00240069, 0.00243986, 0.00247436, 0.00249742", \
            "0.00228654, 0.0023216, 0.00237511, 0.00242856, 0.00246794", \
            "0.00222232, 0.0022521, 0.00230579, 0.00237063, 0.00242613", \
            "0.00222152, 0.00223452, 0.00226748, 0.0023224, 0.00238251" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T0&!T1&!T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00972381, 0.00973962, 0.00975892, 0.0097734, 0.0097536", \
            "0.00964147, 0.0096683, 0.00970606, 0.00973982, 0.00974192", \
            "0.00955894, 0.00958971, 0.00963924, 0.00969122, 0.00971461", \
            "0.00949995, 0.00952456, 0.00957096, 0.00963082, 0.00967217", \
            "0.0094995, 0.00950944, 0.00953586, 0.00958288, 0.0096287" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00337651, 0.00339386, 0.00341615, 0.00343251, 0.0034422", \
            "0.00329381, 0.003324, 0.00336455, 0.0033999, 0.00342329", \
            "0.00320783, 0.00324421, 0.0032992, 0.00335375, 0.00339372", \
            "0.00314471, 0.00317505, 0.00322969, 0.00329553, 0.0033517", \
            "0.00314627, 0.00315907, 0.00319205, 0.00324735, 0.00330799" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T0&!T1&T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0157387, 0.0157464, 0.0157559, 0.0157627, 0.0157326", \
            "0.0156787, 0.0156927, 0.0157141, 0.0157346, 0.0157239", \
            "0.0156068, 0.0156261, 0.0156573, 0.0156921, 0.0157", \
            "0.0155398, 0.0155572, 0.0155919, 0.0156365, 0.0156617", \
            "0.0155112, 0.0155222, 0.015547, 0.0155872, 0.0156206" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00263766, 0.00265422, 0.00267588, 0.00269188, 0.00270142", \
            "0.00255624, 0.00258536, 0.00262481, 0.00265948, 0.0026826", \
            "0.00247083, 0.00250613, 0.00255993, 0.00261363, 0.00265312", \
            "0.0024068, 0.00243672, 0.0024906, 0.00255562, 0.00261125", \
            "0.00240649, 0.00241945, 0.00245241, 0.00250742, 0.00256761" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T0&T1&!T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0127348, 0.0127449, 0.0127579, 0.0127681, 0.0127433", \
            "0.0126654, 0.0126835, 0.0127112, 0.0127374, 0.012733", \
            "0.0125876, 0.0126109, 0.0126496, 0.0126922, 0.0127076", \
            "0.0125215, 0.0125426, 0.0125822, 0.0126341, 0.0126672", \
            "0.0125044, 0.0125154, 0.0125416, 0.0125854, 0.012625" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0030071, 0.00302409, 0.00304604, 0.0030622, 0.00307181", \
            "0.00292504, 0.0029547, 0.00299469, 0.00302967, 0.00305295", \
            "0.00283935, 0.00287515, 0.00292957, 0.0029837, 0.00302342", \
            "0.00277575, 0.00280588, 0.00286015, 0.00292558, 0.00298148", \
            "0.00277636, 0.00278925, 0.0028222, 0.00287741, 0.00293781" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "T0&T1&T2";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0187392, 0.0187449, 0.0187528, 0.0187572, 0.0187215", \
            "0.0186865, 0.0186973, 0.018715, 0.0187313, 0.0187142", \
            "0.0186205, 0.0186359, 0.0186624, 0.0186915, 0.0186919", \
            "0.0185523, 0.0185684, 0.0185993, 0.0186382, 0.0186556", \
            "0.0185191, 0.0185292, 0.018552, 0.0185886, 0.018616" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00226819, 0.00228439, 0.00230573, 0.00232154, 0.00233101", \
            "0.00218739, 0.002216, 0.0022549, 0.00228924, 0.00231223", \
            "0.00210225, 0.00213707, 0.00219029, 0.00224353, 0.00228279", \
            "0.00203783, 0.00206755, 0.00212102, 0.00218563, 0.002241", \
            "0.0020366, 0.00204966, 0.0020826, 0.00213745, 0.00219741" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0187392, 0.0187449, 0.0187528, 0.0187572, 0.0187215", \
            "0.0186865, 0.0186973, 0.018715, 0.0187313, 0.0187142", \
            "0.0186205, 0.0186359, 0.0186624, 0.0186915, 0.0186919", \
            "0.0185523, 0.0185684, 0.0185993, 0.0186382, 0.0186556", \
            "0.0185191, 0.0185292, 0.018552, 0.0185886, 0.018616" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00226819, 0.00228439, 0.00230573, 0.00232154, 0.00233101", \
            "0.00218739, 0.002216, 0.0022549, 0.00228924, 0.00231223", \
            "0.00210225, 0.00213707, 0.00219029, 0.00224353, 0.00228279", \
            "0.00203783, 0.00206755, 0.00212102, 0.00218563, 0.002241", \
            "0.0020366, 0.00204966, 0.0020826, 0.00213745, 0.00219741" \
          );
        }
      }
    }
  }
}
