library ("uvt238__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    voltage_map (VPWR, 1.6);
    voltage_map (VPB, 1.6);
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
        cell_leakage_power : 0.00766072;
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
            value : 0.00932797;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.00599347;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00207917;
            rise_capacitance : 0.00207917;
            fall_capacitance : 0.00207917;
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
                    values("0.0539084, 0.0803474, 0.181722, 0.54878, 1.71491", \
"0.0701645, 0.0965776, 0.199153, 0.567581, 1.73428", \
"0.117634, 0.144153, 0.245994, 0.615294, 1.78297", \
"0.23219, 0.285388, 0.417358, 0.785443, 1.95393", \
"0.43646, 0.539379, 0.795954, 1.27883, 2.4455");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.049205, 0.0844957, 0.225818, 0.744082, 2.39316", \
"0.0492323, 0.0845275, 0.225827, 0.744092, 2.39316", \
"0.0603482, 0.0886717, 0.225835, 0.744093, 2.39316", \
"0.124474, 0.156433, 0.256006, 0.744088, 2.39316", \
"0.247112, 0.30911, 0.457956, 0.827582, 2.39316");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.0203938, 0.0283679, 0.0593711, 0.172282, 0.531265", \
"0.0361743, 0.0450577, 0.0762816, 0.189308, 0.54833", \
"0.0590421, 0.0760223, 0.118762, 0.232108, 0.591145", \
"0.0928069, 0.127911, 0.214473, 0.38104, 0.741333", \
"0.106168, 0.175799, 0.345252, 0.660979, 1.1702");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.0145577, 0.0248688, 0.066195, 0.217736, 0.699904", \
"0.0188083, 0.0269594, 0.0662611, 0.217756, 0.699912", \
"0.0367833, 0.0468215, 0.0772209, 0.217765, 0.699914", \
"0.0830985, 0.101235, 0.149035, 0.260405, 0.699916", \
"0.18325, 0.217801, 0.301717, 0.473146, 0.821107");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("0.0053589, 0.00546554, 0.00556864, 0.00560624, 0.0044896", \
"0.0050532, 0.00516459, 0.0053752, 0.0055312, 0.0045504", \
"0.00494286, 0.00500237, 0.00516352, 0.00539952, 0.0046928", \
"0.00498778, 0.00498976, 0.00503152, 0.00518608, 0.0049872", \
"0.00541728, 0.00534715, 0.00522992, 0.00515968, 0.0051936");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.002, 0.008, 0.03, 0.1");
                    values("-1.23343e-05, 2.57374e-05, 5.36667e-05, 6.4473e-05, 6.67843e-05", \
"-0.000217659, -0.000114564, -4.28341e-06, 4.6168e-05, 6.18075e-05", \
"-0.000396098, -0.000293122, -0.000115353, 4.26405e-06, 4.70134e-05", \
"-0.000421115, -0.000395338, -0.00027785, -9.35003e-05, 9.2655e-06", \
"2.60422e-05, -5.5632e-05, -0.000161053, -0.000139737, -3.17909e-05");
                }
            }
        }
    }
    cell ("uvt238__inv_2") {
        area : 4.3792;
        cell_leakage_power : 0.016309;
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
            value : 0.018271;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.014347;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00520213;
            rise_capacitance : 0.00520213;
            fall_capacitance : 0.00520213;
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
                    values("0.0444927, 0.0627845, 0.132403, 0.383778, 1.18206", \
"0.0614697, 0.079751, 0.150276, 0.402684, 1.20141", \
"0.106667, 0.127591, 0.197521, 0.450617, 1.25008", \
"0.207901, 0.251658, 0.362508, 0.620836, 1.42089", \
"0.384291, 0.468894, 0.686064, 1.09869, 1.91147");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.038832, 0.0629949, 0.159908, 0.5154, 1.64658", \
"0.0388474, 0.0630418, 0.159931, 0.515412, 1.64658", \
"0.054107, 0.0712522, 0.159914, 0.515419, 1.64658", \
"0.114328, 0.139587, 0.208877, 0.516703, 1.64658", \
"0.229185, 0.279333, 0.402146, 0.658462, 1.64905");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0243176, 0.0327394, 0.0650378, 0.182099, 0.554048", \
"0.0401344, 0.0489091, 0.0816398, 0.198977, 0.571018", \
"0.0652328, 0.0815089, 0.123884, 0.241466, 0.61364", \
"0.104688, 0.137696, 0.222596, 0.390309, 0.763187", \
"0.132441, 0.196482, 0.360038, 0.675625, 1.19173");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0172002, 0.0279313, 0.0708587, 0.228241, 0.728977", \
"0.0202673, 0.0290374, 0.0709161, 0.228253, 0.728982", \
"0.0386911, 0.048678, 0.0801679, 0.228269, 0.728987", \
"0.0861176, 0.104063, 0.152188, 0.267819, 0.728984", \
"0.185475, 0.219616, 0.305179, 0.480715, 0.843497");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0137445, 0.0139845, 0.014223, 0.0143232, 0.0143552", \
"0.0130611, 0.0133142, 0.013792, 0.0141536, 0.0142912", \
"0.0128036, 0.0129358, 0.0133088, 0.0138544, 0.0141792", \
"0.0129378, 0.0129366, 0.0130206, 0.0133696, 0.0138672", \
"0.0140664, 0.013893, 0.0135886, 0.013376, 0.0135392");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("-0.000974354, -0.000837149, -0.000720512, -0.000678186, -0.00066705", \
"-0.00162437, -0.00132732, -0.000947483, -0.00075029, -0.000686861", \
"-0.00209997, -0.00186192, -0.00134473, -0.000915301, -0.000745258", \
"-0.00212979, -0.00208355, -0.00182557, -0.00128255, -0.00090032", \
"-0.00096157, -0.00114727, -0.00142851, -0.00143553, -0.00109419");
                }
            }
        }
    }
    cell ("uvt238__inv_4") {
        area : 7.6636;
        cell_leakage_power : 0.0312751;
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
            value : 0.0338605;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0286898;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0100729;
            rise_capacitance : 0.0100729;
            fall_capacitance : 0.0100729;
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
                    values("0.0430661, 0.0619803, 0.132862, 0.388009, 1.19808", \
"0.0600761, 0.0788647, 0.150621, 0.406774, 1.21726", \
"0.104524, 0.126686, 0.197814, 0.454645, 1.26584", \
"0.202236, 0.248257, 0.362216, 0.624591, 1.4364", \
"0.372611, 0.46097, 0.683643, 1.10181, 1.9261");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0365032, 0.0611704, 0.15992, 0.522156, 1.67478", \
"0.0362959, 0.0611279, 0.159954, 0.522167, 1.67479", \
"0.0529583, 0.0699179, 0.159901, 0.522175, 1.67479", \
"0.111371, 0.137865, 0.209284, 0.523366, 1.67479", \
"0.222522, 0.275187, 0.40162, 0.664191, 1.67692");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.023918, 0.0325404, 0.0651695, 0.182789, 0.556212", \
"0.0396291, 0.0487118, 0.0817078, 0.19959, 0.573093", \
"0.0638294, 0.080766, 0.123935, 0.242061, 0.615696", \
"0.101128, 0.135476, 0.221938, 0.390787, 0.765159", \
"0.124588, 0.191172, 0.357865, 0.675611, 1.19342");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0159197, 0.026931, 0.0705116, 0.229552, 0.735375", \
"0.0193248, 0.0282062, 0.0705296, 0.229576, 0.735382", \
"0.0376832, 0.0478329, 0.0799351, 0.229559, 0.735381", \
"0.0841499, 0.102673, 0.151679, 0.269143, 0.735382", \
"0.181209, 0.216827, 0.303986, 0.481273, 0.849513");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0249827, 0.0255416, 0.0260579, 0.0262672, 0.0263312", \
"0.0237587, 0.0242806, 0.025245, 0.0259536, 0.0262144", \
"0.0233349, 0.0235949, 0.024336, 0.0253968, 0.0260048", \
"0.0236683, 0.0236533, 0.023808, 0.024488, 0.0254368", \
"0.0260083, 0.0256234, 0.0249794, 0.0245392, 0.0248464");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("-0.00205214, -0.00172578, -0.00146697, -0.0013814, -0.00135353", \
"-0.00333581, -0.00269504, -0.00190846, -0.00152234, -0.00139788", \
"-0.00421029, -0.00372067, -0.00267395, -0.00183261, -0.00150359", \
"-0.00417578, -0.00409674, -0.00359432, -0.00252674, -0.00178805", \
"-0.00175168, -0.00215794, -0.00275795, -0.00278738, -0.00212635");
                }
            }
        }
    }
    cell ("uvt238__buf_2") {
        area : 7.6636;
        cell_leakage_power : 0.021487;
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
            value : 0.0187451;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0242288;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00167026;
            rise_capacitance : 0.00167026;
            fall_capacitance : 0.00167026;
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
                    values("0.126128, 0.146789, 0.219333, 0.472222, 1.27147", \
"0.143082, 0.163718, 0.236239, 0.489197, 1.28845", \
"0.186273, 0.206737, 0.279039, 0.532266, 1.33179", \
"0.306541, 0.328363, 0.401824, 0.655193, 1.45516", \
"0.497224, 0.525064, 0.604978, 0.858957, 1.6591");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0476747, 0.0703145, 0.164103, 0.518655, 1.65055", \
"0.0477609, 0.0703485, 0.164124, 0.518658, 1.65055", \
"0.0479397, 0.0705642, 0.164176, 0.518665, 1.65055", \
"0.0551912, 0.0762793, 0.166583, 0.518783, 1.65055", \
"0.0793031, 0.097766, 0.177898, 0.521474, 1.65131");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.169553, 0.185317, 0.230763, 0.357005, 0.731156", \
"0.18775, 0.203517, 0.248991, 0.375248, 0.749396", \
"0.235479, 0.251194, 0.296643, 0.422968, 0.797152", \
"0.400685, 0.417159, 0.463621, 0.590601, 0.96496", \
"0.723455, 0.746891, 0.806798, 0.945493, 1.32224");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0407303, 0.0520332, 0.0929287, 0.241339, 0.73801", \
"0.0408742, 0.0521703, 0.0929942, 0.241362, 0.738015", \
"0.0410213, 0.0522985, 0.0930689, 0.241372, 0.738017", \
"0.0456048, 0.056239, 0.0952425, 0.241855, 0.738037", \
"0.0741341, 0.0855432, 0.121813, 0.256666, 0.741107");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0116678, 0.011901, 0.0123626, 0.0126912, 0.0128064", \
"0.0115773, 0.0118045, 0.0122608, 0.012608, 0.0127248", \
"0.0113837, 0.0115646, 0.0119622, 0.0123792, 0.01256", \
"0.0111218, 0.0112386, 0.01154, 0.0119952, 0.0123104", \
"0.0112456, 0.0112912, 0.0114662, 0.0118448, 0.0122448");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.001, 0.004, 0.016, 0.06, 0.2");
                    values("0.0140602, 0.0143201, 0.0147969, 0.0151133, 0.015223", \
"0.0139405, 0.0142013, 0.0146783, 0.0149993, 0.0151074", \
"0.0138012, 0.0140362, 0.0144931, 0.0148458, 0.0149735", \
"0.0135738, 0.0137319, 0.0141324, 0.0145946, 0.0148295", \
"0.013726, 0.0137778, 0.0140201, 0.0144802, 0.0148398");
                }
            }
        }
    }
    cell ("uvt238__buf_4") {
        area : 12.0428;
        cell_leakage_power : 0.0413329;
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
            value : 0.0378501;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0448157;
            when : "A";
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00257972;
            rise_capacitance : 0.00257972;
            fall_capacitance : 0.00257972;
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
                    values("0.130444, 0.152618, 0.227606, 0.484628, 1.29578", \
"0.147128, 0.169283, 0.24424, 0.501319, 1.31248", \
"0.189421, 0.211398, 0.286102, 0.543408, 1.35481", \
"0.305969, 0.329417, 0.405467, 0.662907, 1.47473", \
"0.480344, 0.510078, 0.593237, 0.85174, 1.66357");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0480059, 0.0712441, 0.166285, 0.526873, 1.68024", \
"0.0480981, 0.0713251, 0.166314, 0.526878, 1.68025", \
"0.0482679, 0.0714565, 0.166366, 0.526881, 1.68025", \
"0.0557879, 0.0774739, 0.169015, 0.527019, 1.68024", \
"0.080219, 0.0993547, 0.181438, 0.53012, 1.68099");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.210713, 0.229456, 0.280977, 0.414527, 0.792073", \
"0.229021, 0.24777, 0.299312, 0.432882, 0.810429", \
"0.277226, 0.295912, 0.347414, 0.481017, 0.858587", \
"0.449271, 0.467945, 0.519535, 0.653454, 1.03122", \
"0.824345, 0.84989, 0.913867, 1.05875, 1.43904");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0493083, 0.0614498, 0.103866, 0.252189, 0.748944", \
"0.0493711, 0.0615296, 0.103948, 0.25221, 0.748947", \
"0.0495066, 0.0616378, 0.103992, 0.252225, 0.748945", \
"0.0506884, 0.0626361, 0.104647, 0.252397, 0.74896", \
"0.0801937, 0.0921333, 0.130004, 0.266959, 0.75194");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0213498, 0.0218184, 0.0227722, 0.023472, 0.0237216", \
"0.021239, 0.0217008, 0.0226362, 0.023368, 0.0236208", \
"0.0209954, 0.021368, 0.0221731, 0.023016, 0.0233872", \
"0.0206034, 0.0208381, 0.0214365, 0.0223376, 0.0229632", \
"0.0208709, 0.0209499, 0.0212875, 0.0220272, 0.022808");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.05, 0.15, 0.5, 1.5");
                    index_2("0.002, 0.008, 0.032, 0.12, 0.4");
                    values("0.0259896, 0.0264418, 0.0274376, 0.0282072, 0.0284931", \
"0.0258182, 0.0262627, 0.0272658, 0.028041, 0.028324", \
"0.0256299, 0.0260485, 0.027008, 0.0278136, 0.0281187", \
"0.0253589, 0.0256445, 0.0264288, 0.0273754, 0.0278709", \
"0.0257486, 0.025799, 0.0262246, 0.0271282, 0.027856");
                }
            }
        }
    }
}
