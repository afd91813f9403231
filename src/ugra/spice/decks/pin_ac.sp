* UGRA {{ cell.name }} pin {{ pin }} input admittance at {{ frequency }} Hz
.lib "{{ model_library }}" {{ corner }}
.include "{{ cell_file }}"
.temp {{ temperature }}

* supplies
VVPWR vpwr 0 {{ vdd }}
VVGND vgnd 0 0

* input at a swept bias, side inputs held, outputs loaded
VIN in 0 dc 0 ac 1
{% for side_pin, level in side.items() %}
VS_{{ side_pin }} side_{{ side_pin }} 0 {{ vdd if level else 0 }}
{% endfor %}
XDUT {{ nets | join(' ') }} {{ cell.name }}
{% for net in outputs %}
CL_{{ net }} {{ net }} 0 {{ '%.6e' % load }}
{% endfor %}

.control
set num_threads=1
{% for bias in biases %}
alter VIN dc = {{ '%.9g' % bias }}
ac lin 1 {{ '%.6e' % frequency }} {{ '%.6e' % frequency }}
let ugra_cap{{ loop.index0 }} = -imag(i(VIN)) / (2 * pi * {{ '%.6e' % frequency }})
print ugra_cap{{ loop.index0 }}
destroy all
{% endfor %}
quit
.endc
.end
