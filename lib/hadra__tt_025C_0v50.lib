/* hadra__tt_025C_0v50: written by char/characterise.tcl from the extracted cells; do not edit */
library (hadra__tt_025C_0v50) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.5;
    operating_conditions (tt_025C_0v50) {
        process : 1;
        temperature : 25;
        voltage : 0.5;
    }
    default_operating_conditions : tt_025C_0v50;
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
    default_max_transition : 686;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    lu_table_template (hadra_delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("20.8, 49.8, 119, 286, 686");
        index_2 ("0.001, 0.00229, 0.00526, 0.012, 0.0276");
    }
    power_lut_template (hadra_energy) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("20.8, 49.8, 119, 286, 686");
        index_2 ("0.001, 0.00229, 0.00526, 0.012, 0.0276");
    }
    cell (hadra_xor2_1) {
        area : 12.512;
        cell_footprint : "hadra_xor2";
        leakage_power () {
            when : "!A&!B";
            value : 3.87923;
        }
        leakage_power () {
            when : "!A&B";
            value : 3.71383;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.03247;
        }
        leakage_power () {
            when : "A&B";
            value : 5.75537;
        }
        cell_leakage_power : 4.09523;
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
            capacitance : 0.00245028;
            rise_capacitance : 0.00245963;
            fall_capacitance : 0.00244093;
            max_transition : 686;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00241036;
            rise_capacitance : 0.00240698;
            fall_capacitance : 0.00241375;
            max_transition : 686;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0276;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.000368448, 0.000372042, 0.000377114, 0.000380669, 0.00038137", \
                        "0.000361741, 0.000365039, 0.000370093, 0.000374193, 0.00037567", \
                        "0.000352985, 0.000356209, 0.00036106, 0.000365324, 0.000367814", \
                        "0.000345299, 0.000348698, 0.00035379, 0.000358703, 0.000361353", \
                        "0.000347592, 0.000350645, 0.00035608, 0.0003602, 0.00036329");
                }
                fall_power (hadra_energy) {
                    values ("0.000884994, 0.000889478, 0.000893934, 0.000895192, 0.000893168", \
                        "0.000881676, 0.000886025, 0.000890716, 0.000892494, 0.000890766", \
                        "0.000877392, 0.000881217, 0.000885553, 0.000888266, 0.000888083", \
                        "0.00086999, 0.000873173, 0.000877534, 0.000881532, 0.000883586", \
                        "0.000863115, 0.000865624, 0.000869449, 0.000873882, 0.00087807");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.000671933, 0.000674629, 0.000679278, 0.000685395, 0.000692518", \
                        "0.000669773, 0.000672761, 0.00067802, 0.000684548, 0.000691923", \
                        "0.000666181, 0.000669452, 0.000675451, 0.000682739, 0.000690558", \
                        "0.000662628, 0.000665919, 0.00067232, 0.00068005, 0.000688685", \
                        "0.000660077, 0.000663202, 0.000669417, 0.000677432, 0.000686249");
                }
                fall_power (hadra_energy) {
                    values ("3.64245e-05, 4.14368e-05, 5.11458e-05, 6.08628e-05, 6.54892e-05", \
                        "3.20851e-05, 3.75646e-05, 4.76595e-05, 5.77521e-05, 6.27092e-05", \
                        "2.72083e-05, 3.29425e-05, 4.35581e-05, 5.43727e-05, 5.98878e-05", \
                        "2.21332e-05, 2.7816e-05, 3.85824e-05, 5.00809e-05, 5.63847e-05", \
                        "1.76782e-05, 2.33048e-05, 3.40525e-05, 4.50826e-05, 5.16453e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000371811, 0.000370688, 0.000369019, 0.000364618, 0.000356766", \
                        "0.000359962, 0.000359614, 0.000359381, 0.000357779, 0.000353319", \
                        "0.000345489, 0.000346213, 0.000347367, 0.000347419, 0.000346051", \
                        "0.000332128, 0.000334101, 0.000337092, 0.000340065, 0.000340922", \
                        "0.000328378, 0.000330749, 0.000335817, 0.000340235, 0.000344282");
                }
                fall_power (hadra_energy) {
                    values ("0.000897119, 0.000900296, 0.000900128, 0.000893095, 0.000882377", \
                        "0.000891447, 0.000894245, 0.000895141, 0.000890223, 0.00088056", \
                        "0.000882781, 0.000884928, 0.000886665, 0.000885317, 0.000878979", \
                        "0.000872504, 0.000874546, 0.000876963, 0.000878535, 0.000877068", \
                        "0.000871525, 0.000873142, 0.000875624, 0.000878581, 0.000880403");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.000607945, 0.000611413, 0.000615616, 0.000619048, 0.00062062", \
                        "0.000604181, 0.000608285, 0.000613672, 0.000618033, 0.00062017", \
                        "0.000599319, 0.000603465, 0.000609719, 0.000615329, 0.000618464", \
                        "0.000595235, 0.000598979, 0.000605086, 0.000611058, 0.000615404", \
                        "0.000592612, 0.000595821, 0.000601298, 0.00060688, 0.00061114");
                }
                fall_power (hadra_energy) {
                    values ("6.73247e-05, 7.22404e-05, 8.07832e-05, 8.87482e-05, 9.24918e-05", \
                        "6.14983e-05, 6.74079e-05, 7.72766e-05, 8.64836e-05, 9.11665e-05", \
                        "5.43142e-05, 6.06618e-05, 7.16127e-05, 8.25015e-05, 8.86946e-05", \
                        "4.79854e-05, 5.38171e-05, 6.4596e-05, 7.63375e-05, 8.41834e-05", \
                        "4.75906e-05, 5.18817e-05, 6.06227e-05, 7.02743e-05, 7.75622e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("95.3553, 119.173, 173.549, 296.315, 579.924", \
                        "115.045, 138.809, 193.17, 315.999, 599.701", \
                        "162.327, 186.061, 240.398, 363.236, 647.065", \
                        "275.209, 298.879, 353.157, 476.017, 759.867", \
                        "512.56, 535.649, 589.374, 711.759, 995.367");
                }
                rise_transition (hadra_delay) {
                    values ("54.9425, 85.6064, 156.039, 315.818, 685.621", \
                        "54.9411, 85.6031, 156.037, 315.821, 685.619", \
                        "54.9284, 85.5987, 156.038, 315.827, 685.61", \
                        "54.8462, 85.5567, 156.017, 315.811, 685.607", \
                        "57.9466, 86.331, 156.054, 315.785, 685.598");
                }
                cell_fall (hadra_delay) {
                    values ("141.252, 150.106, 167.806, 205.021, 289.699", \
                        "158.076, 166.924, 184.614, 221.821, 306.541", \
                        "196.682, 205.518, 223.197, 260.428, 345.124", \
                        "286.57, 295.41, 313.143, 350.466, 435.228", \
                        "471.542, 482.351, 502.06, 540.433, 625.36");
                }
                fall_transition (hadra_delay) {
                    values ("27.5949, 36.3466, 57.4377, 107.901, 228.069", \
                        "27.6039, 36.332, 57.4406, 107.926, 228.066", \
                        "27.6254, 36.3758, 57.4463, 107.913, 228.128", \
                        "27.7724, 36.4789, 57.4832, 107.906, 228.095", \
                        "37.0997, 44.5703, 63.3726, 110.976, 228.99");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("86.7141, 110.332, 164.098, 285.191, 564.346", \
                        "103.75, 127.423, 181.244, 302.376, 581.575", \
                        "143.994, 167.717, 221.622, 342.815, 622.053", \
                        "236.626, 260.828, 315.044, 436.518, 715.925", \
                        "401.19, 449.74, 528.957, 656.409, 937.091");
                }
                rise_transition (hadra_delay) {
                    values ("58.66, 89.1474, 159, 316.975, 681.768", \
                        "58.6608, 89.1459, 158.999, 316.978, 681.771", \
                        "58.6616, 89.1472, 159.001, 316.978, 681.766", \
                        "67.7522, 93.4537, 159.172, 316.979, 681.776", \
                        "146.004, 169.36, 210.224, 330.59, 681.775");
                }
                cell_fall (hadra_delay) {
                    values ("61.7572, 79.2112, 118.32, 205.308, 404.416", \
                        "81.6596, 99.1394, 138.287, 225.318, 424.457", \
                        "128.043, 145.545, 184.731, 271.788, 470.994", \
                        "238.181, 255.396, 294.532, 381.723, 581.015", \
                        "473.198, 503.83, 554.986, 643.295, 843.046");
                }
                fall_transition (hadra_delay) {
                    values ("44.7991, 66.8383, 117.016, 229.875, 489.545", \
                        "44.8064, 66.8375, 117.019, 229.876, 489.555", \
                        "44.762, 66.8319, 117.018, 229.873, 489.553", \
                        "50.0528, 69.031, 116.922, 229.871, 489.557", \
                        "98.4947, 114.425, 144.706, 235.817, 489.558");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("97.5563, 120.705, 173.605, 293.309, 570.542", \
                        "116.996, 140.215, 193.302, 313.364, 591.031", \
                        "163.919, 187.272, 240.519, 360.787, 638.866", \
                        "274.708, 298.136, 351.543, 472.113, 750.454", \
                        "502.855, 525.813, 579.052, 699.542, 977.942");
                }
                rise_transition (hadra_delay) {
                    values ("58.6432, 89.1478, 159.004, 316.975, 681.77", \
                        "58.6394, 89.146, 159, 316.974, 681.768", \
                        "58.6389, 89.1452, 159.008, 316.975, 681.762", \
                        "58.579, 89.1397, 159.009, 316.972, 681.765", \
                        "60.706, 89.2139, 158.613, 316.763, 681.778");
                }
                cell_fall (hadra_delay) {
                    values ("132.543, 141.345, 158.878, 195.79, 280.142", \
                        "145.991, 154.786, 172.334, 209.285, 293.694", \
                        "179.467, 188.254, 205.859, 242.956, 327.428", \
                        "264.122, 272.978, 290.647, 327.873, 412.515", \
                        "429.638, 441.192, 461.598, 500.572, 586.171");
                }
                fall_transition (hadra_delay) {
                    values ("27.6244, 36.4008, 57.5213, 107.994, 228.143", \
                        "27.6438, 36.4192, 57.5204, 107.988, 228.127", \
                        "27.76, 36.5057, 57.5495, 107.958, 228.164", \
                        "28.3138, 36.8301, 57.6794, 108.007, 228.153", \
                        "42.611, 48.9419, 66.632, 113.59, 230.589");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("82.1588, 105.9, 160.161, 282.865, 566.498", \
                        "98.9511, 122.79, 177.188, 300.009, 583.726", \
                        "139.023, 162.887, 217.391, 340.344, 624.191", \
                        "230.974, 255.982, 310.808, 434.055, 718.134", \
                        "385.518, 439.319, 523.775, 654.342, 939.697");
                }
                rise_transition (hadra_delay) {
                    values ("54.9813, 85.589, 156.017, 315.816, 685.621", \
                        "54.9854, 85.5894, 156.018, 315.818, 685.608", \
                        "55.0073, 85.5895, 156.022, 315.813, 685.618", \
                        "66.7853, 91.2804, 156.33, 315.826, 685.617", \
                        "149.958, 172.474, 211.244, 330.114, 685.644");
                }
                cell_fall (hadra_delay) {
                    values ("56.2677, 73.7952, 112.982, 200.029, 399.176", \
                        "73.681, 91.2704, 130.556, 217.709, 416.932", \
                        "116.121, 133.614, 172.909, 260.097, 459.444", \
                        "219.274, 237.893, 276.218, 363.141, 562.383", \
                        "428.525, 463.986, 521.868, 612.087, 810.062");
                }
                fall_transition (hadra_delay) {
                    values ("44.7988, 66.8375, 117.021, 229.876, 489.549", \
                        "44.7963, 66.8395, 117.014, 229.877, 489.548", \
                        "44.8007, 66.7391, 117.02, 229.872, 489.549", \
                        "61.9636, 76.7052, 119.207, 229.869, 489.542", \
                        "131.517, 145.672, 169.017, 246.814, 489.567");
                }
            }
        }
    }
    cell (hadra_xor2_2) {
        area : 17.5168;
        cell_footprint : "hadra_xor2";
        leakage_power () {
            when : "!A&!B";
            value : 8.10351;
        }
        leakage_power () {
            when : "!A&B";
            value : 5.97037;
        }
        leakage_power () {
            when : "A&!B";
            value : 6.42866;
        }
        leakage_power () {
            when : "A&B";
            value : 14.3864;
        }
        cell_leakage_power : 8.72225;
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
            capacitance : 0.00235167;
            rise_capacitance : 0.0023734;
            fall_capacitance : 0.00232995;
            max_transition : 686;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00226861;
            rise_capacitance : 0.0022767;
            fall_capacitance : 0.00226052;
            max_transition : 686;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0276;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.000617417, 0.000622218, 0.000629817, 0.000639338, 0.000647062", \
                        "0.000612697, 0.000617461, 0.000624907, 0.000634317, 0.00064204", \
                        "0.000606388, 0.00061102, 0.000617936, 0.000626647, 0.000633274", \
                        "0.000599931, 0.000604211, 0.000610871, 0.000617376, 0.000623424", \
                        "0.000601856, 0.00060318, 0.000606728, 0.000613821, 0.000621807");
                }
                fall_power (hadra_energy) {
                    values ("0.00110167, 0.00110731, 0.00111624, 0.00112828, 0.0011405", \
                        "0.00109824, 0.00110376, 0.00111268, 0.00112439, 0.00113633", \
                        "0.00109287, 0.00109832, 0.00110714, 0.00111799, 0.00112922", \
                        "0.00108576, 0.00109076, 0.00109824, 0.00110739, 0.00111717", \
                        "0.00107667, 0.00107993, 0.00108543, 0.00109286, 0.0011018");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00164454, 0.00164892, 0.0016566, 0.00166655, 0.00167894", \
                        "0.00164118, 0.00164565, 0.00165315, 0.00166288, 0.00167481", \
                        "0.00163422, 0.00163868, 0.0016462, 0.00165573, 0.00166757", \
                        "0.00162623, 0.00163096, 0.00163806, 0.00164834, 0.00165958", \
                        "0.00162479, 0.00162902, 0.00163554, 0.00164671, 0.00165719");
                }
                fall_power (hadra_energy) {
                    values ("0.00109278, 0.00110026, 0.00111144, 0.00112465, 0.00113796", \
                        "0.00108992, 0.00109749, 0.00110881, 0.00112221, 0.00113587", \
                        "0.00108292, 0.00109024, 0.00110162, 0.00111528, 0.00112891", \
                        "0.00106764, 0.00107504, 0.00108596, 0.00109979, 0.00111396", \
                        "0.00104742, 0.00105503, 0.00106623, 0.00107907, 0.00109335");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000533907, 0.000539251, 0.000546222, 0.000556632, 0.00056588", \
                        "0.000529031, 0.000534514, 0.000541104, 0.000551157, 0.000560598", \
                        "0.000522626, 0.000527618, 0.000533412, 0.000542707, 0.000551255", \
                        "0.000515764, 0.000519799, 0.000525414, 0.000533744, 0.000541293", \
                        "0.000517729, 0.000519243, 0.000523448, 0.000529845, 0.000538969");
                }
                fall_power (hadra_energy) {
                    values ("0.00108873, 0.00109437, 0.00110306, 0.00111444, 0.00112497", \
                        "0.00108553, 0.00109103, 0.00109971, 0.00111062, 0.00112092", \
                        "0.00108028, 0.0010857, 0.00109393, 0.00110361, 0.00111297", \
                        "0.00107395, 0.00107848, 0.00108508, 0.00109317, 0.00110163", \
                        "0.00107139, 0.00107402, 0.00107852, 0.00108506, 0.00109296");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00163789, 0.00164193, 0.0016493, 0.00165885, 0.00166982", \
                        "0.00162921, 0.00163341, 0.00164055, 0.00164983, 0.00166045", \
                        "0.00161519, 0.00161943, 0.00162635, 0.00163534, 0.00164564", \
                        "0.00160113, 0.00160564, 0.00161232, 0.00162176, 0.00163149", \
                        "0.00159588, 0.0015997, 0.0016064, 0.00161574, 0.00162468");
                }
                fall_power (hadra_energy) {
                    values ("0.00115579, 0.00116339, 0.00117455, 0.00118805, 0.00120208", \
                        "0.00114297, 0.00115062, 0.00116177, 0.00117524, 0.00118946", \
                        "0.00112396, 0.0011314, 0.00114257, 0.00115589, 0.00116943", \
                        "0.00110344, 0.00111062, 0.00112176, 0.00113507, 0.00114893", \
                        "0.00108747, 0.00109433, 0.00110412, 0.0011173, 0.00113193");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("138.561, 147.142, 162.086, 190.205, 251.902", \
                        "156.031, 164.611, 179.548, 207.65, 269.34", \
                        "198.121, 206.682, 221.602, 249.674, 311.297", \
                        "301.047, 309.608, 324.525, 352.586, 414.201", \
                        "545.804, 556.062, 572.313, 600.703, 662.169");
                }
                rise_transition (hadra_delay) {
                    values ("31.3481, 36.4616, 49.4982, 83.9829, 171.642", \
                        "31.3465, 36.4646, 49.488, 83.9901, 171.651", \
                        "31.3395, 36.5027, 49.5091, 84.016, 171.653", \
                        "31.5452, 36.6746, 49.6268, 84.0334, 171.649", \
                        "41.4424, 44.2862, 54.0194, 85.436, 171.663");
                }
                cell_fall (hadra_delay) {
                    values ("193.558, 201.658, 215.514, 239.692, 288.187", \
                        "210.419, 218.526, 232.377, 256.549, 305.027", \
                        "248.335, 256.428, 270.275, 294.42, 342.846", \
                        "336.042, 344.133, 357.968, 382.104, 430.537", \
                        "533.265, 542.391, 557.369, 582.314, 630.942");
                }
                fall_transition (hadra_delay) {
                    values ("30.8817, 35.4614, 45.9294, 70.8539, 133.136", \
                        "30.8769, 35.4592, 45.9313, 70.8438, 133.122", \
                        "30.8853, 35.4707, 45.9318, 70.851, 133.124", \
                        "30.9232, 35.5393, 45.9884, 70.9056, 133.173", \
                        "36.5405, 40.4277, 49.6731, 72.9431, 133.777");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("211.254, 219.681, 234.421, 262.228, 323.474", \
                        "228.314, 236.739, 251.475, 279.28, 340.503", \
                        "269.034, 277.443, 292.19, 319.997, 381.21", \
                        "367.47, 375.871, 390.593, 418.435, 479.644", \
                        "558.474, 566.896, 581.632, 609.447, 670.65");
                }
                rise_transition (hadra_delay) {
                    values ("30.6867, 35.831, 48.8393, 83.2052, 170.591", \
                        "30.6733, 35.8306, 48.8436, 83.2088, 170.598", \
                        "30.6748, 35.815, 48.8547, 83.2145, 170.593", \
                        "30.6787, 35.8006, 48.8455, 83.2172, 170.589", \
                        "30.7438, 35.8721, 48.8672, 83.182, 170.597");
                }
                cell_fall (hadra_delay) {
                    values ("210.358, 216.154, 226.966, 248.366, 295.699", \
                        "230.248, 236.042, 246.868, 268.26, 315.615", \
                        "276.54, 282.299, 293.123, 314.534, 361.873", \
                        "385.279, 391.057, 401.808, 423.255, 470.589", \
                        "635.526, 641.332, 652.209, 673.476, 720.839");
                }
                fall_transition (hadra_delay) {
                    values ("20.7605, 25.1836, 36.0808, 62.9559, 128.326", \
                        "20.7473, 25.1748, 36.0857, 62.9612, 128.339", \
                        "20.7498, 25.151, 36.0768, 62.9649, 128.345", \
                        "20.7651, 25.1327, 36.045, 62.9665, 128.359", \
                        "20.7801, 25.2145, 36.1026, 62.9695, 128.337");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("130.674, 139.129, 153.888, 181.715, 242.94", \
                        "148.421, 156.873, 171.62, 199.426, 260.642", \
                        "190.605, 199.033, 213.757, 241.527, 302.682", \
                        "293.65, 302.089, 316.833, 344.61, 405.764", \
                        "535.698, 546.428, 563.092, 591.523, 652.575");
                }
                rise_transition (hadra_delay) {
                    values ("30.7579, 35.8692, 48.8528, 83.2189, 170.612", \
                        "30.7644, 35.8909, 48.8772, 83.2238, 170.615", \
                        "30.7823, 35.9195, 48.9205, 83.2342, 170.619", \
                        "31.1042, 36.1907, 49.066, 83.2865, 170.629", \
                        "43.6746, 46.2299, 55.1961, 85.5932, 170.921");
                }
                cell_fall (hadra_delay) {
                    values ("181.902, 190.009, 203.864, 228.034, 276.511", \
                        "196.357, 204.457, 218.307, 242.461, 290.901", \
                        "231.397, 239.502, 253.335, 277.471, 325.879", \
                        "318.035, 326.123, 339.938, 364.062, 412.479", \
                        "520.546, 530.343, 545.922, 571.287, 620.013");
                }
                fall_transition (hadra_delay) {
                    values ("30.8956, 35.4985, 45.9406, 70.8429, 133.141", \
                        "30.9171, 35.4916, 45.9526, 70.847, 133.144", \
                        "30.9007, 35.5059, 45.9361, 70.8635, 133.167", \
                        "31.0279, 35.6381, 46.0647, 70.9094, 133.197", \
                        "40.944, 44.0085, 52.1563, 74.3405, 134.329");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("212.728, 221.298, 236.237, 264.326, 326.039", \
                        "229.517, 238.083, 253.018, 281.113, 342.792", \
                        "269.926, 278.475, 293.413, 321.522, 383.19", \
                        "367.575, 376.119, 391.043, 419.166, 480.821", \
                        "548.324, 556.954, 571.953, 600.131, 661.889");
                }
                rise_transition (hadra_delay) {
                    values ("31.3218, 36.443, 49.5053, 83.9952, 171.631", \
                        "31.308, 36.4289, 49.4996, 83.9838, 171.625", \
                        "31.3082, 36.428, 49.5061, 83.9977, 171.623", \
                        "31.303, 36.4183, 49.4982, 84.01, 171.621", \
                        "31.5989, 36.6755, 49.7462, 84.2204, 171.863");
                }
                cell_fall (hadra_delay) {
                    values ("207.399, 213.213, 224.02, 245.422, 292.772", \
                        "224.25, 230.059, 240.868, 262.259, 309.606", \
                        "265.937, 271.714, 282.539, 303.92, 351.211", \
                        "369.539, 375.306, 386.104, 407.529, 454.851", \
                        "609.898, 615.698, 626.416, 647.815, 695.159");
                }
                fall_transition (hadra_delay) {
                    values ("20.776, 25.2174, 36.0986, 62.9901, 128.374", \
                        "20.7675, 25.2225, 36.1037, 62.9805, 128.38", \
                        "20.7645, 25.1855, 36.1043, 62.9815, 128.375", \
                        "20.7661, 25.1532, 36.0689, 62.971, 128.388", \
                        "20.896, 25.319, 36.1242, 63.0079, 128.387");
                }
            }
        }
    }
}
