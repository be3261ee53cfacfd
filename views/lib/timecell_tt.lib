library (timecell_tt) {
  comment : "timecell-sizer cells at tt: process tt, 1.2 V, 25 C; written by timecell views from ngspice runs on the extracted netlists";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (timecell_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : timecell_tt;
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
    cell_leakage_power : 87.1011;
    leakage_power () {
      value : 94.7463;
      when : "!A";
    }
    leakage_power () {
      value : 79.456;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00279038;
      rise_capacitance : 0.00279041;
      fall_capacitance : 0.00279035;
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
            "0.0507295, 0.0616877, 0.084157, 0.127356, 0.203776", \
            "0.0623947, 0.0732543, 0.0956927, 0.138975, 0.215536", \
            "0.0818455, 0.0926802, 0.115068, 0.158383, 0.235013", \
            "0.108646, 0.120439, 0.143105, 0.186348, 0.262963", \
            "0.139981, 0.153525, 0.176944, 0.220244, 0.296831" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0156871, 0.0278023, 0.0576261, 0.11872, 0.228314", \
            "0.0157384, 0.0278479, 0.0576363, 0.118715, 0.228315", \
            "0.0165643, 0.0281778, 0.0577021, 0.118726, 0.228316", \
            "0.0203284, 0.0307825, 0.0587464, 0.118958, 0.228322", \
            "0.0258629, 0.0354131, 0.0612053, 0.120026, 0.228795" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0530799, 0.0628846, 0.0808753, 0.113393, 0.17013", \
            "0.0642383, 0.0739846, 0.0920001, 0.12459, 0.181433", \
            "0.0829338, 0.0927219, 0.110804, 0.143464, 0.200369", \
            "0.108106, 0.119003, 0.13793, 0.170838, 0.227718", \
            "0.136281, 0.148834, 0.169081, 0.202662, 0.259895" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0151419, 0.0239441, 0.0443557, 0.086494, 0.163305", \
            "0.0151924, 0.024005, 0.0443777, 0.086494, 0.163311", \
            "0.0159873, 0.0244381, 0.0445548, 0.086537, 0.163312", \
            "0.0198999, 0.0277258, 0.0466292, 0.0873292, 0.163433", \
            "0.0254108, 0.0328697, 0.0504049, 0.0897244, 0.164662" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00325865, 0.00341533, 0.00356596, 0.00364514, 0.00367434", \
            "0.00314341, 0.00327231, 0.00341439, 0.00351577, 0.00357546", \
            "0.00306538, 0.00316636, 0.00329751, 0.00340861, 0.0034713", \
            "0.00309322, 0.0031629, 0.0032735, 0.00338772, 0.00347442", \
            "0.00326584, 0.00330235, 0.00338472, 0.00348899, 0.0035817" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00721125, 0.00737404, 0.00750481, 0.00756613, 0.00758428", \
            "0.00710008, 0.00723979, 0.00737653, 0.00745615, 0.00748996", \
            "0.00703433, 0.00714654, 0.00728311, 0.00738463, 0.00743971", \
            "0.0070756, 0.00715305, 0.00727599, 0.00738753, 0.00746183", \
            "0.00726271, 0.00730195, 0.00739681, 0.00750731, 0.00759266" \
          );
        }
      }
    }
  }
  cell (inv_gr_4) {
    area : 19.9584;
    cell_leakage_power : 216.534;
    leakage_power () {
      value : 128.271;
      when : "!A";
    }
    leakage_power () {
      value : 304.796;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0123539;
      rise_capacitance : 0.0123531;
      fall_capacitance : 0.0123547;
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
            "0.0180866, 0.0269431, 0.0468855, 0.0859366, 0.155719", \
            "0.0271126, 0.0382646, 0.0582366, 0.097618, 0.167238", \
            "0.0364409, 0.0534562, 0.0778485, 0.11732, 0.187276", \
            "0.0467588, 0.0714501, 0.10724, 0.152464, 0.222576", \
            "0.0572, 0.090828, 0.140908, 0.203977, 0.27994" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.0105262, 0.0220991, 0.0504704, 0.107046, 0.208406", \
            "0.0169766, 0.0251353, 0.0505512, 0.107126, 0.20837", \
            "0.0262805, 0.0364161, 0.0562551, 0.107547, 0.208408", \
            "0.0391282, 0.0538632, 0.075441, 0.116658, 0.209011", \
            "0.0555581, 0.0764433, 0.106208, 0.145339, 0.222861" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.017648, 0.0255432, 0.0431947, 0.0777126, 0.139102", \
            "0.0271209, 0.0373388, 0.0550546, 0.0899137, 0.1515", \
            "0.0376921, 0.0532663, 0.0755719, 0.110473, 0.17239", \
            "0.0504885, 0.0732891, 0.106103, 0.147213, 0.20919", \
            "0.0650847, 0.0965036, 0.142703, 0.200465, 0.26913" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.00886294, 0.018472, 0.0421462, 0.0895738, 0.174118", \
            "0.0148271, 0.021478, 0.0423888, 0.0895774, 0.174175", \
            "0.0236672, 0.0321915, 0.0480746, 0.0901695, 0.174108", \
            "0.0361293, 0.048744, 0.0668059, 0.0994878, 0.175155", \
            "0.0523174, 0.0705599, 0.0958681, 0.127918, 0.18955" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "0.0138243, 0.0143656, 0.014752, 0.0146708, 0.0152093", \
            "0.0136032, 0.0139294, 0.0143921, 0.0146444, 0.0142001", \
            "0.0137877, 0.0138593, 0.0141258, 0.0144416, 0.0145001", \
            "0.0144877, 0.0142628, 0.0142041, 0.0143264, 0.0144545", \
            "0.0159452, 0.0153655, 0.0148725, 0.0146204, 0.0145517" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.004, 0.016, 0.044, 0.1, 0.2");
          values ( \
            "-0.00351027, -0.0028957, -0.00242088, -0.00217258, -0.00206556", \
            "-0.00383154, -0.00340537, -0.00285091, -0.00244152, -0.00219206", \
            "-0.00371223, -0.00357024, -0.00318438, -0.00273844, -0.00241304", \
            "-0.00306432, -0.00324164, -0.00320881, -0.002938, -0.00261669", \
            "-0.00165189, -0.00220337, -0.00263214, -0.00275958, -0.00264072" \
          );
        }
      }
    }
  }
  cell (dco_stage_1) {
    area : 38.1024;
    cell_leakage_power : 99.8818;
    leakage_power () {
      value : 39.8104;
      when : "!A&!T0&!T1&!T2";
    }
    leakage_power () {
      value : 35.4232;
      when : "!A&!T0&!T1&T2";
    }
    leakage_power () {
      value : 37.6167;
      when : "!A&!T0&T1&!T2";
    }
    leakage_power () {
      value : 33.2289;
      when : "!A&!T0&T1&T2";
    }
    leakage_power () {
      value : 38.7142;
      when : "!A&T0&!T1&!T2";
    }
    leakage_power () {
      value : 34.3259;
      when : "!A&T0&!T1&T2";
    }
    leakage_power () {
      value : 36.5204;
      when : "!A&T0&T1&!T2";
    }
    leakage_power () {
      value : 32.1314;
      when : "!A&T0&T1&T2";
    }
    leakage_power () {
      value : 80.0798;
      when : "A&!T0&!T1&!T2";
    }
    leakage_power () {
      value : 175.751;
      when : "A&!T0&!T1&T2";
    }
    leakage_power () {
      value : 127.915;
      when : "A&!T0&T1&!T2";
    }
    leakage_power () {
      value : 223.587;
      when : "A&!T0&T1&T2";
    }
    leakage_power () {
      value : 103.998;
      when : "A&T0&!T1&!T2";
    }
    leakage_power () {
      value : 199.669;
      when : "A&T0&!T1&T2";
    }
    leakage_power () {
      value : 151.833;
      when : "A&T0&T1&!T2";
    }
    leakage_power () {
      value : 247.505;
      when : "A&T0&T1&T2";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00399021;
      rise_capacitance : 0.00399005;
      fall_capacitance : 0.00399037;
      max_transition : 0.3;
    }
    pin (T0) {
      direction : input;
      capacitance : 0.00387279;
      rise_capacitance : 0.00387422;
      fall_capacitance : 0.00387136;
      max_transition : 0.3;
    }
    pin (T1) {
      direction : input;
      capacitance : 0.00674234;
      rise_capacitance : 0.00674485;
      fall_capacitance : 0.00673983;
      max_transition : 0.3;
    }
    pin (T2) {
      direction : input;
      capacitance : 0.0125525;
      rise_capacitance : 0.0125561;
      fall_capacitance : 0.0125489;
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
            "0.0403481, 0.0486667, 0.0679301, 0.106236, 0.174426", \
            "0.0516591, 0.0599957, 0.0793292, 0.117749, 0.186079", \
            "0.0711373, 0.0797252, 0.0990356, 0.137498, 0.205907", \
            "0.0975727, 0.110151, 0.133986, 0.172862, 0.241298", \
            "0.127618, 0.145344, 0.17892, 0.229211, 0.29903" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0401571, 0.0519416, 0.0794406, 0.134445, 0.232664", \
            "0.040624, 0.0519431, 0.0794412, 0.134443, 0.232655", \
            "0.0479436, 0.057077, 0.0810302, 0.134441, 0.232654", \
            "0.0680906, 0.0757216, 0.0943062, 0.139588, 0.232675", \
            "0.0964566, 0.106836, 0.126895, 0.163187, 0.242875" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0356969, 0.0425754, 0.0585179, 0.0902396, 0.146724", \
            "0.0474698, 0.0543719, 0.070374, 0.102186, 0.158784", \
            "0.0671881, 0.0748403, 0.0908097, 0.122638, 0.179294", \
            "0.0936724, 0.104905, 0.126184, 0.159276, 0.21588", \
            "0.12496, 0.140852, 0.170909, 0.215887, 0.275673" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0316079, 0.0408842, 0.0625346, 0.105831, 0.183133", \
            "0.0324007, 0.0410629, 0.0625326, 0.105832, 0.183145", \
            "0.0402041, 0.0469043, 0.0649203, 0.105839, 0.183132", \
            "0.0594748, 0.0657645, 0.0792202, 0.112753, 0.183698", \
            "0.0859513, 0.0945964, 0.111078, 0.138013, 0.196701" \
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
            "0.0606778, 0.0689205, 0.0880984, 0.126347, 0.194512", \
            "0.0720492, 0.0803204, 0.0995583, 0.137894, 0.206178", \
            "0.0917607, 0.100025, 0.119275, 0.157665, 0.226021", \
            "0.125683, 0.13507, 0.154649, 0.193025, 0.26142", \
            "0.167232, 0.180441, 0.207298, 0.250736, 0.319148" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0611154, 0.0729011, 0.100401, 0.1554, 0.253626", \
            "0.0611157, 0.0729019, 0.100403, 0.155403, 0.253628", \
            "0.0636613, 0.0743359, 0.100537, 0.155404, 0.253629", \
            "0.078756, 0.0872899, 0.109109, 0.15786, 0.253629", \
            "0.110147, 0.118903, 0.137025, 0.176971, 0.260661" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0419546, 0.0488288, 0.0647664, 0.0964849, 0.152966", \
            "0.0537287, 0.0606269, 0.0766244, 0.108432, 0.165029", \
            "0.0742045, 0.0810955, 0.0970596, 0.128884, 0.185538", \
            "0.104097, 0.113958, 0.133343, 0.165518, 0.222127", \
            "0.139961, 0.153837, 0.18108, 0.223386, 0.281906" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0499168, 0.0591931, 0.0808373, 0.124132, 0.201446", \
            "0.0506017, 0.0593231, 0.0808409, 0.124131, 0.201445", \
            "0.0581322, 0.0649437, 0.083096, 0.124139, 0.201447", \
            "0.0798362, 0.0840412, 0.0971624, 0.13089, 0.201971", \
            "0.114475, 0.119682, 0.1313, 0.155937, 0.214823" \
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
            "0.0505418, 0.0588103, 0.0780212, 0.116295, 0.18447", \
            "0.0618776, 0.0701755, 0.0894526, 0.127825, 0.196133", \
            "0.0816036, 0.0898862, 0.109162, 0.147585, 0.215967", \
            "0.112756, 0.123424, 0.14454, 0.182948, 0.251362", \
            "0.149014, 0.164052, 0.193768, 0.240284, 0.309094" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.050636, 0.062421, 0.0899213, 0.144923, 0.243149", \
            "0.0506349, 0.0624205, 0.0899198, 0.14492, 0.243143", \
            "0.0552498, 0.0653081, 0.090561, 0.144922, 0.243146", \
            "0.073276, 0.0809596, 0.101382, 0.148569, 0.243149", \
            "0.103585, 0.113044, 0.131928, 0.169868, 0.251665" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0388264, 0.0457026, 0.0616415, 0.0933629, 0.149847", \
            "0.050599, 0.0574989, 0.0734994, 0.10531, 0.161906", \
            "0.0708155, 0.0779715, 0.0939341, 0.12576, 0.182418", \
            "0.0990758, 0.10956, 0.12983, 0.162396, 0.219003", \
            "0.132745, 0.14754, 0.176095, 0.219675, 0.278781" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0407636, 0.0500398, 0.0716864, 0.114984, 0.192289", \
            "0.041499, 0.0501896, 0.0716852, 0.114984, 0.192295", \
            "0.0491611, 0.0559201, 0.074009, 0.114988, 0.19229", \
            "0.0702238, 0.0751582, 0.0881911, 0.121825, 0.192835", \
            "0.101065, 0.10773, 0.121502, 0.146978, 0.205762" \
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
            "0.070782, 0.079009, 0.0981675, 0.136398, 0.204552", \
            "0.0821885, 0.0904405, 0.10965, 0.147959, 0.216227", \
            "0.101894, 0.110148, 0.129376, 0.16774, 0.236077", \
            "0.137088, 0.145533, 0.164746, 0.203099, 0.271479", \
            "0.183278, 0.195148, 0.21979, 0.260824, 0.329201" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0715945, 0.083381, 0.110883, 0.165884, 0.264099", \
            "0.0715922, 0.0833786, 0.110879, 0.165885, 0.264106", \
            "0.0728139, 0.0839304, 0.11088, 0.165885, 0.264106", \
            "0.0852661, 0.0944477, 0.117379, 0.167425, 0.264106", \
            "0.116275, 0.124487, 0.142774, 0.184465, 0.269831" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0450837, 0.0519552, 0.0678913, 0.0996085, 0.156092", \
            "0.0568584, 0.0637549, 0.07975, 0.111556, 0.168154", \
            "0.0773652, 0.0842202, 0.100185, 0.132009, 0.188664", \
            "0.108802, 0.118131, 0.136735, 0.168642, 0.225247", \
            "0.146702, 0.159797, 0.185881, 0.227014, 0.285027" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0590693, 0.0683453, 0.0899932, 0.133288, 0.210602", \
            "0.0597049, 0.0684575, 0.0899945, 0.133289, 0.210595", \
            "0.0671043, 0.0739666, 0.0921823, 0.133288, 0.210603", \
            "0.0886885, 0.0929185, 0.106132, 0.139956, 0.211106", \
            "0.126618, 0.130707, 0.140565, 0.164899, 0.223884" \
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
            "0.0454541, 0.0537444, 0.0729784, 0.111268, 0.17945", \
            "0.0567752, 0.0650905, 0.0843951, 0.122789, 0.191109", \
            "0.0765153, 0.0848096, 0.104103, 0.142544, 0.21094", \
            "0.105513, 0.117031, 0.139405, 0.177907, 0.246333", \
            "0.138804, 0.155043, 0.186531, 0.234832, 0.304066" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0453976, 0.0571823, 0.084683, 0.139686, 0.237906", \
            "0.0455039, 0.0571804, 0.0846806, 0.139683, 0.237911", \
            "0.0514262, 0.0610727, 0.0857323, 0.13968, 0.237911", \
            "0.0707548, 0.0781881, 0.0977569, 0.144039, 0.237911", \
            "0.100104, 0.109995, 0.129452, 0.166482, 0.247266" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0372623, 0.044139, 0.0600799, 0.0917993, 0.148281", \
            "0.049033, 0.0559342, 0.0719367, 0.103745, 0.160345", \
            "0.0690341, 0.0764092, 0.0923711, 0.124198, 0.180853", \
            "0.0964254, 0.107267, 0.128025, 0.160835, 0.217442", \
            "0.128932, 0.144248, 0.173529, 0.217789, 0.277223" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0361874, 0.0454636, 0.0671081, 0.110408, 0.18771", \
            "0.0369515, 0.0456276, 0.0671112, 0.110408, 0.18772", \
            "0.0446842, 0.0514121, 0.0694639, 0.110414, 0.187711", \
            "0.0650179, 0.0705882, 0.083708, 0.11729, 0.188267", \
            "0.0937577, 0.101331, 0.116374, 0.142499, 0.201235" \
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
            "0.065733, 0.0739666, 0.0931342, 0.131373, 0.199533", \
            "0.0771223, 0.085383, 0.104606, 0.142927, 0.211203", \
            "0.0968294, 0.105088, 0.124327, 0.162703, 0.231049", \
            "0.131546, 0.140435, 0.159699, 0.198062, 0.26645", \
            "0.175486, 0.187977, 0.21366, 0.255782, 0.324173" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0663558, 0.0781414, 0.105643, 0.160642, 0.258862", \
            "0.0663537, 0.0781406, 0.105642, 0.160645, 0.258855", \
            "0.0681575, 0.0790688, 0.105652, 0.160645, 0.258852", \
            "0.0819012, 0.0907783, 0.113185, 0.162608, 0.258855", \
            "0.11326, 0.121727, 0.139827, 0.180677, 0.265206" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0435201, 0.0503926, 0.0663289, 0.0980481, 0.154531", \
            "0.0552937, 0.0621907, 0.0781867, 0.109996, 0.166591", \
            "0.0758032, 0.0826574, 0.0986222, 0.130447, 0.187104", \
            "0.106486, 0.11607, 0.135054, 0.167081, 0.223688", \
            "0.143387, 0.156856, 0.183502, 0.225209, 0.283464" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0544939, 0.0637696, 0.0854171, 0.128709, 0.206024", \
            "0.055151, 0.063889, 0.0854153, 0.128709, 0.20602", \
            "0.0626166, 0.0694534, 0.08764, 0.128712, 0.206025", \
            "0.0842798, 0.0884804, 0.101644, 0.135422, 0.206539", \
            "0.120681, 0.125297, 0.135994, 0.160419, 0.219353" \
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
            "0.0556149, 0.0638689, 0.0830619, 0.121322, 0.189492", \
            "0.0669683, 0.0752516, 0.0945072, 0.13286, 0.201155", \
            "0.0866856, 0.0949585, 0.11422, 0.152626, 0.220993", \
            "0.119445, 0.129416, 0.149596, 0.187987, 0.256389", \
            "0.158445, 0.17249, 0.200678, 0.245584, 0.314121" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0558732, 0.0676597, 0.0951598, 0.15016, 0.248377", \
            "0.0558762, 0.067662, 0.095162, 0.150162, 0.248385", \
            "0.0593471, 0.0697408, 0.0954994, 0.150164, 0.248383", \
            "0.0758681, 0.0840078, 0.105171, 0.153178, 0.248381", \
            "0.106928, 0.116011, 0.134391, 0.173368, 0.256143" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0403912, 0.0472657, 0.0632037, 0.0949242, 0.151408", \
            "0.0521634, 0.0590622, 0.075062, 0.106871, 0.163469", \
            "0.0725379, 0.0795325, 0.0954969, 0.127324, 0.183979", \
            "0.10163, 0.111789, 0.131602, 0.163958, 0.220562", \
            "0.136421, 0.150734, 0.178612, 0.221543, 0.280344" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0453372, 0.0546143, 0.0762635, 0.119558, 0.196868", \
            "0.0460502, 0.0547551, 0.0762642, 0.119558, 0.19687", \
            "0.0536458, 0.0604322, 0.0785499, 0.119564, 0.196868", \
            "0.0751495, 0.0795995, 0.0926773, 0.126358, 0.197403", \
            "0.107947, 0.113834, 0.126471, 0.151454, 0.210292" \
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
            "0.0758268, 0.0840482, 0.103198, 0.141422, 0.209572", \
            "0.0872491, 0.0954936, 0.114691, 0.15299, 0.221252", \
            "0.106955, 0.115205, 0.134424, 0.172777, 0.241105", \
            "0.142346, 0.150592, 0.16979, 0.208136, 0.276508", \
            "0.190675, 0.202004, 0.22571, 0.265864, 0.334229" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0768325, 0.0886196, 0.11612, 0.171124, 0.269343", \
            "0.0768335, 0.0886198, 0.11612, 0.171125, 0.269338", \
            "0.0775991, 0.0888955, 0.116122, 0.171125, 0.26934", \
            "0.0888348, 0.0982842, 0.121679, 0.172302, 0.269342", \
            "0.119207, 0.12715, 0.14586, 0.18834, 0.274457" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0466488, 0.0535193, 0.0694536, 0.101171, 0.157651", \
            "0.058424, 0.0653192, 0.0813133, 0.113119, 0.169713", \
            "0.0789278, 0.0857829, 0.101747, 0.13357, 0.190224", \
            "0.11105, 0.120143, 0.138389, 0.170203, 0.226812", \
            "0.149917, 0.162665, 0.188219, 0.2288, 0.286589" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.063649, 0.0729241, 0.0945698, 0.137867, 0.21518", \
            "0.06426, 0.0730256, 0.0945702, 0.137867, 0.215172", \
            "0.0715924, 0.0784792, 0.0967303, 0.137868, 0.21518", \
            "0.0930971, 0.0973584, 0.110617, 0.144493, 0.215674", \
            "0.132308, 0.135931, 0.145008, 0.169379, 0.228415" \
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
            "0.0758268, 0.0840482, 0.103198, 0.141422, 0.209572", \
            "0.0872491, 0.0954936, 0.114691, 0.15299, 0.221252", \
            "0.106955, 0.115205, 0.134424, 0.172777, 0.241105", \
            "0.142346, 0.150592, 0.16979, 0.208136, 0.276508", \
            "0.190675, 0.202004, 0.22571, 0.265864, 0.334229" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0768325, 0.0886196, 0.11612, 0.171124, 0.269343", \
            "0.0768335, 0.0886198, 0.11612, 0.171125, 0.269338", \
            "0.0775991, 0.0888955, 0.116122, 0.171125, 0.26934", \
            "0.0888348, 0.0982842, 0.121679, 0.172302, 0.269342", \
            "0.119207, 0.12715, 0.14586, 0.18834, 0.274457" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0466488, 0.0535193, 0.0694536, 0.101171, 0.157651", \
            "0.058424, 0.0653192, 0.0813133, 0.113119, 0.169713", \
            "0.0789278, 0.0857829, 0.101747, 0.13357, 0.190224", \
            "0.11105, 0.120143, 0.138389, 0.170203, 0.226812", \
            "0.149917, 0.162665, 0.188219, 0.2288, 0.286589" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.063649, 0.0729241, 0.0945698, 0.137867, 0.21518", \
            "0.06426, 0.0730256, 0.0945702, 0.137867, 0.215172", \
            "0.0715924, 0.0784792, 0.0967303, 0.137868, 0.21518", \
            "0.0930971, 0.0973584, 0.110617, 0.144493, 0.215674", \
            "0.132308, 0.135931, 0.145008, 0.169379, 0.228415" \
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
            "0.0102349, 0.0102753, 0.0103252, 0.0103618, 0.0103633", \
            "0.0100999, 0.0101472, 0.0102212, 0.0102921, 0.0103353", \
            "0.010025, 0.0100602, 0.0101258, 0.0102091, 0.01028", \
            "0.0100582, 0.0100651, 0.0100909, 0.0101472, 0.0102186", \
            "0.0102577, 0.0102265, 0.0101909, 0.0101795, 0.0102044" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00416246, 0.00419522, 0.00423801, 0.00427151, 0.00429361", \
            "0.00403236, 0.00407887, 0.00414629, 0.00420992, 0.00425466", \
            "0.00394062, 0.00398168, 0.00405336, 0.00413575, 0.00420311", \
            "0.00394688, 0.00396192, 0.00400284, 0.00407222, 0.00414687", \
            "0.00412144, 0.00409769, 0.00407679, 0.00408597, 0.00412815" \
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
            "0.0184664, 0.0184833, 0.0185067, 0.0185269, 0.0185205", \
            "0.0183532, 0.0183795, 0.018422, 0.0184676, 0.0184976", \
            "0.0182599, 0.0182844, 0.0183318, 0.0183923, 0.0184476", \
            "0.0182364, 0.0182484, 0.0182774, 0.018328, 0.0183881", \
            "0.0183554, 0.0183449, 0.0183344, 0.0183394, 0.0183691" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00322822, 0.00325926, 0.00330025, 0.00333283, 0.00335458", \
            "0.00309962, 0.00314394, 0.00320957, 0.00327173, 0.00331584", \
            "0.00300659, 0.00304684, 0.00311704, 0.00319795, 0.00326447", \
            "0.00300888, 0.00302448, 0.00306567, 0.00313451, 0.00320823", \
            "0.00317757, 0.00315582, 0.00313708, 0.00314739, 0.00318963" \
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
            "0.0143595, 0.014384, 0.0144164, 0.0144435, 0.0144413", \
            "0.014234, 0.0142688, 0.0143228, 0.0143793, 0.0144153", \
            "0.0141447, 0.0141742, 0.0142294, 0.0143005, 0.0143629", \
            "0.0141436, 0.0141542, 0.014183, 0.014237, 0.0143024", \
            "0.0142975, 0.0142795, 0.0142592, 0.0142576, 0.014286" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00369555, 0.00372738, 0.00376916, 0.00380219, 0.00382409", \
            "0.003566, 0.00361136, 0.00367799, 0.00374083, 0.00378526", \
            "0.00347357, 0.00351424, 0.00358517, 0.00366687, 0.0037338", \
            "0.00347771, 0.00349307, 0.00353424, 0.00360337, 0.00367755", \
            "0.00364897, 0.00362642, 0.00360683, 0.00361672, 0.00365891" \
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
            "0.0225639, 0.0225763, 0.0225943, 0.0226096, 0.0225999", \
            "0.0224623, 0.0224828, 0.0225168, 0.0225548, 0.0225793", \
            "0.0223677, 0.0223896, 0.0224302, 0.0224831, 0.0225316", \
            "0.0223317, 0.0223438, 0.0223713, 0.0224176, 0.0224735", \
            "0.0224235, 0.0224173, 0.0224128, 0.0224219, 0.0224519" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00276085, 0.0027911, 0.00283131, 0.00286347, 0.00288504", \
            "0.00263314, 0.00267649, 0.00274114, 0.0028026, 0.00284641", \
            "0.00253955, 0.0025794, 0.00264887, 0.00272902, 0.00279515", \
            "0.00254008, 0.00255586, 0.00259707, 0.00266562, 0.00273889", \
            "0.00270631, 0.00268527, 0.00266734, 0.00267806, 0.00272032" \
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
            "0.0122992, 0.0123315, 0.0123704, 0.0124021, 0.0124016", \
            "0.0121695, 0.0122096, 0.0122719, 0.012335, 0.0123745", \
            "0.0120853, 0.0121173, 0.0121774, 0.0122542, 0.0123205", \
            "0.0120993, 0.0121083, 0.0121359, 0.0121916, 0.0122596", \
            "0.0122743, 0.0122505, 0.0122234, 0.0122174, 0.0122447" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00392918, 0.00396142, 0.00400361, 0.00403686, 0.00405885", \
            "0.00379916, 0.00384509, 0.0039122, 0.00397538, 0.00401997", \
            "0.00370705, 0.00374792, 0.00381923, 0.00390133, 0.00396846", \
            "0.00371213, 0.00372755, 0.00376869, 0.00383779, 0.00391222", \
            "0.003885, 0.00386185, 0.00384183, 0.0038515, 0.00389356" \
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
            "0.0205161, 0.0205303, 0.0205508, 0.0205684, 0.0205604", \
            "0.0204088, 0.020432, 0.02047, 0.0205115, 0.0205384", \
            "0.0203144, 0.0203374, 0.0203817, 0.0204381, 0.0204897", \
            "0.020284, 0.0202962, 0.0203246, 0.0203728, 0.0204308", \
            "0.0203888, 0.0203807, 0.0203734, 0.0203807, 0.0204106" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00299455, 0.00302518, 0.00306579, 0.00309815, 0.0031198", \
            "0.0028664, 0.00291023, 0.00297538, 0.00303716, 0.00308113", \
            "0.00277308, 0.00281313, 0.00288295, 0.00296348, 0.00302981", \
            "0.00277448, 0.00279017, 0.00283137, 0.00290006, 0.00297357", \
            "0.00294204, 0.00292057, 0.00290223, 0.00291272, 0.00295498" \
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
            "0.0164145, 0.0164348, 0.0164622, 0.0164855, 0.016481", \
            "0.0162951, 0.0163254, 0.016373, 0.0164239, 0.0164565", \
            "0.0162033, 0.0162303, 0.0162814, 0.0163469, 0.0164052", \
            "0.0161898, 0.0162013, 0.0162302, 0.0162826, 0.0163454", \
            "0.0163251, 0.0163113, 0.0162964, 0.0162984, 0.0163276" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0034619, 0.00349332, 0.00353471, 0.00356751, 0.00358932", \
            "0.00333281, 0.00337768, 0.0034438, 0.00350628, 0.00355056", \
            "0.00324008, 0.00328054, 0.00335111, 0.0034324, 0.00349913", \
            "0.00324329, 0.00325878, 0.00329996, 0.00336894, 0.00344289", \
            "0.00341344, 0.00339116, 0.003372, 0.0033821, 0.00342427" \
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
            "0.0246105, 0.0246214, 0.0246369, 0.0246503, 0.0246397", \
            "0.024514, 0.0245323, 0.0245628, 0.0245979, 0.0246205", \
            "0.0244202, 0.0244407, 0.0244784, 0.0245283, 0.0245739", \
            "0.0243798, 0.0243922, 0.0244177, 0.0244628, 0.0245163", \
            "0.0244597, 0.0244558, 0.0244529, 0.0244634, 0.0244937" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00252714, 0.002557, 0.00259685, 0.00262878, 0.00265028", \
            "0.00239986, 0.00244277, 0.00250691, 0.00256805, 0.00261171", \
            "0.00230602, 0.00234565, 0.00241477, 0.00249455, 0.00256047", \
            "0.00230567, 0.00232156, 0.00236277, 0.00243119, 0.00250423", \
            "0.00247075, 0.00245007, 0.0024325, 0.00244338, 0.00248567" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.0246105, 0.0246214, 0.0246369, 0.0246503, 0.0246397", \
            "0.024514, 0.0245323, 0.0245628, 0.0245979, 0.0246205", \
            "0.0244202, 0.0244407, 0.0244784, 0.0245283, 0.0245739", \
            "0.0243798, 0.0243922, 0.0244177, 0.0244628, 0.0245163", \
            "0.0244597, 0.0244558, 0.0244529, 0.0244634, 0.0244937" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.045, 0.09, 0.17, 0.3");
          index_2 ("0.001, 0.004, 0.011, 0.025, 0.05");
          values ( \
            "0.00252714, 0.002557, 0.00259685, 0.00262878, 0.00265028", \
            "0.00239986, 0.00244277, 0.00250691, 0.00256805, 0.00261171", \
            "0.00230602, 0.00234565, 0.00241477, 0.00249455, 0.00256047", \
            "0.00230567, 0.00232156, 0.00236277, 0.00243119, 0.00250423", \
            "0.00247075, 0.00245007, 0.0024325, 0.00244338, 0.00248567" \
          );
        }
      }
    }
  }
}
