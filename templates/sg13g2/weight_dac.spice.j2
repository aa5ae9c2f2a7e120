* weight_dac.spice
* Weight DAC schematic, rendered by nagphasecells.netlist from templates/sg13g2/weight_dac.spice.j2

.subckt weight_dac {{ ports | join(" ") }}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ bulk }} {{ nmos }} w={{ "%.3f" | format(device.w_um) }}u l={{ "%.3f" | format(device.l_um) }}u ng={{ device.fingers }}
{% endfor -%}
.ends weight_dac
