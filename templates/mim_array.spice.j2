* {{ name }}: {{ units }} units of cap_mim_m3_1 {{ w }} x {{ l }} um, top plate first (amprect.netlist)
.subckt {{ name }} TOP BOTTOM
{% for index in range(units) -%}
X{{ index + 1 }} TOP BOTTOM {{ model }} w={{ w }} l={{ l }}
{% endfor -%}
.ends {{ name }}
