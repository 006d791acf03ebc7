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
}
