{# Probe and bisection of a search, shared by the search decks #}
{% import "drive.sp" as drive %}
{% macro source(name, wave) -%}
alter @{{ name }}[pulse] = [ {{ '%.6g' % wave.v1 }} {{ '%.6g' % wave.v2 }} {{ '%.6e' % wave.delay }} {{ '%.6e' % wave.rise }} {{ '%.6e' % wave.fall }} {{ '%.6e' % wave.width }} {{ '%.6e' % wave.period }} ]
{% if wave.shape %}
{{ drive.shape(name, wave.shape) }}
{% endif %}
{%- endmacro %}
{% macro data_source(search) -%}
compose data_wave values {{ '%.6g' % search.data.v1 }} {{ '%.6g' % search.data.v2 }} {{ '%.12e' % search.data.delay }} {{ '%.12e' % search.data.rise }} {{ '%.12e' % search.data.fall }} {{ '%.12e' % search.data.width }} {{ '%.12e' % search.data.period }}
{% if search.data.shape %}
{{ drive.shape('VD', search.data.shape) }}
{% endif %}
{%- endmacro %}
{% macro transient(step, stop, label) %}
  tran {{ '%.4e' % step }} {{ stop }} 0 {{ '%.4e' % step }}
  let tran_end = time[length(time) - 1]
  if tran_end < {{ stop | replace('$&', '') }} - {{ '%.4e' % (step / 2) }}
{# A step can stall at a source corner by roundoff, so the transient runs once more with half the step #}
    echo "ugra retry {{ label }} at $&tran_end"
    destroy all
    tran {{ '%.4e' % (step / 2) }} {{ stop }} 0 {{ '%.4e' % (step / 2) }}
    let tran_end = time[length(time) - 1]
    if tran_end < {{ stop | replace('$&', '') }} - {{ '%.4e' % (step / 2) }}
      echo "ugra abandoned {{ label }} at $&tran_end"
    end
  end
{% endmacro %}
{% macro at(value) %}{{ value if value is string else '%.6e' % value }}{% endmacro %}
{% macro probe(search, sample) %}
{% if search.pulse %}
{# Both edges keep the slope of a full ramp. A width shorter than the ramps leaves a clipped triangle that never
   reaches the far rail, and its tip is cut a hair below the point where the edges meet so that the PWL times
   still rise. The vertices go in as a vector, because $& prints six digits. #}
  let pulse_second = {{ '%.12e' % search.first_mid }} + arrival
  let pulse_top = {{ '%.12e' % search.top }}
  let pulse_drop = pulse_second - {{ '%.12e' % search.drop_lead }}
  let pulse_top_level = {{ '%.6g' % search.other }}
  let pulse_drop_level = {{ '%.6g' % search.other }}
  if pulse_drop - pulse_top < {{ '%.6e' % (2 * search.tip) }}
    let pulse_tip = {{ '%.12e' % search.first_mid }} + ({{ '%.12e' % search.tip_offset }} + arrival) * {{ '%.12e' % search.tip_share }}
    let pulse_top = pulse_tip - {{ '%.6e' % search.tip }}
    let pulse_drop = pulse_tip + {{ '%.6e' % search.tip }}
    let pulse_top_level = {{ '%.6g' % search.base }} + {{ '%.6g' % search.swing }} * ({{ '%.6g' % search.first_crossing }} + (pulse_top - {{ '%.12e' % search.first_mid }}) / {{ '%.12e' % search.first_ramp }})
    let pulse_drop_level = {{ '%.6g' % search.base }} + {{ '%.6g' % search.swing }} * ({{ '%.6g' % search.second_crossing }} - (pulse_drop - pulse_second) / {{ '%.12e' % search.second_ramp }})
  end
  let pulse_end = pulse_second + {{ '%.12e' % search.end_lag }}
  let clock_points[{{ search.vertex }}] = pulse_top
  let clock_points[{{ search.vertex + 1 }}] = pulse_top_level
  let clock_points[{{ search.vertex + 2 }}] = pulse_drop
  let clock_points[{{ search.vertex + 3 }}] = pulse_drop_level
  let clock_points[{{ search.vertex + 4 }}] = pulse_end
  alter @VCLK[pwl] = clock_points
  let probe_stop = pulse_end + {{ '%.6e' % search.settle }}
  let probe_settled_at = probe_stop - {{ '%.4e' % search.step }}
  tran {{ '%.4e' % search.step }} $&probe_stop 0 {{ '%.4e' % search.step }}
  let probe_width = -1
  meas tran probe_width trig v(clk) val={{ '%.6g' % search.first_level }} {{ search.first_edge }}=1 td={{ '%.6e' % search.edge_start }} targ v(clk) val={{ '%.6g' % search.second_level }} {{ search.second_edge }}=1 td={{ '%.6e' % search.edge_start }}
{% else %}
{# The data edge goes in through a vector, because $& prints six digits #}
  let data_wave[{{ search.data_index }}] = {{ '%.12e' % search.data_base }} {{ search.data_sign }} arrival
  alter @VD[pulse] = data_wave
  let probe_stop = {{ '%.12e' % search.stop }}
{% if search.tail is not none %}
  if arrival > {{ '%.12e' % -search.tail }}
    let probe_stop = probe_stop + arrival + {{ '%.12e' % search.tail }}
  end
{% endif %}
  let probe_settled_at = probe_stop - {{ '%.4e' % search.step }}
{{ transient(search.step, '$&probe_stop', 's' ~ sample ~ ' ' ~ search.figure ~ ' probe $&probe_count') -}}
{% endif %}
  let probe_q = -1
  meas tran probe_q when v(q)={{ '%.6g' % search.q_mid }} {{ search.q_edge }}=LAST td={{ at(search.clock_start) }}
  meas tran probe_end find v(q) at={{ at(search.settled_at) }}
  let probe_delay = -1
  let probe_late = 0
  let probe_settled = {{ search.settled_margin }}
  let probe_class = 0
  if probe_q > 0
    let probe_delay = probe_q - {{ at(search.clock_mid) }}
    let probe_late = probe_delay - {{ '%.6g' % (1 + pushout) }} * reference
    if probe_settled > 0
      let probe_class = 2
      if probe_late > 0
        let probe_class = 1
      end
    end
  end
  echo "ugra probe s{{ sample }} {{ search.figure }} $&probe_count $&arrival $&probe_delay $&probe_late $&probe_settled $&probe_class{% if search.pulse %} $&probe_width{% endif %}"
  destroy all
  let probe_count = probe_count + 1
{% endmacro %}

{% macro bisection(search, sample, digits) %}
{% if search.sweep %}
{% for arrival in search.sweep %}
  let arrival = {{ digits % arrival }}
{{ probe(search, sample) }}
{% endfor %}
{% else %}
  let arrival = {{ digits % search.high }}
{{ probe(search, sample) }}
  let high_class = probe_class
  let arrival = {{ digits % search.low }}
{{ probe(search, sample) }}
  let low_class = probe_class
  let low = {{ digits % search.low }}
  let high = {{ digits % search.high }}
  if high_class = 2
    if low_class < 2
      while probe_count < {{ search.probes + 2 }}
        let arrival = (low + high) / 2
{{ probe(search, sample) }}
        if probe_class = 2
          let high = arrival
        else
          let low = arrival
        end
      end
    end
  end
{% endif %}
{% endmacro %}
