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

* clock, data and load
{% import "drive.sp" as drive %}
{{ drive.shaped('VCLK', 'clk', 'pulse(0 ' ~ vdd ~ ' 20p 100p 100p 1n 4n)') }}
{{ drive.shaped('VD', 'd', 'pulse(0 ' ~ vdd ~ ' 1n 100p 100p 1n 4n)') }}
XDUT {{ nets | join(' ') }} {{ cell.name }}
CL q 0 1f

{% macro source(name, wave) -%}
alter @{{ name }}[pulse] = [ {{ '%.6g' % wave.v1 }} {{ '%.6g' % wave.v2 }} {{ '%.6e' % wave.delay }} {{ '%.6e' % wave.rise }} {{ '%.6e' % wave.fall }} {{ '%.6e' % wave.width }} {{ '%.6e' % wave.period }} ]
{% if wave.shape %}
{{ drive.shape(name, wave.shape) }}
{% endif %}
{%- endmacro %}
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

* Q rises at the second clock edge and falls at the third
{{ source('VCLK', point.clock) }}
{{ source('VD', point.data) }}
alter CL {{ '%.6e' % point.load }}
tran {{ '%.4e' % point.step }} {{ '%.6e' % point.stop }} 0 {{ '%.4e' % point.step }}
let tran_end = time[length(time) - 1]
if tran_end < {{ '%.6e' % (point.stop * 0.999999) }}
* A step can stall at a clock breakpoint by roundoff, so the point runs once more with half the step
  echo "ugra retry {{ point.name }} at $&tran_end"
  destroy all
  tran {{ '%.4e' % (point.step / 2) }} {{ '%.6e' % point.stop }} 0 {{ '%.4e' % (point.step / 2) }}
  let tran_end = time[length(time) - 1]
  if tran_end < {{ '%.6e' % (point.stop * 0.999999) }}
    echo "ugra abandoned {{ point.name }} at $&tran_end"
  end
end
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
