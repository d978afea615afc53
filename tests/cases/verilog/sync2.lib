/* sync2 cells with made-up numbers in the form of the characterised library, written for the Verilog tests */
library ("sync2_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5000000;
    default_leakage_power_density : 0.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000;
        process : 1.0;
        temperature : 25.0000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25.0000000;
    nom_voltage : 1.8000000;
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("delay_template_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    power_lut_template ("energy_template_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    power_lut_template ("energy_template_5") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5");
    }
    lu_table_template ("constraint_template_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("width_template_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }

    cell ("sky130_ds_sc_7t__sync2_1") {
        area : 17.5168;
        cell_leakage_power : 0.0061000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        ff ("IQ1","IQ1N") {
            next_state : "D";
            clocked_on : "CLK";
            clear : "!RESET_B";
        }
        ff ("IQ2","IQ2N") {
            next_state : "IQ1";
            clocked_on : "CLK";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0021000;
            rise_capacitance : 0.0021420;
            fall_capacitance : 0.0020580;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1650000, 0.3400000, 0.7800000");
                }
                fall_constraint ("width_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1900000, 0.3700000, 0.8100000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018000;
            rise_capacitance : 0.0018360;
            fall_capacitance : 0.0017640;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.0820000, 0.1950000, 0.3100000", \
                        "0.0310000, 0.1420000, 0.2560000", \
                        "0.0050000, 0.1100000, 0.2200000");
                }
                fall_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1150000, 0.2310000, 0.3480000", \
                        "0.0620000, 0.1790000, 0.2950000", \
                        "0.0300000, 0.1450000, 0.2620000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("-0.0450000, -0.1200000, -0.2100000", \
                        "0.0100000, -0.0650000, -0.1500000", \
                        "0.0600000, -0.0150000, -0.1000000");
                }
                fall_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("-0.0300000, -0.1050000, -0.1900000", \
                        "0.0250000, -0.0500000, -0.1350000", \
                        "0.0750000, 0.0000000, -0.0850000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0034000;
            rise_capacitance : 0.0034680;
            fall_capacitance : 0.0033320;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1200000, 0.2300000, 0.3600000", \
                        "0.0800000, 0.1900000, 0.3200000", \
                        "0.0500000, 0.1600000, 0.2900000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.0400000, -0.0500000, -0.1500000", \
                        "0.1300000, 0.0400000, -0.0600000", \
                        "0.2100000, 0.1200000, 0.0200000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1400000, 0.3000000, 0.7000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ2";
            max_capacitance : 0.0774000;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0005000, 0.0017600, 0.0062200, 0.0219400, 0.0774000");
                    values ("0.3023000, 0.3080960, 0.3286120, 0.4009240, 0.6560400", \
                        "0.3284249, 0.3342209, 0.3547369, 0.4270489, 0.6821649", \
                        "0.3773000, 0.3830960, 0.4036120, 0.4759240, 0.7310400", \
                        "0.4687256, 0.4745216, 0.4950376, 0.5673496, 0.8224656", \
                        "0.6397235, 0.6455195, 0.6660355, 0.7383475, 0.9934635");
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0005000, 0.0017600, 0.0062200, 0.0219400, 0.0774000");
                    values ("0.0357500, 0.0452000, 0.0786500, 0.1965500, 0.6125000", \
                        "0.0374917, 0.0469417, 0.0803917, 0.1982917, 0.6142417", \
                        "0.0407500, 0.0502000, 0.0836500, 0.2015500, 0.6175000", \
                        "0.0468450, 0.0562950, 0.0897450, 0.2076450, 0.6235950", \
                        "0.0582449, 0.0676949, 0.1011449, 0.2190449, 0.6349949");
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0005000, 0.0017600, 0.0062200, 0.0219400, 0.0774000");
                    values ("0.2694500, 0.2731040, 0.2860380, 0.3316260, 0.4924600", \
                        "0.2938332, 0.2974872, 0.3104212, 0.3560092, 0.5168432", \
                        "0.3394500, 0.3431040, 0.3560380, 0.4016260, 0.5624600", \
                        "0.4247805, 0.4284345, 0.4413685, 0.4869565, 0.6477905", \
                        "0.5843786, 0.5880326, 0.6009666, 0.6465546, 0.8073886");
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0005000, 0.0017600, 0.0062200, 0.0219400, 0.0774000");
                    values ("0.0289000, 0.0349480, 0.0563560, 0.1318120, 0.3980200", \
                        "0.0302062, 0.0362542, 0.0576622, 0.1331182, 0.3993262", \
                        "0.0326500, 0.0386980, 0.0601060, 0.1355620, 0.4017700", \
                        "0.0372213, 0.0432693, 0.0646773, 0.1401333, 0.4063413", \
                        "0.0457712, 0.0518192, 0.0732272, 0.1486832, 0.4148912");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0005000, 0.0017600, 0.0062200, 0.0219400, 0.0774000");
                    values ("0.1864500, 0.1901040, 0.2030380, 0.2486260, 0.4094600", \
                        "0.2082207, 0.2118747, 0.2248087, 0.2703967, 0.4312307", \
                        "0.2489500, 0.2526040, 0.2655380, 0.3111260, 0.4719600", \
                        "0.3251380, 0.3287920, 0.3417260, 0.3873140, 0.5481480", \
                        "0.4676362, 0.4712902, 0.4842242, 0.5298122, 0.6906462");
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0005000, 0.0017600, 0.0062200, 0.0219400, 0.0774000");
                    values ("0.0289000, 0.0349480, 0.0563560, 0.1318120, 0.3980200", \
                        "0.0302062, 0.0362542, 0.0576622, 0.1331182, 0.3993262", \
                        "0.0326500, 0.0386980, 0.0601060, 0.1355620, 0.4017700", \
                        "0.0372213, 0.0432693, 0.0646773, 0.1401333, 0.4063413", \
                        "0.0457712, 0.0518192, 0.0732272, 0.1486832, 0.4148912");
                }
            }
        }
    }

    cell ("sky130_ds_sc_7t__sync2_2") {
        area : 18.6116;
        cell_leakage_power : 0.0061000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        ff ("IQ1","IQ1N") {
            next_state : "D";
            clocked_on : "CLK";
            clear : "!RESET_B";
        }
        ff ("IQ2","IQ2N") {
            next_state : "IQ1";
            clocked_on : "CLK";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0021000;
            rise_capacitance : 0.0021420;
            fall_capacitance : 0.0020580;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1650000, 0.3400000, 0.7800000");
                }
                fall_constraint ("width_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1900000, 0.3700000, 0.8100000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018000;
            rise_capacitance : 0.0018360;
            fall_capacitance : 0.0017640;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.0820000, 0.1950000, 0.3100000", \
                        "0.0310000, 0.1420000, 0.2560000", \
                        "0.0050000, 0.1100000, 0.2200000");
                }
                fall_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1150000, 0.2310000, 0.3480000", \
                        "0.0620000, 0.1790000, 0.2950000", \
                        "0.0300000, 0.1450000, 0.2620000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("-0.0450000, -0.1200000, -0.2100000", \
                        "0.0100000, -0.0650000, -0.1500000", \
                        "0.0600000, -0.0150000, -0.1000000");
                }
                fall_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("-0.0300000, -0.1050000, -0.1900000", \
                        "0.0250000, -0.0500000, -0.1350000", \
                        "0.0750000, 0.0000000, -0.0850000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0034000;
            rise_capacitance : 0.0034680;
            fall_capacitance : 0.0033320;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1200000, 0.2300000, 0.3600000", \
                        "0.0800000, 0.1900000, 0.3200000", \
                        "0.0500000, 0.1600000, 0.2900000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_template_3x3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    index_2 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.0400000, -0.0500000, -0.1500000", \
                        "0.1300000, 0.0400000, -0.0600000", \
                        "0.2100000, 0.1200000, 0.0200000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("width_template_3") {
                    index_1 ("0.0100000, 0.5000000, 1.5000000");
                    values ("0.1400000, 0.3000000, 0.7000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ2";
            max_capacitance : 0.1548000;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0010000, 0.0035200, 0.0124400, 0.0438800, 0.1548000");
                    values ("0.3023000, 0.3080960, 0.3286120, 0.4009240, 0.6560400", \
                        "0.3284249, 0.3342209, 0.3547369, 0.4270489, 0.6821649", \
                        "0.3773000, 0.3830960, 0.4036120, 0.4759240, 0.7310400", \
                        "0.4687256, 0.4745216, 0.4950376, 0.5673496, 0.8224656", \
                        "0.6397235, 0.6455195, 0.6660355, 0.7383475, 0.9934635");
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0010000, 0.0035200, 0.0124400, 0.0438800, 0.1548000");
                    values ("0.0357500, 0.0452000, 0.0786500, 0.1965500, 0.6125000", \
                        "0.0374917, 0.0469417, 0.0803917, 0.1982917, 0.6142417", \
                        "0.0407500, 0.0502000, 0.0836500, 0.2015500, 0.6175000", \
                        "0.0468450, 0.0562950, 0.0897450, 0.2076450, 0.6235950", \
                        "0.0582449, 0.0676949, 0.1011449, 0.2190449, 0.6349949");
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0010000, 0.0035200, 0.0124400, 0.0438800, 0.1548000");
                    values ("0.2694500, 0.2731040, 0.2860380, 0.3316260, 0.4924600", \
                        "0.2938332, 0.2974872, 0.3104212, 0.3560092, 0.5168432", \
                        "0.3394500, 0.3431040, 0.3560380, 0.4016260, 0.5624600", \
                        "0.4247805, 0.4284345, 0.4413685, 0.4869565, 0.6477905", \
                        "0.5843786, 0.5880326, 0.6009666, 0.6465546, 0.8073886");
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0010000, 0.0035200, 0.0124400, 0.0438800, 0.1548000");
                    values ("0.0289000, 0.0349480, 0.0563560, 0.1318120, 0.3980200", \
                        "0.0302062, 0.0362542, 0.0576622, 0.1331182, 0.3993262", \
                        "0.0326500, 0.0386980, 0.0601060, 0.1355620, 0.4017700", \
                        "0.0372213, 0.0432693, 0.0646773, 0.1401333, 0.4063413", \
                        "0.0457712, 0.0518192, 0.0732272, 0.1486832, 0.4148912");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0010000, 0.0035200, 0.0124400, 0.0438800, 0.1548000");
                    values ("0.1864500, 0.1901040, 0.2030380, 0.2486260, 0.4094600", \
                        "0.2082207, 0.2118747, 0.2248087, 0.2703967, 0.4312307", \
                        "0.2489500, 0.2526040, 0.2655380, 0.3111260, 0.4719600", \
                        "0.3251380, 0.3287920, 0.3417260, 0.3873140, 0.5481480", \
                        "0.4676362, 0.4712902, 0.4842242, 0.5298122, 0.6906462");
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0350000, 0.1225000, 0.4287000, 1.5000000");
                    index_2 ("0.0010000, 0.0035200, 0.0124400, 0.0438800, 0.1548000");
                    values ("0.0289000, 0.0349480, 0.0563560, 0.1318120, 0.3980200", \
                        "0.0302062, 0.0362542, 0.0576622, 0.1331182, 0.3993262", \
                        "0.0326500, 0.0386980, 0.0601060, 0.1355620, 0.4017700", \
                        "0.0372213, 0.0432693, 0.0646773, 0.1401333, 0.4063413", \
                        "0.0457712, 0.0518192, 0.0732272, 0.1486832, 0.4148912");
                }
            }
        }
    }
}
