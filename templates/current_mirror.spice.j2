* {{ name }}: current mirror {{ pattern }}, reference A diode-connected on DA{% for letter in outputs %}, {{ letter }}:A = {{ ratios[letter] }}{% endfor %}, body option {{ body }} (amprect.netlist)
.subckt {{ name }} DA{% for letter in outputs %} D{{ letter }}{% endfor %} S BODY{{ " WELL" if body == "dnwell" else "" }}
X1 DA DA{% for letter in outputs %} D{{ letter }} DA{% endfor %} S BODY {{ row }}
.ends {{ name }}
