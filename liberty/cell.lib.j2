{#- Liberty of one cell at one corner. Every number is in the header's units already. -#}
/* {{ generated }} */
{%- for n in notes %}
/* {{ n }} */
{%- endfor %}
library ("{{ library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ h.time_unit }}";
    voltage_unit : "{{ h.voltage_unit }}";
    current_unit : "{{ h.current_unit }}";
    pulling_resistance_unit : "{{ h.pulling_resistance_unit }}";
    leakage_power_unit : "{{ h.leakage_power_unit }}";
    capacitive_load_unit ({{ cap_unit[0] }}, "{{ cap_unit[1] }}");
    input_threshold_pct_rise : {{ h.input_threshold_pct_rise }};
    input_threshold_pct_fall : {{ h.input_threshold_pct_fall }};
    output_threshold_pct_rise : {{ h.output_threshold_pct_rise }};
    output_threshold_pct_fall : {{ h.output_threshold_pct_fall }};
    slew_lower_threshold_pct_rise : {{ h.slew_lower_threshold_pct_rise }};
    slew_upper_threshold_pct_rise : {{ h.slew_upper_threshold_pct_rise }};
    slew_lower_threshold_pct_fall : {{ h.slew_lower_threshold_pct_fall }};
    slew_upper_threshold_pct_fall : {{ h.slew_upper_threshold_pct_fall }};
    slew_derate_from_library : 1.0;
    default_max_transition : {{ h.default_max_transition }};
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    nom_process : 1.0;
    nom_voltage : {{ corner.vdd }};
    nom_temperature : {{ corner.temp }};
    operating_conditions ("{{ corner.name }}") {
        process : 1.0;
        voltage : {{ corner.vdd }};
        temperature : {{ corner.temp }};
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "{{ corner.name }}";
{%- for name, volts in voltage_map %}
    voltage_map ("{{ name }}", {{ volts }});
{%- endfor %}
    lu_table_template ("{{ template }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ template_index_1 }}");
        index_2 ("{{ template_index_2 }}");
    }
{%- for c in check_templates %}
    lu_table_template ("{{ c.name }}") {
{%- for v in c.variables %}
        variable_{{ loop.index }} : "{{ v }}";
{%- endfor %}
{%- for x in c.indices %}
        index_{{ loop.index }} ("{{ x }}");
{%- endfor %}
    }
{%- endfor %}
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "{{ h.driver_waveform_name }}";
        index_1 ("{{ waveform.index_1 }}");
        index_2 ("{{ waveform.index_2 }}");
        values ({{ waveform.vals }});
    }
    driver_model : "{{ h.driver_waveform_name }}";
    cell ("{{ cell }}") {
        area : {{ area }};
        driver_waveform_rise : "{{ h.driver_waveform_name }}";
        driver_waveform_fall : "{{ h.driver_waveform_name }}";
{%- if ff %}
        ff ("{{ ff.iq }}", "{{ ff.iqn }}") {
            clocked_on : "{{ ff.clocked_on }}";
            next_state : "{{ ff.next_state }}";
        }
{%- endif %}
{%- for pg in pg_pins %}
        pg_pin ("{{ pg.name }}") {
            pg_type : "{{ pg.type }}";
            voltage_name : "{{ pg.name }}";
{%- if pg.related_bias_pin %}
            related_bias_pin : "{{ pg.related_bias_pin }}";
{%- endif %}
{%- if pg.physical_connection %}
            physical_connection : "{{ pg.physical_connection }}";
{%- endif %}
        }
{%- endfor %}
{%- for p in inputs %}
        pin ("{{ p.name }}") {
            direction : "input";
{%- if p.clock %}
            clock : true;
{%- endif %}
            related_power_pin : "{{ power }}";
            related_ground_pin : "{{ ground }}";
            capacitance : {{ p.capacitance }};
            rise_capacitance : {{ p.rise_capacitance }};
            fall_capacitance : {{ p.fall_capacitance }};
            rise_capacitance_range ({{ p.rise_capacitance_range }});
            fall_capacitance_range ({{ p.fall_capacitance_range }});
            max_transition : {{ h.default_max_transition }};
{%- for t in p.timing %}
            timing () {
                related_pin : "{{ t.related_pin }}";
                timing_type : "{{ t.timing_type }}";
{%- for tab in t.tables %}
                {{ tab.name }} ("{{ tab.template }}") {
                    index_1 ("{{ tab.index_1 }}");
{%- if tab.index_2 %}
                    index_2 ("{{ tab.index_2 }}");
{%- endif %}
                    values ({{ tab.vals }});
                }
{%- endfor %}
            }
{%- endfor %}
        }
{%- endfor %}
{%- for o in outputs %}
        pin ("{{ o.name }}") {
            direction : "output";
            function : "{{ o.function }}";
{%- if o.three_state %}
            three_state : "{{ o.three_state }}";
            capacitance : {{ o.capacitance }};
            rise_capacitance : {{ o.rise_capacitance }};
            fall_capacitance : {{ o.fall_capacitance }};
{%- endif %}
            related_power_pin : "{{ power }}";
            related_ground_pin : "{{ ground }}";
            max_capacitance : {{ o.max_capacitance }};
            max_transition : {{ h.default_max_transition }};
{%- for t in o.timing %}
            timing () {
                /* {{ t.source }} */
{%- if t.method %}
                /* {{ t.method }} */
{%- endif %}
                related_pin : "{{ t.related_pin }}";
                timing_sense : "{{ t.timing_sense }}";
                timing_type : "{{ t.timing_type }}";
{%- if t.when %}
                when : "{{ t.when }}";
                sdf_cond : "{{ t.sdf_cond }}";
{%- endif %}
{%- for tab in t.tables %}
                {{ tab.name }} ("{{ template }}") {
                    index_1 ("{{ tab.index_1 }}");
                    index_2 ("{{ tab.index_2 }}");
                    values ({{ tab.vals }});
                }
{%- endfor %}
            }
{%- endfor %}
        }
{%- endfor %}
    }
}
