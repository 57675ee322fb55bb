library ("covet_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80") {
    /*
      sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, characterised by covet on the Magic-extracted netlist
      constraints from the pushout criterion, f = 0.1
      pass-fail: output within 10 % of VDD of the correct rail at the observation time
      pushout: passes pass-fail, and the related-edge-to-output delay is at most (1 + f) times the relaxed delay D0 of the same slew pair, or where no output move is due, the output stays within f VDD of its rail until the observation time, f = 0.1
      observation: related edge (50 %) plus 4 D0
      resolution: 0.5 ps, the passing end of the final bracket
      load on the output: 0.0005 pF
      transients 768 in 26 rounds, 2 s, model loading nan % of simulator time
      command: no commit: covet constrain --cells dfxtp_1 --corner tt --vdd 1.8 --temp 25 --jobs 8
      grid points added to the kit's index vectors: none
      written by: abcdef: covet sheet --cell dfxtp_1 --out build/
    */
    define(violation_delay_degrade_pct, timing, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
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
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VNB", 0);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2("0, 0.5, 1");
        values("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.002034964;
            rise_capacitance : 0.0020372;
            fall_capacitance : 0.002032728;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018273305;
            rise_capacitance : 0.0018296;
            fall_capacitance : 0.001825061;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0713, 0.1818959, 0.2525567", \
                        "-0.0003593, 0.0979476, 0.1531972", \
                        "-0.0068381, 0.0862964, 0.1349687");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1136326, 0.3357027, 0.6672742", \
                        "0.0075176, 0.2245535, 0.5516699", \
                        "-0.0649632, 0.151637, 0.4750864");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0314677, -0.1264185, -0.1649632", \
                        "0.0248763, -0.064243, -0.1017", \
                        "0.0255935, -0.0615706, -0.0994139");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0346017, -0.239985, -0.5042956", \
                        "0.0666644, -0.1423208, -0.4279835", \
                        "0.1304114, -0.0777173, -0.3665098");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.271672, 0.278886, 0.296012, 0.338373, 0.447092, 0.729306, 1.467329", \
                        "0.2764825, 0.2836985, 0.3008245, 0.3431835, 0.4519025, 0.7341175, 1.472128", \
                        "0.2875722, 0.2947862, 0.3119132, 0.3542742, 0.4629932, 0.7452082, 1.483196", \
                        "0.312881, 0.320102, 0.337231, 0.379588, 0.488307, 0.770524, 1.508468", \
                        "0.3585595, 0.3657755, 0.3829035, 0.4252665, 0.5339835, 0.8162005, 1.554048", \
                        "0.4212475, 0.4284675, 0.4455975, 0.4879575, 0.5966675, 0.8788975, 1.616747", \
                        "0.49408, 0.50132, 0.51846, 0.5608, 0.66951, 0.95175, 1.68963");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.025582, 0.03317, 0.053837, 0.110848, 0.263335, 0.664096, 1.715195", \
                        "0.02561, 0.03318, 0.053825, 0.110846, 0.263334, 0.664096, 1.715195", \
                        "0.025588, 0.033175, 0.05384, 0.11085, 0.263336, 0.664097, 1.715196", \
                        "0.025674, 0.033204, 0.05383, 0.11084, 0.263334, 0.664095, 1.715197", \
                        "0.025652, 0.033212, 0.053859, 0.110854, 0.263338, 0.664096, 1.715198", \
                        "0.0257, 0.03325, 0.05388, 0.11086, 0.26334, 0.6641, 1.7152", \
                        "0.02584, 0.03335, 0.05394, 0.11088, 0.26335, 0.6641, 1.71519");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.2869163, 0.2922143, 0.3033133, 0.3258983, 0.3755183, 0.4985543, 0.8157667", \
                        "0.2916588, 0.2969598, 0.3080598, 0.3306438, 0.3802628, 0.5034388, 0.8226552", \
                        "0.3025289, 0.3078299, 0.3189299, 0.3415149, 0.3911349, 0.5144039, 0.8355586", \
                        "0.3273057, 0.3326007, 0.3436957, 0.3662807, 0.4159007, 0.5391867, 0.8610383", \
                        "0.3716042, 0.3768942, 0.3879942, 0.4105742, 0.4602042, 0.5834842, 0.9051342", \
                        "0.4315908, 0.4369008, 0.4480008, 0.4705808, 0.5202008, 0.6434908, 0.9653708", \
                        "0.49918, 0.50449, 0.5156, 0.53819, 0.58781, 0.7111, 1.03298");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values("0.018379, 0.022022, 0.030811, 0.052486, 0.110275, 0.269136, 0.69211", \
                        "0.018377, 0.022003, 0.030817, 0.052482, 0.110274, 0.269133, 0.69211", \
                        "0.018383, 0.021998, 0.030819, 0.052483, 0.110275, 0.269132, 0.6921", \
                        "0.018325, 0.022064, 0.030778, 0.052495, 0.110266, 0.269126, 0.6921", \
                        "0.01833, 0.02207, 0.03079, 0.0525, 0.11027, 0.26913, 0.6921", \
                        "0.01837, 0.02207, 0.03078, 0.0525, 0.11027, 0.26913, 0.6921", \
                        "0.01841, 0.02204, 0.03085, 0.0525, 0.11028, 0.26913, 0.6921");
                }
            }
        }
    }
}
