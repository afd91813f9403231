* UGRA {{ cell.name }} input charge over each edge in held states
.lib "{{ model_library }}" {{ corner }}
.include "{{ cell_file }}"
.temp {{ temperature }}

* supplies
VVPWR vpwr 0 {{ vdd }}
VVGND vgnd 0 0

{% for bench in benches %}
* {{ bench.state.pin }} with {{ bench.state.name }}, one rising and one falling ramp
VIN{{ bench.index }} in{{ bench.index }} 0 pwl(0 0 {{ '%.6e' % rise_start }} 0 {{ '%.6e' % (rise_start + bench.rise_ramp) }} {{ vdd }} {{ '%.6e' % fall_start }} {{ vdd }} {{ '%.6e' % (fall_start + bench.fall_ramp) }} 0)
{% for side_pin, level in bench.state.side.items() %}
VS{{ bench.index }}_{{ side_pin }} side{{ bench.index }}_{{ side_pin }} 0 {{ vdd if level else 0 }}
{% endfor %}
X{{ bench.index }} {{ bench.nets | join(' ') }} {{ cell.name }}
{% for net in bench.outputs %}
CL{{ bench.index }}_{{ net }} {{ net }} 0 {{ '%.6e' % load }}
{% endfor %}

{% endfor %}
{% if nodeset %}
* hold every latch in its state
.nodeset{% for node, value in nodeset %} v({{ node }})={{ '%.6g' % value }}{% endfor %}

{% endif %}

.control
set num_threads=1
tran {{ '%.4e' % step }} {{ '%.6e' % stop }} 0 {{ '%.4e' % step }}
{% for bench in benches %}
meas tran ugra_q{{ bench.index }}_rise integ i(VIN{{ bench.index }}) from={{ '%.6e' % rise_start }} to={{ '%.6e' % fall_start }}
meas tran ugra_q{{ bench.index }}_rise_tail integ i(VIN{{ bench.index }}) from={{ '%.6e' % rise_tail }} to={{ '%.6e' % fall_start }}
meas tran ugra_q{{ bench.index }}_fall integ i(VIN{{ bench.index }}) from={{ '%.6e' % fall_start }} to={{ '%.6e' % stop }}
meas tran ugra_q{{ bench.index }}_fall_tail integ i(VIN{{ bench.index }}) from={{ '%.6e' % fall_tail }} to={{ '%.6e' % stop }}
{% for time in checkpoints %}
{% set point = loop.index0 %}
{% for node in bench.nodes %}
meas tran ugra_v{{ bench.index }}_{{ point }}_{{ loop.index0 }} find v({{ node }}) at={{ '%.6e' % time }}
{% endfor %}
{% endfor %}
{% endfor %}
quit
.endc
.end
