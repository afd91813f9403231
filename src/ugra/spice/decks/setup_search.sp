{# Setup and hold searches of the screening sample, with its clock to output and energy #}
{% extends "flop_search.sp" %}
{% block sample scoped %}
{% import "search_probe.sp" as probes with context %}
{% if plan.clock_to_q %}
{% set run = plan.clock_to_q %}

* clock to output, Q rising at the second clock edge and falling at the third
{{ probes.source('VCLK', run.clock) }}
{{ probes.source('VD', run.data) }}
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
{{ probes.source('VCLK', run.clock) }}
{{ probes.source('VD', run.data) }}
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
{{ probes.source('VCLK', search.clock) }}
{{ probes.data_source(search) }}
let reference = {{ search.reference_name }}
let probe_count = 0
if reference > 0
{{ probes.bisection(search, sample.index, '%.6e') -}}
else
  echo "ugra search s{{ sample.index }} {{ search.figure }} no reference"
end
{% endfor %}
{% endif %}
{% endblock %}
