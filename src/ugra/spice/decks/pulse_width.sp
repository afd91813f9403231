{# Minimum clock pulse width searches #}
{% extends "flop_search.sp" %}
{% block sample scoped %}
{% import "search_probe.sp" as probes with context %}
{% for run in plan.references %}
{% set label = sample.index ~ 'p' ~ run.point %}

* clock to output with wide clock pulses at CLK transition {{ run.point }}
compose clock_points values {{ run.clock_points }}
alter @VCLK[pwl] = clock_points
{{ probes.source('VD', run.data) }}
alter CL {{ '%.6e' % run.load }}
tran {{ '%.4e' % run.step }} {{ '%.6e' % run.stop }} 0 {{ '%.4e' % run.step }}
{% for name in run.names %}
let {{ name }} = -1
{% endfor %}
{% for measure in run.measures %}
meas tran {{ measure }}
{% endfor %}
let pulse_reference_rise_{{ run.point }} = s{{ label }}_{{ run.rise_code }}
let pulse_reference_fall_{{ run.point }} = s{{ label }}_{{ run.fall_code }}
destroy all
{% endfor %}
{% for search in plan.pulses %}
{% set label = sample.index ~ 'p' ~ search.point %}

* {{ search.figure }} at CLK transition {{ search.point }}: both ends first, then halve the window a fixed number of times
compose clock_points values {{ search.clock_points }}
{{ probes.source('VD', search.data) }}
alter CL {{ '%.6e' % search.load }}
let reference = {{ search.reference_name }}
let probe_count = 0
if reference > 0
{{ probes.bisection(search, label, '%.9e') -}}
else
  echo "ugra search s{{ label }} {{ search.figure }} no reference"
end
{% endfor %}
{% endblock %}
