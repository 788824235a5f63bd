/* hand-written for the specify tests (tests/cases/specify/README.md): a cell whose
   arcs are split by input state, on a slew index without 0.053 ns */
library ("hu_when_2__tt_025C_1v80") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("del_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("hu_when_2") {
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(A&B)|(!A&!B)";
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : positive_unate;
                cell_rise ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.1, 0.2", \
                        "0.2, 0.3");
                }
                cell_fall ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.05, 0.15", \
                        "0.07, 0.17");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : negative_unate;
                cell_rise ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.12, 0.16", \
                        "0.14, 0.18");
                }
                cell_fall ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.08, 0.18", \
                        "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                timing_sense : negative_unate;
                cell_rise ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.2, 0.3", \
                        "0.3, 0.4");
                }
                cell_fall ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                timing_sense : negative_unate;
                cell_rise ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
                cell_fall ("del_2x2") {
                    index_1("0.03, 0.08");
                    index_2("0.001, 0.011");
                    values("0.06, 0.16", \
                        "0.08, 0.18");
                }
            }
        }
    }
}
