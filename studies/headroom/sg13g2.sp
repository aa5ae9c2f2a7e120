* Core pair gate-source voltage at peak current with body effect, SG13G2
* ----------------------------------------------------------------------
* sg13g2.sp
* Tail node of the interpolator core pair at three widths
* ----------------------------------------------------------------------

* The run folder's setup.inc gives the models of the headroom corner, its
* temperature, and pair_w, pair_l, pair_nf, drain_v, gate_v and
* peak_current.
.include setup.inc

* The bulk stays at ground, so each source rises to its tail node and the
* threshold carries the body effect. The pair device is drawn at one, two
* and four times the size table's width, with the finger width kept.
xpair1 drain gate tail1 0 sg13_lv_nmos w={pair_w}   l={pair_l} ng={pair_nf}
xpair2 drain gate tail2 0 sg13_lv_nmos w={2*pair_w} l={pair_l} ng={2*pair_nf}
xpair4 drain gate tail4 0 sg13_lv_nmos w={4*pair_w} l={pair_l} ng={4*pair_nf}
vdrain drain 0 {drain_v}
vgate  gate  0 {gate_v}
itail1 tail1 0 {peak_current}
itail2 tail2 0 {peak_current}
itail4 tail4 0 {peak_current}

.control
op
let peak_tail_v_1 = v(tail1)
echo "peak_tail_v_1 = $&peak_tail_v_1"
let peak_tail_v_2 = v(tail2)
echo "peak_tail_v_2 = $&peak_tail_v_2"
let peak_tail_v_4 = v(tail4)
echo "peak_tail_v_4 = $&peak_tail_v_4"

* at the crossing each pair carries half the peak current
let crossing_current = @itail1[dc] / 2
alter itail1 dc = $&crossing_current
alter itail2 dc = $&crossing_current
alter itail4 dc = $&crossing_current
op
let crossing_tail_v_1 = v(tail1)
echo "crossing_tail_v_1 = $&crossing_tail_v_1"
let crossing_tail_v_2 = v(tail2)
echo "crossing_tail_v_2 = $&crossing_tail_v_2"
let crossing_tail_v_4 = v(tail4)
echo "crossing_tail_v_4 = $&crossing_tail_v_4"
.endc

.end
