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
VCLK clk 0 pulse(0 {{ vdd }} 20p 100p 100p 1n 4n)
VD d 0 pulse(0 {{ vdd }} 1n 100p 100p 1n 4n)
XDUT {{ nets | join(' ') }} {{ cell.name }}
CL q 0 1f
{% if nodeset %}

* start every sample's operating point near the nominal sample's settled one
.nodeset{% for node, value in nodeset %} v({{ node }})={{ '%.4g' % value }}{% endfor %}

{% endif %}

{% macro source(name, wave) -%}
alter @{{ name }}[pulse] = [ {{ '%.6g' % wave.v1 }} {{ '%.6g' % wave.v2 }} {{ '%.6e' % wave.delay }} {{ '%.6e' % wave.rise }} {{ '%.6e' % wave.fall }} {{ '%.6e' % wave.width }} {{ '%.6e' % wave.period }} ]
{%- endmacro %}
{% macro probe(search, sample) %}
  let arrival_start = {{ '%.6e' % search.data_mid }} - arrival - {{ '%.6e' % search.data_lead }}
  alter @VD[pulse] = [ {{ '%.6g' % search.data_from }} {{ '%.6g' % search.data_to }} $&arrival_start {{ '%.6e' % search.data_ramp }} {{ '%.6e' % search.data_ramp }} 1 2 ]
  tran {{ '%.4e' % search.step }} {{ '%.6e' % search.stop }} 0 {{ '%.4e' % search.step }}
  let probe_q = -1
  meas tran probe_q when v(q)={{ '%.6g' % search.q_mid }} {{ search.q_edge }}=LAST td={{ '%.6e' % search.clock_start }}
  meas tran probe_end find v(q) at={{ '%.6e' % search.settled_at }}
  let probe_delay = -1
  let probe_late = 0
  let probe_settled = {{ search.settled_margin }}
  let probe_class = 0
  if probe_q > 0
    let probe_delay = probe_q - {{ '%.6e' % search.clock_mid }}
    let probe_late = probe_delay - {{ '%.6g' % (1 + pushout) }} * reference
    if probe_settled > 0
      let probe_class = 2
      if probe_late > 0
        let probe_class = 1
      end
    end
  end
  echo "ugra probe s{{ sample }} {{ search.figure }} $&probe_count $&arrival $&probe_delay $&probe_late $&probe_settled $&probe_class"
  destroy all
  let probe_count = probe_count + 1
{% endmacro %}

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
{% if plan.clock_to_q %}
{% set run = plan.clock_to_q %}

* clock to output, Q rising at the second clock edge and falling at the third
{{ source('VCLK', run.clock) }}
{{ source('VD', run.data) }}
alter CL {{ '%.6e' % run.load }}
tran {{ '%.4e' % run.step }} {{ '%.6e' % run.stop }} 0 {{ '%.4e' % run.step }}
{% for measure in run.measures %}
meas tran {{ measure }}
{% endfor %}
destroy all
{% endif %}
{% if plan.searches %}
{% set run = plan.relaxed %}

* clock to output with relaxed data at the constraint slews
{{ source('VCLK', run.clock) }}
{{ source('VD', run.data) }}
alter CL {{ '%.6e' % run.load }}
tran {{ '%.4e' % run.step }} {{ '%.6e' % run.stop }} 0 {{ '%.4e' % run.step }}
{% for search in plan.searches %}
let s{{ sample.index }}_{{ search.reference_code }} = -1
{% endfor %}
{% for measure in run.measures %}
meas tran {{ measure }}
{% endfor %}
{% for search in plan.searches %}
let {{ search.reference_name }} = s{{ sample.index }}_{{ search.reference_code }}
{% endfor %}
destroy all
{% for search in plan.searches %}

* {{ search.figure }}: both ends first, then halve the window a fixed number of times
{{ source('VCLK', search.clock) }}
let reference = {{ search.reference_name }}
let probe_count = 0
if reference > 0
{% if search.sweep %}
{% for arrival in search.sweep %}
  let arrival = {{ '%.6e' % arrival }}
{{ probe(search, sample.index) }}
{% endfor %}
{% else %}
  let arrival = {{ '%.6e' % search.high }}
{{ probe(search, sample.index) }}
  let high_class = probe_class
  let arrival = {{ '%.6e' % search.low }}
{{ probe(search, sample.index) }}
  let low_class = probe_class
  let low = {{ '%.6e' % search.low }}
  let high = {{ '%.6e' % search.high }}
  if high_class = 2
    if low_class < 2
      while probe_count < {{ search.probes + 2 }}
        let arrival = (low + high) / 2
{{ probe(search, sample.index) }}
        if probe_class = 2
          let high = arrival
        else
          let low = arrival
        end
      end
    end
  end
{% endif %}
else
  echo "ugra search s{{ sample.index }} {{ search.figure }} no reference"
end
{% endfor %}
{% endif %}
echo "ugra sample {{ sample.index }} end"
{% endfor %}
quit
.endc
.end
