* {{ cell }}.spice
* Phase interpolator schematic, rendered by nagphasecells.netlist from templates/sky130/phase_interpolator.spice.j2

* ----------------------------------------------------------------------
* Code inverter
* ----------------------------------------------------------------------
.subckt {{ cell }}_inv a y vdd vss
Xn y a vss vss {{ nmos }} W={{ "%.3f" | format(switches.inverter_n_um) }} L={{ "%.3f" | format(switches.length_um) }} nf=1
Xp y a vdd vdd {{ pmos }} W={{ "%.3f" | format(switches.inverter_p_um) }} L={{ "%.3f" | format(switches.length_um) }} nf=1
.ends {{ cell }}_inv

* ----------------------------------------------------------------------
* CML input buffer, outp high when inp is high
* ----------------------------------------------------------------------
.subckt {{ cell }}_buffer inp inn outp outn nbias vdd vss
Xin_p outn inp tail vss {{ nmos }} W={{ "%.3f" | format(buffer.input_w_um) }} L={{ "%.3f" | format(buffer.input_l_um) }} nf=1
Xin_n outp inn tail vss {{ nmos }} W={{ "%.3f" | format(buffer.input_w_um) }} L={{ "%.3f" | format(buffer.input_l_um) }} nf=1
Xtail tail nbias vss vss {{ nmos }} W={{ "%.3f" | format(buffer.tail_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xload vdd outp vdd outn vss {{ load_pair }}
{% if buffer.load_cap_w_um -%}
* gate capacitors that set the edge time at the core's pair gates
Xedge_p vss outp vss vss {{ nmos }} W={{ "%.3f" | format(buffer.load_cap_w_um) }} L={{ "%.3f" | format(buffer.load_cap_l_um) }} nf=1
Xedge_n vss outn vss vss {{ nmos }} W={{ "%.3f" | format(buffer.load_cap_w_um) }} L={{ "%.3f" | format(buffer.load_cap_l_um) }} nf=1
{% endif -%}
.ends {{ cell }}_buffer

* ----------------------------------------------------------------------
* Phase interpolator
* ----------------------------------------------------------------------
.subckt {{ cell }} {{ ports | join(" ") }}

* bias mirror: ibias sets every tail, the weight DAC and the converter
Xbias_diode ibias ibias vss vss {{ nmos }} W={{ "%.3f" | format(bias.diode_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xbias_sink bias_p ibias vss vss {{ nmos }} W={{ "%.3f" | format(bias.diode_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xbias_p_diode bias_p bias_p vdd vdd {{ pmos }} W={{ "%.3f" | format(bias.pmos_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xbias_dac dac_bias bias_p vdd vdd {{ pmos }} W={{ "%.3f" | format(bias.pmos_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xbias_converter converter_bias bias_p vdd vdd {{ pmos }} W={{ "%.3f" | format(bias.pmos_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1

* input buffers
Xbuffer_i ip in drive_i_p drive_i_n ibias vdd vss {{ cell }}_buffer
Xbuffer_q qp qn drive_q_p drive_q_n ibias vdd vss {{ cell }}_buffer

* core: both pairs pull core_n down while their phase is high
Xpair_i drive_i_p drive_i_n core_n core_p tail_i vss {{ pair }}
Xpair_q drive_q_p drive_q_n core_n core_p tail_q vss {{ pair }}
Xload vdd core_p vdd core_n vss {{ load_pair }}
XCcore_p core_p vss {{ capacitor }} w={{ "%.3f" | format(core.cap_w_um) }} l={{ "%.3f" | format(core.cap_l_um) }}
XCcore_n core_n vss {{ capacitor }} w={{ "%.3f" | format(core.cap_w_um) }} l={{ "%.3f" | format(core.cap_l_um) }}
{% if core.keep_alive_w_um -%}
* A small current in both tails keeps the starved pair from floating up.
Xkeep_i tail_i dac_bias vss vss {{ nmos }} W={{ "%.3f" | format(core.keep_alive_w_um) }} L={{ "%.3f" | format(dac_length_um) }} nf=1
Xkeep_q tail_q dac_bias vss vss {{ nmos }} W={{ "%.3f" | format(core.keep_alive_w_um) }} L={{ "%.3f" | format(dac_length_um) }} nf=1
{% endif %}
* weight DAC
Xdac dac_bias {{ groups | map(attribute="output") | join(" ") }} dac_fixed vss {{ dac }}

* switch pairs, to Q when the bit is 1 and to I when it is 0
{% for group in groups -%}
Xselect_n{{ group.bit }} {{ group.code }} select_n{{ group.bit }} vdd vss {{ cell }}_inv
Xselect{{ group.bit }} select_n{{ group.bit }} select{{ group.bit }} vdd vss {{ cell }}_inv
Xswitch{{ group.bit }}_q tail_q select{{ group.bit }} {{ group.output }} vss {{ nmos }} W={{ "%.3f" | format(group.switch_w_um) }} L={{ "%.3f" | format(switches.length_um) }} nf=1
Xswitch{{ group.bit }}_i tail_i select_n{{ group.bit }} {{ group.output }} vss {{ nmos }} W={{ "%.3f" | format(group.switch_w_um) }} L={{ "%.3f" | format(switches.length_um) }} nf=1
{% endfor -%}
* The fixed unit passes an always-on switch, so that its drain sits
* where the steered units' drains sit.
Xswitch_fixed tail_i vdd dac_fixed vss {{ nmos }} W={{ "%.3f" | format(switches.unit_w_um) }} L={{ "%.3f" | format(switches.length_um) }} nf=1

* converter and output buffer
Xconverter vdd vss core_p core_n converter_bias out {{ converter }}
.ends {{ cell }}
