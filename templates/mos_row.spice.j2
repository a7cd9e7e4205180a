* {{ name }}: {{ device }} row {{ pattern }}, {{ fingers }} fingers a unit, {{ dummies }} dummy gates at each end (amprect.netlist)
.subckt {{ name }} {{ ports | join(" ") }}
{% for device in devices -%}
X{{ loop.index }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} {{ model }} w={{ device.w }} l={{ l }}
{% endfor -%}
.ends {{ name }}
