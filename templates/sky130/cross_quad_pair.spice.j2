* {{ cell }}.spice
* Cross-quad pair schematic, rendered by nagphasecells.netlist from templates/sky130/cross_quad_pair.spice.j2

.subckt {{ cell }} {{ ports | join(" ") }}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} W={{ "%.3f" | format(device.w_um) }} L={{ "%.3f" | format(device.l_um) }} nf=1
{% endfor -%}
.ends {{ cell }}
