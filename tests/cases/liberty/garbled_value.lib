library ("garbled_value_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("c2_1") {
        area : 17.516800000;
        leakage_power () {
            value : 0.0041000000;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0052000000;
            when : "A&!B&Y";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021000000;
        }
        pin ("Y") {
            direction : "output";
            internal_node : "IQ";
            state_function : "IQ";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("4.0000000000, 4.0100000000, 4.0200000000, 4.0300000000, 4.0400000000, 4.0500000000, 4.0600000000", \
                        "4.1000000000, 4.1100000000, 4.1200000000, 4.1300000000, 4.1400000000, 4.1500000000, 4.1600000000", \
                        "4.2000000000, 4.2100000000, 4.2200000000, 4.2300000000, 4.2400000000, 4.2500000000, 4.2600000000", \
                        "4.3000000000, 4.3100000000, 4.3200000000, 4.3300000000, 4.3400000000, 4.3500000000, 4.3600000000", \
                        "4.4000000000, 4.4100000000, 4.4200000000, 4.4300000000, 4.4400000000, 4.4500000000, 4.4600000000", \
                        "4.5000000000, 4.5100000000, 4.5200000000, 4.5300000000, 4.5400000000, 4.5500000000, 4.5600000000", \
                        "4.6000000000, 4.6100000000, 4.6200000000, 4.6300000000, 4.6400000000, 4.6500000000, 4.6600000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("14.0000000000, 14.0100000000, 14.0200000000, 14.0300000000, 14.0400000000, 14.0500000000, 14.0600000000", \
                        "14.1000000000, 14.1100000000, 14.1200000000, 14.1300000000, 14.1400000000, 14.1500000000, 14.1600000000", \
                        "14.2000000000, 14.2100000000, 14.2200000000, 14.2300000000, 14.2400000000, 14.2500000000, 14.2600000000", \
                        "14.3000000000, 14.3100000000, 14.3200000000, 14.3300000000, 14.3400000000, 14.3500000000, 14.3600000000", \
                        "14.4000000000, 14.4100000000, 14.4200000000, 14.4300000000, 14.4400000000, 14.4500000000, 14.4600000000", \
                        "14.5000000000, 14.5100000000, 14.5200000000, 14.5300000000, 14.5400000000, 14.5500000000, 14.5600000000", \
                        "14.6000000000, 14.6100000000, 14.6200000000, 14.6300000000, 14.6400000000, 14.6500000000, 14.6600000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("1.0000000000, 1.0100000000, 1.0200000000, 1.0300000000, 1.0400000000, 1.0500000000, 1.0600000000", \
                        "1.1000000000, 1.1100000000, 1.1200000000, 1.1300000000, 1.1400000000, 1.1500000000, 1.1600000000", \
                        "1.2000000000, 1.2100000000, 1.2200000000, 1.2300000000, 1.2400000000, 1.2500000000, 1.2600000000", \
                        "1.3000000000, 1.3100000000, 1.3200000000, 1.3300000000, 1.3400000000, 1.3500000000, 1.3600000000", \
                        "1.4000000000, 1.4100000000, 1.4200000000, 1.4300000000, 1.4400000000, 1.4500000000, 1.4600000000", \
                        "1.5000000000, 1.5100000000, 1.5200000000, 1.5300000000, 1.5400000000, 1.5500000000, 1.5600000000", \
                        "1.6000000000, 1.6100000000, 1.6200000000, 1.6300000000, 1.6400000000, 1.6500000000, 1.6600000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("11.0000000000, 11.0100000000, 11.0200000000, 11.0300000000, 11.0400000000, 11.0500000000, 11.0600000000", \
                        "11.1000000000, 11.1100000000, 11.1200000000, 11.1300000000, 11.1400000000, 11.1500000000, 11.1600000000", \
                        "11.2000000000, 11.2100000000, 11.2200000000, 11.2300000000, 11.2400000000, 11.2500000000, 11.2600000000", \
                        "11.3000000000, 11.3100000000, 11.3200000000, 11.3300000000, 11.3400000000, 11.3500000000, 11.3600000000", \
                        "11.4000000000, 11.4100000000, 11.4200000000, 11.4300000000, 11.4400000000, 11.4500000000, 11.4600000000", \
                        "11.5000000000, 11.5100000000, 11.5200000000, 11.5300000000, 11.5400000000, 11.5500000000, 11.5600000000", \
                        "11.6000000000, 11.6100000000, 11.6200000000, 11.6300000000, 11.6400000000, 11.6500000000, 11.6600000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("2.0000000000, 2.0100000000, 2.0200000000, 2.0300000000, 2.0400000000, 2.0x00000000, 2.0600000000", \
                        "2.1000000000, 2.1100000000, 2.1200000000, 2.1300000000, 2.1400000000, 2.1500000000, 2.1600000000", \
                        "2.2000000000, 2.2100000000, 2.2200000000, 2.2300000000, 2.2400000000, 2.2500000000, 2.2600000000", \
                        "2.3000000000, 2.3100000000, 2.3200000000, 2.3300000000, 2.3400000000, 2.3500000000, 2.3600000000", \
                        "2.4000000000, 2.4100000000, 2.4200000000, 2.4300000000, 2.4400000000, 2.4500000000, 2.4600000000", \
                        "2.5000000000, 2.5100000000, 2.5200000000, 2.5300000000, 2.5400000000, 2.5500000000, 2.5600000000", \
                        "2.6000000000, 2.6100000000, 2.6200000000, 2.6300000000, 2.6400000000, 2.6500000000, 2.6600000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("12.0000000000, 12.0100000000, 12.0200000000, 12.0300000000, 12.0400000000, 12.0500000000, 12.0600000000", \
                        "12.1000000000, 12.1100000000, 12.1200000000, 12.1300000000, 12.1400000000, 12.1500000000, 12.1600000000", \
                        "12.2000000000, 12.2100000000, 12.2200000000, 12.2300000000, 12.2400000000, 12.2500000000, 12.2600000000", \
                        "12.3000000000, 12.3100000000, 12.3200000000, 12.3300000000, 12.3400000000, 12.3500000000, 12.3600000000", \
                        "12.4000000000, 12.4100000000, 12.4200000000, 12.4300000000, 12.4400000000, 12.4500000000, 12.4600000000", \
                        "12.5000000000, 12.5100000000, 12.5200000000, 12.5300000000, 12.5400000000, 12.5500000000, 12.5600000000", \
                        "12.6000000000, 12.6100000000, 12.6200000000, 12.6300000000, 12.6400000000, 12.6500000000, 12.6600000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("3.0000000000, 3.0100000000, 3.0200000000, 3.0300000000, 3.0400000000, 3.0500000000, 3.0600000000", \
                        "3.1000000000, 3.1100000000, 3.1200000000, 3.1300000000, 3.1400000000, 3.1500000000, 3.1600000000", \
                        "3.2000000000, 3.2100000000, 3.2200000000, 3.2300000000, 3.2400000000, 3.2500000000, 3.2600000000", \
                        "3.3000000000, 3.3100000000, 3.3200000000, 3.3300000000, 3.3400000000, 3.3500000000, 3.3600000000", \
                        "3.4000000000, 3.4100000000, 3.4200000000, 3.4300000000, 3.4400000000, 3.4500000000, 3.4600000000", \
                        "3.5000000000, 3.5100000000, 3.5200000000, 3.5300000000, 3.5400000000, 3.5500000000, 3.5600000000", \
                        "3.6000000000, 3.6100000000, 3.6200000000, 3.6300000000, 3.6400000000, 3.6500000000, 3.6600000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("13.0000000000, 13.0100000000, 13.0200000000, 13.0300000000, 13.0400000000, 13.0500000000, 13.0600000000", \
                        "13.1000000000, 13.1100000000, 13.1200000000, 13.1300000000, 13.1400000000, 13.1500000000, 13.1600000000", \
                        "13.2000000000, 13.2100000000, 13.2200000000, 13.2300000000, 13.2400000000, 13.2500000000, 13.2600000000", \
                        "13.3000000000, 13.3100000000, 13.3200000000, 13.3300000000, 13.3400000000, 13.3500000000, 13.3600000000", \
                        "13.4000000000, 13.4100000000, 13.4200000000, 13.4300000000, 13.4400000000, 13.4500000000, 13.4600000000", \
                        "13.5000000000, 13.5100000000, 13.5200000000, 13.5300000000, 13.5400000000, 13.5500000000, 13.5600000000", \
                        "13.6000000000, 13.6100000000, 13.6200000000, 13.6300000000, 13.6400000000, 13.6500000000, 13.6600000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("5.0000000000, 5.0100000000, 5.0200000000, 5.0300000000, 5.0400000000, 5.0500000000, 5.0600000000", \
                        "5.1000000000, 5.1100000000, 5.1200000000, 5.1300000000, 5.1400000000, 5.1500000000, 5.1600000000", \
                        "5.2000000000, 5.2100000000, 5.2200000000, 5.2300000000, 5.2400000000, 5.2500000000, 5.2600000000", \
                        "5.3000000000, 5.3100000000, 5.3200000000, 5.3300000000, 5.3400000000, 5.3500000000, 5.3600000000", \
                        "5.4000000000, 5.4100000000, 5.4200000000, 5.4300000000, 5.4400000000, 5.4500000000, 5.4600000000", \
                        "5.5000000000, 5.5100000000, 5.5200000000, 5.5300000000, 5.5400000000, 5.5500000000, 5.5600000000", \
                        "5.6000000000, 5.6100000000, 5.6200000000, 5.6300000000, 5.6400000000, 5.6500000000, 5.6600000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("15.0000000000, 15.0100000000, 15.0200000000, 15.0300000000, 15.0400000000, 15.0500000000, 15.0600000000", \
                        "15.1000000000, 15.1100000000, 15.1200000000, 15.1300000000, 15.1400000000, 15.1500000000, 15.1600000000", \
                        "15.2000000000, 15.2100000000, 15.2200000000, 15.2300000000, 15.2400000000, 15.2500000000, 15.2600000000", \
                        "15.3000000000, 15.3100000000, 15.3200000000, 15.3300000000, 15.3400000000, 15.3500000000, 15.3600000000", \
                        "15.4000000000, 15.4100000000, 15.4200000000, 15.4300000000, 15.4400000000, 15.4500000000, 15.4600000000", \
                        "15.5000000000, 15.5100000000, 15.5200000000, 15.5300000000, 15.5400000000, 15.5500000000, 15.5600000000", \
                        "15.6000000000, 15.6100000000, 15.6200000000, 15.6300000000, 15.6400000000, 15.6500000000, 15.6600000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("6.0000000000, 6.0100000000, 6.0200000000, 6.0300000000, 6.0400000000, 6.0500000000, 6.0600000000", \
                        "6.1000000000, 6.1100000000, 6.1200000000, 6.1300000000, 6.1400000000, 6.1500000000, 6.1600000000", \
                        "6.2000000000, 6.2100000000, 6.2200000000, 6.2300000000, 6.2400000000, 6.2500000000, 6.2600000000", \
                        "6.3000000000, 6.3100000000, 6.3200000000, 6.3300000000, 6.3400000000, 6.3500000000, 6.3600000000", \
                        "6.4000000000, 6.4100000000, 6.4200000000, 6.4300000000, 6.4400000000, 6.4500000000, 6.4600000000", \
                        "6.5000000000, 6.5100000000, 6.5200000000, 6.5300000000, 6.5400000000, 6.5500000000, 6.5600000000", \
                        "6.6000000000, 6.6100000000, 6.6200000000, 6.6300000000, 6.6400000000, 6.6500000000, 6.6600000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("16.0000000000, 16.0100000000, 16.0200000000, 16.0300000000, 16.0400000000, 16.0500000000, 16.0600000000", \
                        "16.1000000000, 16.1100000000, 16.1200000000, 16.1300000000, 16.1400000000, 16.1500000000, 16.1600000000", \
                        "16.2000000000, 16.2100000000, 16.2200000000, 16.2300000000, 16.2400000000, 16.2500000000, 16.2600000000", \
                        "16.3000000000, 16.3100000000, 16.3200000000, 16.3300000000, 16.3400000000, 16.3500000000, 16.3600000000", \
                        "16.4000000000, 16.4100000000, 16.4200000000, 16.4300000000, 16.4400000000, 16.4500000000, 16.4600000000", \
                        "16.5000000000, 16.5100000000, 16.5200000000, 16.5300000000, 16.5400000000, 16.5500000000, 16.5600000000", \
                        "16.6000000000, 16.6100000000, 16.6200000000, 16.6300000000, 16.6400000000, 16.6500000000, 16.6600000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     H H : - : H, \
                     L H : - : N, \
                     H L : - : N";
        }
    }
}
