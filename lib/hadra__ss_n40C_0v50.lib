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
    default_max_transition : 75400;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    lu_table_template (hadra_delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("2080, 5110, 12500, 30700, 75400");
        index_2 ("0.001, 0.00233, 0.00544, 0.0127, 0.0296");
    }
    power_lut_template (hadra_energy) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("2080, 5110, 12500, 30700, 75400");
        index_2 ("0.001, 0.00233, 0.00544, 0.0127, 0.0296");
    }
    cell (hadra_xor2_1) {
        area : 12.512;
        cell_footprint : "hadra_xor2";
        leakage_power () {
            when : "!A&!B";
            value : 0.000225514;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.000225514;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.000170003;
        }
        leakage_power () {
            when : "A&B";
            value : 0.000263678;
        }
        cell_leakage_power : 0.000221177;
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
            capacitance : 0.00263249;
            rise_capacitance : 0.00263192;
            fall_capacitance : 0.00263306;
            max_transition : 75400;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00270052;
            rise_capacitance : 0.00269428;
            fall_capacitance : 0.00270676;
            max_transition : 75400;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0296;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.000360876, 0.00036291, 0.000367217, 0.000372768, 0.000378854", \
                        "0.000355288, 0.000357481, 0.000361764, 0.000367486, 0.000374168", \
                        "0.000350752, 0.000351684, 0.000353864, 0.000359616, 0.000364796", \
                        "0.000345297, 0.000346578, 0.000351557, 0.000356314, 0.000356725", \
                        "0.000338951, 0.000341005, 0.00034616, 0.000352456, 0.000356879");
                }
                fall_power (hadra_energy) {
                    values ("0.00100877, 0.00101077, 0.00101342, 0.00101348, 0.00100952", \
                        "0.0010073, 0.00100928, 0.00101188, 0.00101213, 0.00100875", \
                        "0.00100473, 0.00100663, 0.0010086, 0.00100954, 0.0010062", \
                        "0.00100148, 0.0010035, 0.00100563, 0.00100602, 0.00100176", \
                        "0.000996358, 0.000998097, 0.00100093, 0.00100306, 0.00100318");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.000729052, 0.000729816, 0.000732002, 0.000736442, 0.000740468", \
                        "0.0007289, 0.000729174, 0.000731252, 0.000735237, 0.000739333", \
                        "0.000727491, 0.000728259, 0.000730869, 0.000734844, 0.000737597", \
                        "0.000724799, 0.000725407, 0.000728404, 0.000732035, 0.000734357", \
                        "0.000722126, 0.000723951, 0.000727189, 0.000731622, 0.000733491");
                }
                fall_power (hadra_energy) {
                    values ("-1.2744e-05, -1.01363e-05, -1.61301e-06, 9.90422e-06, 2.35006e-05", \
                        "-1.46519e-05, -1.16033e-05, -2.84707e-06, 9.00038e-06, 2.28103e-05", \
                        "-1.72167e-05, -1.41113e-05, -4.78389e-06, 7.74493e-06, 2.19866e-05", \
                        "-2.00531e-05, -1.72063e-05, -7.43366e-06, 5.51623e-06, 2.02499e-05", \
                        "-2.43275e-05, -2.14465e-05, -1.06593e-05, 2.80432e-06, 1.78595e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.0003191, 0.000317285, 0.000315387, 0.000312474, 0.000307214", \
                        "0.000312275, 0.000311271, 0.000310494, 0.000309259, 0.000306823", \
                        "0.000306001, 0.00030449, 0.000301921, 0.000301495, 0.000299451", \
                        "0.000297879, 0.000297554, 0.000299167, 0.000299013, 0.000292363", \
                        "0.000288506, 0.000289194, 0.000291821, 0.000294189, 0.000292143");
                }
                fall_power (hadra_energy) {
                    values ("0.00102695, 0.0010274, 0.0010253, 0.00101718, 0.00100503", \
                        "0.00102385, 0.0010244, 0.00102332, 0.00101636, 0.00100494", \
                        "0.00101791, 0.00101853, 0.00101881, 0.00101542, 0.00100394", \
                        "0.00101013, 0.00101109, 0.00101207, 0.00101146, 0.00100482", \
                        "0.00100142, 0.00100245, 0.00100372, 0.00100541, 0.00100539");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.000716886, 0.000718685, 0.000722125, 0.000728028, 0.000733408", \
                        "0.000715716, 0.000717356, 0.000720997, 0.000726843, 0.000732439", \
                        "0.000713191, 0.000715329, 0.000719652, 0.000725691, 0.000730347", \
                        "0.000709842, 0.000711386, 0.000716172, 0.000722155, 0.000726448", \
                        "0.000706225, 0.000708846, 0.000713785, 0.000720567, 0.000724915");
                }
                fall_power (hadra_energy) {
                    values ("8.71127e-06, 1.16996e-05, 2.06745e-05, 3.249e-05, 4.61183e-05", \
                        "4.92638e-06, 8.74099e-06, 1.84244e-05, 3.10655e-05, 4.53371e-05", \
                        "8.07537e-07, 4.6986e-06, 1.49176e-05, 2.86849e-05, 4.37985e-05", \
                        "-4.10502e-06, -5.63473e-08, 1.08557e-05, 2.51841e-05, 4.09188e-05", \
                        "-1.02449e-05, -6.35599e-06, 5.16654e-06, 2.02679e-05, 3.70465e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("10396, 12831.6, 18512.3, 31737.5, 62485.1", \
                        "12575.7, 15010.9, 20689.3, 33914.1, 64670.9", \
                        "17946.2, 20378, 26041.7, 39254.7, 69999.7", \
                        "31236.6, 33662.7, 39331.1, 52551.7, 83267.6", \
                        "62374.1, 64777.4, 70413.2, 83615.1, 114308");
                }
                rise_transition (hadra_delay) {
                    values ("6060.47, 9275.18, 16758.6, 34231, 74897.8", \
                        "6061.35, 9274.84, 16759.5, 34230.9, 74895.3", \
                        "6060.23, 9273.37, 16758.6, 34229.7, 74896.9", \
                        "6056.65, 9270.85, 16758.6, 34231.4, 74896.9", \
                        "6071.94, 9256.07, 16755.7, 34228.7, 74892.2");
                }
                cell_fall (hadra_delay) {
                    values ("16747.8, 17633.7, 19498.9, 23650.9, 33205.4", \
                        "18735.1, 19619.5, 21473.1, 25618.8, 35167", \
                        "23570.6, 24455, 26298.5, 30422.4, 39917.9", \
                        "35229, 36119.4, 37979.2, 42104.3, 51583.2", \
                        "63103.4, 64004.6, 65888.1, 70039.3, 79547.2");
                }
                fall_transition (hadra_delay) {
                    values ("3076.36, 4076.63, 6531.57, 12531.2, 26774.5", \
                        "3074.2, 4083.41, 6530.58, 12537.5, 26768.2", \
                        "3077.02, 4074.55, 6522.46, 12527.2, 26766.9", \
                        "3077.71, 4082.7, 6533.46, 12535.1, 26769.1", \
                        "3185.45, 4156.61, 6561.93, 12537.9, 26769.2");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9533.48, 11990, 17698, 30967.5, 61773.3", \
                        "11522.6, 13979.4, 19680.3, 32935.1, 63740.1", \
                        "16406.1, 18865.9, 24567.3, 37809.8, 68566.4", \
                        "28273.6, 30740.4, 36455, 49714.2, 80460.6", \
                        "55168.9, 58711.4, 65020.2, 78375, 109181");
                }
                rise_transition (hadra_delay) {
                    values ("6326.23, 9544.38, 17053.5, 34564.5, 75279.7", \
                        "6326.25, 9544.96, 17053.6, 34563.9, 75282", \
                        "6325.3, 9544.1, 17053.6, 34563.1, 75277.8", \
                        "6386.45, 9547.41, 17054, 34565.5, 75279.7", \
                        "10307, 12697.7, 18512.1, 34610.2, 75278");
                }
                cell_fall (hadra_delay) {
                    values ("7697.38, 9975.35, 15178.6, 27106.4, 54588", \
                        "9899.62, 12178.2, 17381, 29306.3, 56790", \
                        "15246.3, 17526.7, 22721.6, 34634.6, 62101", \
                        "28205.8, 30479, 35677.7, 47600.7, 75041", \
                        "59475.9, 62150.8, 67343.9, 79280.9, 106735");
                }
                fall_transition (hadra_delay) {
                    values ("6091.62, 8965, 15637, 31131, 67075.6", \
                        "6090.1, 8965.57, 15637.2, 31131, 67082.2", \
                        "6091.74, 8965.01, 15636.9, 31134.4, 67079.9", \
                        "6060.03, 8946.54, 15635.5, 31135.2, 67078.8", \
                        "8576.99, 10546.1, 16068.1, 31128.2, 67082.7");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("10511.5, 12930, 18576.5, 31751, 62414.8", \
                        "12693.1, 15119.4, 20777.6, 33972.7, 64675.9", \
                        "18068.2, 20499.1, 26146.3, 39339.5, 70053", \
                        "31327.2, 33763.8, 39435.4, 52652.5, 83330.7", \
                        "62046.7, 64476.1, 70137.1, 83345.8, 114016");
                }
                rise_transition (hadra_delay) {
                    values ("6325.82, 9546.72, 17053.8, 34564.1, 75281.5", \
                        "6324.43, 9547.4, 17053.4, 34563.2, 75278.2", \
                        "6325.05, 9546.46, 17054.1, 34564.5, 75279.9", \
                        "6323.38, 9545.7, 17055, 34566.5, 75280.4", \
                        "6330.51, 9534.09, 17056.6, 34563.5, 75278.9");
                }
                cell_fall (hadra_delay) {
                    values ("15450.6, 16335.2, 18181, 22297, 31825.8", \
                        "17105.1, 17986.6, 19817.5, 23901.7, 33422", \
                        "21224.4, 22105.1, 23951.7, 28041.1, 37473.7", \
                        "31722, 32605.7, 34473.5, 38603, 48081.9", \
                        "57405.2, 58384.7, 60326, 64487.7, 73982");
                }
                fall_transition (hadra_delay) {
                    values ("3079.35, 4078.08, 6542.08, 12534.2, 26762.4", \
                        "3080.75, 4078.28, 6542.89, 12534.7, 26763.8", \
                        "3086.75, 4076.42, 6540.57, 12538.1, 26775.8", \
                        "3101.26, 4087.32, 6538, 12529.7, 26775", \
                        "3673.67, 4575.35, 6861.42, 12679.2, 26807.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9220.23, 11653, 17324.9, 30548.2, 61301.4", \
                        "11197.7, 13633.8, 19305, 32518.2, 63272.9", \
                        "16066.3, 18506.2, 24179.9, 37383.9, 68100.5", \
                        "27917, 30364.7, 36050.8, 49274.2, 79982.2", \
                        "54444.2, 58135.2, 64578.7, 77908.4, 108679");
                }
                rise_transition (hadra_delay) {
                    values ("6066.54, 9270.28, 16756.8, 34228.3, 74892.4", \
                        "6066.87, 9271.37, 16756.3, 34229.2, 74897.8", \
                        "6066.11, 9271.16, 16756.5, 34230.6, 74891.5", \
                        "6167.95, 9283.04, 16759.4, 34229.8, 74898.9", \
                        "10366.2, 12747.5, 18391.5, 34297.9, 74893.6");
                }
                cell_fall (hadra_delay) {
                    values ("7219.89, 9501.96, 14710.3, 26642.8, 54127.4", \
                        "9183.37, 11468.7, 16674.8, 28602.2, 56091.5", \
                        "14046, 16330.7, 21527.2, 33429.3, 60877", \
                        "26204.9, 28425.2, 33596.6, 45495.8, 72877.6", \
                        "54694.7, 57915.5, 63497.8, 75226.2, 102579");
                }
                fall_transition (hadra_delay) {
                    values ("6089.9, 8964.18, 15637.4, 31132.5, 67077.1", \
                        "6090.76, 8964.17, 15637.5, 31132.5, 67078.3", \
                        "6079.66, 8963.25, 15637.1, 31132.6, 67078.1", \
                        "6481.47, 9064.12, 15626.1, 31130.4, 67080.2", \
                        "11466, 13055.8, 17521.2, 31277.1, 67081.5");
                }
            }
        }
    }
    cell (hadra_xor2_2) {
        area : 17.5168;
        cell_footprint : "hadra_xor2";
        leakage_power () {
            when : "!A&!B";
            value : 0.000408527;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.000517381;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.000464906;
        }
        leakage_power () {
            when : "A&B";
            value : 0.000838847;
        }
        cell_leakage_power : 0.000557415;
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
            capacitance : 0.00224737;
            rise_capacitance : 0.00226584;
            fall_capacitance : 0.00222891;
            max_transition : 75400;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00240267;
            rise_capacitance : 0.00241473;
            fall_capacitance : 0.00239061;
            max_transition : 75400;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0296;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.00072738, 0.000731109, 0.000736374, 0.00074258, 0.000743797", \
                        "0.000724332, 0.000728278, 0.000732843, 0.00073964, 0.000740978", \
                        "0.000720723, 0.000723381, 0.000728387, 0.00073412, 0.000735287", \
                        "0.000715605, 0.000716645, 0.0007233, 0.000729729, 0.000731377", \
                        "0.000708253, 0.000711325, 0.000714621, 0.000721523, 0.000724426");
                }
                fall_power (hadra_energy) {
                    values ("0.00113993, 0.00114403, 0.00115013, 0.00115638, 0.00116223", \
                        "0.00113872, 0.00114257, 0.00114866, 0.00115505, 0.00116059", \
                        "0.00113616, 0.00114038, 0.00114625, 0.00115211, 0.00115759", \
                        "0.00113372, 0.00113778, 0.00114288, 0.00114799, 0.00115245", \
                        "0.00112917, 0.00113191, 0.00113574, 0.00114096, 0.00114623");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.0017011, 0.00170353, 0.00170709, 0.00171282, 0.00171785", \
                        "0.00169782, 0.00170012, 0.00170299, 0.00170865, 0.00171278", \
                        "0.00169305, 0.00169582, 0.00169812, 0.00170138, 0.001707", \
                        "0.00168712, 0.00169057, 0.00169225, 0.00169327, 0.00170053", \
                        "0.00168068, 0.0016836, 0.00168842, 0.00169454, 0.00169529");
                }
                fall_power (hadra_energy) {
                    values ("0.00104251, 0.00104718, 0.00105424, 0.00106127, 0.00106981", \
                        "0.0010431, 0.00104752, 0.00105473, 0.00106137, 0.00107026", \
                        "0.00104085, 0.00104459, 0.00105165, 0.00105803, 0.00106631", \
                        "0.00103335, 0.00103877, 0.00104218, 0.0010498, 0.00105804", \
                        "0.00102246, 0.00102683, 0.00103312, 0.00104044, 0.00104805");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000597813, 0.000601157, 0.000606219, 0.000612212, 0.000613378", \
                        "0.000594511, 0.000598125, 0.000602687, 0.000608436, 0.000609871", \
                        "0.000590346, 0.000593788, 0.000596962, 0.000601679, 0.000603182", \
                        "0.000584216, 0.000585291, 0.000589253, 0.000595539, 0.000597957", \
                        "0.000574622, 0.00057721, 0.000583051, 0.000587304, 0.00058957");
                }
                fall_power (hadra_energy) {
                    values ("0.00117052, 0.00117453, 0.00118058, 0.0011867, 0.00119204", \
                        "0.0011687, 0.00117236, 0.00117811, 0.00118413, 0.00118882", \
                        "0.0011664, 0.00116967, 0.00117492, 0.00117988, 0.00118437", \
                        "0.00116275, 0.00116474, 0.00116897, 0.00117354, 0.00117807", \
                        "0.00115395, 0.00115661, 0.00116033, 0.00116516, 0.0011707");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00176547, 0.00176847, 0.00177184, 0.00177963, 0.00178658", \
                        "0.00175947, 0.00176192, 0.00176522, 0.00177297, 0.00177903", \
                        "0.00175, 0.00175324, 0.00175612, 0.00176162, 0.00176817", \
                        "0.00173995, 0.00174299, 0.00174655, 0.00174858, 0.00175756", \
                        "0.00172741, 0.00173111, 0.00173744, 0.00174117, 0.00174397");
                }
                fall_power (hadra_energy) {
                    values ("0.0010614, 0.00106605, 0.00107314, 0.00108042, 0.00108889", \
                        "0.0010547, 0.00105895, 0.00106609, 0.00107328, 0.00108187", \
                        "0.00104351, 0.00104775, 0.00105486, 0.00106073, 0.00106845", \
                        "0.00103272, 0.00103653, 0.0010432, 0.00104982, 0.00105761", \
                        "0.00101815, 0.00102226, 0.00102788, 0.00103435, 0.0010414");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("18650.1, 19510, 21050.4, 24041.8, 30676.2", \
                        "20621.9, 21479.6, 23018, 26009.2, 32638", \
                        "25487.2, 26342.3, 27875.8, 30849.6, 37456", \
                        "37558.4, 38409.8, 39952.3, 42935.8, 49553.5", \
                        "67527.8, 68383.7, 69923.8, 72913.4, 79540.5");
                }
                rise_transition (hadra_delay) {
                    values ("3596.43, 4156.97, 5552.39, 9359.99, 19127.6", \
                        "3595.63, 4157.04, 5553.46, 9359.4, 19126.9", \
                        "3590, 4159.06, 5554.46, 9358.85, 19125.9", \
                        "3595.26, 4151.26, 5553.53, 9362.16, 19127.3", \
                        "3605.36, 4145.15, 5551.57, 9354.7, 19118.9");
                }
                cell_fall (hadra_delay) {
                    values ("21792.4, 22509, 23798.9, 26181.3, 31116.5", \
                        "23777.1, 24491.9, 25778.8, 28158.7, 33089", \
                        "28615.4, 29331.5, 30617.4, 32990.1, 37911.3", \
                        "40305.5, 41021.2, 42307.9, 44682, 49604.2", \
                        "68544.9, 69251.8, 70533.3, 72917.2, 77846.8");
                }
                fall_transition (hadra_delay) {
                    values ("3091.93, 3588.69, 4720.16, 7466.33, 14320.3", \
                        "3090.09, 3591.02, 4720.76, 7469.59, 14320.8", \
                        "3094.54, 3590.64, 4720.2, 7468.01, 14322.6", \
                        "3095.46, 3584.76, 4721.28, 7467.19, 14319.7", \
                        "3105.82, 3595.84, 4726.16, 7472.16, 14319.2");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("25658, 26493.8, 28004.5, 30971.9, 37552.8", \
                        "27606.8, 28441.2, 29945.4, 32911.2, 39486.7", \
                        "32391, 33226, 34728.9, 37691, 44255.4", \
                        "44241, 45078.7, 46585.8, 49550.8, 56124.5", \
                        "70976.9, 71815.6, 73325, 76298.5, 82874.2");
                }
                rise_transition (hadra_delay) {
                    values ("3486.18, 4040.1, 5449.15, 9267.39, 19011.5", \
                        "3485.48, 4037.76, 5444.29, 9266.18, 19012", \
                        "3480.04, 4034.93, 5443.26, 9267.63, 19012", \
                        "3480.29, 4033.73, 5443.94, 9265.94, 19012", \
                        "3482.58, 4035.05, 5448.11, 9264.71, 19011");
                }
                cell_fall (hadra_delay) {
                    values ("22966.5, 23483.1, 24509.6, 26650, 31487.9", \
                        "25177.5, 25689, 26716.2, 28854.7, 33688.3", \
                        "30536.6, 31041.6, 32063, 34194.4, 39018", \
                        "43470.5, 43988.8, 44978.3, 47116.9, 51943.7", \
                        "74844.9, 75355.4, 76372.4, 78502.1, 83348.2");
                }
                fall_transition (hadra_delay) {
                    values ("2084.53, 2566.33, 3745.43, 6680.64, 13791.6", \
                        "2081.89, 2561.03, 3743.12, 6678.45, 13792", \
                        "2081.84, 2558.33, 3743.7, 6681.69, 13786.4", \
                        "2078.25, 2560.27, 3735.33, 6678.85, 13787", \
                        "2078.57, 2554.13, 3737.03, 6678.71, 13780.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("17607.8, 18453, 19969, 22926.9, 29512.3", \
                        "19598.7, 20441.2, 21955.1, 24911.5, 31494.5", \
                        "24456.2, 25299.1, 26807.2, 29745.3, 36305.9", \
                        "36521.9, 37361.6, 38878.2, 41825.6, 48395.8", \
                        "66497.4, 67343.6, 68870.5, 71825.3, 78406.9");
                }
                rise_transition (hadra_delay) {
                    values ("3519.48, 4070.88, 5473.82, 9265.49, 19014.7", \
                        "3527.58, 4077.89, 5474.58, 9266.58, 19014.5", \
                        "3527.54, 4075.41, 5475.69, 9267.5, 19013.9", \
                        "3538.59, 4080.25, 5479.85, 9269.31, 19012.9", \
                        "3570.52, 4099, 5499.25, 9276.37, 19014.6");
                }
                cell_fall (hadra_delay) {
                    values ("20187.3, 20901.6, 22190.1, 24570.6, 29499.5", \
                        "21849.8, 22560.4, 23840.4, 26211.7, 31126.7", \
                        "25976.8, 26689.8, 27968.6, 30333.8, 35239.4", \
                        "36362, 37072.5, 38354.8, 40723.5, 45645.9", \
                        "62730.1, 63469, 64773.9, 67157.2, 72085.5");
                }
                fall_transition (hadra_delay) {
                    values ("3110.48, 3604.82, 4727.2, 7469.39, 14318", \
                        "3113.23, 3601.58, 4725.33, 7467.74, 14320.3", \
                        "3116.49, 3612.98, 4731.76, 7470.42, 14313.9", \
                        "3148.11, 3618.69, 4731.68, 7472.64, 14320.9", \
                        "3370.73, 3812.57, 4845.5, 7524.57, 14334");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("26511.2, 27364.1, 28896.1, 31898.5, 38528.5", \
                        "28441.3, 29292.8, 30818.6, 33819.5, 40442.5", \
                        "33202.4, 34053.8, 35579.7, 38574.2, 45185.8", \
                        "45033.5, 45886.8, 47418.9, 50414.5, 57035.6", \
                        "71542.5, 72399.9, 73939.3, 76942.4, 83577");
                }
                rise_transition (hadra_delay) {
                    values ("3567.33, 4119.26, 5529.68, 9359.51, 19124.4", \
                        "3565.47, 4117.71, 5530.21, 9360.8, 19125.5", \
                        "3561.53, 4114.89, 5528.03, 9357.1, 19125.3", \
                        "3558.85, 4113.19, 5526.73, 9356.6, 19125.6", \
                        "3568.87, 4120.78, 5537.87, 9360.99, 19127.8");
                }
                cell_fall (hadra_delay) {
                    values ("22709.3, 23226.2, 24252.8, 26398.1, 31231.8", \
                        "24631.8, 25142.3, 26167.5, 28310.2, 33140.9", \
                        "29442.3, 29954.4, 30976.8, 33102.5, 37911.2", \
                        "41552, 42063.1, 43084.1, 45219.4, 50042.3", \
                        "71462.2, 71981.1, 72993, 75133, 79965.1");
                }
                fall_transition (hadra_delay) {
                    values ("2087.72, 2568.84, 3748.78, 6680.79, 13786.7", \
                        "2085.12, 2569.17, 3748.55, 6681.37, 13786.3", \
                        "2087.19, 2565.22, 3749.15, 6679.27, 13786.2", \
                        "2087.26, 2560.87, 3742.06, 6679.12, 13790.2", \
                        "2087.99, 2563.21, 3737.77, 6679.78, 13787.6");
                }
            }
        }
    }
}
