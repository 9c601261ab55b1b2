/* invented numbers for the views tests, written by tests/cases/views/synthetic_liberty.py; never measured */
library("re12__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit(1.0, "pf");
  nom_voltage : 1.80;
  nom_temperature : 25.0;
  nom_process : 1.0;
  operating_conditions("tt_025C_1v80") {
    voltage : 1.80;
    temperature : 25.0;
    process : 1.0;
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  voltage_map(VPWR, 1.80);
  voltage_map(VGND, 0.00);
  voltage_map(VPB, 1.80);
  voltage_map(VNB, 0.00);
  lu_table_template("del_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
    index_2("0.0005000, 0.0018803, 0.0070711, 0.0265915, 0.1000000");
  }
  power_lut_template("pwr_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
    index_2("0.0005000, 0.0018803, 0.0070711, 0.0265915, 0.1000000");
  }
  cell("re12_inv_1") {
    area : 5.6304;
    cell_leakage_power : 0.015000;
    leakage_power() {
      when : "!A";
      value : 0.010000;
    }
    leakage_power() {
      when : "A";
      value : 0.020000;
    }
    pg_pin("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pin("A") {
      direction : "input";
      capacitance : 0.003100;
      rise_capacitance : 0.003224;
      fall_capacitance : 0.002976;
      internal_power() {
        rise_power(scalar) { values("0.0011000"); }
        fall_power(scalar) { values("0.0007000"); }
      }
    }
    pin("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.180000;
      timing() {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0250500, 0.0319395, 0.0619160, 0.1924563, 0.7610400", \
                   "0.0290652, 0.0359547, 0.0659312, 0.1964714, 0.7650552", \
                   "0.0381899, 0.0450794, 0.0750559, 0.2055961, 0.7741799", \
                   "0.0590922, 0.0659817, 0.0959582, 0.2264985, 0.7950822", \
                   "0.2176729, 0.2245624, 0.2545389, 0.3850792, 0.9536629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0216500, 0.0322310, 0.0782870, 0.2788679, 1.1525400", \
                   "0.0276228, 0.0382038, 0.0842598, 0.2848407, 1.1585128", \
                   "0.0412598, 0.0518408, 0.0978969, 0.2984777, 1.1721498", \
                   "0.0725633, 0.0831443, 0.1292003, 0.3297812, 1.2034533", \
                   "0.3103843, 0.3209654, 0.3670214, 0.5676023, 1.4412743");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0165000, 0.0208726, 0.0398858, 0.1226710, 0.4832400", \
                   "0.0194711, 0.0238438, 0.0428569, 0.1256422, 0.4862111", \
                   "0.0261892, 0.0305619, 0.0495750, 0.1323603, 0.4929292", \
                   "0.0415443, 0.0459169, 0.0649300, 0.1477153, 0.5082843", \
                   "0.1578635, 0.1622361, 0.1812492, 0.2640345, 0.6246035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0132500, 0.0198040, 0.0483186, 0.1724916, 0.7133400", \
                   "0.0179177, 0.0244717, 0.0529864, 0.1771593, 0.7180077", \
                   "0.0285465, 0.0351005, 0.0636152, 0.1877881, 0.7286365", \
                   "0.0529159, 0.0594699, 0.0879845, 0.2121575, 0.7530059", \
                   "0.2379100, 0.2444640, 0.2729787, 0.3971516, 0.9380000");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0052250, 0.0052518, 0.0053349, 0.0056632, 0.0070600", \
                   "0.0053511, 0.0053779, 0.0054610, 0.0057893, 0.0071861", \
                   "0.0055113, 0.0055380, 0.0056211, 0.0059495, 0.0073463", \
                   "0.0057499, 0.0057767, 0.0058598, 0.0061882, 0.0075849", \
                   "0.0069065, 0.0069333, 0.0070164, 0.0073447, 0.0087415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0034120, 0.0034287, 0.0034679, 0.0036053, 0.0041700", \
                   "0.0035251, 0.0035418, 0.0035810, 0.0037183, 0.0042831", \
                   "0.0036551, 0.0036718, 0.0037111, 0.0038484, 0.0044131", \
                   "0.0038245, 0.0038412, 0.0038804, 0.0040178, 0.0045825", \
                   "0.0044527, 0.0044695, 0.0045087, 0.0046460, 0.0052107");
        }
      }
    }
  }
  cell("re12_clkbuf_8") {
    area : 20.6448;
    cell_leakage_power : 0.015000;
    leakage_power() {
      when : "!A";
      value : 0.010000;
    }
    leakage_power() {
      when : "A";
      value : 0.020000;
    }
    pg_pin("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pin("A") {
      direction : "input";
      capacitance : 0.004200;
      rise_capacitance : 0.004368;
      fall_capacitance : 0.004032;
      internal_power() {
        rise_power(scalar) { values("0.0011000"); }
        fall_power(scalar) { values("0.0007000"); }
      }
    }
    pin("X") {
      direction : "output";
      function : "(A)";
      max_capacitance : 0.330000;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0250500, 0.0334006, 0.0756855, 0.2899689, 1.3760400", \
                   "0.0290652, 0.0374158, 0.0797006, 0.2939840, 1.3800552", \
                   "0.0381899, 0.0465405, 0.0888253, 0.3031087, 1.3891799", \
                   "0.0590922, 0.0674428, 0.1097277, 0.3240111, 1.4100822", \
                   "0.2176729, 0.2260235, 0.2683084, 0.4825918, 1.5686629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0216500, 0.0344760, 0.0994450, 0.4287044, 2.0975400", \
                   "0.0276228, 0.0404488, 0.1054177, 0.4346771, 2.1035128", \
                   "0.0412598, 0.0540858, 0.1190548, 0.4483142, 2.1171498", \
                   "0.0725633, 0.0853893, 0.1503583, 0.4796177, 2.1484533", \
                   "0.3103843, 0.3232104, 0.3881793, 0.7174387, 2.3862743");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0165000, 0.0217991, 0.0486176, 0.1845083, 0.8732400", \
                   "0.0194711, 0.0247703, 0.0515887, 0.1874794, 0.8762111", \
                   "0.0261892, 0.0314884, 0.0583068, 0.1941975, 0.8829292", \
                   "0.0415443, 0.0468434, 0.0736619, 0.2095526, 0.8982843", \
                   "0.1578635, 0.1631626, 0.1899811, 0.3258718, 1.0146035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0132500, 0.0211937, 0.0614164, 0.2652475, 1.2983400", \
                   "0.0179177, 0.0258614, 0.0660841, 0.2699152, 1.3030077", \
                   "0.0285465, 0.0364902, 0.0767129, 0.2805440, 1.3136365", \
                   "0.0529159, 0.0608596, 0.1010823, 0.3049134, 1.3380059", \
                   "0.2379100, 0.2458538, 0.2860765, 0.4899075, 1.5230000");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0052250, 0.0052553, 0.0053685, 0.0059011, 0.0085600", \
                   "0.0053511, 0.0053814, 0.0054946, 0.0060272, 0.0086861", \
                   "0.0055113, 0.0055416, 0.0056547, 0.0061873, 0.0088463", \
                   "0.0057499, 0.0057803, 0.0058934, 0.0064260, 0.0090849", \
                   "0.0069065, 0.0069368, 0.0070499, 0.0075826, 0.0102415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0034120, 0.0034301, 0.0034814, 0.0037004, 0.0047700", \
                   "0.0035251, 0.0035432, 0.0035944, 0.0038135, 0.0048831", \
                   "0.0036551, 0.0036733, 0.0037245, 0.0039436, 0.0050131", \
                   "0.0038245, 0.0038426, 0.0038939, 0.0041129, 0.0051825", \
                   "0.0044527, 0.0044709, 0.0045221, 0.0047412, 0.0058107");
        }
      }
    }
  }
  cell("re12_fa_1") {
    area : 35.6592;
    cell_leakage_power : 0.045000;
    leakage_power() {
      when : "!A&!B&!CI";
      value : 0.010000;
    }
    leakage_power() {
      when : "A&!B&!CI";
      value : 0.020000;
    }
    leakage_power() {
      when : "!A&B&!CI";
      value : 0.030000;
    }
    leakage_power() {
      when : "A&B&!CI";
      value : 0.040000;
    }
    leakage_power() {
      when : "!A&!B&CI";
      value : 0.050000;
    }
    leakage_power() {
      when : "A&!B&CI";
      value : 0.060000;
    }
    leakage_power() {
      when : "!A&B&CI";
      value : 0.070000;
    }
    leakage_power() {
      when : "A&B&CI";
      value : 0.080000;
    }
    pg_pin("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pin("A") {
      direction : "input";
      capacitance : 0.006800;
      rise_capacitance : 0.007072;
      fall_capacitance : 0.006528;
      internal_power() {
        rise_power(scalar) { values("0.0011000"); }
        fall_power(scalar) { values("0.0007000"); }
      }
    }
    pin("B") {
      direction : "input";
      capacitance : 0.007100;
      rise_capacitance : 0.007384;
      fall_capacitance : 0.006816;
      internal_power() {
        rise_power(scalar) { values("0.0011000"); }
        fall_power(scalar) { values("0.0007000"); }
      }
    }
    pin("CI") {
      direction : "input";
      capacitance : 0.005300;
      rise_capacitance : 0.005512;
      fall_capacitance : 0.005088;
      internal_power() {
        rise_power(scalar) { values("0.0011000"); }
        fall_power(scalar) { values("0.0007000"); }
      }
    }
    pin("COUT") {
      direction : "output";
      function : "(A&B) | (A&CI) | (B&CI)";
      max_capacitance : 0.120000;
      timing() {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0250500, 0.0310788, 0.0547785, 0.1480307, 0.5150400", \
                   "0.0290652, 0.0350939, 0.0587936, 0.1520458, 0.5190552", \
                   "0.0381899, 0.0442186, 0.0679183, 0.1611705, 0.5281799", \
                   "0.0590922, 0.0651210, 0.0888207, 0.1820729, 0.5490822", \
                   "0.2176729, 0.2237017, 0.2474014, 0.3406536, 0.7076629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0216500, 0.0309083, 0.0673196, 0.2106042, 0.7745400", \
                   "0.0276228, 0.0368811, 0.0732924, 0.2165769, 0.7805128", \
                   "0.0412598, 0.0505181, 0.0869294, 0.2302140, 0.7941498", \
                   "0.0725633, 0.0818216, 0.1182329, 0.2615175, 0.8254533", \
                   "0.3103843, 0.3196427, 0.3560539, 0.4993385, 1.0632743");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0165000, 0.0203268, 0.0353595, 0.0944987, 0.3272400", \
                   "0.0194711, 0.0232979, 0.0383306, 0.0974698, 0.3302111", \
                   "0.0261892, 0.0300160, 0.0450488, 0.1041879, 0.3369292", \
                   "0.0415443, 0.0453711, 0.0604038, 0.1195430, 0.3522843", \
                   "0.1578635, 0.1616902, 0.1767230, 0.2358622, 0.4686035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0132500, 0.0189852, 0.0415293, 0.1302331, 0.4793400", \
                   "0.0179177, 0.0236529, 0.0461970, 0.1349008, 0.4840077", \
                   "0.0285465, 0.0342817, 0.0568258, 0.1455296, 0.4946365", \
                   "0.0529159, 0.0586511, 0.0811952, 0.1698990, 0.5190059", \
                   "0.2379100, 0.2436452, 0.2661893, 0.3548931, 0.7040000");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0052250, 0.0052497, 0.0053175, 0.0055549, 0.0064600", \
                   "0.0053511, 0.0053758, 0.0054436, 0.0056810, 0.0065861", \
                   "0.0055113, 0.0055359, 0.0056037, 0.0058411, 0.0067463", \
                   "0.0057499, 0.0057746, 0.0058424, 0.0060798, 0.0069849", \
                   "0.0069065, 0.0069312, 0.0069989, 0.0072364, 0.0081415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0034120, 0.0034279, 0.0034610, 0.0035620, 0.0039300", \
                   "0.0035251, 0.0035409, 0.0035740, 0.0036750, 0.0040431", \
                   "0.0036551, 0.0036710, 0.0037041, 0.0038051, 0.0041731", \
                   "0.0038245, 0.0038403, 0.0038735, 0.0039744, 0.0043425", \
                   "0.0044527, 0.0044686, 0.0045017, 0.0046027, 0.0049707");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0265500, 0.0325788, 0.0562785, 0.1495307, 0.5165400", \
                   "0.0305652, 0.0365939, 0.0602936, 0.1535458, 0.5205552", \
                   "0.0396899, 0.0457186, 0.0694183, 0.1626705, 0.5296799", \
                   "0.0605922, 0.0666210, 0.0903207, 0.1835729, 0.5505822", \
                   "0.2191729, 0.2252017, 0.2489014, 0.3421536, 0.7091629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0227000, 0.0319583, 0.0683696, 0.2116542, 0.7755900", \
                   "0.0286728, 0.0379311, 0.0743424, 0.2176269, 0.7815628", \
                   "0.0423098, 0.0515681, 0.0879794, 0.2312640, 0.7951998", \
                   "0.0736133, 0.0828716, 0.1192829, 0.2625675, 0.8265033", \
                   "0.3114343, 0.3206927, 0.3571039, 0.5003885, 1.0643243");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0176000, 0.0214268, 0.0364595, 0.0955987, 0.3283400", \
                   "0.0205711, 0.0243979, 0.0394306, 0.0985698, 0.3313111", \
                   "0.0272892, 0.0311160, 0.0461488, 0.1052879, 0.3380292", \
                   "0.0426443, 0.0464711, 0.0615038, 0.1206430, 0.3533843", \
                   "0.1589635, 0.1627902, 0.1778230, 0.2369622, 0.4697035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0139100, 0.0196452, 0.0421893, 0.1308931, 0.4800000", \
                   "0.0185777, 0.0243129, 0.0468570, 0.1355608, 0.4846677", \
                   "0.0292065, 0.0349417, 0.0574858, 0.1461896, 0.4952965", \
                   "0.0535759, 0.0593111, 0.0818552, 0.1705590, 0.5196659", \
                   "0.2385700, 0.2443052, 0.2668493, 0.3555531, 0.7046600");
        }
      }
      internal_power() {
        related_pin : "B";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0052250, 0.0052497, 0.0053175, 0.0055549, 0.0064600", \
                   "0.0053511, 0.0053758, 0.0054436, 0.0056810, 0.0065861", \
                   "0.0055113, 0.0055359, 0.0056037, 0.0058411, 0.0067463", \
                   "0.0057499, 0.0057746, 0.0058424, 0.0060798, 0.0069849", \
                   "0.0069065, 0.0069312, 0.0069989, 0.0072364, 0.0081415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0034120, 0.0034279, 0.0034610, 0.0035620, 0.0039300", \
                   "0.0035251, 0.0035409, 0.0035740, 0.0036750, 0.0040431", \
                   "0.0036551, 0.0036710, 0.0037041, 0.0038051, 0.0041731", \
                   "0.0038245, 0.0038403, 0.0038735, 0.0039744, 0.0043425", \
                   "0.0044527, 0.0044686, 0.0045017, 0.0046027, 0.0049707");
        }
      }
      timing() {
        related_pin : "CI";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0280500, 0.0340788, 0.0577785, 0.1510307, 0.5180400", \
                   "0.0320652, 0.0380939, 0.0617936, 0.1550458, 0.5220552", \
                   "0.0411899, 0.0472186, 0.0709183, 0.1641705, 0.5311799", \
                   "0.0620922, 0.0681210, 0.0918207, 0.1850729, 0.5520822", \
                   "0.2206729, 0.2267017, 0.2504014, 0.3436536, 0.7106629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0237500, 0.0330083, 0.0694196, 0.2127042, 0.7766400", \
                   "0.0297228, 0.0389811, 0.0753924, 0.2186769, 0.7826128", \
                   "0.0433598, 0.0526181, 0.0890294, 0.2323140, 0.7962498", \
                   "0.0746633, 0.0839216, 0.1203329, 0.2636175, 0.8275533", \
                   "0.3124843, 0.3217427, 0.3581539, 0.5014385, 1.0653743");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0187000, 0.0225268, 0.0375595, 0.0966987, 0.3294400", \
                   "0.0216711, 0.0254979, 0.0405306, 0.0996698, 0.3324111", \
                   "0.0283892, 0.0322160, 0.0472488, 0.1063879, 0.3391292", \
                   "0.0437443, 0.0475711, 0.0626038, 0.1217430, 0.3544843", \
                   "0.1600635, 0.1638902, 0.1789230, 0.2380622, 0.4708035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0145700, 0.0203052, 0.0428493, 0.1315531, 0.4806600", \
                   "0.0192377, 0.0249729, 0.0475170, 0.1362208, 0.4853277", \
                   "0.0298665, 0.0356017, 0.0581458, 0.1468496, 0.4959565", \
                   "0.0542359, 0.0599711, 0.0825152, 0.1712190, 0.5203259", \
                   "0.2392300, 0.2449652, 0.2675093, 0.3562131, 0.7053200");
        }
      }
      internal_power() {
        related_pin : "CI";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0052250, 0.0052497, 0.0053175, 0.0055549, 0.0064600", \
                   "0.0053511, 0.0053758, 0.0054436, 0.0056810, 0.0065861", \
                   "0.0055113, 0.0055359, 0.0056037, 0.0058411, 0.0067463", \
                   "0.0057499, 0.0057746, 0.0058424, 0.0060798, 0.0069849", \
                   "0.0069065, 0.0069312, 0.0069989, 0.0072364, 0.0081415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0034120, 0.0034279, 0.0034610, 0.0035620, 0.0039300", \
                   "0.0035251, 0.0035409, 0.0035740, 0.0036750, 0.0040431", \
                   "0.0036551, 0.0036710, 0.0037041, 0.0038051, 0.0041731", \
                   "0.0038245, 0.0038403, 0.0038735, 0.0039744, 0.0043425", \
                   "0.0044527, 0.0044686, 0.0045017, 0.0046027, 0.0049707");
        }
      }
    }
    pin("SUM") {
      direction : "output";
      function : "(A^B^CI)";
      max_capacitance : 0.120000;
      timing() {
        related_pin : "A";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0290500, 0.0350788, 0.0587785, 0.1520307, 0.5190400", \
                   "0.0330652, 0.0390939, 0.0627936, 0.1560458, 0.5230552", \
                   "0.0421899, 0.0482186, 0.0719183, 0.1651705, 0.5321799", \
                   "0.0630922, 0.0691210, 0.0928207, 0.1860729, 0.5530822", \
                   "0.2216729, 0.2277017, 0.2514014, 0.3446536, 0.7116629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0244500, 0.0337083, 0.0701196, 0.2134042, 0.7773400", \
                   "0.0304228, 0.0396811, 0.0760924, 0.2193769, 0.7833128", \
                   "0.0440598, 0.0533181, 0.0897294, 0.2330140, 0.7969498", \
                   "0.0753633, 0.0846216, 0.1210329, 0.2643175, 0.8282533", \
                   "0.3131843, 0.3224427, 0.3588539, 0.5021385, 1.0660743");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0185000, 0.0223268, 0.0373595, 0.0964987, 0.3292400", \
                   "0.0214711, 0.0252979, 0.0403306, 0.0994698, 0.3322111", \
                   "0.0281892, 0.0320160, 0.0470488, 0.1061879, 0.3389292", \
                   "0.0435443, 0.0473711, 0.0624038, 0.1215430, 0.3542843", \
                   "0.1598635, 0.1636902, 0.1787230, 0.2378622, 0.4706035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0144500, 0.0201852, 0.0427293, 0.1314331, 0.4805400", \
                   "0.0191177, 0.0248529, 0.0473970, 0.1361008, 0.4852077", \
                   "0.0297465, 0.0354817, 0.0580258, 0.1467296, 0.4958365", \
                   "0.0541159, 0.0598511, 0.0823952, 0.1710990, 0.5202059", \
                   "0.2391100, 0.2448452, 0.2673893, 0.3560931, 0.7052000");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0052250, 0.0052497, 0.0053175, 0.0055549, 0.0064600", \
                   "0.0053511, 0.0053758, 0.0054436, 0.0056810, 0.0065861", \
                   "0.0055113, 0.0055359, 0.0056037, 0.0058411, 0.0067463", \
                   "0.0057499, 0.0057746, 0.0058424, 0.0060798, 0.0069849", \
                   "0.0069065, 0.0069312, 0.0069989, 0.0072364, 0.0081415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0034120, 0.0034279, 0.0034610, 0.0035620, 0.0039300", \
                   "0.0035251, 0.0035409, 0.0035740, 0.0036750, 0.0040431", \
                   "0.0036551, 0.0036710, 0.0037041, 0.0038051, 0.0041731", \
                   "0.0038245, 0.0038403, 0.0038735, 0.0039744, 0.0043425", \
                   "0.0044527, 0.0044686, 0.0045017, 0.0046027, 0.0049707");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "(!A&!CI) | (A&CI)";
        sdf_cond : "(!A&!CI) | (A&CI)";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0305500, 0.0365788, 0.0602785, 0.1535307, 0.5205400", \
                   "0.0345652, 0.0405939, 0.0642936, 0.1575458, 0.5245552", \
                   "0.0436899, 0.0497186, 0.0734183, 0.1666705, 0.5336799", \
                   "0.0645922, 0.0706210, 0.0943207, 0.1875729, 0.5545822", \
                   "0.2231729, 0.2292017, 0.2529014, 0.3461536, 0.7131629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0255000, 0.0347583, 0.0711696, 0.2144542, 0.7783900", \
                   "0.0314728, 0.0407311, 0.0771424, 0.2204269, 0.7843628", \
                   "0.0451098, 0.0543681, 0.0907794, 0.2340640, 0.7979998", \
                   "0.0764133, 0.0856716, 0.1220829, 0.2653675, 0.8293033", \
                   "0.3142343, 0.3234927, 0.3599039, 0.5031885, 1.0671244");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0196000, 0.0234268, 0.0384595, 0.0975987, 0.3303400", \
                   "0.0225711, 0.0263979, 0.0414306, 0.1005698, 0.3333111", \
                   "0.0292892, 0.0331160, 0.0481488, 0.1072879, 0.3400292", \
                   "0.0446443, 0.0484711, 0.0635038, 0.1226430, 0.3553843", \
                   "0.1609635, 0.1647902, 0.1798230, 0.2389622, 0.4717035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0151100, 0.0208452, 0.0433893, 0.1320931, 0.4812000", \
                   "0.0197777, 0.0255129, 0.0480570, 0.1367608, 0.4858677", \
                   "0.0304065, 0.0361417, 0.0586858, 0.1473896, 0.4964965", \
                   "0.0547759, 0.0605111, 0.0830552, 0.1717590, 0.5208659", \
                   "0.2397700, 0.2455052, 0.2680493, 0.3567531, 0.7058600");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "(A&!CI) | (!A&CI)";
        sdf_cond : "(A&!CI) | (!A&CI)";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0335500, 0.0395788, 0.0632785, 0.1565307, 0.5235400", \
                   "0.0375652, 0.0435939, 0.0672936, 0.1605458, 0.5275552", \
                   "0.0466899, 0.0527186, 0.0764183, 0.1696705, 0.5366799", \
                   "0.0675922, 0.0736210, 0.0973207, 0.1905729, 0.5575822", \
                   "0.2261729, 0.2322017, 0.2559014, 0.3491536, 0.7161629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0276000, 0.0368583, 0.0732696, 0.2165542, 0.7804900", \
                   "0.0335728, 0.0428311, 0.0792424, 0.2225269, 0.7864628", \
                   "0.0472098, 0.0564681, 0.0928794, 0.2361640, 0.8000998", \
                   "0.0785133, 0.0877716, 0.1241829, 0.2674675, 0.8314033", \
                   "0.3163343, 0.3255927, 0.3620039, 0.5052885, 1.0692244");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0216000, 0.0254268, 0.0404595, 0.0995987, 0.3323400", \
                   "0.0245711, 0.0283979, 0.0434306, 0.1025698, 0.3353111", \
                   "0.0312892, 0.0351160, 0.0501488, 0.1092879, 0.3420292", \
                   "0.0466443, 0.0504711, 0.0655038, 0.1246430, 0.3573843", \
                   "0.1629635, 0.1667902, 0.1818230, 0.2409622, 0.4737035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0163100, 0.0220452, 0.0445893, 0.1332931, 0.4824000", \
                   "0.0209777, 0.0267129, 0.0492570, 0.1379608, 0.4870677", \
                   "0.0316065, 0.0373417, 0.0598858, 0.1485896, 0.4976965", \
                   "0.0559759, 0.0617111, 0.0842552, 0.1729590, 0.5220659", \
                   "0.2409700, 0.2467052, 0.2692493, 0.3579531, 0.7070600");
        }
      }
      internal_power() {
        related_pin : "B";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0052250, 0.0052497, 0.0053175, 0.0055549, 0.0064600", \
                   "0.0053511, 0.0053758, 0.0054436, 0.0056810, 0.0065861", \
                   "0.0055113, 0.0055359, 0.0056037, 0.0058411, 0.0067463", \
                   "0.0057499, 0.0057746, 0.0058424, 0.0060798, 0.0069849", \
                   "0.0069065, 0.0069312, 0.0069989, 0.0072364, 0.0081415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0034120, 0.0034279, 0.0034610, 0.0035620, 0.0039300", \
                   "0.0035251, 0.0035409, 0.0035740, 0.0036750, 0.0040431", \
                   "0.0036551, 0.0036710, 0.0037041, 0.0038051, 0.0041731", \
                   "0.0038245, 0.0038403, 0.0038735, 0.0039744, 0.0043425", \
                   "0.0044527, 0.0044686, 0.0045017, 0.0046027, 0.0049707");
        }
      }
      timing() {
        related_pin : "CI";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "(!A&!B) | (A&B)";
        sdf_cond : "(!A&!B) | (A&B)";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0320500, 0.0380788, 0.0617785, 0.1550307, 0.5220400", \
                   "0.0360652, 0.0420939, 0.0657936, 0.1590458, 0.5260552", \
                   "0.0451899, 0.0512186, 0.0749183, 0.1681705, 0.5351799", \
                   "0.0660922, 0.0721210, 0.0958207, 0.1890729, 0.5560822", \
                   "0.2246729, 0.2307017, 0.2544014, 0.3476536, 0.7146629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0265500, 0.0358083, 0.0722196, 0.2155042, 0.7794400", \
                   "0.0325228, 0.0417811, 0.0781924, 0.2214769, 0.7854128", \
                   "0.0461598, 0.0554181, 0.0918294, 0.2351140, 0.7990498", \
                   "0.0774633, 0.0867216, 0.1231329, 0.2664175, 0.8303533", \
                   "0.3152843, 0.3245427, 0.3609539, 0.5042385, 1.0681743");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0207000, 0.0245268, 0.0395595, 0.0986987, 0.3314400", \
                   "0.0236711, 0.0274979, 0.0425306, 0.1016698, 0.3344111", \
                   "0.0303892, 0.0342160, 0.0492488, 0.1083879, 0.3411292", \
                   "0.0457443, 0.0495711, 0.0646038, 0.1237430, 0.3564843", \
                   "0.1620635, 0.1658902, 0.1809230, 0.2400622, 0.4728035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0157700, 0.0215052, 0.0440493, 0.1327531, 0.4818600", \
                   "0.0204377, 0.0261729, 0.0487170, 0.1374208, 0.4865277", \
                   "0.0310665, 0.0368017, 0.0593458, 0.1480496, 0.4971565", \
                   "0.0554359, 0.0611711, 0.0837152, 0.1724190, 0.5215259", \
                   "0.2404300, 0.2461652, 0.2687093, 0.3574131, 0.7065200");
        }
      }
      timing() {
        related_pin : "CI";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "(A&!B) | (!A&B)";
        sdf_cond : "(A&!B) | (!A&B)";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0350500, 0.0410788, 0.0647785, 0.1580307, 0.5250400", \
                   "0.0390652, 0.0450939, 0.0687936, 0.1620458, 0.5290552", \
                   "0.0481899, 0.0542186, 0.0779183, 0.1711705, 0.5381799", \
                   "0.0690922, 0.0751210, 0.0988207, 0.1920729, 0.5590822", \
                   "0.2276729, 0.2337017, 0.2574014, 0.3506536, 0.7176629");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0286500, 0.0379083, 0.0743196, 0.2176042, 0.7815400", \
                   "0.0346228, 0.0438811, 0.0802924, 0.2235769, 0.7875128", \
                   "0.0482598, 0.0575181, 0.0939294, 0.2372140, 0.8011498", \
                   "0.0795633, 0.0888216, 0.1252329, 0.2685175, 0.8324533", \
                   "0.3173843, 0.3266427, 0.3630539, 0.5063385, 1.0702744");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0227000, 0.0265268, 0.0415595, 0.1006987, 0.3334400", \
                   "0.0256711, 0.0294979, 0.0445306, 0.1036698, 0.3364111", \
                   "0.0323892, 0.0362160, 0.0512488, 0.1103879, 0.3431292", \
                   "0.0477443, 0.0515711, 0.0666038, 0.1257430, 0.3584843", \
                   "0.1640635, 0.1678902, 0.1829230, 0.2420622, 0.4748035");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0169700, 0.0227052, 0.0452493, 0.1339531, 0.4830600", \
                   "0.0216377, 0.0273729, 0.0499170, 0.1386208, 0.4877277", \
                   "0.0322665, 0.0380017, 0.0605458, 0.1492496, 0.4983565", \
                   "0.0566359, 0.0623711, 0.0849152, 0.1736190, 0.5227259", \
                   "0.2416300, 0.2473652, 0.2699093, 0.3586131, 0.7077200");
        }
      }
      internal_power() {
        related_pin : "CI";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0052250, 0.0052497, 0.0053175, 0.0055549, 0.0064600", \
                   "0.0053511, 0.0053758, 0.0054436, 0.0056810, 0.0065861", \
                   "0.0055113, 0.0055359, 0.0056037, 0.0058411, 0.0067463", \
                   "0.0057499, 0.0057746, 0.0058424, 0.0060798, 0.0069849", \
                   "0.0069065, 0.0069312, 0.0069989, 0.0072364, 0.0081415");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0034120, 0.0034279, 0.0034610, 0.0035620, 0.0039300", \
                   "0.0035251, 0.0035409, 0.0035740, 0.0036750, 0.0040431", \
                   "0.0036551, 0.0036710, 0.0037041, 0.0038051, 0.0041731", \
                   "0.0038245, 0.0038403, 0.0038735, 0.0039744, 0.0043425", \
                   "0.0044527, 0.0044686, 0.0045017, 0.0046027, 0.0049707");
        }
      }
    }
  }
  cell("re12_tap") {
    area : 1.8768;
    cell_leakage_power : 0.000000;
    pg_pin("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
  }
}
