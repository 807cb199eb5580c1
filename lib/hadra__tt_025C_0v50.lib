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
    default_max_transition : 671;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    lu_table_template (hadra_delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("22.6, 52.8, 123, 288, 671");
        index_2 ("0.001, 0.00236, 0.00555, 0.0131, 0.0308");
    }
    power_lut_template (hadra_energy) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("22.6, 52.8, 123, 288, 671");
        index_2 ("0.001, 0.00236, 0.00555, 0.0131, 0.0308");
    }
    cell (hadra_xor2_1) {
        area : 12.512;
        leakage_power () {
            when : "!A&!B";
            value : 4.43434;
        }
        leakage_power () {
            when : "!A&B";
            value : 4.42124;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.01322;
        }
        leakage_power () {
            when : "A&B";
            value : 6.05816;
        }
        cell_leakage_power : 4.48174;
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
            capacitance : 0.00284493;
            rise_capacitance : 0.00284953;
            fall_capacitance : 0.00284033;
            max_transition : 671;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00285265;
            rise_capacitance : 0.00285177;
            fall_capacitance : 0.00285352;
            max_transition : 671;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0308;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.000384897, 0.00038775, 0.000393818, 0.000400591, 0.000404311", \
                        "0.000377987, 0.000380499, 0.000386795, 0.000394111, 0.000398506", \
                        "0.000368138, 0.0003705, 0.000377107, 0.00038497, 0.000390596", \
                        "0.000359331, 0.000361911, 0.000369145, 0.000377311, 0.0003838", \
                        "0.000359498, 0.000361825, 0.000369567, 0.000377268, 0.000383488");
                }
                fall_power (hadra_energy) {
                    values ("0.00105956, 0.00106463, 0.00106967, 0.00107079, 0.00106719", \
                        "0.00105649, 0.00106152, 0.0010667, 0.00106857, 0.00106556", \
                        "0.00105196, 0.00105642, 0.00106152, 0.00106475, 0.00106357", \
                        "0.00104429, 0.00104805, 0.00105274, 0.00105741, 0.00105971", \
                        "0.00103632, 0.00103905, 0.00104337, 0.00104852, 0.0010533");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.000796194, 0.000797693, 0.000800934, 0.000807224, 0.000814691", \
                        "0.000794291, 0.000796115, 0.000799884, 0.000806435, 0.000814252", \
                        "0.000791328, 0.000793117, 0.000797658, 0.000804984, 0.000813398", \
                        "0.000787909, 0.00078957, 0.000794732, 0.000802394, 0.000811895", \
                        "0.000785674, 0.000787407, 0.00079201, 0.000800132, 0.000809376");
                }
                fall_power (hadra_energy) {
                    values ("3.75978e-05, 4.17385e-05, 5.57736e-05, 7.19167e-05, 8.34195e-05", \
                        "3.14285e-05, 3.59626e-05, 5.06442e-05, 6.73698e-05, 7.90755e-05", \
                        "2.46218e-05, 2.94404e-05, 4.47384e-05, 6.24418e-05, 7.503e-05", \
                        "1.74807e-05, 2.23623e-05, 3.80543e-05, 5.67266e-05, 7.03115e-05", \
                        "1.01265e-05, 1.48811e-05, 3.11841e-05, 4.99583e-05, 6.39326e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000330873, 0.000327941, 0.000324845, 0.000320095, 0.000313088", \
                        "0.000319039, 0.000316919, 0.000315641, 0.000313764, 0.000309547", \
                        "0.000303438, 0.00030257, 0.000303391, 0.000304008, 0.00030314", \
                        "0.000288927, 0.000289371, 0.000292563, 0.000295948, 0.000298281", \
                        "0.000285203, 0.000285225, 0.00029048, 0.000295469, 0.000300206");
                }
                fall_power (hadra_energy) {
                    values ("0.00106383, 0.00106708, 0.00106685, 0.00105937, 0.00104824", \
                        "0.0010582, 0.00106129, 0.00106228, 0.00105755, 0.00104794", \
                        "0.0010493, 0.00105174, 0.00105403, 0.00105362, 0.00104757", \
                        "0.00103918, 0.00104163, 0.00104463, 0.00104692, 0.00104632", \
                        "0.00103919, 0.00104114, 0.00104393, 0.00104752, 0.00105001");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.000768688, 0.000771719, 0.000776587, 0.000782914, 0.000787162", \
                        "0.000765143, 0.000768982, 0.00077489, 0.00078195, 0.000786806", \
                        "0.000760631, 0.000764356, 0.000771326, 0.000779772, 0.000785697", \
                        "0.000756371, 0.000759466, 0.000766738, 0.000775725, 0.000783351", \
                        "0.000753908, 0.000756692, 0.000762851, 0.000771928, 0.000779339");
                }
                fall_power (hadra_energy) {
                    values ("6.19516e-05, 6.59902e-05, 7.76493e-05, 8.99719e-05, 9.76304e-05", \
                        "5.51633e-05, 6.02299e-05, 7.34105e-05, 8.72554e-05, 9.57894e-05", \
                        "4.64345e-05, 5.19991e-05, 6.66165e-05, 8.2546e-05, 9.29543e-05", \
                        "3.87872e-05, 4.37054e-05, 5.82709e-05, 7.54761e-05, 8.78689e-05", \
                        "3.46274e-05, 3.83578e-05, 5.17583e-05, 6.75159e-05, 7.98317e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("98.9335, 120.267, 170.001, 287.161, 561.142", \
                        "119.423, 140.742, 190.465, 307.646, 581.745", \
                        "167.381, 188.665, 238.379, 355.593, 629.787", \
                        "280.072, 301.329, 350.998, 468.217, 742.474", \
                        "518.457, 538.931, 587.903, 704.672, 978.702");
                }
                rise_transition (hadra_delay) {
                    values ("51.0659, 79.2551, 144.967, 300.259, 664.321", \
                        "51.0738, 79.2559, 144.961, 300.261, 664.323", \
                        "51.0537, 79.2265, 144.956, 300.261, 664.311", \
                        "50.9611, 79.1594, 144.931, 300.235, 664.28", \
                        "54.5664, 79.9639, 144.85, 300.245, 664.308");
                }
                cell_fall (hadra_delay) {
                    values ("149.858, 160.03, 181.14, 228.105, 336.845", \
                        "167.599, 177.776, 198.908, 245.919, 354.335", \
                        "207.642, 217.805, 238.916, 285.972, 394.809", \
                        "298.516, 308.68, 329.772, 376.799, 485.535", \
                        "484.332, 496.007, 518.581, 566.284, 675.268");
                }
                fall_transition (hadra_delay) {
                    values ("31.0101, 41.5019, 67.2767, 131.527, 285.646", \
                        "30.9836, 41.4835, 67.2641, 131.482, 285.415", \
                        "30.998, 41.4991, 67.2667, 131.464, 285.464", \
                        "31.0953, 41.5393, 67.3077, 131.463, 285.4", \
                        "38.8615, 48.1297, 71.7244, 133.28, 285.622");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("85.1114, 106.637, 156.611, 274.15, 548.615", \
                        "103.006, 124.582, 174.61, 292.202, 566.69", \
                        "144.321, 165.915, 215.986, 333.656, 608.193", \
                        "237.014, 259.295, 309.621, 427.399, 702.146", \
                        "394.833, 440.154, 515.664, 640.113, 915.979");
                }
                rise_transition (hadra_delay) {
                    values ("54.7524, 82.9975, 149.031, 304.9, 669.644", \
                        "54.7501, 82.9821, 149.027, 304.894, 669.626", \
                        "54.7783, 82.9901, 149.026, 304.896, 669.665", \
                        "64.6986, 87.9928, 149.4, 304.894, 669.668", \
                        "137.766, 160.335, 199.953, 318.466, 669.704");
                }
                cell_fall (hadra_delay) {
                    values ("78.3505, 100.281, 150.028, 264.853, 530.13", \
                        "98.8765, 120.865, 170.691, 285.597, 550.914", \
                        "145.73, 167.744, 217.647, 332.676, 598.073", \
                        "254.451, 276.242, 326.139, 441.258, 706.838", \
                        "493.876, 523.957, 577.034, 692.204, 958.138");
                }
                fall_transition (hadra_delay) {
                    values ("58.2847, 85.6135, 148.792, 296.598, 640.515", \
                        "58.2846, 85.6068, 148.788, 296.596, 640.514", \
                        "58.277, 85.6143, 148.779, 296.59, 640.512", \
                        "59.6912, 85.545, 148.738, 296.596, 640.534", \
                        "99.3056, 116.74, 162.624, 296.99, 640.598");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("99.7133, 120.785, 169.983, 286.262, 559.067", \
                        "119.978, 141.147, 190.515, 307.076, 580.249", \
                        "167.579, 188.856, 238.413, 355.232, 628.737", \
                        "278.642, 300.024, 349.726, 466.809, 740.631", \
                        "508.366, 528.874, 578.158, 694.986, 968.849");
                }
                rise_transition (hadra_delay) {
                    values ("54.5486, 82.9543, 149.027, 304.903, 669.676", \
                        "54.5375, 82.9417, 149.029, 304.898, 669.699", \
                        "54.5189, 82.9378, 149.028, 304.896, 669.675", \
                        "54.422, 82.8878, 149.029, 304.894, 669.644", \
                        "57.7022, 83.4106, 148.696, 304.826, 669.698");
                }
                cell_fall (hadra_delay) {
                    values ("136.954, 147.062, 167.947, 214.526, 323.101", \
                        "150.421, 160.525, 181.467, 228.161, 336.81", \
                        "183.422, 193.505, 214.459, 261.29, 370.023", \
                        "265.734, 275.897, 296.884, 343.742, 452.685", \
                        "422.349, 435.13, 458.659, 507.058, 616.329");
                }
                fall_transition (hadra_delay) {
                    values ("31.0514, 41.6058, 67.4612, 131.802, 286.091", \
                        "31.0575, 41.6055, 67.4368, 131.774, 285.907", \
                        "31.167, 41.6499, 67.4914, 131.909, 285.661", \
                        "31.7692, 42.0343, 67.5353, 131.819, 286.223", \
                        "46.1366, 54.2653, 76.1601, 136.596, 288.006");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("80.9347, 102.252, 151.888, 268.956, 543", \
                        "98.6377, 120.046, 169.804, 287.005, 561.071", \
                        "139.733, 161.156, 210.993, 328.359, 602.508", \
                        "231.235, 254.144, 304.305, 421.816, 696.274", \
                        "379.267, 428.455, 508.004, 634.104, 909.784");
                }
                rise_transition (hadra_delay) {
                    values ("51.3225, 79.2811, 144.934, 300.236, 664.282", \
                        "51.3252, 79.2941, 144.929, 300.228, 664.287", \
                        "51.4036, 79.2988, 144.925, 300.229, 664.289", \
                        "63.8222, 85.8193, 145.591, 300.239, 664.268", \
                        "140.543, 162.344, 200.321, 315.322, 664.345");
                }
                cell_fall (hadra_delay) {
                    values ("72.6411, 94.6535, 144.488, 259.389, 524.69", \
                        "90.4457, 112.558, 162.539, 277.576, 543", \
                        "132.802, 154.873, 204.96, 320.175, 585.768", \
                        "235.478, 256.549, 305.922, 420.963, 686.64", \
                        "449.791, 484.389, 543.884, 656.966, 921.782");
                }
                fall_transition (hadra_delay) {
                    values ("58.2905, 85.6159, 148.794, 296.6, 640.501", \
                        "58.2779, 85.6085, 148.787, 296.593, 640.513", \
                        "58.0544, 85.571, 148.79, 296.591, 640.524", \
                        "67.3381, 89.7281, 148.805, 296.59, 640.515", \
                        "128.192, 144.711, 180.704, 302.294, 640.492");
                }
            }
        }
    }
    cell (hadra_xor2_2) {
        area : 17.5168;
        leakage_power () {
            when : "!A&!B";
            value : 8.68315;
        }
        leakage_power () {
            when : "!A&B";
            value : 7.87752;
        }
        leakage_power () {
            when : "A&!B";
            value : 6.46988;
        }
        leakage_power () {
            when : "A&B";
            value : 14.388;
        }
        cell_leakage_power : 9.35463;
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
            capacitance : 0.00240219;
            rise_capacitance : 0.00242053;
            fall_capacitance : 0.00238386;
            max_transition : 671;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00249668;
            rise_capacitance : 0.00250822;
            fall_capacitance : 0.00248514;
            max_transition : 671;
        }
        pin (X) {
            direction : output;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            function : "(A^B)";
            max_capacitance : 0.0308;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (hadra_energy) {
                    values ("0.000778822, 0.000783682, 0.000791108, 0.00080029, 0.000808238", \
                        "0.000774055, 0.000778893, 0.000786241, 0.000795053, 0.000803148", \
                        "0.000767465, 0.000771956, 0.000778753, 0.000787034, 0.000794657", \
                        "0.00076115, 0.000764708, 0.000770618, 0.000777986, 0.000785148", \
                        "0.000762246, 0.000764174, 0.000768166, 0.000775419, 0.000784745");
                }
                fall_power (hadra_energy) {
                    values ("0.00118931, 0.00119617, 0.0012067, 0.00122048, 0.00123344", \
                        "0.00118637, 0.00119315, 0.00120367, 0.00121735, 0.00123011", \
                        "0.00118117, 0.00118813, 0.00119836, 0.00121118, 0.00122337", \
                        "0.00117423, 0.00117979, 0.00118844, 0.00119884, 0.00120982", \
                        "0.00116351, 0.00116731, 0.00117362, 0.00118239, 0.00119226");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00179239, 0.00179691, 0.00180254, 0.00181429, 0.00182383", \
                        "0.00178887, 0.00179311, 0.00179885, 0.00181049, 0.00182059", \
                        "0.00178113, 0.00178569, 0.00179183, 0.00180294, 0.00181363", \
                        "0.00177386, 0.00177839, 0.00178532, 0.00179444, 0.001806", \
                        "0.00177374, 0.00177832, 0.00178614, 0.00179506, 0.00180557");
                }
                fall_power (hadra_energy) {
                    values ("0.00108962, 0.00109683, 0.00110863, 0.00112271, 0.0011367", \
                        "0.00108773, 0.001095, 0.00110666, 0.00112068, 0.0011349", \
                        "0.00108188, 0.00108911, 0.00110041, 0.00111492, 0.00112875", \
                        "0.00106868, 0.00107645, 0.00108769, 0.00110222, 0.00111585", \
                        "0.00105131, 0.0010583, 0.00107022, 0.0010838, 0.00109834");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000619146, 0.00062492, 0.000633371, 0.000642827, 0.000650369", \
                        "0.000612724, 0.000618586, 0.000626302, 0.000635029, 0.00064323", \
                        "0.000603446, 0.000608429, 0.000615584, 0.000623705, 0.000631561", \
                        "0.000594468, 0.000598112, 0.000604103, 0.000611081, 0.000619265", \
                        "0.000595079, 0.000596437, 0.000599378, 0.000607973, 0.000616908");
                }
                fall_power (hadra_energy) {
                    values ("0.00120551, 0.00121215, 0.00122235, 0.00123543, 0.00124689", \
                        "0.00120259, 0.00120918, 0.00121916, 0.00123176, 0.00124292", \
                        "0.00119726, 0.00120374, 0.00121258, 0.00122341, 0.00123393", \
                        "0.00119002, 0.00119477, 0.00120189, 0.00121108, 0.00122088", \
                        "0.00118919, 0.00119211, 0.00119725, 0.00120476, 0.00121385");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00186386, 0.0018684, 0.00187447, 0.00188316, 0.00189463", \
                        "0.0018554, 0.00185999, 0.00186592, 0.00187431, 0.00188664", \
                        "0.00184062, 0.00184508, 0.00185081, 0.00185934, 0.0018725", \
                        "0.00182558, 0.00182963, 0.001836, 0.00184417, 0.0018581", \
                        "0.00182103, 0.00182554, 0.00183351, 0.00184183, 0.00185197");
                }
                fall_power (hadra_energy) {
                    values ("0.00111842, 0.00112572, 0.00113771, 0.00115215, 0.0011669", \
                        "0.00110697, 0.00111424, 0.00112619, 0.00114044, 0.00115524", \
                        "0.0010893, 0.00109651, 0.00110814, 0.00112266, 0.00113696", \
                        "0.00107083, 0.00107813, 0.00108939, 0.00110381, 0.00111816", \
                        "0.00105535, 0.00106305, 0.00107396, 0.00108748, 0.00110225");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("169.547, 179.528, 196.07, 225.32, 286.728", \
                        "187.642, 197.628, 214.164, 243.41, 304.825", \
                        "230.069, 240.043, 256.552, 285.806, 347.186", \
                        "331.205, 341.138, 357.64, 386.865, 448.256", \
                        "568.576, 579.043, 595.907, 625.288, 686.586");
                }
                rise_transition (hadra_delay) {
                    values ("39.3871, 44.0006, 55.2769, 87.3583, 174.559", \
                        "39.419, 44.0012, 55.2865, 87.3799, 174.546", \
                        "39.3955, 44.0127, 55.2856, 87.3852, 174.539", \
                        "39.4707, 43.9841, 55.3079, 87.3903, 174.557", \
                        "44.0323, 47.1295, 56.8262, 87.9602, 174.515");
                }
                cell_fall (hadra_delay) {
                    values ("189.96, 198.242, 212.921, 240.106, 296.312", \
                        "207.8, 216.08, 230.762, 257.95, 314.162", \
                        "247.926, 256.202, 270.877, 298.057, 354.254", \
                        "339.468, 347.688, 362.347, 389.455, 445.614", \
                        "540.792, 549.764, 565.145, 592.655, 648.785");
                }
                fall_transition (hadra_delay) {
                    values ("30.979, 36.138, 47.9564, 77.164, 150.912", \
                        "30.9925, 36.1427, 47.9438, 77.1521, 150.929", \
                        "30.9531, 36.0805, 47.9346, 77.159, 150.889", \
                        "30.9485, 36.1365, 47.9537, 77.1749, 150.877", \
                        "35.3903, 39.7441, 50.3974, 78.2697, 151.11");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("236.416, 245.996, 262.01, 290.9, 351.674", \
                        "254.149, 263.731, 279.746, 308.583, 369.33", \
                        "295.352, 304.921, 320.931, 349.754, 410.579", \
                        "392.523, 402.1, 418.091, 446.833, 507.535", \
                        "576.596, 586.178, 602.189, 630.904, 691.586");
                }
                rise_transition (hadra_delay) {
                    values ("37.6401, 42.2286, 53.6107, 86.0117, 172.83", \
                        "37.643, 42.2286, 53.6017, 85.9756, 172.829", \
                        "37.6315, 42.2206, 53.6014, 85.9509, 172.855", \
                        "37.622, 42.2053, 53.5964, 85.882, 172.876", \
                        "37.674, 42.253, 53.6404, 85.8989, 172.914");
                }
                cell_fall (hadra_delay) {
                    values ("222.92, 229.129, 241.097, 265.771, 321.082", \
                        "243.676, 249.881, 261.818, 286.516, 341.834", \
                        "290.718, 296.943, 308.81, 333.583, 388.852", \
                        "398.732, 404.981, 416.845, 441.555, 496.9", \
                        "641.509, 647.676, 659.693, 684.236, 739.549");
                }
                fall_transition (hadra_delay) {
                    values ("22.6052, 27.4253, 39.5472, 70.5882, 147.129", \
                        "22.5899, 27.4194, 39.4908, 70.5914, 147.142", \
                        "22.5886, 27.4041, 39.4819, 70.5847, 147.14", \
                        "22.623, 27.4161, 39.4613, 70.57, 147.113", \
                        "22.6357, 27.4489, 39.5275, 70.5888, 147.125");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("156.094, 165.726, 181.828, 210.513, 271.221", \
                        "174.216, 183.853, 199.938, 228.617, 289.332", \
                        "216.404, 226.02, 242.081, 270.769, 331.46", \
                        "317.367, 326.984, 343.02, 371.681, 432.39", \
                        "552.663, 563.479, 580.396, 609.489, 670.121");
                }
                rise_transition (hadra_delay) {
                    values ("37.8124, 42.4255, 53.789, 85.9423, 172.983", \
                        "37.8517, 42.3981, 53.7932, 85.9428, 172.972", \
                        "37.8127, 42.4254, 53.7989, 85.903, 172.959", \
                        "37.949, 42.5565, 53.9261, 85.9703, 172.942", \
                        "46.1892, 48.6435, 57.2528, 87.2136, 173.138");
                }
                cell_fall (hadra_delay) {
                    values ("174.623, 182.879, 197.565, 224.721, 280.916", \
                        "188.27, 196.537, 211.22, 238.361, 294.543", \
                        "220.92, 229.168, 243.818, 270.906, 327.089", \
                        "301.57, 309.787, 324.409, 351.466, 407.57", \
                        "480.68, 491.313, 508.508, 537.598, 594.442");
                }
                fall_transition (hadra_delay) {
                    values ("31.0067, 36.1923, 47.9414, 77.1454, 150.946", \
                        "31.0314, 36.2229, 47.9838, 77.164, 151.119", \
                        "31.1037, 36.2419, 47.9898, 77.1679, 151.045", \
                        "31.204, 36.3232, 48.0735, 77.2394, 150.9", \
                        "44.1491, 47.8104, 56.77, 82.6562, 152.896");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("246.048, 255.991, 272.474, 301.912, 363.355", \
                        "263.462, 273.406, 289.892, 319.264, 380.874", \
                        "304.165, 314.092, 330.576, 359.934, 421.373", \
                        "400.534, 410.467, 426.936, 456.207, 517.635", \
                        "578.068, 588.081, 604.658, 634.004, 695.461");
                }
                rise_transition (hadra_delay) {
                    values ("39.3066, 43.8381, 55.1222, 87.475, 174.496", \
                        "39.3015, 43.8315, 55.1165, 87.4647, 174.493", \
                        "39.2879, 43.828, 55.1151, 87.4471, 174.508", \
                        "39.2874, 43.8191, 55.1037, 87.3724, 174.533", \
                        "39.6058, 44.1682, 55.4069, 87.608, 174.698");
                }
                cell_fall (hadra_delay) {
                    values ("219.157, 225.38, 237.369, 262.059, 317.349", \
                        "236.599, 242.814, 254.793, 279.465, 334.802", \
                        "278.476, 284.712, 296.622, 321.371, 376.637", \
                        "380.001, 386.243, 398.127, 422.847, 478.121", \
                        "608.986, 615.318, 627.222, 651.765, 707.125");
                }
                fall_transition (hadra_delay) {
                    values ("22.6443, 27.4567, 39.5732, 70.6199, 147.206", \
                        "22.6421, 27.4583, 39.5375, 70.6071, 147.207", \
                        "22.6325, 27.4538, 39.5077, 70.6096, 147.202", \
                        "22.6512, 27.4409, 39.5053, 70.6061, 147.204", \
                        "22.711, 27.5229, 39.5811, 70.6347, 147.178");
                }
            }
        }
    }
}
