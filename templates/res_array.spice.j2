* {{ name }}: res_xhigh_po segments of {{ w }} x {{ l }} um, {{ fingers }} in series per resistor, {{ dummies }} dummies (amprect.netlist)
{% macro string(letter, segments) -%}
{%- for index in range(segments) %}
X{{ letter }}{{ index + 1 }} {{ letter ~ "1" if index == 0 else letter ~ "_" ~ index }} {{ letter ~ "2" if index == segments - 1 else letter ~ "_" ~ (index + 1) }} BODY {{ model }} l={{ l }}
{%- endfor %}
{%- endmacro -%}
.subckt {{ name }} {{ ports | join(" ") }}
{%- for letter in letters %}{{ string(letter, fingers) }}{% endfor %}
{%- for index in range(dummies) %}
XD{{ index + 1 }} BODY BODY BODY {{ model }} l={{ l }}
{%- endfor %}
.ends {{ name }}
