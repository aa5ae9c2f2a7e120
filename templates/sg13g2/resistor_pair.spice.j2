* {{ cell }}.spice
* Resistor pair schematic, rendered by nagphasecells.netlist from templates/sg13g2/resistor_pair.spice.j2

.subckt {{ cell }} {{ ports | join(" ") }}
{% for device in devices -%}
X{{ device.name }} {{ device.r0 }} {{ device.r1 }} {{ device.bulk }} {{ device.model }} w={{ "%.3f" | format(device.w_um) }}u l={{ "%.3f" | format(device.l_um) }}u b=0
{% endfor -%}
.ends {{ cell }}
