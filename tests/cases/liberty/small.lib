/* Small Liberty case for the parser and writer tests.
   Cell case_dfxtp_1 holds the tables of sky130_fd_sc_hd__dfxtp_1 from
   sky130_fd_sc_hd__tt_025C_1v80.lib, cut to index points 1, 4 and 7. */
library ("terse_case_small") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    default_wire_load_mode : top;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    wire_load("Small") {
      capacitance : 1.42e-05 ;
      fanout_length( 1, 23.2746);
      /* from the kit's "Small" wire load */
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    // one cell: a rising-edge D flip-flop
    cell ("case_dfxtp_1") {
        leakage_power () {
            value : 0.0091260000;
            when : "CLK&D&!Q";
        }
        area : 20.019200000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0017940000;
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2082325000, 0.8333333000, 2.5000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1686861000, 0.8333333000, 2.5000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0016780000;
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1033184000, 0.3187643000, 0.6206849000", \
                        "-0.0108092000, 0.1997539000, 0.4980123000", \
                        "-0.0966654000, 0.1090150000, 0.4036113000");
                }
                related_pin /* the clock */ : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0508281000, 0.1649557000, 0.2434876000", \
                        "-0.0181335000, 0.0837871000, 0.1476706000", \
                        "-0.0453958000, 0.0504212000, 0.1106426000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0468281000, -0.2512878000, -0.5178079000", \
                        "0.0636374000, -0.1408223000, -0.4146667000", \
                        "0.1409486000, -0.0598490000, -0.3349141000");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : \
                "IQ";
            max_capacitance : 0.1620580000;
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.2692208000, 0.3279992000, 1.3109124000", \
                        "0.3109157000, 0.3697138000, 1.3505562000", \
                        "0.5228102000, 0.5816437000, 1.5599231000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0090016200, 0.1620580000");
                    values("0.0234424000, 0.0964473000, 1.4974917000", \
                        "0.0233737000, 0.0964358000, 1.4968595000", \
                        "0.0236097000, 0.0964619000, 1.4919925000");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
/* end of terse_case_small */
