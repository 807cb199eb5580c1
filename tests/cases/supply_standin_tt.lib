/* Stand-in Liberty for the supply bench tests at tt, 25 C, 0.5 V
 * Its delays are placeholders of the size that the drive bench measured,
 * until the characteriser writes build/lib. */
library (hadra__tt_025C_0v50) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 0.5;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template (delay_5x5) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 30, 100, 300, 1000");
        index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
    }
    cell (hadra_xor2_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0012;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0012;
        }
        pin (X) {
            direction : output;
            function : "(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_5x5) {
                    values ("130.1, 145.7, 176.9, 239.3, 364.1", \
                        "135.1, 150.7, 181.9, 244.3, 369.1", \
                        "152.6, 168.2, 199.4, 261.8, 386.6", \
                        "202.6, 218.2, 249.4, 311.8, 436.6", \
                        "377.6, 393.2, 424.4, 486.8, 611.6");
                }
                cell_fall (delay_5x5) {
                    values ("121, 135.5, 164.5, 222.5, 338.6", \
                        "125.6, 140.2, 169.2, 227.2, 343.3", \
                        "141.9, 156.4, 185.4, 243.5, 359.5", \
                        "188.4, 202.9, 231.9, 290, 406", \
                        "351.2, 365.7, 394.7, 452.7, 568.8");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("126.2, 141.3, 171.6, 232.1, 353.2", \
                        "131, 146.2, 176.4, 237, 358", \
                        "148, 163.2, 193.4, 253.9, 375", \
                        "196.5, 211.7, 241.9, 302.4, 423.5", \
                        "366.3, 381.4, 411.7, 472.2, 593.3");
                }
                cell_fall (delay_5x5) {
                    values ("123.6, 138.4, 168.1, 227.3, 345.9", \
                        "128.3, 143.2, 172.8, 232.1, 350.6", \
                        "145, 159.8, 189.4, 248.7, 367.3", \
                        "192.5, 207.3, 236.9, 296.2, 414.8", \
                        "358.7, 373.5, 403.2, 462.5, 581");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_5x5) {
                    values ("124.9, 139.9, 169.8, 229.7, 349.5", \
                        "129.7, 144.7, 174.6, 234.5, 354.3", \
                        "146.5, 161.5, 191.4, 251.3, 371.1", \
                        "194.5, 209.5, 239.4, 299.3, 419.1", \
                        "362.5, 377.5, 407.4, 467.3, 587.1");
                }
                cell_fall (delay_5x5) {
                    values ("118.4, 132.6, 161, 217.8, 331.3", \
                        "122.9, 137.1, 165.5, 222.3, 335.9", \
                        "138.9, 153.1, 181.5, 238.2, 351.8", \
                        "184.4, 198.6, 227, 283.7, 397.3", \
                        "343.6, 357.8, 386.2, 443, 556.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("128.8, 144.2, 175.1, 236.9, 360.5", \
                        "133.7, 149.2, 180.1, 241.9, 365.4", \
                        "151.1, 166.5, 197.4, 259.2, 382.7", \
                        "200.6, 216, 246.9, 308.7, 432.2", \
                        "373.8, 389.3, 420.2, 481.9, 605.5");
                }
                cell_fall (delay_5x5) {
                    values ("122.3, 137, 166.3, 224.9, 342.3", \
                        "127, 141.7, 171, 229.6, 347", \
                        "143.4, 158.1, 187.4, 246.1, 363.4", \
                        "190.4, 205.1, 234.4, 293.1, 410.4", \
                        "354.9, 369.6, 398.9, 457.6, 574.9");
                }
            }
        }
    }
    cell (hadra_xor2_2) {
        pin (A) {
            direction : input;
            capacitance : 0.0012;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0012;
        }
        pin (X) {
            direction : output;
            function : "(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_5x5) {
                    values ("259.4, 263.3, 271.1, 286.7, 317.9", \
                        "264.4, 268.3, 276.1, 291.7, 322.9", \
                        "281.9, 285.8, 293.6, 309.2, 340.4", \
                        "331.9, 335.8, 343.6, 359.2, 390.4", \
                        "506.9, 510.8, 518.6, 534.2, 565.4");
                }
                cell_fall (delay_5x5) {
                    values ("241.2, 244.9, 252.1, 266.6, 295.6", \
                        "245.9, 249.5, 256.8, 271.3, 300.3", \
                        "262.2, 265.8, 273, 287.6, 316.6", \
                        "308.7, 312.3, 319.5, 334.1, 363.1", \
                        "471.4, 475, 482.3, 496.8, 525.8");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("251.6, 255.4, 263, 278.1, 308.4", \
                        "256.5, 260.3, 267.8, 282.9, 313.2", \
                        "273.4, 277.2, 284.8, 299.9, 330.2", \
                        "321.9, 325.7, 333.3, 348.4, 378.7", \
                        "491.7, 495.5, 503, 518.2, 548.4");
                }
                cell_fall (delay_5x5) {
                    values ("246.4, 250.1, 257.5, 272.4, 302", \
                        "251.2, 254.9, 262.3, 277.1, 306.8", \
                        "267.8, 271.5, 278.9, 293.7, 323.4", \
                        "315.3, 319, 326.4, 341.2, 370.9", \
                        "481.6, 485.3, 492.7, 507.5, 537.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_5x5) {
                    values ("249, 252.8, 260.3, 275.2, 305.2", \
                        "253.8, 257.6, 265.1, 280, 310", \
                        "270.6, 274.4, 281.9, 296.8, 326.8", \
                        "318.6, 322.4, 329.9, 344.8, 374.8", \
                        "486.6, 490.4, 497.9, 512.8, 542.8");
                }
                cell_fall (delay_5x5) {
                    values ("236.1, 239.6, 246.7, 260.9, 289.3", \
                        "240.6, 244.2, 251.3, 265.4, 293.8", \
                        "256.5, 260.1, 267.2, 281.4, 309.8", \
                        "302, 305.6, 312.7, 326.9, 355.3", \
                        "461.3, 464.8, 471.9, 486.1, 514.5");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("256.8, 260.7, 268.4, 283.8, 314.7", \
                        "261.8, 265.6, 273.3, 288.8, 319.7", \
                        "279.1, 282.9, 290.7, 306.1, 337", \
                        "328.6, 332.4, 340.2, 355.6, 386.5", \
                        "501.8, 505.7, 513.4, 528.9, 559.7");
                }
                cell_fall (delay_5x5) {
                    values ("243.8, 247.5, 254.8, 269.5, 298.8", \
                        "248.5, 252.2, 259.5, 274.2, 303.5", \
                        "265, 268.7, 276, 290.6, 320", \
                        "312, 315.7, 323, 337.6, 367", \
                        "476.5, 480.2, 487.5, 502.1, 531.5");
                }
            }
        }
    }
}
