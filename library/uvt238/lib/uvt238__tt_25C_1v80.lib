library ("uvt238__tt_25C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    /* thresholds: delay at 50 %, slew 20-80 % */
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_25C_1v80";
    operating_conditions ("tt_25C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("constraint_5") {
        variable_1 : constrained_pin_transition;
        index_1("1, 2, 3, 4, 5");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    cell ("uvt238__tap") {
        area : 1.0948;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("uvt238__tiehi") {
        area : 5.4740;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : output;
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("uvt238__tielo") {
        area : 3.2844;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("LO") {
            direction : output;
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("uvt238__fill_1") {
        area : 1.0948;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("uvt238__fill_2") {
        area : 2.1896;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("uvt238__fill_4") {
        area : 4.3792;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("uvt238__decap_3") {
        area : 3.2844;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("uvt238__decap_4") {
        area : 4.3792;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("uvt238__inv_1") {
        area : 3.2844;
        cell_leakage_power : 0.0046309;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        leakage_power () {
            value : 0.00343487;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.00582692;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00213609;
            rise_capacitance : 0.00213609;
            fall_capacitance : 0.00213609;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.0372024, 0.0560957, 0.127846, 0.386004, 1.20529", \
"0.0536518, 0.0719907, 0.144084, 0.403481, 1.22345", \
"0.0937942, 0.117235, 0.188961, 0.44834, 1.26914", \
"0.181592, 0.22725, 0.343185, 0.609752, 1.43023", \
"0.350912, 0.429312, 0.639785, 1.05931, 1.89531");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.0336964, 0.0588916, 0.159788, 0.529786, 1.70709", \
"0.0343037, 0.058919, 0.159794, 0.529798, 1.70709", \
"0.0531675, 0.0706738, 0.160256, 0.529802, 1.70709", \
"0.10439, 0.134731, 0.214022, 0.532544, 1.70709", \
"0.19219, 0.249179, 0.391846, 0.681018, 1.71222");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.0144027, 0.019785, 0.0405303, 0.115911, 0.355512", \
"0.0255691, 0.0335933, 0.0555826, 0.131014, 0.370638", \
"0.0356372, 0.0504936, 0.0880796, 0.169145, 0.408635", \
"0.0354326, 0.064603, 0.138239, 0.282811, 0.542473", \
"-0.0227573, 0.0308126, 0.166967, 0.43319, 0.873935");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.00925898, 0.0160915, 0.0434017, 0.143521, 0.462068", \
"0.0166006, 0.0216804, 0.044416, 0.143554, 0.462076", \
"0.0320553, 0.0408124, 0.0647545, 0.146353, 0.462073", \
"0.0707041, 0.0872797, 0.129699, 0.219454, 0.47408", \
"0.151675, 0.182207, 0.258443, 0.41097, 0.684649");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.00650023, 0.00668417, 0.00689598, 0.00699462, 0.0069138", \
"0.00613967, 0.0062557, 0.00653562, 0.00682848, 0.0068634", \
"0.00610315, 0.00613726, 0.0062775, 0.00658404, 0.0067734", \
"0.00644026, 0.00638429, 0.00631458, 0.0063657, 0.0065808", \
"0.00790501, 0.00767394, 0.00726444, 0.00680922, 0.0065952");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("-0.000196436, -0.000127319, -7.36823e-05, -5.26176e-05, -4.80074e-05", \
"-0.000487393, -0.000358947, -0.000179506, -8.72795e-05, -5.81733e-05", \
"-0.000663237, -0.000566415, -0.000343062, -0.000156954, -8.30493e-05", \
"-0.000400097, -0.000449717, -0.000436086, -0.000266351, -0.000130879", \
"0.00117463, 0.000882711, 0.00037685, 1.11019e-05, -5.34503e-05");
                }
            }
        }
    }
    cell ("uvt238__inv_2") {
        area : 4.3792;
        cell_leakage_power : 0.0121776;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        leakage_power () {
            value : 0.00687969;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0174755;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00532451;
            rise_capacitance : 0.00532451;
            fall_capacitance : 0.00532451;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0315223, 0.0447116, 0.0943499, 0.272311, 0.836747", \
"0.0483664, 0.0611357, 0.111049, 0.289951, 0.854901", \
"0.0848071, 0.103748, 0.156161, 0.335045, 0.900634", \
"0.161944, 0.198978, 0.295669, 0.496373, 1.06164", \
"0.309134, 0.372242, 0.546838, 0.902388, 1.52567");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0270519, 0.0444497, 0.114205, 0.370034, 1.18407", \
"0.0285203, 0.0445244, 0.114222, 0.370053, 1.18407", \
"0.0480989, 0.0610294, 0.117479, 0.370056, 1.18408", \
"0.095883, 0.120061, 0.183539, 0.384368, 1.18407", \
"0.179511, 0.224347, 0.341872, 0.574075, 1.22145");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0172196, 0.0229853, 0.0448508, 0.123798, 0.374518", \
"0.0291748, 0.0369699, 0.0596161, 0.138758, 0.389553", \
"0.041418, 0.055603, 0.0929483, 0.176608, 0.427386", \
"0.0468897, 0.0742021, 0.146368, 0.292371, 0.560674", \
"0.00454381, 0.053248, 0.18354, 0.449273, 0.897441");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.011139, 0.0183322, 0.0470556, 0.152286, 0.487064", \
"0.017736, 0.0227338, 0.0475832, 0.152318, 0.487074", \
"0.0338955, 0.0426134, 0.066822, 0.154364, 0.48708", \
"0.0733882, 0.0897935, 0.13278, 0.225096, 0.496982", \
"0.153515, 0.183238, 0.260832, 0.418306, 0.701596");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0168912, 0.0173041, 0.0177854, 0.018018, 0.0180918", \
"0.0160679, 0.0163352, 0.0169837, 0.017649, 0.0179532", \
"0.015993, 0.0160708, 0.0163897, 0.0171036, 0.0177048", \
"0.0168844, 0.0167416, 0.016551, 0.0166374, 0.0171864", \
"0.0207319, 0.0201566, 0.0191016, 0.01791, 0.0172944");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("-0.00170111, -0.00146346, -0.0012539, -0.00116849, -0.00114642", \
"-0.00259423, -0.00224512, -0.00164888, -0.00130238, -0.00118633", \
"-0.00301606, -0.0028071, -0.00221569, -0.0015771, -0.00128571", \
"-0.00230125, -0.00242505, -0.00244579, -0.00199447, -0.00149691", \
"0.00174757, 0.00109518, -0.000136709, -0.00117477, -0.00136242");
                }
            }
        }
    }
    cell ("uvt238__inv_4") {
        area : 7.6636;
        cell_leakage_power : 0.0243645;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        leakage_power () {
            value : 0.0137637;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0349654;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0103158;
            rise_capacitance : 0.0103158;
            fall_capacitance : 0.0103158;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0310342, 0.0447173, 0.0954766, 0.276865, 0.852047", \
"0.0479976, 0.0611173, 0.112105, 0.294383, 0.870041", \
"0.0834362, 0.10335, 0.157144, 0.339446, 0.915711", \
"0.158314, 0.196972, 0.296177, 0.500472, 1.07649", \
"0.302874, 0.367996, 0.54624, 0.906678, 1.53958");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0255001, 0.0434422, 0.115024, 0.377388, 1.2122", \
"0.0272671, 0.0435088, 0.115048, 0.377401, 1.2122", \
"0.0469251, 0.0604477, 0.1183, 0.377415, 1.2122", \
"0.0930999, 0.118469, 0.18415, 0.391305, 1.2122", \
"0.174377, 0.220748, 0.341465, 0.579467, 1.24797");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0173818, 0.0232699, 0.0453862, 0.124859, 0.377", \
"0.0290424, 0.0371396, 0.0600714, 0.139718, 0.391929", \
"0.04067, 0.0553774, 0.0933102, 0.177535, 0.429729", \
"0.0448122, 0.0730251, 0.146323, 0.293231, 0.562898", \
"6.786e-05, 0.0502855, 0.182593, 0.449982, 0.899712");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.010302, 0.0176887, 0.047031, 0.153875, 0.493515", \
"0.0171216, 0.0222999, 0.0475653, 0.153897, 0.493521", \
"0.0330646, 0.0419731, 0.0667745, 0.155915, 0.493528", \
"0.0717741, 0.0886568, 0.132356, 0.226247, 0.5033", \
"0.150533, 0.181143, 0.259905, 0.418708, 0.706471");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0307179, 0.0316222, 0.0326245, 0.0330876, 0.0332352", \
"0.0293407, 0.0298791, 0.0311584, 0.0324288, 0.0329886", \
"0.0292961, 0.029439, 0.0300668, 0.0314424, 0.0325548", \
"0.0311933, 0.0308657, 0.0304524, 0.0306126, 0.0316584", \
"0.0390942, 0.0378212, 0.0356069, 0.0332154, 0.0320148");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("-0.00357075, -0.00302317, -0.00255976, -0.00238424, -0.00234214", \
"-0.00524891, -0.00451859, -0.00331747, -0.00264218, -0.00241997", \
"-0.00597008, -0.00556778, -0.00438811, -0.00314482, -0.00259133", \
"-0.00439967, -0.00469643, -0.00477616, -0.00389457, -0.00293981", \
"0.00386309, 0.00247498, -8.69841e-05, -0.00218104, -0.0025459");
                }
            }
        }
    }
    cell ("uvt238__buf_2") {
        area : 7.6636;
        cell_leakage_power : 0.0167483;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        leakage_power () {
            value : 0.0207904;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0127063;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00171423;
            rise_capacitance : 0.00171423;
            fall_capacitance : 0.00171423;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0799075, 0.0943186, 0.145484, 0.32439, 0.889554", \
"0.0946513, 0.108992, 0.160035, 0.339042, 0.904271", \
"0.129149, 0.143486, 0.194364, 0.373574, 0.939118", \
"0.191781, 0.207739, 0.259831, 0.439232, 1.00494", \
"0.246874, 0.268755, 0.327583, 0.50673, 1.0725");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0320261, 0.0484408, 0.116383, 0.371835, 1.18649", \
"0.0322248, 0.0485224, 0.116411, 0.371841, 1.18649", \
"0.0333551, 0.0493829, 0.116596, 0.371849, 1.18649", \
"0.0417879, 0.0559638, 0.119445, 0.372497, 1.18649", \
"0.0625169, 0.0762731, 0.130536, 0.374219, 1.18752");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.113736, 0.124796, 0.156266, 0.242336, 0.49487", \
"0.130817, 0.141852, 0.173333, 0.259419, 0.511953", \
"0.176374, 0.187383, 0.218838, 0.305012, 0.557593", \
"0.314417, 0.327517, 0.362458, 0.451208, 0.703865", \
"0.558333, 0.577037, 0.624914, 0.726112, 0.981527");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0283478, 0.0359762, 0.0633957, 0.162317, 0.49385", \
"0.028493, 0.0361438, 0.0635244, 0.162353, 0.493858", \
"0.0287643, 0.0363553, 0.0636549, 0.162378, 0.493862", \
"0.0383062, 0.0456198, 0.0705882, 0.165245, 0.494028", \
"0.0618286, 0.0714543, 0.0975401, 0.181866, 0.498656");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.014343, 0.0146632, 0.015325, 0.0158166, 0.0159894", \
"0.0141864, 0.0144754, 0.0150887, 0.0156276, 0.015831", \
"0.013875, 0.0140765, 0.0145831, 0.0152262, 0.01557", \
"0.013834, 0.0139302, 0.0142524, 0.0148644, 0.015381", \
"0.0149069, 0.0148846, 0.0149809, 0.0153936, 0.0159624");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.017787, 0.0181024, 0.0187094, 0.0191237, 0.0192699", \
"0.0175649, 0.0178674, 0.0184723, 0.0188968, 0.0190454", \
"0.0173533, 0.0176111, 0.0181735, 0.0186712, 0.0188752", \
"0.017387, 0.0174985, 0.0179111, 0.0185155, 0.018868", \
"0.0186205, 0.0185242, 0.0186239, 0.0191106, 0.0195736");
                }
            }
        }
    }
    cell ("uvt238__buf_4") {
        area : 12.0428;
        cell_leakage_power : 0.0324772;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        leakage_power () {
            value : 0.0384379;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0265165;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00265181;
            rise_capacitance : 0.00265181;
            fall_capacitance : 0.00265181;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0873776, 0.102965, 0.156139, 0.338792, 0.914828", \
"0.102239, 0.117791, 0.170859, 0.353567, 0.929647", \
"0.138543, 0.153986, 0.206809, 0.389681, 0.96605", \
"0.209243, 0.22665, 0.28109, 0.464094, 1.04057", \
"0.276082, 0.300043, 0.362417, 0.545786, 1.12213");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0327052, 0.0496275, 0.118802, 0.380217, 1.21567", \
"0.0328713, 0.0497343, 0.118838, 0.380226, 1.21567", \
"0.0336786, 0.0502621, 0.11899, 0.380224, 1.21567", \
"0.0432771, 0.0579192, 0.122493, 0.380869, 1.21568", \
"0.0655645, 0.0800748, 0.135528, 0.38331, 1.21668");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.13973, 0.152906, 0.188707, 0.280274, 0.53587", \
"0.156836, 0.169986, 0.205795, 0.297381, 0.552979", \
"0.202276, 0.215368, 0.251132, 0.342768, 0.598402", \
"0.35101, 0.365564, 0.40366, 0.49686, 0.752662", \
"0.62417, 0.644417, 0.695712, 0.802324, 1.06208");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0344985, 0.0428518, 0.0714366, 0.171008, 0.503671", \
"0.0345915, 0.0429596, 0.0715141, 0.171047, 0.503675", \
"0.0346864, 0.0430679, 0.0716541, 0.171058, 0.503677", \
"0.0422416, 0.0502651, 0.076773, 0.172936, 0.503857", \
"0.0677171, 0.0779672, 0.105341, 0.191728, 0.509641");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0263237, 0.0269131, 0.0282431, 0.0293094, 0.0297054", \
"0.0261371, 0.0266971, 0.0279331, 0.029061, 0.0294984", \
"0.0257531, 0.0261389, 0.0271197, 0.028395, 0.0290862", \
"0.0257621, 0.0259214, 0.0265165, 0.0276984, 0.0287046", \
"0.0276523, 0.02754, 0.02765, 0.0284022, 0.029493");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.033091, 0.0335889, 0.0348055, 0.0357782, 0.0361429", \
"0.032791, 0.0332888, 0.0344866, 0.0354701, 0.0358418", \
"0.0325417, 0.0329612, 0.0340661, 0.0351279, 0.0355702", \
"0.0326848, 0.032812, 0.0335421, 0.0347422, 0.0354704", \
"0.0350231, 0.0346406, 0.0346311, 0.0355012, 0.0364221");
                }
            }
        }
    }
}
