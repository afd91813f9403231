* UGRA {{ model }} lone-device mismatch, {{ side }} draws, models {{ models }}
.lib "{{ model_library }}" {{ corner }}
{% if derived %}
.include "derived_models.spice"
{% endif %}
.temp {{ temperature }}

* bias
VG g 0 {{ gate }}
VD d 0 {{ drain }}

{% if derived %}
* variation parameters in sigma units
{% for term in terms %}
.param device_{{ term }}=0
{% endfor %}
XM d g 0 0 {{ derived_model }} w={{ width }} l={{ length }}{% for term in terms %} m{{ term }}={device_{{ term }}}{% endfor %}

{% else %}
XM d g 0 0 {{ model }} w={{ width }} l={{ length }}
{% endif %}

.control
set num_threads=1
{% for sample in samples %}
{% if derived %}
{% for term, value in sample.draws %}
alterparam device_{{ term }}={{ '%.9g' % value }}
{% endfor %}
{% else %}
setseed {{ sample.seed }}
{% endif %}
reset
op
let drain_current = -vd#branch
{% for term in terms %}
let card_{{ term }} = @xm:{{ card }}[{{ term }}]
{% endfor %}
echo "ugra device {{ sample.index }} $&drain_current{% for term in terms %} $&card_{{ term }}{% endfor %}"
destroy all
{% endfor %}
quit
.endc
.end
