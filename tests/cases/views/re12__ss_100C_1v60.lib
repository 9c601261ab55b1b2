/* invented numbers for the views tests, written by tests/cases/views/synthetic_liberty.py; never measured */
library("re12__ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit(1.0, "pf");
  nom_voltage : 1.60;
  nom_temperature : 100.0;
  nom_process : 1.0;
  operating_conditions("ss_100C_1v60") {
    voltage : 1.60;
    temperature : 100.0;
    process : 1.0;
  }
  default_operating_conditions : "ss_100C_1v60";
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  voltage_map(VPWR, 1.60);
  voltage_map(VGND, 0.00);
  voltage_map(VPB, 1.60);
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
    cell_leakage_power : 0.021750;
    leakage_power() {
      when : "!A";
      value : 0.014500;
    }
    leakage_power() {
      when : "A";
      value : 0.029000;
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
        rise_power(scalar) { values("0.0015950"); }
        fall_power(scalar) { values("0.0010150"); }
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
            values("0.0363225, 0.0463078, 0.0897692, 0.2790481, 1.1034900", \
                   "0.0420995, 0.0520849, 0.0955462, 0.2848251, 1.1092670", \
                   "0.0552853, 0.0652707, 0.1087320, 0.2980109, 1.1224528", \
                   "0.0855487, 0.0955340, 0.1389954, 0.3282743, 1.1527162", \
                   "0.3154457, 0.3254310, 0.3688924, 0.5581713, 1.3826132");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0313925, 0.0467305, 0.1135072, 0.4043450, 1.6711650", \
                   "0.0400080, 0.0553460, 0.1221227, 0.4129605, 1.6797805", \
                   "0.0597367, 0.0750747, 0.1418514, 0.4326892, 1.6995092", \
                   "0.1050818, 0.1204198, 0.1871965, 0.4780343, 1.7448543", \
                   "0.4498773, 0.4652153, 0.5319920, 0.8228298, 2.0896498");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0239250, 0.0302608, 0.0578254, 0.1778595, 0.7006800", \
                   "0.0281881, 0.0345240, 0.0620885, 0.1821227, 0.7049431", \
                   "0.0378844, 0.0442202, 0.0717848, 0.1918189, 0.7146394", \
                   "0.0601042, 0.0664400, 0.0940046, 0.2140387, 0.7368592", \
                   "0.2287220, 0.2350578, 0.2626224, 0.3826565, 0.9054770");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0192125, 0.0287112, 0.0700530, 0.2500993, 1.0343250", \
                   "0.0259357, 0.0354344, 0.0767762, 0.2568225, 1.0410482", \
                   "0.0413024, 0.0508012, 0.0921430, 0.2721892, 1.0564149", \
                   "0.0765931, 0.0860918, 0.1274336, 0.3074798, 1.0917056", \
                   "0.3447896, 0.3542883, 0.3956301, 0.5756763, 1.3599021");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0075650, 0.0075918, 0.0076749, 0.0080032, 0.0094000", \
                   "0.0076911, 0.0077179, 0.0078010, 0.0081293, 0.0095261", \
                   "0.0078513, 0.0078780, 0.0079611, 0.0082895, 0.0096863", \
                   "0.0080899, 0.0081167, 0.0081998, 0.0085282, 0.0099249", \
                   "0.0092465, 0.0092733, 0.0093564, 0.0096847, 0.0110815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");
            values("0.0049420, 0.0049587, 0.0049979, 0.0051353, 0.0057000", \
                   "0.0050551, 0.0050718, 0.0051110, 0.0052483, 0.0058131", \
                   "0.0051851, 0.0052018, 0.0052411, 0.0053784, 0.0059431", \
                   "0.0053545, 0.0053712, 0.0054104, 0.0055478, 0.0061125", \
                   "0.0059827, 0.0059995, 0.0060387, 0.0061760, 0.0067407");
        }
      }
    }
  }
  cell("re12_clkbuf_8") {
    area : 20.6448;
    cell_leakage_power : 0.021750;
    leakage_power() {
      when : "!A";
      value : 0.014500;
    }
    leakage_power() {
      when : "A";
      value : 0.029000;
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
        rise_power(scalar) { values("0.0015950"); }
        fall_power(scalar) { values("0.0010150"); }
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
            values("0.0363225, 0.0484263, 0.1097349, 0.4204414, 1.9952400", \
                   "0.0420995, 0.0542034, 0.1155119, 0.4262184, 2.0010170", \
                   "0.0552853, 0.0673892, 0.1286977, 0.4394042, 2.0142028", \
                   "0.0855487, 0.0976525, 0.1589611, 0.4696675, 2.0444662", \
                   "0.3154457, 0.3275495, 0.3888581, 0.6995646, 2.2743632");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0313925, 0.0499857, 0.1441862, 0.6216078, 3.0414150", \
                   "0.0400080, 0.0586012, 0.1528017, 0.6302233, 3.0500305", \
                   "0.0597367, 0.0783299, 0.1725304, 0.6499520, 3.0697592", \
                   "0.1050818, 0.1236750, 0.2178755, 0.6952971, 3.1151043", \
                   "0.4498773, 0.4684705, 0.5626710, 1.0400926, 3.4598998");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0239250, 0.0316043, 0.0704865, 0.2675235, 1.2661800", \
                   "0.0281881, 0.0358674, 0.0747497, 0.2717867, 1.2704431", \
                   "0.0378844, 0.0455637, 0.0844459, 0.2814829, 1.2801394", \
                   "0.0601042, 0.0677835, 0.1066657, 0.3037027, 1.3023592", \
                   "0.2287220, 0.2364013, 0.2752835, 0.4723206, 1.4709770");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0192125, 0.0307264, 0.0890448, 0.3845953, 1.8825750", \
                   "0.0259357, 0.0374496, 0.0957680, 0.3913185, 1.8892982", \
                   "0.0413024, 0.0528163, 0.1111347, 0.4066853, 1.9046649", \
                   "0.0765931, 0.0881070, 0.1464253, 0.4419759, 1.9399556", \
                   "0.3447896, 0.3563035, 0.4146219, 0.7101724, 2.2081521");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0075650, 0.0075953, 0.0077085, 0.0082411, 0.0109000", \
                   "0.0076911, 0.0077214, 0.0078346, 0.0083672, 0.0110261", \
                   "0.0078513, 0.0078816, 0.0079947, 0.0085273, 0.0111863", \
                   "0.0080899, 0.0081203, 0.0082334, 0.0087660, 0.0114249", \
                   "0.0092465, 0.0092768, 0.0093899, 0.0099226, 0.0125815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0025343, 0.0128452, 0.0651070, 0.3300000");
            values("0.0049420, 0.0049601, 0.0050114, 0.0052304, 0.0063000", \
                   "0.0050551, 0.0050732, 0.0051244, 0.0053435, 0.0064131", \
                   "0.0051851, 0.0052033, 0.0052545, 0.0054736, 0.0065431", \
                   "0.0053545, 0.0053726, 0.0054239, 0.0056429, 0.0067125", \
                   "0.0059827, 0.0060009, 0.0060521, 0.0062712, 0.0073407");
        }
      }
    }
  }
  cell("re12_fa_1") {
    area : 35.6592;
    cell_leakage_power : 0.065250;
    leakage_power() {
      when : "!A&!B&!CI";
      value : 0.014500;
    }
    leakage_power() {
      when : "A&!B&!CI";
      value : 0.029000;
    }
    leakage_power() {
      when : "!A&B&!CI";
      value : 0.043500;
    }
    leakage_power() {
      when : "A&B&!CI";
      value : 0.058000;
    }
    leakage_power() {
      when : "!A&!B&CI";
      value : 0.072500;
    }
    leakage_power() {
      when : "A&!B&CI";
      value : 0.087000;
    }
    leakage_power() {
      when : "!A&B&CI";
      value : 0.101500;
    }
    leakage_power() {
      when : "A&B&CI";
      value : 0.116000;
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
        rise_power(scalar) { values("0.0015950"); }
        fall_power(scalar) { values("0.0010150"); }
      }
    }
    pin("B") {
      direction : "input";
      capacitance : 0.007100;
      rise_capacitance : 0.007384;
      fall_capacitance : 0.006816;
      internal_power() {
        rise_power(scalar) { values("0.0015950"); }
        fall_power(scalar) { values("0.0010150"); }
      }
    }
    pin("CI") {
      direction : "input";
      capacitance : 0.005300;
      rise_capacitance : 0.005512;
      fall_capacitance : 0.005088;
      internal_power() {
        rise_power(scalar) { values("0.0015950"); }
        fall_power(scalar) { values("0.0010150"); }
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
            values("0.0363225, 0.0450597, 0.0794198, 0.2146310, 0.7467900", \
                   "0.0420995, 0.0508367, 0.0851968, 0.2204080, 0.7525670", \
                   "0.0552853, 0.0640225, 0.0983826, 0.2335938, 0.7657528", \
                   "0.0855487, 0.0942859, 0.1286460, 0.2638571, 0.7960162", \
                   "0.3154457, 0.3241829, 0.3585430, 0.4937542, 1.0259132");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0313925, 0.0448126, 0.0976044, 0.3053626, 1.1230650", \
                   "0.0400080, 0.0534281, 0.1062199, 0.3139781, 1.1316805", \
                   "0.0597367, 0.0731568, 0.1259486, 0.3337068, 1.1514092", \
                   "0.1050818, 0.1185019, 0.1712937, 0.3790518, 1.1967543", \
                   "0.4498773, 0.4632974, 0.5160892, 0.7238474, 1.5415498");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0239250, 0.0294693, 0.0512623, 0.1370096, 0.4744800", \
                   "0.0281881, 0.0337325, 0.0555254, 0.1412728, 0.4787431", \
                   "0.0378844, 0.0434287, 0.0652217, 0.1509690, 0.4884394", \
                   "0.0601042, 0.0656485, 0.0874415, 0.1731888, 0.5106592", \
                   "0.2287220, 0.2342663, 0.2560593, 0.3418066, 0.6792770");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0192125, 0.0275240, 0.0602084, 0.1888244, 0.6950250", \
                   "0.0259357, 0.0342472, 0.0669316, 0.1955476, 0.7017482", \
                   "0.0413024, 0.0496139, 0.0822984, 0.2109144, 0.7171149", \
                   "0.0765931, 0.0849045, 0.1175890, 0.2462050, 0.7524056", \
                   "0.3447896, 0.3531011, 0.3857855, 0.5144015, 1.0206021");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0075650, 0.0075897, 0.0076575, 0.0078949, 0.0088000", \
                   "0.0076911, 0.0077158, 0.0077836, 0.0080210, 0.0089261", \
                   "0.0078513, 0.0078759, 0.0079437, 0.0081811, 0.0090863", \
                   "0.0080899, 0.0081146, 0.0081824, 0.0084198, 0.0093249", \
                   "0.0092465, 0.0092712, 0.0093389, 0.0095764, 0.0104815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0049420, 0.0049579, 0.0049910, 0.0050920, 0.0054600", \
                   "0.0050551, 0.0050709, 0.0051040, 0.0052050, 0.0055731", \
                   "0.0051851, 0.0052010, 0.0052341, 0.0053351, 0.0057031", \
                   "0.0053545, 0.0053703, 0.0054035, 0.0055044, 0.0058725", \
                   "0.0059827, 0.0059986, 0.0060317, 0.0061327, 0.0065007");
        }
      }
      timing() {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0384975, 0.0472347, 0.0815948, 0.2168060, 0.7489650", \
                   "0.0442745, 0.0530117, 0.0873718, 0.2225830, 0.7547420", \
                   "0.0574603, 0.0661975, 0.1005576, 0.2357688, 0.7679278", \
                   "0.0877237, 0.0964609, 0.1308210, 0.2660321, 0.7981912", \
                   "0.3176207, 0.3263579, 0.3607180, 0.4959292, 1.0280882");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0329150, 0.0463351, 0.0991269, 0.3068851, 1.1245875", \
                   "0.0415305, 0.0549506, 0.1077424, 0.3155006, 1.1332030", \
                   "0.0612592, 0.0746793, 0.1274711, 0.3352293, 1.1529317", \
                   "0.1066043, 0.1200244, 0.1728162, 0.3805743, 1.1982768", \
                   "0.4513998, 0.4648199, 0.5176117, 0.7253699, 1.5430723");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0255200, 0.0310643, 0.0528573, 0.1386046, 0.4760750", \
                   "0.0297831, 0.0353275, 0.0571204, 0.1428678, 0.4803381", \
                   "0.0394794, 0.0450237, 0.0668167, 0.1525640, 0.4900344", \
                   "0.0616992, 0.0672435, 0.0890365, 0.1747838, 0.5122542", \
                   "0.2303170, 0.2358613, 0.2576543, 0.3434016, 0.6808720");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0201695, 0.0284810, 0.0611654, 0.1897814, 0.6959820", \
                   "0.0268927, 0.0352042, 0.0678886, 0.1965046, 0.7027052", \
                   "0.0422594, 0.0505709, 0.0832554, 0.2118714, 0.7180719", \
                   "0.0775501, 0.0858615, 0.1185460, 0.2471620, 0.7533626", \
                   "0.3457466, 0.3540581, 0.3867425, 0.5153585, 1.0215591");
        }
      }
      internal_power() {
        related_pin : "B";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0075650, 0.0075897, 0.0076575, 0.0078949, 0.0088000", \
                   "0.0076911, 0.0077158, 0.0077836, 0.0080210, 0.0089261", \
                   "0.0078513, 0.0078759, 0.0079437, 0.0081811, 0.0090863", \
                   "0.0080899, 0.0081146, 0.0081824, 0.0084198, 0.0093249", \
                   "0.0092465, 0.0092712, 0.0093389, 0.0095764, 0.0104815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0049420, 0.0049579, 0.0049910, 0.0050920, 0.0054600", \
                   "0.0050551, 0.0050709, 0.0051040, 0.0052050, 0.0055731", \
                   "0.0051851, 0.0052010, 0.0052341, 0.0053351, 0.0057031", \
                   "0.0053545, 0.0053703, 0.0054035, 0.0055044, 0.0058725", \
                   "0.0059827, 0.0059986, 0.0060317, 0.0061327, 0.0065007");
        }
      }
      timing() {
        related_pin : "CI";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0406725, 0.0494097, 0.0837698, 0.2189810, 0.7511400", \
                   "0.0464495, 0.0551867, 0.0895468, 0.2247580, 0.7569170", \
                   "0.0596353, 0.0683725, 0.1027326, 0.2379438, 0.7701028", \
                   "0.0898987, 0.0986359, 0.1329960, 0.2682071, 0.8003662", \
                   "0.3197957, 0.3285329, 0.3628930, 0.4981042, 1.0302632");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0344375, 0.0478576, 0.1006494, 0.3084076, 1.1261100", \
                   "0.0430530, 0.0564731, 0.1092649, 0.3170231, 1.1347255", \
                   "0.0627817, 0.0762018, 0.1289936, 0.3367518, 1.1544542", \
                   "0.1081268, 0.1215469, 0.1743387, 0.3820968, 1.1997993", \
                   "0.4529223, 0.4663424, 0.5191342, 0.7268924, 1.5445948");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0271150, 0.0326593, 0.0544523, 0.1401996, 0.4776700", \
                   "0.0313781, 0.0369225, 0.0587154, 0.1444628, 0.4819331", \
                   "0.0410744, 0.0466187, 0.0684117, 0.1541590, 0.4916294", \
                   "0.0632942, 0.0688385, 0.0906315, 0.1763788, 0.5138492", \
                   "0.2319120, 0.2374563, 0.2592493, 0.3449966, 0.6824670");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0211265, 0.0294380, 0.0621224, 0.1907384, 0.6969390", \
                   "0.0278497, 0.0361612, 0.0688456, 0.1974616, 0.7036622", \
                   "0.0432164, 0.0515279, 0.0842124, 0.2128284, 0.7190289", \
                   "0.0785071, 0.0868185, 0.1195030, 0.2481190, 0.7543196", \
                   "0.3467036, 0.3550151, 0.3876995, 0.5163155, 1.0225161");
        }
      }
      internal_power() {
        related_pin : "CI";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0075650, 0.0075897, 0.0076575, 0.0078949, 0.0088000", \
                   "0.0076911, 0.0077158, 0.0077836, 0.0080210, 0.0089261", \
                   "0.0078513, 0.0078759, 0.0079437, 0.0081811, 0.0090863", \
                   "0.0080899, 0.0081146, 0.0081824, 0.0084198, 0.0093249", \
                   "0.0092465, 0.0092712, 0.0093389, 0.0095764, 0.0104815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0049420, 0.0049579, 0.0049910, 0.0050920, 0.0054600", \
                   "0.0050551, 0.0050709, 0.0051040, 0.0052050, 0.0055731", \
                   "0.0051851, 0.0052010, 0.0052341, 0.0053351, 0.0057031", \
                   "0.0053545, 0.0053703, 0.0054035, 0.0055044, 0.0058725", \
                   "0.0059827, 0.0059986, 0.0060317, 0.0061327, 0.0065007");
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
            values("0.0421225, 0.0508597, 0.0852198, 0.2204310, 0.7525900", \
                   "0.0478995, 0.0566367, 0.0909968, 0.2262080, 0.7583670", \
                   "0.0610853, 0.0698225, 0.1041826, 0.2393938, 0.7715528", \
                   "0.0913487, 0.1000859, 0.1344460, 0.2696571, 0.8018162", \
                   "0.3212457, 0.3299829, 0.3643430, 0.4995542, 1.0317132");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0354525, 0.0488726, 0.1016644, 0.3094226, 1.1271250", \
                   "0.0440680, 0.0574881, 0.1102799, 0.3180381, 1.1357405", \
                   "0.0637967, 0.0772168, 0.1300086, 0.3377668, 1.1554692", \
                   "0.1091418, 0.1225619, 0.1753537, 0.3831118, 1.2008143", \
                   "0.4539373, 0.4673574, 0.5201492, 0.7279074, 1.5456098");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0268250, 0.0323693, 0.0541623, 0.1399096, 0.4773800", \
                   "0.0310881, 0.0366325, 0.0584254, 0.1441728, 0.4816431", \
                   "0.0407844, 0.0463287, 0.0681217, 0.1538690, 0.4913394", \
                   "0.0630042, 0.0685485, 0.0903415, 0.1760888, 0.5135592", \
                   "0.2316220, 0.2371663, 0.2589593, 0.3447066, 0.6821770");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0209525, 0.0292640, 0.0619484, 0.1905644, 0.6967650", \
                   "0.0276757, 0.0359872, 0.0686716, 0.1972876, 0.7034882", \
                   "0.0430424, 0.0513539, 0.0840384, 0.2126544, 0.7188549", \
                   "0.0783331, 0.0866445, 0.1193290, 0.2479450, 0.7541456", \
                   "0.3465296, 0.3548411, 0.3875255, 0.5161415, 1.0223421");
        }
      }
      internal_power() {
        related_pin : "A";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0075650, 0.0075897, 0.0076575, 0.0078949, 0.0088000", \
                   "0.0076911, 0.0077158, 0.0077836, 0.0080210, 0.0089261", \
                   "0.0078513, 0.0078759, 0.0079437, 0.0081811, 0.0090863", \
                   "0.0080899, 0.0081146, 0.0081824, 0.0084198, 0.0093249", \
                   "0.0092465, 0.0092712, 0.0093389, 0.0095764, 0.0104815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0049420, 0.0049579, 0.0049910, 0.0050920, 0.0054600", \
                   "0.0050551, 0.0050709, 0.0051040, 0.0052050, 0.0055731", \
                   "0.0051851, 0.0052010, 0.0052341, 0.0053351, 0.0057031", \
                   "0.0053545, 0.0053703, 0.0054035, 0.0055044, 0.0058725", \
                   "0.0059827, 0.0059986, 0.0060317, 0.0061327, 0.0065007");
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
            values("0.0442975, 0.0530347, 0.0873948, 0.2226060, 0.7547650", \
                   "0.0500745, 0.0588117, 0.0931718, 0.2283830, 0.7605420", \
                   "0.0632603, 0.0719975, 0.1063576, 0.2415688, 0.7737278", \
                   "0.0935237, 0.1022609, 0.1366210, 0.2718321, 0.8039912", \
                   "0.3234207, 0.3321579, 0.3665180, 0.5017292, 1.0338882");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0369750, 0.0503951, 0.1031869, 0.3109451, 1.1286475", \
                   "0.0455905, 0.0590106, 0.1118024, 0.3195606, 1.1372630", \
                   "0.0653192, 0.0787393, 0.1315311, 0.3392893, 1.1569917", \
                   "0.1106643, 0.1240844, 0.1768762, 0.3846343, 1.2023368", \
                   "0.4554598, 0.4688799, 0.5216717, 0.7294299, 1.5471323");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0284200, 0.0339643, 0.0557573, 0.1415046, 0.4789750", \
                   "0.0326831, 0.0382275, 0.0600204, 0.1457678, 0.4832381", \
                   "0.0423794, 0.0479237, 0.0697167, 0.1554640, 0.4929344", \
                   "0.0645992, 0.0701435, 0.0919365, 0.1776838, 0.5151542", \
                   "0.2332170, 0.2387613, 0.2605543, 0.3463016, 0.6837720");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0219095, 0.0302210, 0.0629054, 0.1915214, 0.6977220", \
                   "0.0286327, 0.0369442, 0.0696286, 0.1982446, 0.7044452", \
                   "0.0439994, 0.0523109, 0.0849954, 0.2136114, 0.7198119", \
                   "0.0792901, 0.0876015, 0.1202860, 0.2489020, 0.7551026", \
                   "0.3474866, 0.3557981, 0.3884825, 0.5170985, 1.0232991");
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
            values("0.0486475, 0.0573847, 0.0917448, 0.2269560, 0.7591150", \
                   "0.0544245, 0.0631617, 0.0975218, 0.2327330, 0.7648920", \
                   "0.0676103, 0.0763475, 0.1107076, 0.2459188, 0.7780778", \
                   "0.0978737, 0.1066109, 0.1409710, 0.2761821, 0.8083412", \
                   "0.3277707, 0.3365079, 0.3708680, 0.5060792, 1.0382382");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0400200, 0.0534401, 0.1062319, 0.3139901, 1.1316925", \
                   "0.0486355, 0.0620556, 0.1148474, 0.3226056, 1.1403080", \
                   "0.0683642, 0.0817843, 0.1345761, 0.3423343, 1.1600367", \
                   "0.1137093, 0.1271294, 0.1799212, 0.3876793, 1.2053818", \
                   "0.4585048, 0.4719249, 0.5247167, 0.7324749, 1.5501773");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0313200, 0.0368643, 0.0586573, 0.1444046, 0.4818750", \
                   "0.0355831, 0.0411275, 0.0629204, 0.1486678, 0.4861381", \
                   "0.0452794, 0.0508237, 0.0726167, 0.1583640, 0.4958344", \
                   "0.0674992, 0.0730435, 0.0948365, 0.1805838, 0.5180542", \
                   "0.2361170, 0.2416613, 0.2634543, 0.3492016, 0.6866720");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0236495, 0.0319610, 0.0646454, 0.1932614, 0.6994620", \
                   "0.0303727, 0.0386842, 0.0713686, 0.1999846, 0.7061852", \
                   "0.0457394, 0.0540509, 0.0867354, 0.2153514, 0.7215519", \
                   "0.0810301, 0.0893415, 0.1220260, 0.2506420, 0.7568426", \
                   "0.3492266, 0.3575381, 0.3902225, 0.5188385, 1.0250391");
        }
      }
      internal_power() {
        related_pin : "B";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0075650, 0.0075897, 0.0076575, 0.0078949, 0.0088000", \
                   "0.0076911, 0.0077158, 0.0077836, 0.0080210, 0.0089261", \
                   "0.0078513, 0.0078759, 0.0079437, 0.0081811, 0.0090863", \
                   "0.0080899, 0.0081146, 0.0081824, 0.0084198, 0.0093249", \
                   "0.0092465, 0.0092712, 0.0093389, 0.0095764, 0.0104815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0049420, 0.0049579, 0.0049910, 0.0050920, 0.0054600", \
                   "0.0050551, 0.0050709, 0.0051040, 0.0052050, 0.0055731", \
                   "0.0051851, 0.0052010, 0.0052341, 0.0053351, 0.0057031", \
                   "0.0053545, 0.0053703, 0.0054035, 0.0055044, 0.0058725", \
                   "0.0059827, 0.0059986, 0.0060317, 0.0061327, 0.0065007");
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
            values("0.0464725, 0.0552097, 0.0895698, 0.2247810, 0.7569400", \
                   "0.0522495, 0.0609867, 0.0953468, 0.2305580, 0.7627170", \
                   "0.0654353, 0.0741725, 0.1085326, 0.2437438, 0.7759028", \
                   "0.0956987, 0.1044359, 0.1387960, 0.2740071, 0.8061662", \
                   "0.3255957, 0.3343329, 0.3686930, 0.5039042, 1.0360632");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0384975, 0.0519176, 0.1047094, 0.3124676, 1.1301700", \
                   "0.0471130, 0.0605331, 0.1133249, 0.3210831, 1.1387855", \
                   "0.0668417, 0.0802618, 0.1330536, 0.3408118, 1.1585142", \
                   "0.1121868, 0.1256069, 0.1783987, 0.3861568, 1.2038593", \
                   "0.4569823, 0.4704024, 0.5231942, 0.7309524, 1.5486548");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0300150, 0.0355593, 0.0573523, 0.1430996, 0.4805700", \
                   "0.0342781, 0.0398225, 0.0616154, 0.1473628, 0.4848331", \
                   "0.0439744, 0.0495187, 0.0713117, 0.1570590, 0.4945294", \
                   "0.0661942, 0.0717385, 0.0935315, 0.1792788, 0.5167492", \
                   "0.2348120, 0.2403563, 0.2621493, 0.3478966, 0.6853670");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0228665, 0.0311780, 0.0638624, 0.1924784, 0.6986790", \
                   "0.0295897, 0.0379012, 0.0705856, 0.1992016, 0.7054022", \
                   "0.0449564, 0.0532679, 0.0859524, 0.2145684, 0.7207689", \
                   "0.0802471, 0.0885585, 0.1212430, 0.2498590, 0.7560596", \
                   "0.3484436, 0.3567551, 0.3894395, 0.5180555, 1.0242561");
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
            values("0.0508225, 0.0595597, 0.0939198, 0.2291310, 0.7612900", \
                   "0.0565995, 0.0653367, 0.0996968, 0.2349080, 0.7670670", \
                   "0.0697853, 0.0785225, 0.1128826, 0.2480938, 0.7802528", \
                   "0.1000487, 0.1087859, 0.1431460, 0.2783571, 0.8105162", \
                   "0.3299457, 0.3386829, 0.3730430, 0.5082542, 1.0404132");
        }
        rise_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0415425, 0.0549626, 0.1077544, 0.3155126, 1.1332150", \
                   "0.0501580, 0.0635781, 0.1163699, 0.3241281, 1.1418305", \
                   "0.0698867, 0.0833068, 0.1360986, 0.3438568, 1.1615592", \
                   "0.1152318, 0.1286519, 0.1814437, 0.3892018, 1.2069043", \
                   "0.4600273, 0.4734474, 0.5262392, 0.7339974, 1.5516998");
        }
        cell_fall("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0329150, 0.0384593, 0.0602523, 0.1459996, 0.4834700", \
                   "0.0371781, 0.0427225, 0.0645154, 0.1502628, 0.4877331", \
                   "0.0468744, 0.0524187, 0.0742117, 0.1599590, 0.4974294", \
                   "0.0690942, 0.0746385, 0.0964315, 0.1821788, 0.5196492", \
                   "0.2377120, 0.2432563, 0.2650493, 0.3507966, 0.6882670");
        }
        fall_transition("del_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0246065, 0.0329180, 0.0656024, 0.1942184, 0.7004190", \
                   "0.0313297, 0.0396412, 0.0723256, 0.2009416, 0.7071422", \
                   "0.0466964, 0.0550079, 0.0876924, 0.2163084, 0.7225089", \
                   "0.0819871, 0.0902985, 0.1229830, 0.2515990, 0.7577996", \
                   "0.3501836, 0.3584951, 0.3911795, 0.5197955, 1.0259961");
        }
      }
      internal_power() {
        related_pin : "CI";
        rise_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0075650, 0.0075897, 0.0076575, 0.0078949, 0.0088000", \
                   "0.0076911, 0.0077158, 0.0077836, 0.0080210, 0.0089261", \
                   "0.0078513, 0.0078759, 0.0079437, 0.0081811, 0.0090863", \
                   "0.0080899, 0.0081146, 0.0081824, 0.0084198, 0.0093249", \
                   "0.0092465, 0.0092712, 0.0093389, 0.0095764, 0.0104815");
        }
        fall_power("pwr_5x5") {
            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");
            index_2("0.0005000, 0.0019680, 0.0077460, 0.0304880, 0.1200000");
            values("0.0049420, 0.0049579, 0.0049910, 0.0050920, 0.0054600", \
                   "0.0050551, 0.0050709, 0.0051040, 0.0052050, 0.0055731", \
                   "0.0051851, 0.0052010, 0.0052341, 0.0053351, 0.0057031", \
                   "0.0053545, 0.0053703, 0.0054035, 0.0055044, 0.0058725", \
                   "0.0059827, 0.0059986, 0.0060317, 0.0061327, 0.0065007");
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
