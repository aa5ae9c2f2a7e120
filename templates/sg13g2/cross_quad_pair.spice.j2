* {{ cell }}.spice
* Cross-quad pair schematic, rendered by nagphasecells.netlist from templates/sg13g2/cross_quad_pair.spice.j2

.subckt {{ cell }} {{ ports | join(" ") }}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ "%.3f" | format(device.w_um) }}u l={{ "%.3f" | format(device.l_um) }}u ng=1
{% endfor -%}
.ends {{ cell }}
