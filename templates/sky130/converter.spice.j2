* {{ cell }}.spice
* CML-to-CMOS converter schematic, rendered by nagphasecells.netlist from templates/sky130/converter.spice.j2

* ----------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------
.subckt converter_inv a y vdd vss
Xn y a vss vss {{ nmos }} W={{ "%.3f" | format(logic.inverter_n_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xp y a vdd vdd {{ pmos }} W={{ "%.3f" | format(logic.inverter_p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
.ends converter_inv

.subckt converter_nand2 a b y vdd vss
Xn_a y a stack vss {{ nmos }} W={{ "%.3f" | format(logic.nand_n_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xn_b stack b vss vss {{ nmos }} W={{ "%.3f" | format(logic.nand_n_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xp_a y a vdd vdd {{ pmos }} W={{ "%.3f" | format(logic.nand_p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xp_b y b vdd vdd {{ pmos }} W={{ "%.3f" | format(logic.nand_p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
.ends converter_nand2

* ----------------------------------------------------------------------
* Current-biased stage with a mirror load, output high when inp is high
* ----------------------------------------------------------------------
.subckt converter_stage inp inn out nbias vdd vss
Xin_p mirror inp tail vss {{ nmos }} W={{ "%.3f" | format(stage.input_w_um) }} L={{ "%.3f" | format(stage.input_l_um) }} nf=1
Xin_n out inn tail vss {{ nmos }} W={{ "%.3f" | format(stage.input_w_um) }} L={{ "%.3f" | format(stage.input_l_um) }} nf=1
Xload_diode mirror mirror vdd vdd {{ pmos }} W={{ "%.3f" | format(stage.mirror_w_um) }} L={{ "%.3f" | format(stage.mirror_l_um) }} nf=1
Xload out mirror vdd vdd {{ pmos }} W={{ "%.3f" | format(stage.mirror_w_um) }} L={{ "%.3f" | format(stage.mirror_l_um) }} nf=1
Xtail tail nbias vss vss {{ nmos }} W={{ "%.3f" | format(stage.tail_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
.ends converter_stage

* ----------------------------------------------------------------------
* Rising-edge pulse, low for the delay of the inverter chain
* ----------------------------------------------------------------------
.subckt converter_pulse a pulse vdd vss
{% for index in range(logic.pulse_inverters) -%}
Xdelay_{{ index }} {{ "a" if index == 0 else "delay_%d" % (index - 1) }} delay_{{ index }} vdd vss converter_inv
{% endfor -%}
Xgate a delay_{{ logic.pulse_inverters - 1 }} pulse vdd vss converter_nand2
.ends converter_pulse

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------
.subckt {{ cell }} {{ ports | join(" ") }}

* bias mirror
Xbias_diode ibias ibias vss vss {{ nmos }} W={{ "%.3f" | format(bias.diode_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1

* gain stages with resistor loads
{% for gain in gains -%}
Xgain{{ loop.index0 }}_p {{ gain.out_n }} {{ gain.in_p }} gain{{ loop.index0 }}_tail vss {{ nmos }} W={{ "%.3f" | format(gain.input_w_um) }} L={{ "%.3f" | format(gain.input_l_um) }} nf=1
Xgain{{ loop.index0 }}_n {{ gain.out_p }} {{ gain.in_n }} gain{{ loop.index0 }}_tail vss {{ nmos }} W={{ "%.3f" | format(gain.input_w_um) }} L={{ "%.3f" | format(gain.input_l_um) }} nf=1
Xgain{{ loop.index0 }}_tail gain{{ loop.index0 }}_tail ibias vss vss {{ nmos }} W={{ "%.3f" | format(gain.tail_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
XRgain{{ loop.index0 }}_p vdd {{ gain.out_p }} vss {{ gain.load_model }} l={{ "%.3f" | format(gain.load_l_um) }}
XRgain{{ loop.index0 }}_n vdd {{ gain.out_n }} vss {{ gain.load_model }} l={{ "%.3f" | format(gain.load_l_um) }}
{% endfor %}
{%- if offset %}
* The last stage's mean output, filtered far below 400 MHz, steers a pair
* on the first stage's loads, so that offsets and input duty error, which
* the limiting stages would pass to the output duty, are cancelled.
XRfilter_p {{ gains[-1].out_p }} filter_p vss {{ offset.resistor_model }} l={{ "%.3f" | format(offset.filter_resistor_l_um) }}
XRfilter_n {{ gains[-1].out_n }} filter_n vss {{ offset.resistor_model }} l={{ "%.3f" | format(offset.filter_resistor_l_um) }}
Xfilter_p vss filter_p vss vss {{ nmos }} W={{ "%.3f" | format(offset.filter_cap_w_um) }} L={{ "%.3f" | format(offset.filter_cap_l_um) }} nf=1
Xfilter_n vss filter_n vss vss {{ nmos }} W={{ "%.3f" | format(offset.filter_cap_w_um) }} L={{ "%.3f" | format(offset.filter_cap_l_um) }} nf=1
Xoffset_p {{ gains[0].out_p }} filter_p offset_tail vss {{ nmos }} W={{ "%.3f" | format(offset.input_w_um) }} L={{ "%.3f" | format(offset.input_l_um) }} nf=1
Xoffset_n {{ gains[0].out_n }} filter_n offset_tail vss {{ nmos }} W={{ "%.3f" | format(offset.input_w_um) }} L={{ "%.3f" | format(offset.input_l_um) }} nf=1
Xoffset_tail offset_tail ibias vss vss {{ nmos }} W={{ "%.3f" | format(offset.tail_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
{% endif %}
* coupling to the stage inputs, biased from the replica
XCcouple_p {{ gains[-1].out_p }} couple_p {{ coupling.cap_model }} w={{ "%.3f" | format(coupling.cap_w_um) }} l={{ "%.3f" | format(coupling.cap_l_um) }}
XCcouple_n {{ gains[-1].out_n }} couple_n {{ coupling.cap_model }} w={{ "%.3f" | format(coupling.cap_w_um) }} l={{ "%.3f" | format(coupling.cap_l_um) }}
XRcouple_p couple_p stage_bias vss {{ coupling.resistor_model }} l={{ "%.3f" | format(coupling.resistor_l_um) }}
XRcouple_n couple_n stage_bias vss {{ coupling.resistor_model }} l={{ "%.3f" | format(coupling.resistor_l_um) }}

* replica of a stage input at half its tail current, over a source resistor
Xreplica_sink replica_mirror ibias vss vss {{ nmos }} W={{ "%.3f" | format(bias.diode_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xreplica_diode replica_mirror replica_mirror vdd vdd {{ pmos }} W={{ "%.3f" | format(replica.mirror_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xreplica_source stage_bias replica_mirror vdd vdd {{ pmos }} W={{ "%.3f" | format(replica.mirror_w_um) }} L={{ "%.3f" | format(bias.length_um) }} nf=1
Xreplica stage_bias stage_bias replica_tail vss {{ nmos }} W={{ "%.3f" | format(stage.input_w_um) }} L={{ "%.3f" | format(stage.input_l_um) }} nf=1
XRreplica replica_tail vss vss {{ replica.resistor_model }} l={{ "%.3f" | format(replica.resistor_l_um) }}

* set and reset stages, one per output phase
Xstage_set couple_p couple_n stage_set ibias vdd vss converter_stage
Xstage_reset couple_n couple_p stage_reset ibias vdd vss converter_stage
Xsquare_set stage_set square_set_n vdd vss converter_inv
Xsquare_set_2 square_set_n square_set vdd vss converter_inv
Xsquare_reset stage_reset square_reset_n vdd vss converter_inv
Xsquare_reset_2 square_reset_n square_reset vdd vss converter_inv
Xpulse_set square_set set_pulse vdd vss converter_pulse
Xpulse_reset square_reset reset_n vdd vss converter_pulse

* The latch resets through two gates and sets through one, so the set
* pulse passes a transmission gate that stands in for the second gate.
Xmatch_n set_pulse vdd set_n vss {{ nmos }} W={{ "%.3f" | format(logic.match_n_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xmatch_p set_pulse vss set_n vdd {{ pmos }} W={{ "%.3f" | format(logic.match_p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1

* latch and output buffer
Xlatch_q set_n latch_qn latch_q vdd vss converter_nand2
Xlatch_qn reset_n latch_q latch_qn vdd vss converter_nand2
{% for buffer in buffers -%}
Xbuffer{{ loop.index0 }}_n {{ buffer.output }} {{ buffer.input }} vss vss {{ nmos }} W={{ "%.3f" | format(buffer.n_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xbuffer{{ loop.index0 }}_p {{ buffer.output }} {{ buffer.input }} vdd vdd {{ pmos }} W={{ "%.3f" | format(buffer.p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
{% endfor -%}
.ends {{ cell }}
