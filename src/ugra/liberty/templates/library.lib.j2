/*
{% for line in comment_lines %}
 * {{ line }}
{% endfor %}
 */
library ("{{ name }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ header.time_unit }}";
    voltage_unit : "{{ header.voltage_unit }}";
{% if header.current_unit %}
    current_unit : "{{ header.current_unit }}";
{% endif %}
{% if header.leakage_power_unit %}
    leakage_power_unit : "{{ header.leakage_power_unit }}";
{% endif %}
{% if header.pulling_resistance_unit %}
    pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
{% endif %}
    capacitive_load_unit ({{ number(header.capacitive_load_unit[0]) }}, "{{ header.capacitive_load_unit[1] }}");
    nom_process : {{ number(header.nom_process) }};
    nom_temperature : {{ number(header.nom_temperature) }};
    nom_voltage : {{ number(header.nom_voltage) }};
    default_operating_conditions : "{{ header.default_operating_conditions }}";
    operating_conditions ("{{ header.operating_conditions.name }}") {
        process : {{ number(header.operating_conditions.process) }};
        temperature : {{ number(header.operating_conditions.temperature) }};
        voltage : {{ number(header.operating_conditions.voltage) }};
{% if header.operating_conditions.tree_type %}
        tree_type : "{{ header.operating_conditions.tree_type }}";
{% endif %}
    }
{% for voltage_name, voltage in header.voltage_map.items() %}
    voltage_map ("{{ voltage_name }}", {{ number(voltage) }});
{% endfor %}
{% for attribute, value in thresholds %}
    {{ attribute }} : {{ value }};
{% endfor %}
{% if header.default_max_transition is not none %}
    default_max_transition : {{ number(header.default_max_transition) }};
{% endif %}
{% for template in templates %}
    lu_table_template ("{{ template.name }}") {
{% for variable in template.variables %}
        variable_{{ loop.index }} : {{ variable }};
{% endfor %}
{% for placeholder in template.placeholders %}
        index_{{ loop.index }} ("{{ placeholder }}");
{% endfor %}
    }
{% endfor %}
{% if waveform %}
    lu_table_template ("ugra_driver_waveform") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("{{ waveform.placeholder_1 }}");
        index_2 ("{{ waveform.placeholder_2 }}");
    }
    normalized_driver_waveform ("ugra_driver_waveform") {
        index_1 ("{{ waveform.index_1 }}");
        index_2 ("{{ waveform.index_2 }}");
        values ( \
{% for row in waveform.rows %}
            "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
        );
    }
{% endif %}
{% for cell in cells %}

    cell ("{{ cell.name }}") {
        area : {{ number(cell.area) }};
{% if cell.cell_footprint %}
        cell_footprint : "{{ cell.cell_footprint }}";
{% endif %}
{% if cell.ff %}
        ff ("{{ cell.ff.names[0] }}", "{{ cell.ff.names[1] }}") {
            clocked_on : "{{ cell.ff.clocked_on }}";
            next_state : "{{ cell.ff.next_state }}";
        }
{% endif %}
{% for pg_pin in cell.pg_pins %}
        pg_pin ("{{ pg_pin.name }}") {
            pg_type : {{ pg_pin.pg_type }};
            voltage_name : "{{ pg_pin.voltage_name }}";
        }
{% endfor %}
{% for pin in cell.pins %}
        pin ("{{ pin.name }}") {
            direction : {{ pin.direction }};
{% if pin.clock %}
            clock : true;
{% endif %}
{% for attribute, value in pin.attributes %}
            {{ attribute }} : {{ value }};
{% endfor %}
{% for arc in pin.arcs %}
            timing () {
                related_pin : "{{ arc.related_pin }}";
                timing_type : {{ arc.timing_type }};
{% if arc.timing_sense %}
                timing_sense : {{ arc.timing_sense }};
{% endif %}
{% if arc.when %}
                when : "{{ arc.when }}";
{% endif %}
{% for table in arc.tables %}
                {{ table.group }} ("{{ table.template }}") {
{% if table.sigma_type %}
                    sigma_type : "{{ table.sigma_type }}";
{% endif %}
{% for index in table.indices %}
                    index_{{ loop.index }} ("{{ index }}");
{% endfor %}
{% if table.rows | length == 1 %}
                    values ("{{ table.rows[0] }}");
{% else %}
                    values ( \
{% for row in table.rows %}
                        "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
                    );
{% endif %}
                }
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
    }
{% endfor %}
}
