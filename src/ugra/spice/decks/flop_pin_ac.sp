* UGRA {{ cell.name }} input admittance at {{ frequency }} Hz in held states
.lib "{{ model_library }}" {{ corner }}
.include "{{ cell_file }}"
.temp {{ temperature }}

* supplies
VVPWR vpwr 0 {{ vdd }}
VVGND vgnd 0 0

{% for bench in benches %}
* {{ bench.state.pin }} with {{ bench.state.name }}
VIN{{ bench.index }} in{{ bench.index }} 0 dc 0 ac 1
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
{% for bias in biases %}
{% set point = loop.index0 %}
{% for bench in benches %}
alter VIN{{ bench.index }} dc = {{ '%.9g' % bias }}
{% endfor %}
op
{% for bench in benches %}
{% for node in bench.nodes %}
let ugra_v{{ bench.index }}_{{ point }}_{{ loop.index0 }} = v({{ node }})
print ugra_v{{ bench.index }}_{{ point }}_{{ loop.index0 }}
{% endfor %}
{% endfor %}
ac lin 1 {{ '%.6e' % frequency }} {{ '%.6e' % frequency }}
{% for bench in benches %}
let ugra_cap{{ bench.index }}_{{ point }} = -imag(i(VIN{{ bench.index }})) / (2 * pi * {{ '%.6e' % frequency }})
print ugra_cap{{ bench.index }}_{{ point }}
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
