/* Three-state disable check: a test Liberty of sky130_fd_sc_hd__ebufn_4 at tt_025C_1v80 */
/* Its default three_state_disable group only. Every grid point carries the delays of the 40 kOhm runs of the
   check's own deck at slew 85.627 ps and load 12.5935 fF, the one point the check reads there. */
library ("disablecheck_tt_025C_1v80_sky130_fd_sc_hd__ebufn_4") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template ("yocin_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.085627, 0.17518");
        index_2 ("0.0056215, 0.0125935");
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                /* three_state_disable: delay to a 10 % move of the output under a 40 kOhm pull resistor toward the other rail */
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_fall ("yocin_2x2") {
                    index_1 ("0.085627, 0.17518");
                    index_2 ("0.0056215, 0.0125935");
                    values ("0.135597, 0.135597", \
                        "0.135597, 0.135597");
                }
                cell_rise ("yocin_2x2") {
                    index_1 ("0.085627, 0.17518");
                    index_2 ("0.0056215, 0.0125935");
                    values ("0.200176, 0.200176", \
                        "0.200176, 0.200176");
                }
            }
        }
    }
}
