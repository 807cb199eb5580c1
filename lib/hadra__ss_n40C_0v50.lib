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
            capacitance : 0.00263416;
            rise_capacitance : 0.00263346;
            fall_capacitance : 0.00263486;
            max_transition : 75400;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00270209;
            rise_capacitance : 0.00269569;
            fall_capacitance : 0.00270849;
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
                    values ("0.000360861, 0.000363204, 0.00036806, 0.000373243, 0.000378608", \
                        "0.000356657, 0.000358475, 0.000362669, 0.000368605, 0.000374452", \
                        "0.000352161, 0.000354224, 0.000358214, 0.000362003, 0.000366685", \
                        "0.000346061, 0.00034857, 0.000353243, 0.000358785, 0.000363731", \
                        "0.000339409, 0.00034202, 0.000348306, 0.000354022, 0.000360564");
                }
                fall_power (hadra_energy) {
                    values ("0.00100936, 0.00101116, 0.00101357, 0.00101333, 0.0010103", \
                        "0.00100767, 0.00100978, 0.00101253, 0.00101249, 0.00100943", \
                        "0.00100544, 0.00100734, 0.00100975, 0.00101037, 0.00100801", \
                        "0.00100179, 0.00100355, 0.00100638, 0.00100825, 0.00100645", \
                        "0.000996561, 0.000998297, 0.00100112, 0.00100407, 0.00100582");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00072881, 0.000729929, 0.000732732, 0.000736621, 0.000741273", \
                        "0.000727924, 0.000729503, 0.000732697, 0.00073589, 0.00074012", \
                        "0.000726935, 0.000728571, 0.000732161, 0.00073605, 0.000740055", \
                        "0.000724641, 0.000726195, 0.000730012, 0.000734431, 0.00073787", \
                        "0.000722484, 0.000723909, 0.000728157, 0.000733389, 0.000738062");
                }
                fall_power (hadra_energy) {
                    values ("-1.28855e-05, -1.03215e-05, -1.25561e-06, 1.00488e-05, 2.31293e-05", \
                        "-1.43098e-05, -1.18533e-05, -2.75466e-06, 9.25141e-06, 2.25596e-05", \
                        "-1.70516e-05, -1.40347e-05, -4.45657e-06, 7.79184e-06, 2.16599e-05", \
                        "-2.0145e-05, -1.70108e-05, -7.03952e-06, 5.83548e-06, 2.01915e-05", \
                        "-2.45279e-05, -2.1279e-05, -1.04063e-05, 3.14693e-06, 1.82389e-05");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000318728, 0.000317348, 0.000316261, 0.000312891, 0.000307045", \
                        "0.00031321, 0.000311819, 0.000311175, 0.000310324, 0.000307244", \
                        "0.000307507, 0.000307169, 0.000306886, 0.000304077, 0.000301156", \
                        "0.000298744, 0.000299669, 0.000301103, 0.000301439, 0.00029976", \
                        "0.000288741, 0.000290097, 0.000293903, 0.000296161, 0.000296934");
                }
                fall_power (hadra_energy) {
                    values ("0.00102738, 0.00102793, 0.00102557, 0.00101687, 0.00100588", \
                        "0.0010241, 0.00102523, 0.00102454, 0.00101756, 0.00100605", \
                        "0.00101817, 0.00101928, 0.00101976, 0.00101709, 0.00100833", \
                        "0.00100947, 0.00101108, 0.00101258, 0.0010126, 0.00100912", \
                        "0.00100088, 0.00100228, 0.00100399, 0.00100588, 0.00100694");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.000716788, 0.000718654, 0.000722804, 0.000728228, 0.000734255", \
                        "0.00071492, 0.000717494, 0.000722325, 0.000727376, 0.000733285", \
                        "0.000712921, 0.000715625, 0.000721064, 0.000726943, 0.000732657", \
                        "0.000709679, 0.000712161, 0.000717852, 0.000724533, 0.000730189", \
                        "0.000706327, 0.000708661, 0.000714841, 0.000722308, 0.000729338");
                }
                fall_power (hadra_energy) {
                    values ("8.56143e-06, 1.15591e-05, 2.09938e-05, 3.26333e-05, 4.57952e-05", \
                        "5.6939e-06, 8.82799e-06, 1.86205e-05, 3.13741e-05, 4.51145e-05", \
                        "1.31956e-06, 5.12613e-06, 1.5769e-05, 2.89874e-05, 4.36772e-05", \
                        "-4.09477e-06, -1.80811e-07, 1.1124e-05, 2.57198e-05, 4.14366e-05", \
                        "-1.01732e-05, -6.38913e-06, 5.4393e-06, 2.05702e-05, 3.75935e-05");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("10392.8, 12834.5, 18512.7, 31736.3, 62483.8", \
                        "12582.6, 15019.9, 20694.5, 33919.2, 64671.4", \
                        "17958.8, 20396.6, 26069, 39284.2, 70017.9", \
                        "31233.5, 33673.3, 39349.8, 52568.8, 83320", \
                        "62371.6, 64778.7, 70441.5, 83641.3, 114377");
                }
                rise_transition (hadra_delay) {
                    values ("6061.18, 9272.37, 16758.8, 34228.9, 74893.1", \
                        "6061.12, 9272.43, 16758.9, 34228.9, 74892.7", \
                        "6060.15, 9271.95, 16758.8, 34229.1, 74892.4", \
                        "6056.78, 9270.33, 16757.5, 34227.9, 74893.1", \
                        "6062.52, 9254.87, 16752.3, 34225.5, 74891.7");
                }
                cell_fall (hadra_delay) {
                    values ("16743.5, 17627.3, 19486.5, 23639.4, 33199.5", \
                        "18733.3, 19616.2, 21475, 25617.8, 35159.2", \
                        "23569.7, 24452.1, 26310.2, 30463.2, 39981.5", \
                        "35226.7, 36108.6, 37973.2, 42138.4, 51671.8", \
                        "63104.2, 64003.2, 65878.6, 70044.5, 79607.7");
                }
                fall_transition (hadra_delay) {
                    values ("3052.47, 4061.01, 6520.75, 12529.6, 26776.5", \
                        "3054.12, 4061.16, 6520.56, 12528.6, 26780.3", \
                        "3057.87, 4061.04, 6521.87, 12531.3, 26779.8", \
                        "3062.33, 4062.57, 6521.23, 12532.5, 26780.1", \
                        "3169.36, 4140.14, 6558.21, 12548.9, 26781.8");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9537.85, 11996, 17702.7, 30966.1, 61771.9", \
                        "11530.6, 13990.4, 19697.4, 32951.5, 63741.8", \
                        "16410, 18873.6, 24588.2, 37845.8, 68615.8", \
                        "28276.8, 30745.6, 36468.4, 49740.2, 80530.6", \
                        "55172.2, 58715.6, 65026.3, 78393.4, 109241");
                }
                rise_transition (hadra_delay) {
                    values ("6325.76, 9543.51, 17054, 34561.2, 75275.2", \
                        "6325.58, 9543.44, 17054, 34561.4, 75275.5", \
                        "6325.64, 9543.12, 17054.2, 34561.8, 75275", \
                        "6377.92, 9546.16, 17054.5, 34561.2, 75275.6", \
                        "10301, 12690, 18501.9, 34605.1, 75274.9");
                }
                cell_fall (hadra_delay) {
                    values ("7697.07, 9976.41, 15179.2, 27105.9, 54586.5", \
                        "9903.32, 12183.4, 17386, 29309.9, 56788.5", \
                        "15251.8, 17534.4, 22740.4, 34660.9, 62120.1", \
                        "28214.2, 30490, 35697.8, 47622.6, 75091.6", \
                        "59482.5, 62155.7, 67355.8, 79302.9, 106796");
                }
                fall_transition (hadra_delay) {
                    values ("6086.45, 8961.54, 15635.6, 31129.9, 67077", \
                        "6086.57, 8961.8, 15636.3, 31130, 67076.8", \
                        "6086.9, 8961.8, 15636.2, 31130.1, 67076.6", \
                        "6048.07, 8943.08, 15635.7, 31129.6, 67076.9", \
                        "8568.19, 10533.5, 16062.7, 31125.9, 67075.4");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("10504.6, 12930.5, 18580.3, 31749.8, 62413.4", \
                        "12696.5, 15125, 20784.2, 33978.3, 64677.8", \
                        "18082.4, 20522.6, 26187.7, 39374.7, 70071.5", \
                        "31325.8, 33778.1, 39463.2, 52673.6, 83399.7", \
                        "62042.8, 64477.1, 70167.2, 83382.9, 114105");
                }
                rise_transition (hadra_delay) {
                    values ("6321.94, 9543.61, 17054.2, 34561.6, 75275.7", \
                        "6322.05, 9543.71, 17054.2, 34562.1, 75275.4", \
                        "6322.03, 9543.77, 17054.4, 34561.8, 75275.2", \
                        "6321.08, 9544.1, 17054.4, 34561.6, 75275.8", \
                        "6317.53, 9532.44, 17054.3, 34562.1, 75275.6");
                }
                cell_fall (hadra_delay) {
                    values ("15456.3, 16331.9, 18171.8, 22300.3, 31818.5", \
                        "17111.4, 17988.5, 19833.7, 23952.6, 33429", \
                        "21221.1, 22099, 23955.2, 28097.3, 37582.3", \
                        "31710.8, 32592.2, 34456.9, 38612.9, 48162.1", \
                        "57395.8, 58367.8, 60316.5, 64512.4, 74034");
                }
                fall_transition (hadra_delay) {
                    values ("3056.53, 4059.07, 6524.13, 12534.7, 26777.8", \
                        "3057.69, 4061.14, 6523.64, 12536.4, 26781.1", \
                        "3064.54, 4064.15, 6524.04, 12534.6, 26780.1", \
                        "3075.9, 4072.44, 6527.22, 12530, 26782.7", \
                        "3632.14, 4532.91, 6841.93, 12666, 26809");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("9223.55, 11657.5, 17327.4, 30545.9, 61299.3", \
                        "11204.7, 13643.7, 19317.9, 32531.6, 63274", \
                        "16069.7, 18513.6, 24197.9, 37418.6, 68144.8", \
                        "27920.4, 30369.5, 36062.8, 49299.2, 80049.3", \
                        "54446.3, 58137.4, 64584.1, 77927.4, 108738");
                }
                rise_transition (hadra_delay) {
                    values ("6068.43, 9269.89, 16756.3, 34227.4, 74892.6", \
                        "6068.44, 9269.99, 16756.7, 34227.4, 74891.9", \
                        "6069.23, 9270.57, 16756.8, 34227.4, 74893", \
                        "6163.68, 9282.36, 16758.2, 34228.9, 74893", \
                        "10359.8, 12742.5, 18385.4, 34294, 74895.3");
                }
                cell_fall (hadra_delay) {
                    values ("7222.45, 9505.61, 14711.2, 26641, 54124.1", \
                        "9195.34, 11482.4, 16689, 28612.6, 56088.8", \
                        "14056.2, 16345.6, 21561.1, 33482.4, 60921.5", \
                        "26209.5, 28431.8, 33611, 45538.7, 72993.8", \
                        "54699.4, 57922, 63506.7, 75247.1, 102652");
                }
                fall_transition (hadra_delay) {
                    values ("6085.61, 8961.4, 15635.7, 31129.9, 67075.5", \
                        "6085.7, 8961.58, 15635.7, 31129.9, 67076.3", \
                        "6076.69, 8959.92, 15635.7, 31130.6, 67076.9", \
                        "6468.42, 9055.53, 15624.8, 31130.3, 67075.9", \
                        "11453.6, 13047.3, 17511.1, 31270, 67076.8");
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
            capacitance : 0.00224749;
            rise_capacitance : 0.00226647;
            fall_capacitance : 0.00222851;
            max_transition : 75400;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00240274;
            rise_capacitance : 0.00241563;
            fall_capacitance : 0.00238986;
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
                    values ("0.000727407, 0.000732598, 0.000737368, 0.000742623, 0.000748816", \
                        "0.00072516, 0.000730549, 0.000734422, 0.000740016, 0.000746402", \
                        "0.00072224, 0.000725906, 0.000730693, 0.000736189, 0.000741886", \
                        "0.000716412, 0.000718785, 0.000724378, 0.00073013, 0.000736391", \
                        "0.000709377, 0.000712744, 0.000716288, 0.000722938, 0.000727906");
                }
                fall_power (hadra_energy) {
                    values ("0.00114136, 0.00114504, 0.00115027, 0.00115651, 0.00116233", \
                        "0.00114038, 0.00114388, 0.0011492, 0.00115538, 0.00116108", \
                        "0.00113821, 0.00114162, 0.00114692, 0.00115291, 0.00115835", \
                        "0.00113546, 0.0011387, 0.00114349, 0.00114872, 0.00115388", \
                        "0.00112942, 0.00113225, 0.00113608, 0.00114124, 0.00114667");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (hadra_energy) {
                    values ("0.00170165, 0.00170394, 0.00170863, 0.00171566, 0.00172222", \
                        "0.00169968, 0.00170167, 0.0017064, 0.00171316, 0.00171925", \
                        "0.00169522, 0.00169811, 0.00170186, 0.00170882, 0.00171499", \
                        "0.00168818, 0.00169037, 0.00169548, 0.00170218, 0.0017089", \
                        "0.00168094, 0.00168384, 0.00168922, 0.0016958, 0.00170191");
                }
                fall_power (hadra_energy) {
                    values ("0.00104214, 0.00104665, 0.00105292, 0.00106032, 0.00106975", \
                        "0.001042, 0.00104655, 0.00105283, 0.00106046, 0.00107021", \
                        "0.00104004, 0.00104329, 0.00105023, 0.00105779, 0.0010669", \
                        "0.00103341, 0.0010379, 0.00104322, 0.00105115, 0.00105867", \
                        "0.00102442, 0.00102848, 0.00103424, 0.00104163, 0.00104944");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power (hadra_energy) {
                    values ("0.000597274, 0.000600339, 0.00060719, 0.00061239, 0.000616796", \
                        "0.000594382, 0.000597807, 0.000604313, 0.000608868, 0.000613732", \
                        "0.000590684, 0.000595568, 0.000599217, 0.000603897, 0.000608123", \
                        "0.000584056, 0.000586681, 0.000590322, 0.000596369, 0.00060172", \
                        "0.000575992, 0.000579463, 0.000585232, 0.000589629, 0.000593059");
                }
                fall_power (hadra_energy) {
                    values ("0.00117159, 0.00117544, 0.00118054, 0.00118671, 0.00119211", \
                        "0.00117021, 0.00117381, 0.0011789, 0.00118475, 0.00118984", \
                        "0.00116729, 0.00117088, 0.00117561, 0.00118093, 0.00118573", \
                        "0.00116226, 0.00116516, 0.00116926, 0.00117407, 0.00117886", \
                        "0.00115456, 0.00115731, 0.00116116, 0.00116579, 0.00117107");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power (hadra_energy) {
                    values ("0.00176627, 0.0017693, 0.00177365, 0.00178138, 0.0017894", \
                        "0.00176113, 0.00176388, 0.00176831, 0.00177562, 0.00178349", \
                        "0.00175229, 0.00175501, 0.00175974, 0.00176688, 0.0017745", \
                        "0.00174093, 0.0017443, 0.00174918, 0.00175542, 0.00176397", \
                        "0.00172793, 0.00173124, 0.00173803, 0.00174363, 0.00175158");
                }
                fall_power (hadra_energy) {
                    values ("0.00106162, 0.00106612, 0.00107224, 0.00107955, 0.00108882", \
                        "0.00105488, 0.00105946, 0.00106537, 0.0010727, 0.00108213", \
                        "0.00104443, 0.00104838, 0.00105467, 0.0010619, 0.00107078", \
                        "0.00103184, 0.00103544, 0.00104183, 0.0010494, 0.00105901", \
                        "0.00101761, 0.0010218, 0.00102776, 0.00103537, 0.00104427");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("18654.7, 19510.1, 21047.5, 24037.2, 30675.5", \
                        "20640.4, 21495.3, 23030.8, 26019.8, 32650", \
                        "25511.5, 26365.9, 27900.9, 30888.2, 37514", \
                        "37568.1, 38423.6, 39960.1, 42949.8, 49582.2", \
                        "67541.3, 68394.6, 69931.6, 72923.1, 79550.2");
                }
                rise_transition (hadra_delay) {
                    values ("3564.41, 4120.73, 5530.26, 9353.3, 19128.6", \
                        "3563.66, 4120.69, 5531.9, 9355.79, 19127.5", \
                        "3564.27, 4120.88, 5532.51, 9355.3, 19128.4", \
                        "3570.41, 4127.05, 5536.8, 9355.8, 19128.8", \
                        "3592.01, 4137.89, 5538.84, 9351.61, 19121.3");
                }
                cell_fall (hadra_delay) {
                    values ("21803.2, 22517.4, 23799.4, 26176.8, 31115.3", \
                        "23795.8, 24510.2, 25791.5, 28169, 33101.4", \
                        "28638.3, 29352.5, 30634.2, 33010.5, 37940.9", \
                        "40322.9, 41035, 42318.2, 44696.4, 49629.5", \
                        "68542.5, 69254.7, 70535.9, 72920.7, 77858.1");
                }
                fall_transition (hadra_delay) {
                    values ("3077.37, 3573.48, 4706.39, 7466.13, 14320.9", \
                        "3078.34, 3572.96, 4708.04, 7465.25, 14320.2", \
                        "3077.99, 3572.74, 4708.1, 7466.14, 14321.1", \
                        "3080.19, 3574.49, 4711.02, 7468.41, 14320.2", \
                        "3098.8, 3591.76, 4719.15, 7472.69, 14320.8");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("25668.1, 26505.7, 28019.4, 30982.3, 37566.2", \
                        "27628.1, 28465.9, 29977.3, 32940.6, 39516.1", \
                        "32414.7, 33252.5, 34762.4, 37728.4, 44302.1", \
                        "44250.8, 45090.5, 46601.2, 49563.1, 56150", \
                        "70961.8, 71805.1, 73319.1, 76283.1, 82880.5");
                }
                rise_transition (hadra_delay) {
                    values ("3479.7, 4031.52, 5442.04, 9262.25, 19014.3", \
                        "3479.78, 4029.85, 5441.56, 9261.03, 19014.7", \
                        "3478.5, 4030.46, 5440.75, 9261.45, 19014.2", \
                        "3476.41, 4032.11, 5440.94, 9261.25, 19014.7", \
                        "3479.82, 4036.15, 5443.26, 9262.02, 19014.6");
                }
                cell_fall (hadra_delay) {
                    values ("22955.4, 23470.1, 24486.3, 26627.8, 31478.4", \
                        "25166.3, 25679.2, 26696.6, 28839.8, 33686.9", \
                        "30530.5, 31034.3, 32054.5, 34200, 39038.7", \
                        "43464.8, 43981.4, 44986.9, 47136.7, 51972.1", \
                        "74859.1, 75369.8, 76384.1, 78524.4, 83367.9");
                }
                fall_transition (hadra_delay) {
                    values ("2082.17, 2561.04, 3739.17, 6678.09, 13790.2", \
                        "2080.56, 2562.36, 3737.26, 6677.9, 13790.5", \
                        "2081.22, 2555.18, 3737.54, 6679.87, 13788.2", \
                        "2079.05, 2557.77, 3732.97, 6678.11, 13789.3", \
                        "2080.34, 2555.38, 3735.15, 6678.26, 13787.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("17611.8, 18451, 19964.6, 22923, 29511.9", \
                        "19616.6, 20454.9, 21966.5, 24922, 31504.5", \
                        "24483.9, 25321.3, 26832.3, 29787.2, 36363.1", \
                        "36532.3, 37371.3, 38884.2, 41840.6, 48425", \
                        "66510.3, 67354.9, 68875.2, 71836.5, 78420.1");
                }
                rise_transition (hadra_delay) {
                    values ("3484.24, 4040.04, 5447.78, 9262.82, 19014.3", \
                        "3483.97, 4039.86, 5446.9, 9261.24, 19013.6", \
                        "3485.31, 4040.3, 5448.71, 9263.4, 19014.4", \
                        "3495.91, 4051.32, 5456.33, 9266.13, 19015", \
                        "3550.89, 4089.52, 5479.52, 9273.92, 19016.7");
                }
                cell_fall (hadra_delay) {
                    values ("20198, 20910.9, 22191.9, 24567.9, 29501.5", \
                        "21872.6, 22585.6, 23865.7, 26239.5, 31163.1", \
                        "25989.8, 26703, 27983.8, 30359.3, 35288.2", \
                        "36359.8, 37073.2, 38354.3, 40732.2, 45664.7", \
                        "62727.5, 63467.3, 64772, 67160.9, 72098.4");
                }
                fall_transition (hadra_delay) {
                    values ("3081.29, 3575.77, 4708.89, 7464.68, 14319.4", \
                        "3080.05, 3576.35, 4709.5, 7465.39, 14318.4", \
                        "3081.57, 3576.17, 4707.08, 7466.92, 14317.5", \
                        "3091.46, 3587.53, 4714.66, 7470.83, 14319.6", \
                        "3323.19, 3757.69, 4816.23, 7510.92, 14330.2");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (hadra_delay) {
                    values ("26521.9, 27375.2, 28912.2, 31908.8, 38540.8", \
                        "28461.2, 29316, 30850.9, 33848.8, 40471.8", \
                        "33226.3, 34080.8, 35614.9, 38613.8, 45235.4", \
                        "45041.9, 45897.7, 47434.1, 50427.8, 57061.7", \
                        "71520.2, 72382.7, 73926.6, 76923.8, 83572.4");
                }
                rise_transition (hadra_delay) {
                    values ("3559.28, 4114.24, 5524.64, 9356.16, 19127.4", \
                        "3559.16, 4113.58, 5525.05, 9354.22, 19128.5", \
                        "3558.2, 4112.56, 5524.19, 9354.59, 19127.8", \
                        "3556.62, 4112.21, 5524.91, 9355.7, 19127", \
                        "3566.88, 4120.06, 5533.92, 9360.12, 19131.1");
                }
                cell_fall (hadra_delay) {
                    values ("22706, 23221, 24234.8, 26377.1, 31222.8", \
                        "24638.7, 25153.1, 26166.7, 28305.8, 33146.3", \
                        "29454.8, 29966.9, 30984.6, 33123.6, 37960.7", \
                        "41539.1, 42047.7, 43066.1, 45214.6, 50060.7", \
                        "71450.4, 71967, 72981.5, 75125.4, 79973.8");
                }
                fall_transition (hadra_delay) {
                    values ("2082.99, 2560.51, 3735.66, 6679.43, 13789.4", \
                        "2084.25, 2561.44, 3739.12, 6678.73, 13790.2", \
                        "2081.11, 2563.13, 3737.83, 6678.43, 13789.7", \
                        "2084.83, 2558.98, 3737.82, 6677.8, 13790", \
                        "2087.63, 2566.66, 3735.94, 6679.75, 13787.9");
                }
            }
        }
    }
}
