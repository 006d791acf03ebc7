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
}
