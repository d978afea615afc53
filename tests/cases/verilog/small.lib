/* two cells with 2 by 2 tables, written for the Verilog tests */
library ("small") {
    cell ("sky130_ds_sc_7t__inv_2") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0900000");
                    index_2 ("0.0000000, 0.0100000");
                    values ("0.0100000, 0.0150000", \
                        "0.0200000, 0.0250000");
                }
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0900000");
                    index_2 ("0.0000000, 0.0100000");
                    values ("0.0100000, 0.0200000", \
                        "0.0300000, 0.0400000");
                }
            }
        }
    }
    cell ("sky130_ds_sc_7t__c2_1") {
        pin ("Q") {
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0900000");
                    index_2 ("0.0000000, 0.0050000");
                    values ("0.1500000, 0.1500000", \
                        "0.1500000, 0.1500000");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.0100000, 0.0900000");
                    index_2 ("0.0000000, 0.0050000");
                    values ("0.2500000, 0.2500000", \
                        "0.2500000, 0.2500000");
                }
            }
        }
    }
}
