{# Shaped input sources, shared by the benches #}
{% macro shaped(name, node, source) -%}
{{ name }} {{ node }}_ramp 0 {{ source }}
R{{ name }}_shape {{ node }}_ramp {{ node }}_shape 1k
C{{ name }}_shape {{ node }}_shape 0 1e-14
E{{ name }}_shape {{ node }}_drive 0 {{ node }}_shape 0 1
V{{ name }}_sense {{ node }} {{ node }}_drive 0
{%- endmacro %}
{% macro shape(name, time_constant) -%}
alter C{{ name }}_shape {{ '%.6e' % (time_constant / 1e3) }}
{%- endmacro %}
