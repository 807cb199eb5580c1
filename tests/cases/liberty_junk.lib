/* stand-in library with a word of junk after the area */
library (liberty_base) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 20, 40");
        index_2 ("0.001, 0.004, 0.016");
    }
    cell (stand_in) {
        area : 12.512 junk;
        pin (A) {
            direction : input;
            capacitance : 0.0024;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_3x3) {
                    values ("100, 110, 150", "105, 120, 160", "115, 130, 170");
                }
                cell_fall (delay_3x3) {
                    values ("90, 100, 140", "95, 110, 150", "105, 120, 160");
                }
            }
        }
    }
}
