* UGRA {{ cell.name }} {{ job }} shard {{ shard }} models {{ models }}
.lib "{{ model_library }}" {{ corner }}
{% if derived %}
.include "derived_models.spice"
.include "derived_cell.spice"
{% else %}
.include "{{ kit_cell }}"
{% endif %}
.temp {{ temperature }}

* supplies
VVPWR vpwr 0 {{ vdd }}
VVGND vgnd 0 0

{% if derived %}
* variation parameters in sigma units
{% for parameter in parameters %}
.param {{ parameter }}=0
{% endfor %}
{% endif %}

* one bench per arc and side state
{% import "drive.sp" as drive %}
{% for bench in benches %}
{{ drive.shaped('VIN' ~ loop.index0, 'in' ~ loop.index0, 'pulse(0 ' ~ vdd ~ ' 1n 1n 1n 1n 100n)') }}
{% for pin, level in bench.side.items() %}
VS{{ loop.index0 }}_{{ bench.index }} side{{ bench.index }}_{{ pin }} 0 {{ vdd if level else 0 }}
{% endfor %}
XDUT{{ bench.index }} {{ bench.nets | join(' ') }} {{ cell.name }}
CL{{ bench.index }} out{{ bench.index }} 0 1f
{% endfor %}

.control
set num_threads=1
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
{% for point in sample.points %}
{% for bench in point.benches %}
alter @VIN{{ bench.index }}[pulse] = [ {{ bench.v1 }} {{ bench.v2 }} {{ '%.6e' % bench.delay }} {{ "%.6e" % bench.ramp }} {{ "%.6e" % bench.fall_ramp }} {{ '%.6e' % bench.width }} {{ '%.6e' % bench.period }} ]
{{ drive.shape('VIN' ~ bench.index, bench.shape) }}
alter CL{{ bench.index }} {{ '%.6e' % bench.load }}
{% endfor %}
tran {{ '%.4e' % point.step }} {{ '%.6e' % point.stop }} 0 {{ '%.4e' % point.step }}
{% for measure in point.measures %}
meas tran {{ measure }}
{% endfor %}
destroy all
{% endfor %}
echo "ugra sample {{ sample.index }} end"
{% endfor %}
quit
.endc
.end
