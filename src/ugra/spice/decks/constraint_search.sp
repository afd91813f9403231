{# Setup and hold searches at points of the constraint grid #}
{% extends "flop_search.sp" %}
{% block sample scoped %}
{% import "search_probe.sp" as probes with context %}
{% set run = plan.relaxed %}
{% set label = plan.label %}

* clock to output with relaxed data at CLK transition {{ '%.4g' % (plan.clock * 1e12) }} ps
{{ probes.source('VCLK', run.clock) }}
{{ probes.source('VD', run.data) }}
alter CL {{ '%.6e' % run.load }}
{{ probes.transient(run.step, '%.6e' % run.stop, 's' ~ label ~ ' relaxed') -}}
{% for name in run.names %}
let {{ name }} = -1
{% endfor %}
{% for measure in run.measures %}
meas tran {{ measure }}
{% endfor %}
let reference_rise = s{{ label }}_{{ plan.rise_code }}
let reference_fall = s{{ label }}_{{ plan.fall_code }}
destroy all
{% for search in plan.searches %}

* {{ search.figure }} at D transition {{ '%.4g' % (plan.data * 1e12) }} ps: both ends first, then halve the window a fixed number of times
{{ probes.source('VCLK', search.clock) }}
{{ probes.data_source(search) }}
let reference = {{ search.reference_name }}
let probe_count = 0
if reference > 0
{{ probes.bisection(search, label, '%.9e') -}}
else
  echo "ugra search s{{ label }} {{ search.figure }} no reference"
end
{% endfor %}
{% endblock %}
