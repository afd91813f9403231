* UGRA {{ cell.name }} {{ job }} shard {{ shard }} models {{ models }}
.lib "{{ model_library }}" {{ corner }}
{% if derived %}
.include "derived_models.spice"
.include "derived_cell.spice"
{% else %}
.include "{{ kit_cell }}"
{% endif %}
.temp {{ temperature }}
{% if options is defined and options %}
.options {{ options }}
{% endif %}

* supplies
VVPWR vpwr 0 {{ vdd }}
VVGND vgnd 0 0

{% if derived %}
* variation parameters in sigma units
{% for parameter in parameters %}
.param {{ parameter }}=0
{% endfor %}
{% endif %}

* clock, data and load
{% import "drive.sp" as drive %}
{% if clock_pwl %}
* the pulse-width benches keep straight ramps, so that the width applied is the width on CLK
VCLK clk 0 pwl(0 0 1 0)
VD d 0 pulse(0 {{ vdd }} 1n 100p 100p 1n 4n)
{% else %}
{{ drive.shaped('VCLK', 'clk', 'pulse(0 ' ~ vdd ~ ' 20p 100p 100p 1n 4n)') }}
{{ drive.shaped('VD', 'd', 'pulse(0 ' ~ vdd ~ ' 1n 100p 100p 1n 4n)') }}
{% endif %}
XDUT {{ nets | join(' ') }} {{ cell.name }}
CL q 0 1f
{% if nodeset %}

* start every sample's operating point near the nominal sample's settled one
.nodeset{% for node, value in nodeset %} v({{ node }})={{ '%.4g' % value }}{% endfor %}

{% endif %}


.control
set num_threads=1
let reference = -1
{% for name in reference_names %}
let {{ name }} = -1
{% endfor %}
let arrival = 0
let low = 0
let high = 0
let low_class = 0
let probe_class = 0
let high_class = 0
let probe_count = 0
let probe_stop = 0
let probe_settled_at = 0
let tran_end = 0
{% for sample in samples %}
echo "ugra sample {{ sample.index }} begin"
{% if derived %}
{% for name, value in sample.parameters %}
alterparam {{ name }}={{ '%.9g' % value }}
{% endfor %}
reset
{% elif sample.seed is not none %}
* reseed, then reset to redraw every AGAUSS of the kit's models
setseed {{ sample.seed }}
reset
{% endif %}
{% set plan = sample.plan %}
{% block sample scoped %}
{% endblock %}
echo "ugra sample {{ sample.index }} end"
{% endfor %}
quit
.endc
.end
