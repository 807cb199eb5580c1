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
        cell_footprint : "hadra_xor2";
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
            capacitance : 0.0028467;
            rise_capacitance : 0.00285129;
            fall_capacitance : 0.00284212;
            max_transition : 671;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00285447;
            rise_capacitance : 0.00285359;
            fall_capacitance : 0.00285534;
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
                    values ("0.000384638, 0.00038803, 0.000394198, 0.000400981, 0.000404611", \
                        "0.000377867, 0.00038062, 0.000387185, 0.000394516, 0.000398906", \
                        "0.000368274, 0.00037099, 0.000377433, 0.00038542, 0.000390747", \
                        "0.000359651, 0.000362487, 0.000369685, 0.000377811, 0.000383751", \
                        "0.000359888, 0.00036216, 0.000369597, 0.000377533, 0.000383839");
                }
                fall_power (hadra_energy) {
                    values ("0.00105988, 0.00106465, 0.00106969, 0.00107088, 0.00106743", \
                        "0.00105672, 0.00106152, 0.0010667, 0.00106865, 0.00106569", \
                        "0.00105229, 0.00105657, 0.00106166, 0.00106472, 0.00106362", \
                        "0.0010448, 0.00104855, 0.00105308, 0.00105761, 0.00105986", \
                        "0.00103663, 0.00103938, 0.00104372, 0.00104889, 0.00105351");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00079649, 0.000797828, 0.00080118, 0.00080747, 0.000814993", \
                        "0.000794632, 0.000796191, 0.000800049, 0.000806675, 0.000814453", \
                        "0.000791723, 0.000793473, 0.000798084, 0.00080507, 0.000813299", \
                        "0.000788549, 0.00079017, 0.000795018, 0.000802879, 0.000811547", \
                        "0.000785924, 0.000787827, 0.000792636, 0.000800483, 0.000809726");
                }
                fall_power (hadra_energy) {
                    values ("3.73682e-05, 4.17569e-05, 5.58003e-05, 7.20377e-05, 8.32727e-05", \
                        "3.13398e-05, 3.60425e-05, 5.07037e-05, 6.74836e-05, 7.90662e-05", \
                        "2.44764e-05, 2.94642e-05, 4.47095e-05, 6.26086e-05, 7.50115e-05", \
                        "1.72101e-05, 2.21551e-05, 3.79986e-05, 5.67287e-05, 7.02372e-05", \
                        "1.02121e-05, 1.48858e-05, 3.08527e-05, 4.99194e-05, 6.38955e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000330619, 0.000328242, 0.000325246, 0.000320471, 0.000313239", \
                        "0.000318924, 0.000317005, 0.000316052, 0.000314159, 0.000309849", \
                        "0.000303734, 0.000303101, 0.000303742, 0.000304473, 0.000303192", \
                        "0.000289382, 0.000290032, 0.000293219, 0.0002964, 0.000298034", \
                        "0.000285608, 0.000285481, 0.000290436, 0.000295755, 0.000300408");
                }
                fall_power (hadra_energy) {
                    values ("0.00106408, 0.0010671, 0.00106688, 0.00105943, 0.00104841", \
                        "0.00105849, 0.00106133, 0.00106226, 0.00105761, 0.00104806", \
                        "0.00104994, 0.00105228, 0.00105439, 0.00105351, 0.00104767", \
                        "0.00103964, 0.00104204, 0.00104507, 0.00104747, 0.00104641", \
                        "0.0010395, 0.00104159, 0.00104438, 0.00104781, 0.00105051");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.000768963, 0.000771804, 0.000776778, 0.000783104, 0.000787412", \
                        "0.000765499, 0.000768998, 0.000775, 0.000782141, 0.000787057", \
                        "0.000761072, 0.000764676, 0.000771686, 0.000779802, 0.000785648", \
                        "0.000757072, 0.000760091, 0.000767033, 0.000776141, 0.000783002", \
                        "0.000754233, 0.000757187, 0.000763561, 0.000772233, 0.000779639");
                }
                fall_power (hadra_energy) {
                    values ("6.16853e-05, 6.60025e-05, 7.76718e-05, 9.00894e-05, 9.75049e-05", \
                        "5.51226e-05, 6.02039e-05, 7.34437e-05, 8.73668e-05, 9.57854e-05", \
                        "4.65928e-05, 5.21549e-05, 6.65994e-05, 8.26971e-05, 9.29461e-05", \
                        "3.88398e-05, 4.38435e-05, 5.83523e-05, 7.55086e-05, 8.78082e-05", \
                        "3.47298e-05, 3.8397e-05, 5.16743e-05, 6.74999e-05, 7.97916e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("98.9372, 120.265, 170.001, 287.131, 561.135", \
                        "119.433, 140.734, 190.464, 307.634, 581.735", \
                        "167.419, 188.687, 238.384, 355.592, 629.777", \
                        "280.143, 301.374, 351.024, 468.228, 742.464", \
                        "518.532, 539.013, 587.973, 704.656, 978.71");
                }
                rise_transition (hadra_delay) {
                    values ("51.0704, 79.2533, 144.966, 300.256, 664.257", \
                        "51.0717, 79.2504, 144.961, 300.25, 664.307", \
                        "51.0535, 79.2231, 144.957, 300.261, 664.308", \
                        "50.9608, 79.1574, 144.93, 300.233, 664.29", \
                        "54.5679, 79.9683, 144.838, 300.222, 664.245");
                }
                cell_fall (hadra_delay) {
                    values ("149.845, 160.029, 181.13, 228.014, 336.531", \
                        "167.631, 177.797, 198.896, 245.778, 354.465", \
                        "207.712, 217.88, 238.961, 285.871, 394.594", \
                        "298.597, 308.767, 329.858, 376.854, 485.619", \
                        "484.417, 496.121, 518.701, 566.389, 675.132");
                }
                fall_transition (hadra_delay) {
                    values ("31.0041, 41.4751, 67.275, 131.546, 285.451", \
                        "30.9701, 41.5022, 67.2651, 131.513, 285.504", \
                        "31.0056, 41.4891, 67.2708, 131.504, 285.38", \
                        "31.082, 41.5476, 67.3062, 131.467, 285.456", \
                        "38.8471, 48.1423, 71.7565, 133.267, 285.689");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("85.1093, 106.641, 156.611, 274.113, 548.604", \
                        "103.045, 124.596, 174.61, 292.148, 566.675", \
                        "144.391, 165.98, 216.036, 333.603, 608.173", \
                        "237.1, 259.37, 309.698, 427.5, 702.138", \
                        "394.914, 440.225, 515.764, 640.175, 916.093");
                }
                rise_transition (hadra_delay) {
                    values ("54.7629, 82.9965, 149.028, 304.891, 669.673", \
                        "54.7421, 82.9938, 149.026, 304.887, 669.626", \
                        "54.7764, 82.9877, 149.026, 304.887, 669.657", \
                        "64.5681, 87.9819, 149.396, 304.89, 669.637", \
                        "137.696, 160.227, 199.816, 318.445, 669.677");
                }
                cell_fall (hadra_delay) {
                    values ("78.3483, 100.28, 150.028, 264.834, 530.121", \
                        "98.8856, 120.861, 170.69, 285.567, 550.9", \
                        "145.77, 167.778, 217.656, 332.638, 598.057", \
                        "254.522, 276.291, 326.175, 441.269, 706.824", \
                        "493.933, 524.027, 577.085, 692.214, 958.155");
                }
                fall_transition (hadra_delay) {
                    values ("58.2832, 85.6069, 148.785, 296.581, 640.509", \
                        "58.2824, 85.6139, 148.787, 296.583, 640.489", \
                        "58.2772, 85.6199, 148.777, 296.58, 640.497", \
                        "59.6441, 85.543, 148.737, 296.588, 640.522", \
                        "99.2601, 116.682, 162.587, 297.025, 640.565");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("99.7197, 120.782, 169.983, 286.224, 559.054", \
                        "119.981, 141.133, 190.514, 307.063, 580.236", \
                        "167.626, 188.877, 238.418, 355.228, 628.728", \
                        "278.742, 300.085, 349.768, 466.812, 740.613", \
                        "508.454, 528.979, 578.247, 694.981, 968.855");
                }
                rise_transition (hadra_delay) {
                    values ("54.5396, 82.9411, 149.026, 304.894, 669.621", \
                        "54.5308, 82.9452, 149.028, 304.889, 669.677", \
                        "54.521, 82.9335, 149.026, 304.899, 669.662", \
                        "54.4175, 82.8872, 149.027, 304.891, 669.663", \
                        "57.6827, 83.3964, 148.707, 304.84, 669.674");
                }
                cell_fall (hadra_delay) {
                    values ("136.946, 147.07, 167.948, 214.488, 322.778", \
                        "150.503, 160.59, 181.469, 228.143, 336.504", \
                        "183.539, 193.625, 214.552, 261.291, 369.818", \
                        "265.803, 275.958, 296.988, 343.89, 452.552", \
                        "422.38, 435.203, 458.812, 507.149, 616.571");
                }
                fall_transition (hadra_delay) {
                    values ("31.0237, 41.5805, 67.404, 131.615, 285.54", \
                        "31.0641, 41.6063, 67.4046, 131.614, 285.421", \
                        "31.2178, 41.6957, 67.3857, 131.613, 285.433", \
                        "31.795, 42.0332, 67.5474, 131.648, 285.596", \
                        "45.877, 53.9174, 76.1213, 136.597, 287.384");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("80.9302, 102.248, 151.888, 268.949, 542.985", \
                        "98.6729, 120.057, 169.804, 286.967, 561.062", \
                        "139.8, 161.217, 211.037, 328.296, 602.502", \
                        "231.322, 254.219, 304.379, 421.915, 696.266", \
                        "379.363, 428.545, 508.108, 634.163, 909.896");
                }
                rise_transition (hadra_delay) {
                    values ("51.3179, 79.2908, 144.929, 300.231, 664.273", \
                        "51.3394, 79.2875, 144.931, 300.224, 664.279", \
                        "51.4289, 79.3024, 144.923, 300.223, 664.281", \
                        "63.78, 85.8069, 145.583, 300.236, 664.263", \
                        "140.41, 162.233, 200.192, 315.282, 664.332");
                }
                cell_fall (hadra_delay) {
                    values ("72.6355, 94.6532, 144.488, 259.358, 524.681", \
                        "90.4568, 112.547, 162.538, 277.561, 542.986", \
                        "132.873, 154.934, 204.973, 320.157, 585.756", \
                        "235.575, 256.625, 305.98, 420.986, 686.626", \
                        "449.881, 484.478, 543.953, 656.985, 921.805");
                }
                fall_transition (hadra_delay) {
                    values ("58.2838, 85.6159, 148.789, 296.581, 640.506", \
                        "58.2874, 85.6022, 148.785, 296.579, 640.5", \
                        "58.0417, 85.5707, 148.785, 296.578, 640.51", \
                        "67.2752, 89.7259, 148.799, 296.581, 640.506", \
                        "128.094, 144.59, 180.63, 302.294, 640.485");
                }
            }
        }
    }
    cell (hadra_xor2_2) {
        area : 17.5168;
        cell_footprint : "hadra_xor2";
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
            capacitance : 0.00240414;
            rise_capacitance : 0.00242248;
            fall_capacitance : 0.0023858;
            max_transition : 671;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00249858;
            rise_capacitance : 0.00251015;
            fall_capacitance : 0.00248702;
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
                    values ("0.000778531, 0.000783776, 0.000790927, 0.000800304, 0.000808636", \
                        "0.000773929, 0.000778672, 0.000786069, 0.000795197, 0.000803596", \
                        "0.000767189, 0.00077192, 0.000778952, 0.000786928, 0.000794955", \
                        "0.000761374, 0.000765031, 0.000770992, 0.00077837, 0.000785197", \
                        "0.000762345, 0.000764128, 0.000768325, 0.000775532, 0.000784943");
                }
                fall_power (hadra_energy) {
                    values ("0.00118962, 0.00119622, 0.00120668, 0.00122047, 0.00123344", \
                        "0.00118644, 0.00119321, 0.00120365, 0.0012172, 0.00123013", \
                        "0.0011815, 0.00118829, 0.00119833, 0.00121125, 0.00122343", \
                        "0.00117459, 0.00118023, 0.00118885, 0.00119907, 0.00121002", \
                        "0.00116382, 0.0011676, 0.001174, 0.00118285, 0.00119283");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00179293, 0.00179716, 0.00180268, 0.00181444, 0.00182513", \
                        "0.00178916, 0.00179338, 0.00179874, 0.00181054, 0.00182159", \
                        "0.00178203, 0.0017863, 0.00179206, 0.00180339, 0.00181443", \
                        "0.00177476, 0.00177922, 0.00178594, 0.00179514, 0.0018072", \
                        "0.00177412, 0.00177864, 0.00178667, 0.0017955, 0.00180601");
                }
                fall_power (hadra_energy) {
                    values ("0.0010894, 0.00109687, 0.00110871, 0.00112272, 0.00113672", \
                        "0.00108755, 0.00109482, 0.00110668, 0.00112095, 0.00113497", \
                        "0.00108155, 0.00108901, 0.0011005, 0.00111482, 0.00112875", \
                        "0.00106862, 0.00107623, 0.00108753, 0.00110209, 0.0011158", \
                        "0.00105119, 0.0010582, 0.00106995, 0.00108359, 0.00109822");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000618845, 0.000624909, 0.000632999, 0.000642835, 0.000650816", \
                        "0.000612527, 0.000618349, 0.0006264, 0.000635197, 0.000643828", \
                        "0.000603099, 0.000608388, 0.000615782, 0.000623599, 0.000631958", \
                        "0.000594647, 0.000598425, 0.000604716, 0.000611759, 0.000619112", \
                        "0.000594993, 0.000596366, 0.000599472, 0.000608082, 0.000617056");
                }
                fall_power (hadra_energy) {
                    values ("0.00120578, 0.00121221, 0.00122229, 0.00123543, 0.00124691", \
                        "0.0012026, 0.00120916, 0.0012191, 0.00123157, 0.00124293", \
                        "0.0011977, 0.00120396, 0.00121263, 0.00122354, 0.00123394", \
                        "0.00119049, 0.00119525, 0.00120242, 0.00121149, 0.00122143", \
                        "0.00118953, 0.00119255, 0.00119764, 0.00120532, 0.00121446");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00186472, 0.00186888, 0.00187472, 0.00188356, 0.00189628", \
                        "0.00185607, 0.00186039, 0.00186625, 0.00187461, 0.00188809", \
                        "0.00184173, 0.00184591, 0.0018512, 0.00185999, 0.00187345", \
                        "0.00182674, 0.0018307, 0.00183681, 0.00184507, 0.00185925", \
                        "0.00182141, 0.00182601, 0.00183403, 0.00184237, 0.00185257");
                }
                fall_power (hadra_energy) {
                    values ("0.00111817, 0.00112574, 0.00113779, 0.00115215, 0.00116692", \
                        "0.00110678, 0.00111402, 0.00112612, 0.00114061, 0.00115529", \
                        "0.00108895, 0.00109647, 0.00110832, 0.0011225, 0.00113699", \
                        "0.00107106, 0.00107836, 0.0010896, 0.00110392, 0.00111813", \
                        "0.00105537, 0.00106297, 0.00107397, 0.0010876, 0.00110247");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("169.546, 179.532, 196.052, 225.32, 286.728", \
                        "187.631, 197.62, 214.152, 243.409, 304.829", \
                        "230.074, 240.065, 256.587, 285.807, 347.211", \
                        "331.292, 341.229, 357.747, 386.942, 448.298", \
                        "568.662, 579.116, 595.984, 625.375, 686.692");
                }
                rise_transition (hadra_delay) {
                    values ("39.3824, 43.9639, 55.2338, 87.3583, 174.567", \
                        "39.4179, 43.992, 55.2697, 87.3796, 174.59", \
                        "39.3607, 44.0134, 55.2865, 87.3812, 174.575", \
                        "39.4682, 44.0576, 55.2878, 87.4065, 174.555", \
                        "44.0635, 47.179, 56.8176, 87.9571, 174.517");
                }
                cell_fall (hadra_delay) {
                    values ("189.96, 198.247, 212.915, 240.107, 296.312", \
                        "207.794, 216.071, 230.753, 257.945, 314.167", \
                        "247.972, 256.256, 270.936, 298.096, 354.263", \
                        "339.57, 347.793, 362.465, 389.57, 445.701", \
                        "540.883, 549.858, 565.239, 592.776, 648.962");
                }
                fall_transition (hadra_delay) {
                    values ("30.9822, 36.0873, 47.9346, 77.164, 150.911", \
                        "30.9932, 36.1146, 47.9218, 77.1521, 150.859", \
                        "30.958, 36.0813, 47.927, 77.1513, 150.91", \
                        "30.9521, 36.1368, 47.9677, 77.1861, 150.871", \
                        "35.3691, 39.7454, 50.3783, 78.2644, 151.094");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("236.406, 245.994, 262.014, 290.898, 351.569", \
                        "254.133, 263.714, 279.724, 308.592, 369.324", \
                        "295.388, 304.983, 320.99, 349.795, 410.509", \
                        "392.602, 402.174, 418.169, 446.926, 507.641", \
                        "576.721, 586.292, 602.309, 631.055, 691.782");
                }
                rise_transition (hadra_delay) {
                    values ("37.6457, 42.2343, 53.6057, 86.0117, 172.869", \
                        "37.6437, 42.226, 53.6083, 85.9758, 172.883", \
                        "37.6351, 42.2201, 53.602, 85.9717, 172.886", \
                        "37.6274, 42.2061, 53.6055, 85.9126, 172.895", \
                        "37.6728, 42.2553, 53.6416, 85.8919, 172.914");
                }
                cell_fall (hadra_delay) {
                    values ("222.928, 229.13, 241.104, 265.771, 321.077", \
                        "243.664, 249.868, 261.817, 286.524, 341.804", \
                        "290.727, 296.961, 308.83, 333.589, 388.878", \
                        "398.788, 405.024, 416.894, 441.592, 496.886", \
                        "641.572, 647.741, 659.746, 684.308, 739.618");
                }
                fall_transition (hadra_delay) {
                    values ("22.605, 27.4285, 39.5438, 70.5882, 147.145", \
                        "22.5887, 27.4071, 39.4952, 70.5914, 147.133", \
                        "22.5926, 27.4036, 39.4798, 70.5775, 147.126", \
                        "22.6476, 27.4151, 39.4658, 70.5604, 147.122", \
                        "22.6409, 27.4515, 39.5277, 70.5925, 147.118");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("156.093, 165.73, 181.805, 210.513, 271.221", \
                        "174.196, 183.838, 199.925, 228.617, 289.327", \
                        "216.414, 226.035, 242.107, 270.761, 331.46", \
                        "317.455, 327.075, 343.132, 371.761, 432.419", \
                        "552.754, 563.557, 580.473, 609.577, 670.226");
                }
                rise_transition (hadra_delay) {
                    values ("37.8139, 42.4095, 53.7821, 85.9423, 172.968", \
                        "37.853, 42.3979, 53.7965, 85.9426, 172.957", \
                        "37.8497, 42.4252, 53.7807, 85.9369, 172.928", \
                        "37.9465, 42.5882, 53.9344, 85.9877, 172.956", \
                        "46.1559, 48.6312, 57.2335, 87.2017, 173.131");
                }
                cell_fall (hadra_delay) {
                    values ("174.623, 182.891, 197.549, 224.721, 280.916", \
                        "188.268, 196.522, 211.204, 238.343, 294.555", \
                        "221.028, 229.27, 243.92, 270.981, 327.107", \
                        "301.672, 309.905, 324.533, 351.609, 407.719", \
                        "480.797, 491.4, 508.597, 537.712, 594.592");
                }
                fall_transition (hadra_delay) {
                    values ("31.008, 36.2064, 47.9747, 77.1453, 150.874", \
                        "31.0331, 36.2141, 47.9958, 77.1642, 150.899", \
                        "31.1032, 36.2431, 47.9717, 77.164, 150.894", \
                        "31.2163, 36.3518, 48.1261, 77.2276, 150.925", \
                        "44.1831, 47.675, 56.8185, 82.6429, 152.892");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("246.037, 255.989, 272.476, 301.91, 363.327", \
                        "263.441, 273.383, 289.865, 319.277, 380.745", \
                        "304.202, 314.157, 330.641, 359.977, 421.424", \
                        "400.613, 410.547, 427.021, 456.307, 517.748", \
                        "578.213, 588.225, 604.799, 634.171, 695.667");
                }
                rise_transition (hadra_delay) {
                    values ("39.3075, 43.8375, 55.1187, 87.475, 174.531", \
                        "39.3013, 43.8321, 55.1146, 87.4643, 174.529", \
                        "39.2884, 43.8282, 55.1155, 87.4307, 174.529", \
                        "39.2789, 43.8199, 55.1051, 87.3707, 174.543", \
                        "39.6074, 44.1704, 55.4018, 87.6158, 174.695");
                }
                cell_fall (hadra_delay) {
                    values ("219.165, 225.381, 237.378, 262.059, 317.348", \
                        "236.584, 242.794, 254.78, 279.466, 334.802", \
                        "278.484, 284.737, 296.655, 321.375, 376.668", \
                        "380.085, 386.328, 398.206, 422.895, 478.192", \
                        "609.078, 615.405, 627.305, 651.877, 707.264");
                }
                fall_transition (hadra_delay) {
                    values ("22.642, 27.4709, 39.5682, 70.6198, 147.224", \
                        "22.641, 27.4559, 39.5576, 70.607, 147.193", \
                        "22.6348, 27.4527, 39.511, 70.6175, 147.207", \
                        "22.6641, 27.4416, 39.5052, 70.6225, 147.219", \
                        "22.7164, 27.522, 39.5792, 70.6371, 147.181");
                }
            }
        }
    }
}
