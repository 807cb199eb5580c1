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
        index_1 ("2090, 5110, 12500, 30700, 75400");
        index_2 ("0.001, 0.00233, 0.00544, 0.0127, 0.0296");
    }
    power_lut_template (hadra_energy) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("2090, 5110, 12500, 30700, 75400");
        index_2 ("0.001, 0.00233, 0.00544, 0.0127, 0.0296");
    }
    cell (hadra_xor2_1) {
        area : 12.512;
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
            capacitance : 0.00263212;
            rise_capacitance : 0.0026315;
            fall_capacitance : 0.00263273;
            max_transition : 75400;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00270043;
            rise_capacitance : 0.00269401;
            fall_capacitance : 0.00270685;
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
                    values ("0.000360845, 0.000362084, 0.000364609, 0.00037246, 0.000375205", \
                        "0.000355296, 0.000356339, 0.000359054, 0.00036588, 0.000370547", \
                        "0.000347112, 0.00034636, 0.000349826, 0.000354766, 0.000359505", \
                        "0.000343115, 0.00034306, 0.000345937, 0.000347554, 0.000347851", \
                        "0.000336445, 0.000339137, 0.00034297, 0.000347036, 0.000348509");
                }
                fall_power (hadra_energy) {
                    values ("0.00100819, 0.00101063, 0.00101328, 0.00101307, 0.00100819", \
                        "0.00100644, 0.0010086, 0.00101134, 0.00101196, 0.00100813", \
                        "0.00100363, 0.00100562, 0.00100777, 0.0010077, 0.00100467", \
                        "0.00100054, 0.00100223, 0.00100314, 0.00100218, 0.000998694", \
                        "0.000995925, 0.000997576, 0.00099989, 0.00100095, 0.000997753");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.000729104, 0.000729462, 0.000729433, 0.000735134, 0.000735586", \
                        "0.000727798, 0.000727982, 0.000728406, 0.000733246, 0.000735467", \
                        "0.000726783, 0.000727161, 0.000727141, 0.000730512, 0.000732743", \
                        "0.000723705, 0.000723764, 0.000724504, 0.00072767, 0.000727228", \
                        "0.000721622, 0.000722868, 0.000724313, 0.00072634, 0.000725177");
                }
                fall_power (hadra_energy) {
                    values ("-1.26293e-05, -1.04178e-05, -1.66536e-06, 1.01725e-05, 2.36903e-05", \
                        "-1.44371e-05, -1.16344e-05, -2.93233e-06, 9.18923e-06, 2.25476e-05", \
                        "-1.72854e-05, -1.43669e-05, -4.76707e-06, 7.90305e-06, 2.15352e-05", \
                        "-2.0391e-05, -1.75611e-05, -8.03124e-06, 5.38192e-06, 2.02525e-05", \
                        "-2.46184e-05, -2.18248e-05, -1.11095e-05, 2.49327e-06, 1.81993e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000319132, 0.000316366, 0.000312848, 0.000312243, 0.000303617", \
                        "0.000312377, 0.00031022, 0.000307754, 0.000307507, 0.000303203", \
                        "0.000301969, 0.000298436, 0.000297816, 0.000296857, 0.00029376", \
                        "0.000295437, 0.000293694, 0.000293213, 0.000289484, 0.000282385", \
                        "0.000285911, 0.000286996, 0.000288788, 0.000288782, 0.000284614");
                }
                fall_power (hadra_energy) {
                    values ("0.00102596, 0.00102724, 0.00102517, 0.0010169, 0.00100387", \
                        "0.00102207, 0.00102322, 0.00102226, 0.00101633, 0.00100491", \
                        "0.00101651, 0.00101724, 0.00101623, 0.00101104, 0.00100147", \
                        "0.00100954, 0.0010102, 0.00101063, 0.00100768, 0.000995652", \
                        "0.00100032, 0.00100168, 0.00100312, 0.00100397, 0.00100131");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00071697, 0.000718456, 0.000719583, 0.000726643, 0.000728775", \
                        "0.000714699, 0.000716321, 0.000718284, 0.000724944, 0.000728838", \
                        "0.00071228, 0.000714096, 0.000715909, 0.000721427, 0.00072588", \
                        "0.000708627, 0.000709827, 0.000712311, 0.000717691, 0.00071916", \
                        "0.000705798, 0.000707939, 0.000710892, 0.000715503, 0.000716514");
                }
                fall_power (hadra_energy) {
                    values ("8.95996e-06, 1.14549e-05, 2.06278e-05, 3.27441e-05, 4.63332e-05", \
                        "4.90914e-06, 8.52024e-06, 1.82672e-05, 3.12424e-05, 4.51276e-05", \
                        "-5.3489e-07, 3.18652e-06, 1.42782e-05, 2.83801e-05, 4.32532e-05", \
                        "-4.41104e-06, -5.13807e-07, 9.89455e-06, 2.41867e-05, 4.05236e-05", \
                        "-1.02724e-05, -6.3285e-06, 4.81476e-06, 1.96601e-05, 3.68645e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("10404.8, 12839.8, 18519.8, 31746, 62495.4", \
                        "12575.3, 15005.9, 20686.4, 33914.2, 64675.4", \
                        "17921.7, 20346.8, 26020.5, 39228, 69994.2", \
                        "31201.2, 33633.6, 39305.7, 52505.2, 83205.1", \
                        "62345.8, 64756, 70394.8, 83559, 114258");
                }
                rise_transition (hadra_delay) {
                    values ("6062.33, 9274.71, 16759, 34238.8, 74913.4", \
                        "6062.76, 9275.94, 16759.7, 34231.6, 74923.4", \
                        "6060.72, 9273.26, 16758.9, 34239, 74905.5", \
                        "6056.16, 9271.69, 16758.6, 34240.5, 74912.3", \
                        "6078.6, 9255.54, 16755.8, 34230.9, 74913.3");
                }
                cell_fall (hadra_delay) {
                    values ("16753.9, 17645.1, 19508.8, 23671, 33208.8", \
                        "18719, 19600.2, 21462.2, 25609.9, 35165.5", \
                        "23547.6, 24424, 26264.9, 30393.6, 39884.4", \
                        "35213.8, 36097.4, 37938.6, 42044.9, 51461.7", \
                        "63094.5, 63995.2, 65863.3, 69975.7, 79444.1");
                }
                fall_transition (hadra_delay) {
                    values ("3089.28, 4078.69, 6531.68, 12564.7, 26803.7", \
                        "3087.72, 4078.53, 6522.75, 12558.7, 26752.1", \
                        "3084.59, 4075.2, 6512.59, 12516.3, 26791.7", \
                        "3089.9, 4077.45, 6532.26, 12521.7, 26768.7", \
                        "3190.2, 4163.44, 6563.86, 12529.8, 26749");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9541.27, 11998.2, 17704.4, 30981.7, 61782.2", \
                        "11508, 13962.6, 19665.4, 32941.8, 63752.1", \
                        "16384.9, 18837.7, 24528.3, 37746.9, 68544.1", \
                        "28259, 30721.2, 36423.8, 49653, 80325.9", \
                        "55151.8, 58696.6, 64996.3, 78319.1, 109110");
                }
                rise_transition (hadra_delay) {
                    values ("6329.62, 9544.68, 17053.7, 34569.4, 75298.2", \
                        "6328.41, 9545.04, 17054, 34574.6, 75301.9", \
                        "6326.7, 9544.58, 17054.2, 34567, 75297.2", \
                        "6392.92, 9547.79, 17054.3, 34576.2, 75298.4", \
                        "10321.4, 12720.8, 18522.3, 34621.3, 75303");
                }
                cell_fall (hadra_delay) {
                    values ("7704.51, 9985.67, 15186, 27116.8, 54600.8", \
                        "9893.71, 12174.4, 17377, 29312.8, 56797.2", \
                        "15225.6, 17501.4, 22697.8, 34609.4, 62097.1", \
                        "28177.8, 30452.1, 35648.5, 47560.1, 74978.8", \
                        "59454.5, 62136.4, 67320.2, 79230.9, 106717");
                }
                fall_transition (hadra_delay) {
                    values ("6101.72, 8966.55, 15638.8, 31132.1, 67112.5", \
                        "6098.63, 8965.22, 15639.3, 31134.8, 67111.8", \
                        "6093.89, 8964.96, 15637.6, 31135.9, 67106", \
                        "6076.2, 8947.03, 15635.7, 31135.9, 67112.4", \
                        "8598.38, 10561.8, 16076.5, 31140.1, 67117.7");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("10522.5, 12937.4, 18584.3, 31761.5, 62424.4", \
                        "12694.8, 15115.1, 20774.4, 33974, 64680", \
                        "18036.2, 20454.6, 26122.4, 39314.1, 70044.2", \
                        "31282.2, 33725.9, 39403.2, 52588.7, 83243.7", \
                        "62017.2, 64449, 70117.5, 83284.3, 113960");
                }
                rise_transition (hadra_delay) {
                    values ("6330.1, 9546.12, 17054.2, 34573.4, 75295.3", \
                        "6327.6, 9545.18, 17054.4, 34567, 75303.4", \
                        "6327.85, 9544.76, 17055, 34573.4, 75284.5", \
                        "6321.39, 9544.46, 17055.1, 34575.2, 75291.7", \
                        "6336.26, 9534.28, 17058.9, 34564, 75301.2");
                }
                cell_fall (hadra_delay) {
                    values ("15452.2, 16332.1, 18172.9, 22331.2, 31858.2", \
                        "17067.1, 17939, 19773.4, 23921, 33470.8", \
                        "21195.9, 22066.3, 23868, 27913.9, 37445", \
                        "31718, 32596.7, 34443.1, 38529.9, 47868.8", \
                        "57403, 58375.1, 60307.7, 64449.5, 73914.4");
                }
                fall_transition (hadra_delay) {
                    values ("3103.62, 4084.72, 6554.16, 12523, 26813.8", \
                        "3099.8, 4078.88, 6561.52, 12520.9, 26821.7", \
                        "3104.18, 4082.62, 6534.87, 12556.5, 26818.5", \
                        "3115.33, 4093.9, 6541.2, 12576.6, 26812.3", \
                        "3751.7, 4599.94, 6872.52, 12727.1, 26788.2");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9229.49, 11660.6, 17331.7, 30560, 61309.5", \
                        "11184.2, 13617.9, 19291.3, 32524.6, 63285.9", \
                        "16042.7, 18478.6, 24142.8, 37322.8, 68081.7", \
                        "27903.7, 30346.3, 36020.4, 49215.4, 79853.8", \
                        "54431.5, 58121.1, 64555.7, 77853.7, 108611");
                }
                rise_transition (hadra_delay) {
                    values ("6066.78, 9270.86, 16755.4, 34229.1, 74915.9", \
                        "6065.97, 9271.41, 16756, 34240.1, 74917.1", \
                        "6069.03, 9271.77, 16756.9, 34237.5, 74917.2", \
                        "6168.55, 9283.62, 16759.4, 34243.1, 74912.8", \
                        "10383.3, 12755.1, 18408.1, 34303.7, 74927");
                }
                cell_fall (hadra_delay) {
                    values ("7226.53, 9510.31, 14716.6, 26649.3, 54137.4", \
                        "9168.1, 11453.7, 16664.2, 28607.3, 56103.6", \
                        "14007.1, 16283.3, 21474.4, 33368.3, 60866.1", \
                        "26187.2, 28401.4, 33548, 45403.8, 72728.2", \
                        "54674.8, 57899.4, 63473.5, 75162.6, 102494");
                }
                fall_transition (hadra_delay) {
                    values ("6096.11, 8965.12, 15642.1, 31134.1, 67111.9", \
                        "6098.7, 8964.77, 15640.6, 31133.1, 67106.8", \
                        "6084.36, 8961.46, 15638.6, 31134.2, 67112.6", \
                        "6515.37, 9079, 15625.2, 31134.7, 67105.5", \
                        "11499.2, 13091.8, 17539.9, 31284.1, 67106.6");
                }
            }
        }
    }
    cell (hadra_xor2_2) {
        area : 17.5168;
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
            capacitance : 0.00224481;
            rise_capacitance : 0.00226285;
            fall_capacitance : 0.00222677;
            max_transition : 75400;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00239995;
            rise_capacitance : 0.00241123;
            fall_capacitance : 0.00238867;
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
                    values ("0.000726336, 0.00073074, 0.000736916, 0.000742686, 0.000739518", \
                        "0.000723146, 0.000727761, 0.000733186, 0.000739512, 0.000737149", \
                        "0.000717292, 0.000721251, 0.000726871, 0.000731553, 0.000731213", \
                        "0.000713379, 0.000714885, 0.000721357, 0.000727106, 0.000726004", \
                        "0.000707413, 0.000711073, 0.000713961, 0.000720597, 0.000721431");
                }
                fall_power (hadra_energy) {
                    values ("0.00113907, 0.00114383, 0.00114989, 0.00115619, 0.00116186", \
                        "0.0011376, 0.00114252, 0.00114813, 0.0011545, 0.00116039", \
                        "0.00113523, 0.00113972, 0.00114544, 0.00115103, 0.00115634", \
                        "0.00113206, 0.00113627, 0.00114094, 0.00114597, 0.00114999", \
                        "0.00112859, 0.00113131, 0.00113496, 0.0011399, 0.00114427");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00169942, 0.00170269, 0.00170658, 0.00171121, 0.00170089", \
                        "0.00169465, 0.00169853, 0.00170113, 0.00170512, 0.0016971", \
                        "0.00168899, 0.00169252, 0.00169553, 0.00169619, 0.00168882", \
                        "0.00168507, 0.00168873, 0.00169038, 0.00169162, 0.00168437", \
                        "0.00167941, 0.00168247, 0.00168747, 0.00169267, 0.00168818");
                }
                fall_power (hadra_energy) {
                    values ("0.00104455, 0.00104787, 0.00105388, 0.00106138, 0.00106998", \
                        "0.00104555, 0.00104851, 0.00105433, 0.00106178, 0.00107033", \
                        "0.0010429, 0.00104511, 0.00105072, 0.001058, 0.00106639", \
                        "0.0010334, 0.00103659, 0.00104135, 0.00104864, 0.0010549", \
                        "0.00102123, 0.00102625, 0.00103267, 0.00103958, 0.00104707");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000597232, 0.000600676, 0.000606875, 0.000612337, 0.00061062", \
                        "0.000593756, 0.000596791, 0.00060321, 0.00060829, 0.000607435", \
                        "0.00058698, 0.000591193, 0.00059566, 0.000599021, 0.000600307", \
                        "0.000581953, 0.000583102, 0.000587504, 0.000592959, 0.000593441", \
                        "0.000573957, 0.000576942, 0.000582577, 0.000586688, 0.000587539");
                }
                fall_power (hadra_energy) {
                    values ("0.00116931, 0.00117425, 0.0011803, 0.00118648, 0.00119178", \
                        "0.0011667, 0.00117192, 0.00117722, 0.0011834, 0.00118902", \
                        "0.00116404, 0.00116821, 0.00117322, 0.0011772, 0.00118202", \
                        "0.00116108, 0.0011634, 0.00116762, 0.00117185, 0.00117566", \
                        "0.00115311, 0.00115628, 0.0011602, 0.0011647, 0.00116951");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00176376, 0.0017676, 0.00177112, 0.00177731, 0.00177077", \
                        "0.00175628, 0.00176013, 0.00176369, 0.00176902, 0.00176405", \
                        "0.00174569, 0.00174969, 0.00175308, 0.00175538, 0.00175048", \
                        "0.00173708, 0.00174042, 0.00174428, 0.00174522, 0.00174018", \
                        "0.00172594, 0.00172941, 0.00173601, 0.0017392, 0.00173491");
                }
                fall_power (hadra_energy) {
                    values ("0.001063, 0.00106665, 0.00107296, 0.00108052, 0.00108911", \
                        "0.00105575, 0.0010598, 0.00106588, 0.00107323, 0.00108183", \
                        "0.00104243, 0.00104621, 0.00105249, 0.00105818, 0.00106738", \
                        "0.00103228, 0.00103564, 0.00104095, 0.00104775, 0.00105438", \
                        "0.00101763, 0.00102155, 0.00102709, 0.00103379, 0.00104056");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("18647.6, 19512, 21056.9, 24048.2, 30683.5", \
                        "20597.3, 21464.3, 23009.2, 25999, 32639.3", \
                        "25415.7, 26283.2, 27817, 30782.8, 37411", \
                        "37517, 38369.2, 39907.9, 42878.2, 49451.3", \
                        "67507.8, 68365.7, 69903.3, 72886.8, 79498.8");
                }
                rise_transition (hadra_delay) {
                    values ("3637.93, 4169.02, 5552.09, 9359.69, 19122", \
                        "3632.91, 4158.05, 5552.36, 9361, 19119.8", \
                        "3627.58, 4166.08, 5549.15, 9361.62, 19121.4", \
                        "3619.69, 4155.12, 5554.3, 9361.31, 19125.3", \
                        "3614.24, 4145.22, 5551.5, 9354.68, 19117");
                }
                cell_fall (hadra_delay) {
                    values ("21789.2, 22513, 23805.4, 26187.8, 31123.4", \
                        "23752, 24478.2, 25765.5, 28145, 33089.1", \
                        "28575.8, 29299.1, 30582.5, 32944.9, 37865.8", \
                        "40270.4, 40986.1, 42269.8, 44636.5, 49519.9", \
                        "68530.5, 69232.8, 70511.4, 72887.5, 77795.9");
                }
                fall_transition (hadra_delay) {
                    values ("3104.72, 3593.2, 4720.02, 7466.99, 14338.5", \
                        "3103.82, 3587.85, 4720.09, 7465.46, 14335", \
                        "3100.35, 3587.41, 4714.63, 7467.92, 14321.2", \
                        "3100.6, 3588.86, 4721.32, 7468.66, 14318.2", \
                        "3109.2, 3594.46, 4725.38, 7471.58, 14319.2");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("25644.7, 26487.1, 28003.6, 30977.6, 37569.1", \
                        "27568.5, 28409.5, 29921.6, 32890.7, 39487", \
                        "32336.8, 33181.3, 34681.6, 37630.9, 44210.1", \
                        "44215, 45053.1, 46558.5, 49510.9, 56058", \
                        "70961.3, 71813.8, 73304.6, 76254.4, 82815.2");
                }
                rise_transition (hadra_delay) {
                    values ("3490.8, 4040.37, 5448.49, 9266.83, 19002", \
                        "3493.5, 4034.5, 5443.62, 9266.36, 19001.4", \
                        "3488.36, 4035.69, 5443.9, 9264.08, 19003.9", \
                        "3481.47, 4034.54, 5443.86, 9265.55, 19008.8", \
                        "3484.05, 4038.2, 5447.6, 9264.52, 19009.2");
                }
                cell_fall (hadra_delay) {
                    values ("23017.7, 23509.2, 24521.8, 26658.2, 31495.9", \
                        "25221, 25709.2, 26714.8, 28854.6, 33688.9", \
                        "30557.7, 31037.9, 32035.3, 34161.8, 38996.7", \
                        "43461.8, 43961.2, 44944.5, 47077, 51860", \
                        "74816.5, 75332.1, 76348, 78472.9, 83291.6");
                }
                fall_transition (hadra_delay) {
                    values ("2084.98, 2565.57, 3745.25, 6680.79, 13802.7", \
                        "2082.88, 2562.01, 3744.22, 6680.39, 13786.9", \
                        "2081.66, 2559.16, 3745.77, 6680.82, 13783.7", \
                        "2077.02, 2559.59, 3735.15, 6680.92, 13784.6", \
                        "2078.65, 2553.74, 3736.68, 6678.56, 13775.5");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("17602.5, 18457.9, 19975.5, 22933.5, 29519.5", \
                        "19579.5, 20429.2, 21948, 24903.7, 31496.8", \
                        "24393, 25240.3, 26748.6, 29678.9, 36261.9", \
                        "36488.1, 37319.9, 38834.1, 41770, 48295.4", \
                        "66476.7, 67326.1, 68850.9, 71799.8, 78362.3");
                }
                rise_transition (hadra_delay) {
                    values ("3571.21, 4095.79, 5474.27, 9265.16, 19012.6", \
                        "3571.92, 4090.82, 5475.28, 9265.99, 19011.4", \
                        "3567.18, 4078.38, 5470.45, 9268.8, 19009.8", \
                        "3548.56, 4086.79, 5480.4, 9268.05, 19011.1", \
                        "3580.7, 4101.61, 5499.04, 9276.09, 19013");
                }
                cell_fall (hadra_delay) {
                    values ("20178.2, 20901.7, 22194.8, 24575.9, 29506.3", \
                        "21798.2, 22521.3, 23805, 26177.5, 31124.6", \
                        "25919.6, 26632.5, 27905.9, 30250.8, 35146.4", \
                        "36340.3, 37045.3, 38325.4, 40685.1, 45577", \
                        "62722.1, 63460.9, 64765.5, 67144.7, 72063");
                }
                fall_transition (hadra_delay) {
                    values ("3132.29, 3612.65, 4727.42, 7469.66, 14327.3", \
                        "3143.77, 3605.13, 4725.73, 7470.53, 14316.2", \
                        "3143.04, 3617.35, 4726.06, 7469.1, 14334.8", \
                        "3153.03, 3629.17, 4734.32, 7471.49, 14325.7", \
                        "3414.24, 3792.85, 4852.58, 7522.23, 14347");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("26497.7, 27356.6, 28894.4, 31903.9, 38554.4", \
                        "28401.5, 29258.6, 30792.2, 33795.4, 40448", \
                        "33144.3, 34006, 35528.5, 38508.3, 45133.1", \
                        "45006.7, 45859.6, 47389.9, 50372.8, 56963.5", \
                        "71530, 72398.9, 73920.3, 76900.9, 83503.7");
                }
                rise_transition (hadra_delay) {
                    values ("3569.02, 4118.9, 5533.97, 9359.27, 19115.5", \
                        "3567.04, 4116.45, 5529.92, 9360.26, 19115.3", \
                        "3562.29, 4115.35, 5527.76, 9360.32, 19117.1", \
                        "3559.17, 4113.51, 5526.73, 9357.75, 19122.9", \
                        "3569.85, 4119.98, 5538.01, 9361.07, 19125.4");
                }
                cell_fall (hadra_delay) {
                    values ("22749.7, 23247.2, 24263.1, 26404.5, 31239.4", \
                        "24645.7, 25148.6, 26157.4, 28298.9, 33140.7", \
                        "29416.3, 29917.2, 30922.6, 33034.4, 37862.7", \
                        "41548.3, 42047.4, 43047.3, 45172.6, 49950.5", \
                        "71461.5, 71962.8, 72970, 75101, 79926.8");
                }
                fall_transition (hadra_delay) {
                    values ("2088.64, 2568.9, 3748.65, 6680.12, 13810.5", \
                        "2089.32, 2565.33, 3748.2, 6679.55, 13809.7", \
                        "2090.54, 2566.36, 3748.91, 6678.53, 13785.1", \
                        "2085.7, 2561.14, 3743.13, 6680.51, 13788.5", \
                        "2087.35, 2565.53, 3738.19, 6679.86, 13784.1");
                }
            }
        }
    }
}
