* {{ cell }}.spice
* Resistor pair schematic, rendered by nagphasecells.netlist from templates/sky130/resistor_pair.spice.j2

.subckt {{ cell }} {{ ports | join(" ") }}
{% for device in devices -%}
X{{ device.name }} {{ device.r0 }} {{ device.r1 }} {{ device.bulk }} {{ device.model }} l={{ "%.3f" | format(device.l_um) }}
{% endfor -%}
.ends {{ cell }}
