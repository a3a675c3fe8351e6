{% macro mos(name, drain, gate, source, body, device) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ device.model }} w={{ "%.3f" | format(device.w_um) }}u l={{ "%.3f" | format(device.l_um) }}u ng={{ device.fingers }} m=1{% if device.rfmode %} rfmode=1{% endif %}
{%- endmacro %}
{% macro rppd(name, first, second, body, resistor) -%}
X{{ name }} {{ first }} {{ second }} {{ body }} rppd w={{ "%.3f" | format(resistor.w_um) }}u l={{ "%.3f" | format(resistor.l_um) }}u
{%- endmacro %}
{% macro cmim(name, plus, minus, parts) -%}
{% set count, side = parts %}
{% for index in range(count) %}
{{ "\n" if index }}X{{ name }}{{ index + 1 if count > 1 }} {{ plus }} {{ minus }} cap_cmim w={{ "%.3f" | format(side) }}u l={{ "%.3f" | format(side) }}u
{%- endfor %}
{%- endmacro %}
