* weight_dac.spice
* Weight DAC schematic, rendered by nagphasecells.netlist from templates/sky130/weight_dac.spice.j2

.subckt weight_dac {{ ports | join(" ") }}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ bulk }} {{ nmos }} W={{ "%.3f" | format(device.w_um) }} L={{ "%.3f" | format(device.l_um) }} nf={{ device.fingers }}
{% endfor -%}
.ends weight_dac
