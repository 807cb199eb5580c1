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
            capacitance : 0.00284649;
            rise_capacitance : 0.0028512;
            fall_capacitance : 0.00284178;
            max_transition : 671;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00285406;
            rise_capacitance : 0.0028532;
            fall_capacitance : 0.00285491;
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
                    values ("0.000384708, 0.000388213, 0.00039483, 0.000400698, 0.00040306", \
                        "0.000377978, 0.000381057, 0.000387508, 0.000394208, 0.000397356", \
                        "0.000369044, 0.000372092, 0.00037836, 0.000385002, 0.000389046", \
                        "0.000360517, 0.000363389, 0.000370273, 0.000377553, 0.000382", \
                        "0.000360189, 0.000363107, 0.000370204, 0.0003768, 0.000381538");
                }
                fall_power (hadra_energy) {
                    values ("0.00105997, 0.00106486, 0.00106974, 0.00107096, 0.00106742", \
                        "0.00105692, 0.00106171, 0.001067, 0.00106874, 0.00106572", \
                        "0.00105272, 0.00105701, 0.00106199, 0.00106501, 0.00106379", \
                        "0.00104498, 0.00104863, 0.00105357, 0.00105821, 0.00106016", \
                        "0.00103677, 0.00103966, 0.00104408, 0.00104927, 0.00105398");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.000796451, 0.000797854, 0.00080154, 0.000807243, 0.000813492", \
                        "0.000794678, 0.000796522, 0.000800729, 0.000806439, 0.000812953", \
                        "0.0007917, 0.000793728, 0.000798683, 0.000805063, 0.000811799", \
                        "0.000788581, 0.00079064, 0.000795948, 0.000802678, 0.000810097", \
                        "0.000786166, 0.000788028, 0.000793226, 0.000800422, 0.000807926");
                }
                fall_power (hadra_energy) {
                    values ("3.74549e-05, 4.16191e-05, 5.59021e-05, 7.21195e-05, 8.33127e-05", \
                        "3.13442e-05, 3.59629e-05, 5.0645e-05, 6.75765e-05, 7.91131e-05", \
                        "2.43389e-05, 2.93188e-05, 4.47282e-05, 6.26126e-05, 7.49624e-05", \
                        "1.71776e-05, 2.20719e-05, 3.78328e-05, 5.66538e-05, 7.0173e-05", \
                        "1.03199e-05, 1.50513e-05, 3.09872e-05, 4.96136e-05, 6.3717e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000330245, 0.000328313, 0.000325831, 0.000320194, 0.000311689", \
                        "0.000318671, 0.00031736, 0.000316277, 0.000313847, 0.000308299", \
                        "0.00030434, 0.000304356, 0.000304762, 0.000304022, 0.000301542", \
                        "0.000290229, 0.000291062, 0.000293859, 0.000296113, 0.000296232", \
                        "0.00028552, 0.000286586, 0.000291046, 0.000294859, 0.000297957");
                }
                fall_power (hadra_energy) {
                    values ("0.00106412, 0.0010673, 0.00106682, 0.00105941, 0.00104835", \
                        "0.00105865, 0.00106159, 0.0010627, 0.00105756, 0.00104802", \
                        "0.00104988, 0.00105233, 0.00105479, 0.00105395, 0.00104758", \
                        "0.00103994, 0.00104237, 0.00104547, 0.00104795, 0.00104687", \
                        "0.00103949, 0.00104143, 0.0010445, 0.00104835, 0.00105091");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.000768929, 0.000771752, 0.000777106, 0.000782951, 0.000785961", \
                        "0.000765549, 0.000769175, 0.000775593, 0.000781958, 0.000785507", \
                        "0.000761147, 0.000764848, 0.000772239, 0.000779805, 0.000784098", \
                        "0.000757223, 0.000760609, 0.000768006, 0.000776073, 0.000781552", \
                        "0.000754388, 0.000757279, 0.000764259, 0.000772416, 0.000777988");
                }
                fall_power (hadra_energy) {
                    values ("6.17529e-05, 6.58242e-05, 7.77499e-05, 9.01768e-05, 9.75459e-05", \
                        "5.52017e-05, 6.02128e-05, 7.33811e-05, 8.74557e-05, 9.58369e-05", \
                        "4.68119e-05, 5.23284e-05, 6.67745e-05, 8.27347e-05, 9.28898e-05", \
                        "3.87201e-05, 4.37314e-05, 5.83851e-05, 7.5555e-05, 8.77814e-05", \
                        "3.47221e-05, 3.85097e-05, 5.17451e-05, 6.74318e-05, 7.96724e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("98.924, 120.275, 169.991, 287.117, 561.126", \
                        "119.46, 140.765, 190.464, 307.634, 581.728", \
                        "167.481, 188.753, 238.428, 355.59, 629.767", \
                        "280.241, 301.45, 351.088, 468.252, 742.462", \
                        "518.521, 539.082, 588.056, 704.748, 978.692");
                }
                rise_transition (hadra_delay) {
                    values ("51.0556, 79.2364, 144.963, 300.249, 664.257", \
                        "51.0547, 79.2361, 144.96, 300.253, 664.253", \
                        "51.0361, 79.2227, 144.955, 300.248, 664.245", \
                        "50.9597, 79.1638, 144.931, 300.226, 664.237", \
                        "54.4276, 79.9091, 144.837, 300.189, 664.222");
                }
                cell_fall (hadra_delay) {
                    values ("149.836, 159.992, 181.065, 227.968, 336.567", \
                        "167.633, 177.788, 198.855, 245.784, 354.407", \
                        "207.758, 217.892, 238.955, 285.903, 394.547", \
                        "298.597, 308.726, 329.839, 376.886, 485.67", \
                        "484.445, 496.162, 518.774, 566.509, 675.227");
                }
                fall_transition (hadra_delay) {
                    values ("30.8941, 41.4184, 67.2725, 131.452, 285.346", \
                        "30.8937, 41.4258, 67.2748, 131.459, 285.312", \
                        "30.9166, 41.442, 67.2882, 131.46, 285.377", \
                        "31.058, 41.5362, 67.3221, 131.495, 285.371", \
                        "38.7391, 48.0003, 71.7057, 133.25, 285.703");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("85.1254, 106.644, 156.604, 274.099, 548.598", \
                        "103.079, 124.641, 174.637, 292.135, 566.675", \
                        "144.432, 166.03, 216.098, 333.644, 608.169", \
                        "237.123, 259.408, 309.766, 427.549, 702.229", \
                        "394.945, 440.279, 515.799, 640.258, 916.146");
                }
                rise_transition (hadra_delay) {
                    values ("54.737, 82.9779, 149.024, 304.889, 669.613", \
                        "54.7399, 82.9779, 149.023, 304.886, 669.614", \
                        "54.7656, 82.9786, 149.022, 304.889, 669.613", \
                        "64.5158, 87.9295, 149.389, 304.888, 669.608", \
                        "137.678, 160.175, 199.776, 318.396, 669.588");
                }
                cell_fall (hadra_delay) {
                    values ("78.3503, 100.275, 150.024, 264.822, 530.101", \
                        "98.9082, 120.879, 170.689, 285.557, 550.892", \
                        "145.807, 167.814, 217.697, 332.636, 598.054", \
                        "254.574, 276.352, 326.24, 441.291, 706.847", \
                        "493.964, 524.056, 577.128, 692.289, 958.154");
                }
                fall_transition (hadra_delay) {
                    values ("58.2578, 85.588, 148.77, 296.574, 640.483", \
                        "58.2561, 85.591, 148.772, 296.575, 640.484", \
                        "58.2428, 85.5886, 148.77, 296.572, 640.474", \
                        "59.6141, 85.5263, 148.732, 296.578, 640.469", \
                        "99.191, 116.6, 162.518, 296.894, 640.48");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("99.6678, 120.777, 169.973, 286.21, 559.051", \
                        "119.976, 141.149, 190.506, 307.057, 580.236", \
                        "167.674, 188.957, 238.474, 355.219, 628.726", \
                        "278.86, 300.181, 349.847, 466.841, 740.615", \
                        "508.404, 529.082, 578.333, 695.091, 968.838");
                }
                rise_transition (hadra_delay) {
                    values ("54.5301, 82.9286, 149.023, 304.89, 669.616", \
                        "54.5269, 82.9281, 149.024, 304.891, 669.614", \
                        "54.5121, 82.9274, 149.024, 304.888, 669.618", \
                        "54.4231, 82.8906, 149.027, 304.885, 669.614", \
                        "57.5691, 83.3731, 148.69, 304.811, 669.599");
                }
                cell_fall (hadra_delay) {
                    values ("136.97, 147.051, 167.891, 214.442, 322.715", \
                        "150.535, 160.613, 181.503, 228.11, 336.456", \
                        "183.521, 193.595, 214.585, 261.375, 369.766", \
                        "265.834, 275.981, 297.024, 343.974, 452.603", \
                        "422.378, 435.14, 458.782, 507.413, 616.633");
                }
                fall_transition (hadra_delay) {
                    values ("30.9244, 41.4819, 67.3579, 131.535, 285.398", \
                        "30.9565, 41.5056, 67.3581, 131.535, 285.428", \
                        "31.0773, 41.5881, 67.3777, 131.524, 285.436", \
                        "31.6911, 41.965, 67.5118, 131.565, 285.444", \
                        "45.6001, 53.6226, 75.9216, 136.539, 287.298");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("80.94, 102.252, 151.881, 268.945, 542.972", \
                        "98.703, 120.098, 169.824, 286.953, 561.053", \
                        "139.842, 161.265, 211.095, 328.33, 602.492", \
                        "231.344, 254.258, 304.445, 421.968, 696.345", \
                        "379.398, 428.585, 508.146, 634.249, 909.948");
                }
                rise_transition (hadra_delay) {
                    values ("51.315, 79.2776, 144.925, 300.229, 664.23", \
                        "51.3188, 79.277, 144.928, 300.223, 664.229", \
                        "51.3984, 79.2863, 144.923, 300.226, 664.228", \
                        "63.7167, 85.7532, 145.573, 300.238, 664.236", \
                        "140.367, 162.196, 200.155, 315.236, 664.262");
                }
                cell_fall (hadra_delay) {
                    values ("72.6462, 94.6476, 144.48, 259.346, 524.662", \
                        "90.5003, 112.593, 162.541, 277.545, 542.979", \
                        "132.938, 155.014, 205.053, 320.163, 585.743", \
                        "235.615, 256.676, 306.058, 421.038, 686.654", \
                        "449.907, 484.529, 544.016, 657.081, 921.817");
                }
                fall_transition (hadra_delay) {
                    values ("58.2584, 85.5909, 148.774, 296.573, 640.467", \
                        "58.262, 85.5903, 148.773, 296.571, 640.47", \
                        "58.0298, 85.553, 148.771, 296.572, 640.471", \
                        "67.1953, 89.6472, 148.792, 296.574, 640.469", \
                        "128.048, 144.531, 180.556, 302.23, 640.466");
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
            capacitance : 0.00240222;
            rise_capacitance : 0.00242065;
            fall_capacitance : 0.0023838;
            max_transition : 671;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00249671;
            rise_capacitance : 0.00250846;
            fall_capacitance : 0.00248497;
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
                    values ("0.000778679, 0.000783325, 0.000791046, 0.000800783, 0.000809089", \
                        "0.000773887, 0.000778596, 0.000785798, 0.000795351, 0.000803999", \
                        "0.000767668, 0.000772158, 0.000779, 0.000787542, 0.000795609", \
                        "0.000761612, 0.000765155, 0.00077131, 0.000778433, 0.0007863", \
                        "0.000762638, 0.000764536, 0.000768643, 0.000775671, 0.000786147");
                }
                fall_power (hadra_energy) {
                    values ("0.0011896, 0.00119646, 0.00120692, 0.00122069, 0.00123345", \
                        "0.00118674, 0.0011934, 0.00120381, 0.00121726, 0.00123018", \
                        "0.00118206, 0.0011885, 0.0011988, 0.00121132, 0.00122352", \
                        "0.00117505, 0.00118062, 0.00118921, 0.00119966, 0.00121057", \
                        "0.00116421, 0.00116787, 0.00117421, 0.00118309, 0.00119318");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00179308, 0.00179759, 0.00180295, 0.00181439, 0.00182663", \
                        "0.00178966, 0.00179405, 0.00179931, 0.00181084, 0.0018231", \
                        "0.00178295, 0.001787, 0.00179299, 0.00180429, 0.00181643", \
                        "0.00177542, 0.00177979, 0.00178658, 0.00179635, 0.00180911", \
                        "0.00177421, 0.00177895, 0.0017869, 0.00179581, 0.00180777");
                }
                fall_power (hadra_energy) {
                    values ("0.00108956, 0.00109677, 0.00110861, 0.00112261, 0.00113681", \
                        "0.00108748, 0.00109502, 0.00110653, 0.00112098, 0.00113494", \
                        "0.00108128, 0.00108897, 0.00110029, 0.00111496, 0.00112866", \
                        "0.0010683, 0.00107607, 0.00108748, 0.00110181, 0.00111549", \
                        "0.00105172, 0.00105867, 0.00107023, 0.00108368, 0.00109793");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000618815, 0.000624194, 0.000632769, 0.00064221, 0.000650671", \
                        "0.000612302, 0.000618019, 0.000625935, 0.000635307, 0.000643432", \
                        "0.000603475, 0.000608248, 0.000615337, 0.000624549, 0.000632063", \
                        "0.000594832, 0.000598505, 0.000604646, 0.000612064, 0.000620317", \
                        "0.000595443, 0.000596861, 0.000599687, 0.000607987, 0.00061781");
                }
                fall_power (hadra_energy) {
                    values ("0.00120544, 0.00121219, 0.0012225, 0.00123559, 0.00124681", \
                        "0.00120256, 0.00120904, 0.00121917, 0.00123165, 0.00124284", \
                        "0.00119793, 0.00120384, 0.001213, 0.00122378, 0.00123418", \
                        "0.00119067, 0.00119545, 0.00120269, 0.00121204, 0.00122187", \
                        "0.00118946, 0.00119249, 0.0011978, 0.00120553, 0.00121479");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00186502, 0.00186932, 0.00187591, 0.00188586, 0.00189743", \
                        "0.00185672, 0.00186094, 0.00186718, 0.00187701, 0.00188894", \
                        "0.0018429, 0.00184681, 0.00185243, 0.0018626, 0.00187456", \
                        "0.00182767, 0.00183147, 0.00183777, 0.00184703, 0.0018602", \
                        "0.00182145, 0.00182615, 0.00183419, 0.00184268, 0.00185422");
                }
                fall_power (hadra_energy) {
                    values ("0.00111838, 0.00112559, 0.00113764, 0.001152, 0.00116698", \
                        "0.00110679, 0.00111426, 0.00112603, 0.00114057, 0.00115517", \
                        "0.00108933, 0.001097, 0.0011084, 0.00112291, 0.00113696", \
                        "0.00107116, 0.00107853, 0.00108987, 0.00110411, 0.00111841", \
                        "0.00105594, 0.00106353, 0.00107436, 0.00108802, 0.00110244");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("169.55, 179.502, 196.03, 225.307, 286.731", \
                        "187.66, 197.622, 214.13, 243.4, 304.811", \
                        "230.185, 240.131, 256.637, 285.871, 347.221", \
                        "331.372, 341.307, 357.809, 387.033, 448.391", \
                        "568.707, 579.159, 596.029, 625.394, 686.753");
                }
                rise_transition (hadra_delay) {
                    values ("39.3357, 43.8941, 55.1942, 87.375, 174.575", \
                        "39.3268, 43.8863, 55.2015, 87.3577, 174.575", \
                        "39.3187, 43.8762, 55.2062, 87.3657, 174.59", \
                        "39.4064, 43.9933, 55.2644, 87.4103, 174.588", \
                        "44.0112, 47.0965, 56.818, 87.8837, 174.532");
                }
                cell_fall (hadra_delay) {
                    values ("189.989, 198.238, 212.918, 240.1, 296.31", \
                        "207.858, 216.111, 230.773, 257.948, 314.144", \
                        "248.082, 256.326, 270.995, 298.146, 354.316", \
                        "339.65, 347.87, 362.526, 389.651, 445.811", \
                        "540.971, 549.911, 565.288, 592.813, 649.041");
                }
                fall_transition (hadra_delay) {
                    values ("30.8525, 36.0473, 47.8937, 77.1337, 150.832", \
                        "30.8934, 36.0351, 47.8956, 77.1328, 150.835", \
                        "30.8914, 36.0401, 47.8836, 77.144, 150.842", \
                        "30.9198, 36.1003, 47.9675, 77.1758, 150.858", \
                        "35.2957, 39.6709, 50.3437, 78.2373, 151.102");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("236.447, 246.019, 262.02, 290.783, 351.543", \
                        "254.204, 263.783, 279.767, 308.522, 369.256", \
                        "295.491, 305.068, 321.061, 349.805, 410.526", \
                        "392.661, 402.242, 418.243, 446.962, 507.711", \
                        "576.758, 586.35, 602.384, 631.101, 691.865");
                }
                rise_transition (hadra_delay) {
                    values ("37.6249, 42.2111, 53.5959, 85.8839, 172.936", \
                        "37.6308, 42.2009, 53.5916, 85.9031, 172.932", \
                        "37.6159, 42.2019, 53.5912, 85.9055, 172.93", \
                        "37.6189, 42.2028, 53.5813, 85.8834, 172.928", \
                        "37.6501, 42.2598, 53.635, 85.9179, 172.934");
                }
                cell_fall (hadra_delay) {
                    values ("222.893, 229.13, 241.101, 265.749, 321.047", \
                        "243.632, 249.886, 261.819, 286.505, 341.785", \
                        "290.731, 296.981, 308.879, 333.592, 388.861", \
                        "398.789, 405.061, 416.966, 441.627, 496.926", \
                        "641.606, 647.803, 659.813, 684.377, 739.678");
                }
                fall_transition (hadra_delay) {
                    values ("22.6006, 27.4115, 39.4987, 70.5773, 147.124", \
                        "22.6048, 27.4022, 39.4808, 70.5648, 147.146", \
                        "22.5914, 27.3938, 39.4754, 70.5812, 147.137", \
                        "22.6199, 27.4195, 39.4586, 70.5888, 147.136", \
                        "22.6377, 27.4378, 39.5378, 70.6003, 147.134");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("156.089, 165.69, 181.754, 210.49, 271.229", \
                        "174.208, 183.809, 199.86, 228.58, 289.317", \
                        "216.498, 226.096, 242.126, 270.804, 331.477", \
                        "317.53, 327.118, 343.166, 371.847, 432.523", \
                        "552.794, 563.605, 580.521, 609.601, 670.301");
                }
                rise_transition (hadra_delay) {
                    values ("37.6936, 42.3263, 53.6952, 85.8881, 172.945", \
                        "37.7268, 42.2955, 53.6882, 85.9008, 172.948", \
                        "37.7338, 42.3436, 53.7378, 85.9254, 172.96", \
                        "37.9021, 42.5262, 53.8606, 85.9683, 172.971", \
                        "46.0961, 48.5752, 57.2083, 87.2089, 173.153");
                }
                cell_fall (hadra_delay) {
                    values ("174.602, 182.844, 197.521, 224.701, 280.916", \
                        "188.333, 196.576, 211.239, 238.385, 294.552", \
                        "221.081, 229.315, 243.96, 271.078, 327.218", \
                        "301.69, 309.918, 324.557, 351.669, 407.81", \
                        "480.853, 491.428, 508.603, 537.741, 594.663");
                }
                fall_transition (hadra_delay) {
                    values ("30.898, 36.0713, 47.9051, 77.1379, 150.833", \
                        "30.8944, 36.0851, 47.9098, 77.1411, 150.844", \
                        "30.9332, 36.0883, 47.9281, 77.1641, 150.838", \
                        "31.1351, 36.299, 48.0712, 77.2205, 150.856", \
                        "44.0373, 47.5109, 56.6872, 82.5847, 152.873");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("246.08, 256.012, 272.48, 301.8, 363.261", \
                        "263.513, 273.451, 289.91, 319.207, 380.644", \
                        "304.315, 314.251, 330.716, 360.004, 421.423", \
                        "400.688, 410.628, 427.108, 456.363, 517.81", \
                        "578.247, 588.264, 604.864, 634.229, 695.763");
                }
                rise_transition (hadra_delay) {
                    values ("39.2956, 43.821, 55.1131, 87.3879, 174.567", \
                        "39.2899, 43.8222, 55.1059, 87.3707, 174.567", \
                        "39.279, 43.8114, 55.1099, 87.3911, 174.571", \
                        "39.2909, 43.8137, 55.1035, 87.3596, 174.571", \
                        "39.5879, 44.1448, 55.4162, 87.5727, 174.711");
                }
                cell_fall (hadra_delay) {
                    values ("219.142, 225.382, 237.376, 262.019, 317.341", \
                        "236.589, 242.837, 254.803, 279.463, 334.755", \
                        "278.574, 284.83, 296.755, 321.416, 376.664", \
                        "380.126, 386.385, 398.294, 422.978, 478.249", \
                        "609.157, 615.462, 627.37, 652.022, 707.354");
                }
                fall_transition (hadra_delay) {
                    values ("22.6357, 27.4477, 39.5426, 70.6268, 147.2", \
                        "22.6354, 27.4343, 39.5209, 70.6115, 147.199", \
                        "22.6359, 27.446, 39.5122, 70.6077, 147.2", \
                        "22.6644, 27.4446, 39.5066, 70.6017, 147.195", \
                        "22.7153, 27.5163, 39.5838, 70.6263, 147.177");
                }
            }
        }
    }
}
