* {{ name }}: pnp_05v5 1:8 cluster of {{ side }} um emitters, {{ dummies }} dummies (amprect.netlist)
.subckt {{ name }} EA EB B C
{% for index in range(8) -%}
XA{{ index + 1 }} C B EA {{ model }}
{% endfor -%}
XB1 C B EB {{ model }}
{% for index in range(dummies) -%}
XD{{ index + 1 }} C B B {{ model }}
{% endfor -%}
.ends {{ name }}
