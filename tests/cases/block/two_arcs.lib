/* two_arcs.lib: one cell with two conditional arcs from A, for the worst-arc pick */
library (two_arcs) {
    cell ("first_larger") {
        pin ("Q") {
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.300, 0.400", "0.300, 0.400");
                }
                cell_fall ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.100, 0.200", "0.100, 0.200");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.200, 0.300", "0.200, 0.300");
                }
                cell_fall ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.100, 0.200", "0.100, 0.200");
                }
            }
        }
    }
    cell ("second_larger") {
        pin ("Q") {
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.200, 0.300", "0.200, 0.300");
                }
                cell_fall ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.100, 0.200", "0.100, 0.200");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.300, 0.400", "0.300, 0.400");
                }
                cell_fall ("table") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.100, 0.200", "0.100, 0.200");
                }
            }
        }
    }
}
