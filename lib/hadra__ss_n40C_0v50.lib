/* hadra__ss_n40C_0v50: written by char/characterise.tcl from the extracted cells; do not edit */
library (hadra__ss_n40C_0v50) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 0.5;
    operating_conditions (ss_n40C_0v50) {
        process : 1;
        temperature : -40;
        voltage : 0.5;
    }
    default_operating_conditions : ss_n40C_0v50;
    voltage_map (VPWR, 0.5);
    voltage_map (VPB, 0.5);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 68100;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    lu_table_template (hadra_delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1890, 4630, 11300, 27800, 68100");
        index_2 ("0.001, 0.00227, 0.00514, 0.0117, 0.0264");
    }
    power_lut_template (hadra_energy) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1890, 4630, 11300, 27800, 68100");
        index_2 ("0.001, 0.00227, 0.00514, 0.0117, 0.0264");
    }
    cell (hadra_xor2_1) {
        area : 12.512;
        cell_footprint : "hadra_xor2";
        leakage_power () {
            when : "!A&!B";
            value : 0.000322659;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.000333067;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.00025327;
        }
        leakage_power () {
            when : "A&B";
            value : 0.000469243;
        }
        cell_leakage_power : 0.000344559;
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00228158;
            rise_capacitance : 0.00228801;
            fall_capacitance : 0.00227515;
            max_transition : 68100;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00230269;
            rise_capacitance : 0.00229673;
            fall_capacitance : 0.00230865;
            max_transition : 68100;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0264;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.0003511, 0.000353574, 0.000357141, 0.000361285, 0.000365127", \
                        "0.000346743, 0.0003489, 0.000352657, 0.000356984, 0.000361162", \
                        "0.000341858, 0.00034411, 0.000347489, 0.000350712, 0.000354651", \
                        "0.000335988, 0.000338129, 0.000342136, 0.000346636, 0.000350157", \
                        "0.000329834, 0.000332774, 0.0003376, 0.000341785, 0.000346835");
                }
                fall_power (hadra_energy) {
                    values ("0.000848677, 0.000850907, 0.000853052, 0.000853282, 0.000851512", \
                        "0.000846858, 0.000849127, 0.000851493, 0.000852197, 0.000849932", \
                        "0.000844591, 0.000846486, 0.00084856, 0.000849718, 0.000848103", \
                        "0.000840649, 0.000842425, 0.000844965, 0.000847012, 0.000846054", \
                        "0.000835398, 0.000837227, 0.00083983, 0.000842265, 0.00084413");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.000616637, 0.000618705, 0.000622217, 0.000626652, 0.000631798", \
                        "0.000615423, 0.000617898, 0.000621626, 0.000625911, 0.000630625", \
                        "0.000613842, 0.000616344, 0.000620561, 0.000625409, 0.000630297", \
                        "0.000611214, 0.00061356, 0.000618199, 0.000623443, 0.00062759", \
                        "0.00060849, 0.000610858, 0.000615807, 0.000621888, 0.00062761");
                }
                fall_power (hadra_energy) {
                    values ("-5.91076e-07, 2.67313e-06, 9.00505e-06, 1.71927e-05, 2.64246e-05", \
                        "-1.77233e-06, 1.50903e-06, 8.26729e-06, 1.65447e-05, 2.60476e-05", \
                        "-3.75165e-06, -1.19921e-07, 6.89304e-06, 1.55643e-05, 2.52578e-05", \
                        "-5.8666e-06, -2.16939e-06, 5.08152e-06, 1.42158e-05, 2.43319e-05", \
                        "-8.92915e-06, -5.05589e-06, 2.69825e-06, 1.22856e-05, 2.286e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000352951, 0.00035243, 0.000351821, 0.00035012, 0.000345783", \
                        "0.000346504, 0.000346225, 0.000346667, 0.000346417, 0.000344651", \
                        "0.000339574, 0.000340016, 0.000340714, 0.000339358, 0.000338306", \
                        "0.000329856, 0.000331006, 0.000333273, 0.000334525, 0.000333734", \
                        "0.000319704, 0.000321952, 0.000325972, 0.00032874, 0.000330366");
                }
                fall_power (hadra_energy) {
                    values ("0.000872823, 0.000873916, 0.000872362, 0.000864591, 0.000854335", \
                        "0.000869383, 0.000870476, 0.000870158, 0.000864158, 0.000852951", \
                        "0.000863589, 0.000864092, 0.000864749, 0.000862278, 0.000854413", \
                        "0.000854247, 0.00085531, 0.000856827, 0.000856728, 0.000853953", \
                        "0.000845302, 0.000846455, 0.000847996, 0.000849657, 0.000850404");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.000574821, 0.000577177, 0.000580597, 0.00058461, 0.000588894", \
                        "0.000572733, 0.000575724, 0.000579631, 0.000583833, 0.000587895", \
                        "0.000570352, 0.000573411, 0.000577915, 0.000582876, 0.000587362", \
                        "0.000567073, 0.000569841, 0.000574607, 0.000580108, 0.000584275", \
                        "0.000563825, 0.000566509, 0.000571561, 0.00057757, 0.000583145");
                }
                fall_power (hadra_energy) {
                    values ("2.59951e-05, 2.97528e-05, 3.6553e-05, 4.50883e-05, 5.42526e-05", \
                        "2.29301e-05, 2.70318e-05, 3.47558e-05, 4.38535e-05, 5.37253e-05", \
                        "1.87707e-05, 2.33864e-05, 3.17153e-05, 4.16537e-05, 5.22857e-05", \
                        "1.39763e-05, 1.86207e-05, 2.74816e-05, 3.85416e-05, 5.01546e-05", \
                        "8.85089e-06, 1.34702e-05, 2.24064e-05, 3.38688e-05, 4.65268e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9340.45, 11756.1, 17182.7, 29555.8, 57250.8", \
                        "11317.4, 13729.2, 19155.2, 31531.8, 59231.1", \
                        "16164, 18576.2, 24001.5, 36370.6, 64065.2", \
                        "28176.6, 30586.1, 36009.7, 48383.5, 76081.5", \
                        "55682.1, 58067.9, 63481, 75833.6, 103519");
                }
                rise_transition (hadra_delay) {
                    values ("5765.68, 8880.86, 15915.4, 31992.2, 68016", \
                        "5765.45, 8881.14, 15915.6, 31992, 68016.3", \
                        "5765.09, 8880.69, 15915.3, 31991.8, 68015.6", \
                        "5763.21, 8878.81, 15913.8, 31991.1, 68015.5", \
                        "5778.6, 8875.12, 15910.2, 31989.2, 68014.6");
                }
                cell_fall (hadra_delay) {
                    values ("14233.5, 14938.9, 16341.5, 19386.6, 26096.2", \
                        "16007.8, 16713.1, 18116.9, 21157.2, 27850.2", \
                        "20273, 20979.1, 22382, 25413.3, 32104.7", \
                        "30582.7, 31289.3, 32695.6, 35743.7, 42434.4", \
                        "54919.6, 55661.3, 57106.4, 60160.2, 66866");
                }
                fall_transition (hadra_delay) {
                    values ("2454.14, 3231.08, 5038.09, 9395.32, 19385", \
                        "2454.68, 3231.51, 5037.63, 9398.13, 19384.6", \
                        "2454.93, 3232.51, 5038.14, 9394.35, 19384.2", \
                        "2464.38, 3235.8, 5037.06, 9397.8, 19380.2", \
                        "2674.67, 3399.58, 5147.12, 9434.84, 19389.8");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("8620.71, 11011.7, 16369.2, 28554, 55776.6", \
                        "10394.4, 12788.6, 18150.1, 30326.3, 57537.1", \
                        "14730.9, 17129.3, 22496.9, 34677.6, 61878.6", \
                        "25230.1, 27634.5, 33014.1, 45211.6, 72426.9", \
                        "48600.2, 52159.4, 58203.8, 70500.1, 97780");
                }
                rise_transition (hadra_delay) {
                    values ("5968.01, 9048.76, 15993.8, 31839.1, 67301.4", \
                        "5967.79, 9049.03, 15993.9, 31839.1, 67301.6", \
                        "5967.4, 9049.2, 15993.9, 31839.1, 67301", \
                        "6068.95, 9054.72, 15994.4, 31839.3, 67301.9", \
                        "10183.9, 12430.6, 17605.5, 31930.1, 67302.2");
                }
                cell_fall (hadra_delay) {
                    values ("5477.53, 7067.01, 10589.2, 18526.6, 36167.4", \
                        "7476.5, 9066.36, 12589, 20524.8, 38164.7", \
                        "12288.5, 13879.9, 17403.7, 25333.9, 42962.7", \
                        "23998.4, 25576.5, 29099.2, 37034.5, 54665.3", \
                        "51109.4, 53525.8, 57496.1, 65458.5, 83120.7");
                }
                fall_transition (hadra_delay) {
                    values ("4125.83, 6162.21, 10739.8, 21158.7, 44438.2", \
                        "4126.49, 6162.7, 10739.7, 21158.8, 44438.2", \
                        "4125.4, 6163, 10740.2, 21158.4, 44438.1", \
                        "4283.01, 6178.32, 10736.6, 21158.9, 44436.7", \
                        "7544.34, 8851.86, 12014, 21243.8, 44437.7");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9404.21, 11764.2, 17067.4, 29165.5, 56258.7", \
                        "11379.7, 13743.1, 19058, 31176.2, 58303.2", \
                        "16231.2, 18604.8, 23926.2, 36037.4, 63172.8", \
                        "28187.6, 30567.2, 35899.9, 48033.9, 75178.1", \
                        "55154.5, 57529.5, 62877.9, 75016.9, 102161");
                }
                rise_transition (hadra_delay) {
                    values ("5968.15, 9048.73, 15993.6, 31839, 67301.4", \
                        "5967.8, 9048.85, 15993.6, 31838.6, 67301", \
                        "5967.07, 9048.77, 15993.7, 31838.9, 67300.8", \
                        "5967.86, 9048.43, 15993.4, 31838.1, 67301.2", \
                        "5975.76, 9049.01, 15992.7, 31838.3, 67301.2");
                }
                cell_fall (hadra_delay) {
                    values ("13459.4, 14161.6, 15549.6, 18580.5, 25247.5", \
                        "14963.4, 15666.4, 17059.1, 20080.1, 26714.1", \
                        "18700.6, 19403.6, 20802.9, 23840.1, 30480.7", \
                        "28223.2, 28924.7, 30333.9, 33387.6, 40079.4", \
                        "51002.4, 51796.8, 53296.4, 56389.5, 63074.3");
                }
                fall_transition (hadra_delay) {
                    values ("2453.2, 3232.6, 5040.6, 9398.1, 19383.8", \
                        "2455.22, 3232.1, 5040.16, 9399.79, 19387.1", \
                        "2463.07, 3235.39, 5040.15, 9400.74, 19383.4", \
                        "2481.89, 3237, 5042.13, 9401.69, 19387", \
                        "3026.81, 3702.04, 5386.39, 9572.8, 19438.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("8369.36, 10776.3, 16194.3, 28563.3, 56260.6", \
                        "10129.1, 12542, 17968.1, 30334.4, 58025.1", \
                        "14449.4, 16866.6, 22300.4, 34674.2, 62358", \
                        "24942.1, 27367.8, 32812.4, 45203.3, 72903.7", \
                        "47968.7, 51739.5, 58000.7, 70495.6, 98260.4");
                }
                rise_transition (hadra_delay) {
                    values ("5765.65, 8879.74, 15914.7, 31991.6, 68015.1", \
                        "5765.81, 8879.74, 15914.5, 31991.6, 68016.4", \
                        "5765.78, 8880.26, 15915, 31992, 68015.9", \
                        "5923, 8896.93, 15916.5, 31992.5, 68016.7", \
                        "10347.1, 12593.6, 17676.3, 32093.8, 68018");
                }
                cell_fall (hadra_delay) {
                    values ("5071.75, 6665.32, 10190.1, 18131.1, 35774.6", \
                        "6876.46, 8472.67, 12000.8, 19938.1, 37577.2", \
                        "11320.6, 12912.9, 16441.7, 24372, 41990.3", \
                        "22453.8, 24012.4, 27487.6, 35408.7, 53023.8", \
                        "47152.5, 50019.6, 54615.3, 62483.2, 80023.4");
                }
                fall_transition (hadra_delay) {
                    values ("4125.55, 6162.05, 10739.7, 21158.2, 44438.7", \
                        "4125.36, 6161.77, 10739.7, 21158.6, 44437.6", \
                        "4105.11, 6157.7, 10739.4, 21158.7, 44438.6", \
                        "5026.09, 6596.58, 10769.5, 21158.7, 44438.3", \
                        "10320.8, 11468, 13767.2, 21879.5, 44437.6");
                }
            }
        }
    }
    cell (hadra_xor2_2) {
        area : 17.5168;
        cell_footprint : "hadra_xor2";
        leakage_power () {
            when : "!A&!B";
            value : 0.000600214;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.000519441;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.000509141;
        }
        leakage_power () {
            when : "A&B";
            value : 0.00111369;
        }
        cell_leakage_power : 0.000685622;
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00220659;
            rise_capacitance : 0.002229;
            fall_capacitance : 0.00218419;
            max_transition : 68100;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00218773;
            rise_capacitance : 0.00219836;
            fall_capacitance : 0.00217711;
            max_transition : 68100;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0264;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.000585012, 0.000588699, 0.000593395, 0.00060017, 0.000606269", \
                        "0.000582615, 0.000585994, 0.000590756, 0.000597275, 0.000603217", \
                        "0.000579193, 0.000582628, 0.000586713, 0.00059301, 0.000598497", \
                        "0.000573037, 0.000575357, 0.000579998, 0.000587199, 0.00059254", \
                        "0.000565385, 0.000569486, 0.0005732, 0.000577072, 0.000582691");
                }
                fall_power (hadra_energy) {
                    values ("0.00105962, 0.00106319, 0.00106845, 0.00107435, 0.0010799", \
                        "0.00105832, 0.00106188, 0.00106691, 0.00107287, 0.0010782", \
                        "0.00105576, 0.00105919, 0.00106417, 0.00106973, 0.00107483", \
                        "0.00105315, 0.00105628, 0.00106064, 0.00106574, 0.00107086", \
                        "0.00104718, 0.00105001, 0.001054, 0.00105852, 0.00106349");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00156132, 0.00156478, 0.00156923, 0.00157505, 0.00158144", \
                        "0.00155922, 0.00156252, 0.0015667, 0.00157267, 0.0015779", \
                        "0.00155486, 0.0015581, 0.00156201, 0.00156788, 0.00157366", \
                        "0.00154762, 0.00155094, 0.00155595, 0.00156082, 0.00156731", \
                        "0.00153925, 0.00154145, 0.001548, 0.00155469, 0.00155947");
                }
                fall_power (hadra_energy) {
                    values ("0.00103874, 0.00104317, 0.00104932, 0.00105671, 0.00106525", \
                        "0.00103796, 0.00104246, 0.00104883, 0.00105621, 0.00106508", \
                        "0.00103473, 0.0010394, 0.00104592, 0.0010534, 0.00106226", \
                        "0.00102746, 0.00103147, 0.00103795, 0.00104602, 0.00105477", \
                        "0.00101695, 0.00102159, 0.00102752, 0.00103564, 0.00104499");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000517062, 0.000520352, 0.00052515, 0.000531681, 0.000537561", \
                        "0.000514575, 0.000517675, 0.000522391, 0.000528698, 0.000534426", \
                        "0.00051091, 0.000513758, 0.000518005, 0.00052397, 0.000529379", \
                        "0.000504356, 0.000506604, 0.000510968, 0.00051805, 0.000523436", \
                        "0.000496638, 0.000500427, 0.000504397, 0.000507755, 0.000513369");
                }
                fall_power (hadra_energy) {
                    values ("0.00106015, 0.00106345, 0.00106843, 0.00107431, 0.00107953", \
                        "0.00105843, 0.00106189, 0.00106661, 0.00107233, 0.00107721", \
                        "0.0010556, 0.00105897, 0.00106353, 0.00106866, 0.00107331", \
                        "0.00105113, 0.00105421, 0.00105812, 0.00106267, 0.00106738", \
                        "0.00104424, 0.00104719, 0.00105086, 0.0010551, 0.00105975");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.0015615, 0.00156487, 0.00156941, 0.00157536, 0.00158155", \
                        "0.00155638, 0.00155966, 0.00156388, 0.0015699, 0.00157521", \
                        "0.00154769, 0.00155097, 0.00155485, 0.00156066, 0.00156628", \
                        "0.00153617, 0.00153952, 0.00154455, 0.00154927, 0.00155568", \
                        "0.00152385, 0.00152663, 0.00153227, 0.00153907, 0.00154358");
                }
                fall_power (hadra_energy) {
                    values ("0.00109289, 0.00109729, 0.00110337, 0.00111071, 0.00111914", \
                        "0.00108581, 0.00109002, 0.00109627, 0.00110348, 0.00111192", \
                        "0.00107449, 0.00107882, 0.00108493, 0.00109214, 0.00110025", \
                        "0.00106012, 0.00106451, 0.00107095, 0.00107871, 0.00108731", \
                        "0.00104575, 0.00104993, 0.00105566, 0.00106362, 0.00107192");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("13693.6, 14403.5, 15721.9, 18447.7, 24436.5", \
                        "15498, 16205.7, 17523.9, 20246.1, 26229.4", \
                        "19905.8, 20613.5, 21931.3, 24651.6, 30630.7", \
                        "30880.1, 31588.4, 32907, 35629.8, 41617", \
                        "58035.6, 58754.8, 60077.3, 62793.7, 68773.5");
                }
                rise_transition (hadra_delay) {
                    values ("2672.43, 3244.58, 4674.91, 8344.13, 17044.9", \
                        "2674.03, 3244.76, 4674.99, 8345.72, 17045.1", \
                        "2675.12, 3246.39, 4674.68, 8345.83, 17045.4", \
                        "2684.16, 3253.14, 4680.6, 8346.21, 17043.8", \
                        "2797.51, 3322.4, 4708.46, 8344.52, 17037.7");
                }
                cell_fall (hadra_delay) {
                    values ("20682.1, 21348.6, 22492.7, 24557, 28642.9", \
                        "22466.7, 23132.3, 24277.4, 26340.6, 30422.9", \
                        "26747.7, 27412.8, 28557.1, 30618.7, 34697.9", \
                        "36995, 37660.8, 38805.5, 40868.1, 44951.8", \
                        "61564.3, 62233.4, 63380.6, 65444.4, 69530.3");
                }
                fall_transition (hadra_delay) {
                    values ("2871.79, 3309.8, 4288.47, 6630.81, 12235.3", \
                        "2870.84, 3308.41, 4286.6, 6630.38, 12235.9", \
                        "2869.36, 3310.67, 4286.92, 6630.44, 12236", \
                        "2872.73, 3312.4, 4291.27, 6632.71, 12236.6", \
                        "2889.88, 3327.09, 4300.69, 6634.93, 12236.1");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("21174.4, 21884.7, 23198.4, 25906.3, 31861.4", \
                        "22943.2, 23652.1, 24965.9, 27672.9, 33620.7", \
                        "27251.7, 27961.1, 29275.6, 31982.7, 37931.1", \
                        "37954, 38662.8, 39979.5, 42689.4, 48647.7", \
                        "62417.2, 63125.4, 64445.7, 67155.6, 73118");
                }
                rise_transition (hadra_delay) {
                    values ("2675.35, 3242.98, 4660.09, 8309.32, 16986.8", \
                        "2676.42, 3242.38, 4658.52, 8308.91, 16986.8", \
                        "2676.19, 3241.8, 4659.19, 8308.09, 16986.2", \
                        "2675.92, 3241.55, 4661.75, 8309.2, 16987", \
                        "2676.25, 3241.55, 4664.53, 8309.71, 16986.3");
                }
                cell_fall (hadra_delay) {
                    values ("21021.8, 21492, 22383.7, 24223.5, 28211.9", \
                        "23021.3, 23490.4, 24383.4, 26222.2, 30207.6", \
                        "27841.8, 28311.5, 29205.5, 31043.1, 35030", \
                        "39495.3, 39961.6, 40856.6, 42696.9, 46684.3", \
                        "67561.4, 68033.9, 68922.4, 70764.6, 74754.1");
                }
                fall_transition (hadra_delay) {
                    values ("1889.77, 2315.64, 3338.49, 5848.82, 11690.3", \
                        "1890.6, 2317.95, 3339.42, 5848.23, 11691", \
                        "1889.61, 2314.81, 3338.36, 5848.62, 11689.8", \
                        "1885.05, 2311.08, 3339.43, 5846.81, 11687.2", \
                        "1887.11, 2312.3, 3334.63, 5848.4, 11688.5");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("13271.2, 13981, 15295.7, 18006.1, 23965.6", \
                        "15107.8, 15815.9, 17130.4, 19836.2, 25791.2", \
                        "19536.4, 20243.5, 21556.7, 24261.4, 30210.7", \
                        "30540.1, 31249.2, 32564, 35271.7, 41229.8", \
                        "57742.1, 58467.7, 59791.7, 62497.2, 68451.9");
                }
                rise_transition (hadra_delay) {
                    values ("2678.34, 3242.32, 4659, 8309.48, 16986.7", \
                        "2678.71, 3242.58, 4659.72, 8309.72, 16986.8", \
                        "2679.79, 3244.7, 4662.99, 8310.39, 16986.9", \
                        "2691.61, 3256.27, 4668.25, 8311.84, 16987.2", \
                        "2851.34, 3358.03, 4716.48, 8323.92, 16988.3");
                }
                cell_fall (hadra_delay) {
                    values ("19508.4, 20174.7, 21318.4, 23381.3, 27462.9", \
                        "21103.7, 21769, 22913, 24974.1, 29051", \
                        "25011.2, 25676.8, 26820.9, 28882.2, 32961.2", \
                        "34788.4, 35454.9, 36599, 38661.1, 42746.9", \
                        "59091.1, 59763, 60911.8, 62976.8, 67063.4");
                }
                fall_transition (hadra_delay) {
                    values ("2872.94, 3310.84, 4288.02, 6629.28, 12237.1", \
                        "2872.84, 3310.13, 4287.44, 6629.88, 12237.8", \
                        "2872.12, 3309.37, 4288.19, 6631.22, 12236.8", \
                        "2876.29, 3317.81, 4296.53, 6634.58, 12238.4", \
                        "2933.61, 3358.84, 4319.24, 6642.74, 12240.5");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("21136.9, 21847.6, 23167.4, 25893.1, 31873.2", \
                        "22891.8, 23601, 24920.9, 27645.2, 33619.8", \
                        "27186.2, 27896, 29216.4, 31940.8, 37915.7", \
                        "37890.5, 38600.5, 39923, 42649.4, 48634.5", \
                        "61994.4, 62704.8, 64035.3, 66764.1, 72758.7");
                }
                rise_transition (hadra_delay) {
                    values ("2673.97, 3245.36, 4675, 8345.43, 17044.9", \
                        "2674, 3243.62, 4674.22, 8345.44, 17045.5", \
                        "2672.61, 3245.65, 4674.62, 8345.07, 17044.8", \
                        "2674.69, 3243.11, 4675.11, 8345.9, 17045.4", \
                        "2680.51, 3251.47, 4684, 8349.14, 17047.5");
                }
                cell_fall (hadra_delay) {
                    values ("20873.1, 21342.9, 22233.2, 24072.5, 28057.9", \
                        "22646.2, 23114.3, 24006.4, 25841.9, 29822.7", \
                        "27047.6, 27515.9, 28407.7, 30243.3, 34220.8", \
                        "38122.2, 38592.4, 39489, 41329.4, 45315.5", \
                        "65451.1, 65919.5, 66807.1, 68653.1, 72642.2");
                }
                fall_transition (hadra_delay) {
                    values ("1892.82, 2319.13, 3340.3, 5847.62, 11691.3", \
                        "1890.6, 2317.39, 3338.58, 5848.66, 11691", \
                        "1891.86, 2317.08, 3339.86, 5848.79, 11689.7", \
                        "1888.54, 2315.98, 3340.12, 5847.8, 11690.9", \
                        "1890.23, 2313.51, 3337.3, 5848.03, 11688.4");
                }
            }
        }
    }
}
