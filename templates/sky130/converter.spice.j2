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
{%- if duty %}
* Duty loop, outside the offset loop. The mean of out is compared with
{%- if duty.sense == "copy" %} that
* of a matched inverted copy of out.
{%- else %} half
* of the supply from a resistor divider.
{%- endif %}
{%- if duty.integrator == "pump" %} A pair switched by out
* against {{ "its copy" if duty.sense == "copy" else "half of the supply" }} pumps its tail current into or out of the
* integrating gate node duty_int, through a mirror, on every half period,
* and a trim pair compares duty_int with stage_bias.
{%- else %} A resistor-loaded pair
* amplifies the difference of the two filtered means, a capacitor between
* its outputs makes the loop's dominant pole, above which the pair
* integrates, and its outputs drive a trim pair.
{%- endif %}
* The trim pair draws its small tail current from the offset loop's
* filter nodes, so that it moves the mean that the offset loop holds, and
* the offset loop carries the correction to the first stage. The tail
* current clamps the correction.
{%- if duty.sense == "copy" %}
Xduty_copy_n duty_copy out vss vss {{ nmos }} W={{ "%.3f" | format(duty.copy_n_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xduty_copy_p duty_copy out vdd vdd {{ pmos }} W={{ "%.3f" | format(duty.copy_p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
{%- endif %}
{%- if duty.integrator == "amplifier" %}
* out's mean on sense_p and {{ "its copy's" if duty.sense == "copy" else "half of the supply" }} on sense_n, each halved towards
* vdd, so that the pair's inputs sit at three quarters of the supply
XRsense_p out sense_p vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
XRsense_p_up vdd sense_p vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
Xsense_p vss sense_p vss vss {{ nmos }} W={{ "%.3f" | format(duty.sense_cap_w_um) }} L={{ "%.3f" | format(duty.sense_cap_l_um) }} nf=1
{%- if duty.sense == "copy" %}
XRsense_n duty_copy sense_n vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
{%- else %}
XRsense_n sense_n reference_0 vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
XRreference_0 reference_0 reference_1 vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
XRreference_1 reference_1 vss vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
{%- endif %}
XRsense_n_up vdd sense_n vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
Xsense_n vss sense_n vss vss {{ nmos }} W={{ "%.3f" | format(duty.sense_cap_w_um) }} L={{ "%.3f" | format(duty.sense_cap_l_um) }} nf=1
* more duty raises duty_p and lowers duty_n
Xduty_in_p duty_n sense_p duty_tail vss {{ nmos }} W={{ "%.3f" | format(duty.input_w_um) }} L={{ "%.3f" | format(duty.input_l_um) }} nf=1
Xduty_in_n duty_p sense_n duty_tail vss {{ nmos }} W={{ "%.3f" | format(duty.input_w_um) }} L={{ "%.3f" | format(duty.input_l_um) }} nf=1
XRduty_p vdd duty_p vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.load_resistor_l_um) }}
XRduty_n vdd duty_n vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.load_resistor_l_um) }}
* the capacitor's series resistor puts a zero near the crossover
XCduty duty_p duty_zero {{ capacitor }} w={{ "%.3f" | format(duty.load_cap_w_um) }} l={{ "%.3f" | format(duty.load_cap_l_um) }}
XRduty_zero duty_zero duty_n vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.zero_resistor_l_um) }}
Xduty_tail duty_tail ibias vss vss {{ nmos }} W={{ "%.3f" | format(duty.tail_w_um) }} L={{ "%.3f" | format(duty.tail_l_um) }} nf=1
{%- set trim_gate_p, trim_gate_n, held_p, held_n = "duty_p", "duty_n", "duty_p", "duty_n" %}
{%- else %}
{%- if duty.sense == "half" %}
* half of the supply, against which the pair switches
XRhalf_up vdd duty_half vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
XRhalf_down duty_half vss vss {{ duty.resistor_model }} l={{ "%.3f" | format(duty.sense_resistor_l_um) }}
Xhalf vss duty_half vss vss {{ nmos }} W={{ "%.3f" | format(duty.sense_cap_w_um) }} L={{ "%.3f" | format(duty.sense_cap_l_um) }} nf=1
{%- endif %}
Xduty_in_p duty_mirror out duty_tail vss {{ nmos }} W={{ "%.3f" | format(duty.input_w_um) }} L={{ "%.3f" | format(duty.input_l_um) }} nf=1
Xduty_in_n duty_int {{ "duty_copy" if duty.sense == "copy" else "duty_half" }} duty_tail vss {{ nmos }} W={{ "%.3f" | format(duty.input_w_um) }} L={{ "%.3f" | format(duty.input_l_um) }} nf=1
Xduty_diode duty_mirror duty_mirror vdd vdd {{ pmos }} W={{ "%.3f" | format(duty.mirror_w_um) }} L={{ "%.3f" | format(duty.mirror_l_um) }} nf=1
Xduty_load duty_int duty_mirror vdd vdd {{ pmos }} W={{ "%.3f" | format(duty.mirror_w_um) }} L={{ "%.3f" | format(duty.mirror_l_um) }} nf=1
Xduty_int vss duty_int vss vss {{ nmos }} W={{ "%.3f" | format(duty.int_cap_w_um) }} L={{ "%.3f" | format(duty.int_cap_l_um) }} nf=1
Xduty_tail duty_tail ibias vss vss {{ nmos }} W={{ "%.3f" | format(duty.tail_w_um) }} L={{ "%.3f" | format(duty.tail_l_um) }} nf=1
{%- set trim_gate_p, trim_gate_n, held_p, held_n = "duty_int", "stage_bias", "duty_int", "stage_bias" %}
{%- endif %}
Xtrim_p filter_n {{ trim_gate_p }} trim_tail vss {{ nmos }} W={{ "%.3f" | format(duty.trim_w_um) }} L={{ "%.3f" | format(duty.trim_l_um) }} nf=1
Xtrim_n filter_p {{ trim_gate_n }} trim_tail vss {{ nmos }} W={{ "%.3f" | format(duty.trim_w_um) }} L={{ "%.3f" | format(duty.trim_l_um) }} nf=1
Xtrim_tail trim_tail ibias vss vss {{ nmos }} W={{ "%.3f" | format(duty.trim_tail_w_um) }} L={{ "%.3f" | format(duty.trim_tail_l_um) }} nf=1
* While the latch's pulses stop, as at the operating point and whenever
* the clocks stop, active decays, idle rises and the hold switches tie
* {{ held_p }} to {{ held_n }}{{ " and sense_p to sense_n" if duty.integrator == "amplifier" else "" }}, so that the loop starts from no
* correction rather than from its clamp.
Xactive_set active set_pulse vdd vdd {{ pmos }} W={{ "%.3f" | format(logic.inverter_p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xactive_reset active reset_n vdd vdd {{ pmos }} W={{ "%.3f" | format(logic.inverter_p_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xactive_sink active ibias vss vss {{ nmos }} W={{ "%.3f" | format(duty.trim_tail_w_um) }} L={{ "%.3f" | format(duty.idle_sink_l_um) }} nf=1
Xidle active idle vdd vss converter_inv
Xhold_n {{ held_p }} idle {{ held_n }} vss {{ nmos }} W={{ "%.3f" | format(duty.hold_w_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xhold_p {{ held_p }} active {{ held_n }} vdd {{ pmos }} W={{ "%.3f" | format(duty.hold_w_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
{%- if duty.integrator == "amplifier" %}
Xbalance_n sense_p idle sense_n vss {{ nmos }} W={{ "%.3f" | format(duty.hold_w_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
Xbalance_p sense_p active sense_n vdd {{ pmos }} W={{ "%.3f" | format(duty.hold_w_um) }} L={{ "%.3f" | format(logic.length_um) }} nf=1
{%- endif %}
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
