* UGRA {{ cell.name }} delay of inv_1 drivers into its input pins and into reference capacitors
.lib "{{ model_library }}" {{ corner }}
{% for file in cell_files %}
.include "{{ file }}"
{% endfor %}
.temp {{ temperature }}

* supplies
VVPWR vpwr 0 {{ vdd }}
VVGND vgnd 0 0

* held inputs
{% for name, node, level in levels %}
V{{ name }} {{ node }} 0 {{ '%.6g' % level }}
{% endfor %}

{% macro pulse(wave) -%}
pulse({{ '%.6g' % wave.v1 }} {{ '%.6g' % wave.v2 }} {{ '%.6e' % wave.delay }} {{ '%.6e' % wave.rise }} {{ '%.6e' % wave.fall }} {{ '%.6e' % wave.width }} {{ '%.6e' % wave.period }})
{%- endmacro %}

* cell under test, outputs loaded
{% for name, nets, outputs in instances %}
X{{ name }} {{ nets | join(' ') }} {{ cell.name }}
{% for net in outputs %}
CL{{ name }}_{{ net }} {{ net }} 0 {{ '%.6e' % load }}
{% endfor %}
{% endfor %}

{% for bench in benches %}
* driver of {{ bench.node }}, and the same driver into each reference capacitor
V{{ bench.source }} {{ bench.source }} 0 {{ pulse(bench.pulse) }}
XD_{{ bench.node }} {{ bench.nets | join(' ') }} {{ driver.name }}
{% for node, value, nets in bench.references %}
XR_{{ node }} {{ nets | join(' ') }} {{ driver.name }}
CR_{{ node }} {{ node }} 0 {{ '%.6e' % value }}
{% endfor %}

{% endfor %}
.control
set num_threads=1
tran {{ '%.4e' % step }} {{ '%.6e' % stop }} 0 {{ '%.4e' % step }}
{% for measure in measures %}
meas tran {{ measure }}
{% endfor %}
quit
.endc
.end
