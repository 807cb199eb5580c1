/* Stand-in Liberty for the supply bench tests at ss, -40 C, 0.5 V
 * Its delays are placeholders of the size that the drive bench measured,
 * until the characteriser writes build/lib. */
library (hadra__ss_n40C_0v50) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_temperature : -40.0;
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
        index_1 ("100, 300, 1000, 3000, 10000");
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
                    values ("1.195e+04, 1.38e+04, 1.749e+04, 2.488e+04, 3.966e+04", \
                        "1.2e+04, 1.385e+04, 1.754e+04, 2.493e+04, 3.971e+04", \
                        "1.218e+04, 1.402e+04, 1.772e+04, 2.511e+04, 3.988e+04", \
                        "1.268e+04, 1.452e+04, 1.822e+04, 2.561e+04, 4.038e+04", \
                        "1.443e+04, 1.627e+04, 1.997e+04, 2.736e+04, 4.213e+04");
                }
                cell_fall (delay_5x5) {
                    values ("1.112e+04, 1.283e+04, 1.627e+04, 2.314e+04, 3.688e+04", \
                        "1.116e+04, 1.288e+04, 1.631e+04, 2.319e+04, 3.693e+04", \
                        "1.132e+04, 1.304e+04, 1.648e+04, 2.335e+04, 3.709e+04", \
                        "1.179e+04, 1.351e+04, 1.694e+04, 2.381e+04, 3.756e+04", \
                        "1.342e+04, 1.513e+04, 1.857e+04, 2.544e+04, 3.918e+04");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("1.159e+04, 1.339e+04, 1.697e+04, 2.413e+04, 3.847e+04", \
                        "1.164e+04, 1.343e+04, 1.702e+04, 2.418e+04, 3.852e+04", \
                        "1.181e+04, 1.36e+04, 1.719e+04, 2.435e+04, 3.869e+04", \
                        "1.23e+04, 1.409e+04, 1.767e+04, 2.484e+04, 3.917e+04", \
                        "1.399e+04, 1.579e+04, 1.937e+04, 2.654e+04, 4.087e+04");
                }
                cell_fall (delay_5x5) {
                    values ("1.135e+04, 1.311e+04, 1.662e+04, 2.364e+04, 3.767e+04", \
                        "1.14e+04, 1.316e+04, 1.667e+04, 2.368e+04, 3.772e+04", \
                        "1.157e+04, 1.332e+04, 1.683e+04, 2.385e+04, 3.789e+04", \
                        "1.204e+04, 1.38e+04, 1.731e+04, 2.433e+04, 3.836e+04", \
                        "1.371e+04, 1.546e+04, 1.897e+04, 2.599e+04, 4.003e+04");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_5x5) {
                    values ("1.147e+04, 1.325e+04, 1.679e+04, 2.389e+04, 3.807e+04", \
                        "1.152e+04, 1.33e+04, 1.684e+04, 2.393e+04, 3.812e+04", \
                        "1.169e+04, 1.346e+04, 1.701e+04, 2.41e+04, 3.829e+04", \
                        "1.217e+04, 1.394e+04, 1.749e+04, 2.458e+04, 3.877e+04", \
                        "1.385e+04, 1.562e+04, 1.917e+04, 2.626e+04, 4.045e+04");
                }
                cell_fall (delay_5x5) {
                    values ("1.088e+04, 1.256e+04, 1.592e+04, 2.264e+04, 3.609e+04", \
                        "1.092e+04, 1.26e+04, 1.596e+04, 2.269e+04, 3.613e+04", \
                        "1.108e+04, 1.276e+04, 1.612e+04, 2.285e+04, 3.629e+04", \
                        "1.154e+04, 1.322e+04, 1.658e+04, 2.33e+04, 3.675e+04", \
                        "1.313e+04, 1.481e+04, 1.817e+04, 2.489e+04, 3.834e+04");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("1.183e+04, 1.366e+04, 1.732e+04, 2.463e+04, 3.926e+04", \
                        "1.188e+04, 1.371e+04, 1.737e+04, 2.468e+04, 3.931e+04", \
                        "1.206e+04, 1.388e+04, 1.754e+04, 2.485e+04, 3.948e+04", \
                        "1.255e+04, 1.438e+04, 1.804e+04, 2.535e+04, 3.998e+04", \
                        "1.428e+04, 1.611e+04, 1.977e+04, 2.708e+04, 4.171e+04");
                }
                cell_fall (delay_5x5) {
                    values ("1.123e+04, 1.297e+04, 1.644e+04, 2.339e+04, 3.728e+04", \
                        "1.128e+04, 1.302e+04, 1.649e+04, 2.344e+04, 3.732e+04", \
                        "1.145e+04, 1.318e+04, 1.665e+04, 2.36e+04, 3.749e+04", \
                        "1.192e+04, 1.365e+04, 1.712e+04, 2.407e+04, 3.796e+04", \
                        "1.356e+04, 1.53e+04, 1.877e+04, 2.571e+04, 3.96e+04");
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
                    values ("2.567e+04, 2.608e+04, 2.691e+04, 2.857e+04, 3.189e+04", \
                        "2.572e+04, 2.613e+04, 2.696e+04, 2.862e+04, 3.194e+04", \
                        "2.589e+04, 2.631e+04, 2.714e+04, 2.88e+04, 3.212e+04", \
                        "2.639e+04, 2.681e+04, 2.764e+04, 2.93e+04, 3.262e+04", \
                        "2.814e+04, 2.856e+04, 2.939e+04, 3.105e+04, 3.437e+04");
                }
                cell_fall (delay_5x5) {
                    values ("2.387e+04, 2.426e+04, 2.503e+04, 2.657e+04, 2.966e+04", \
                        "2.392e+04, 2.43e+04, 2.508e+04, 2.662e+04, 2.971e+04", \
                        "2.408e+04, 2.447e+04, 2.524e+04, 2.678e+04, 2.987e+04", \
                        "2.455e+04, 2.493e+04, 2.57e+04, 2.725e+04, 3.033e+04", \
                        "2.617e+04, 2.656e+04, 2.733e+04, 2.887e+04, 3.196e+04");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("2.49e+04, 2.53e+04, 2.611e+04, 2.772e+04, 3.094e+04", \
                        "2.495e+04, 2.535e+04, 2.615e+04, 2.776e+04, 3.098e+04", \
                        "2.512e+04, 2.552e+04, 2.632e+04, 2.793e+04, 3.115e+04", \
                        "2.56e+04, 2.6e+04, 2.681e+04, 2.842e+04, 3.164e+04", \
                        "2.73e+04, 2.77e+04, 2.851e+04, 3.012e+04, 3.334e+04");
                }
                cell_fall (delay_5x5) {
                    values ("2.438e+04, 2.478e+04, 2.557e+04, 2.714e+04, 3.03e+04", \
                        "2.443e+04, 2.483e+04, 2.561e+04, 2.719e+04, 3.035e+04", \
                        "2.46e+04, 2.499e+04, 2.578e+04, 2.736e+04, 3.051e+04", \
                        "2.507e+04, 2.547e+04, 2.626e+04, 2.783e+04, 3.099e+04", \
                        "2.674e+04, 2.713e+04, 2.792e+04, 2.95e+04, 3.265e+04");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_5x5) {
                    values ("2.464e+04, 2.504e+04, 2.584e+04, 2.743e+04, 3.062e+04", \
                        "2.469e+04, 2.509e+04, 2.588e+04, 2.748e+04, 3.067e+04", \
                        "2.486e+04, 2.526e+04, 2.605e+04, 2.765e+04, 3.083e+04", \
                        "2.534e+04, 2.574e+04, 2.653e+04, 2.813e+04, 3.131e+04", \
                        "2.702e+04, 2.742e+04, 2.821e+04, 2.981e+04, 3.299e+04");
                }
                cell_fall (delay_5x5) {
                    values ("2.336e+04, 2.374e+04, 2.449e+04, 2.6e+04, 2.902e+04", \
                        "2.34e+04, 2.378e+04, 2.454e+04, 2.605e+04, 2.907e+04", \
                        "2.356e+04, 2.394e+04, 2.47e+04, 2.621e+04, 2.923e+04", \
                        "2.402e+04, 2.44e+04, 2.515e+04, 2.666e+04, 2.968e+04", \
                        "2.561e+04, 2.599e+04, 2.674e+04, 2.825e+04, 3.127e+04");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_5x5) {
                    values ("2.541e+04, 2.582e+04, 2.664e+04, 2.829e+04, 3.157e+04", \
                        "2.546e+04, 2.587e+04, 2.669e+04, 2.834e+04, 3.162e+04", \
                        "2.563e+04, 2.604e+04, 2.687e+04, 2.851e+04, 3.18e+04", \
                        "2.613e+04, 2.654e+04, 2.736e+04, 2.901e+04, 3.229e+04", \
                        "2.786e+04, 2.827e+04, 2.909e+04, 3.074e+04, 3.402e+04");
                }
                cell_fall (delay_5x5) {
                    values ("2.413e+04, 2.452e+04, 2.53e+04, 2.686e+04, 2.998e+04", \
                        "2.417e+04, 2.457e+04, 2.535e+04, 2.691e+04, 3.003e+04", \
                        "2.434e+04, 2.473e+04, 2.551e+04, 2.707e+04, 3.019e+04", \
                        "2.481e+04, 2.52e+04, 2.598e+04, 2.754e+04, 3.066e+04", \
                        "2.645e+04, 2.684e+04, 2.762e+04, 2.919e+04, 3.231e+04");
                }
            }
        }
    }
}
