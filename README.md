# nagphasecells

nagphasecells is a Python library that draws matched analog primitives with
klayout.db on SKY130 and SG13G2, and the blocks built from them. The first
block is a current-mode phase interpolator for clock-phase selection beside a
DLL: two quadrature CML clocks at 400 MHz in, a 4-bit weight DAC over one
quadrant, and a CMOS clock out into a fan-out of four.

Every device is drawn by the project's own generators from the kit rule
tables in `kits/`, and every schematic is rendered from one template per kit
in `templates/` with the size table in `sizes/` that the layout reads too.

## 1 Cells

The cells built so far are listed in the following table.

| Cell | Kit | Contents | Status |
|---|---|---|---|
| weight_dac | SKY130 | 16 unit NMOS current sources in binary groups (1, 2, 4, 8) and one fixed unit, a two-unit reference, a ring of 22 dummies and a substrate ring, placed common-centroid | DRC, LVS, extraction and the tail-mismatch row pass in sign-off (doc/weight_dac.rst) |
| weight_dac | SG13G2 | the same array in sg13_lv_nmos, units of two fingers | DRC, LVS, extraction and the tail-mismatch row pass in sign-off (doc/weight_dac.rst, section 4) |
| cross_quad_nmos | SKY130 | the core's NMOS pair, two devices of four segments each in two rows (ABBA over BAAB), dummies at the row ends, shared source, in a substrate ring | DRC, LVS and extraction pass in sign-off (doc/cross_quad_pair.rst) |
| cross_quad_pmos | SKY130 | the same pair in PMOS, in one n-well with a well ring, and a substrate ring outside | DRC, LVS and extraction pass in sign-off (doc/cross_quad_pair.rst) |
| cross_quad_nmos, cross_quad_pmos | SG13G2 | the same pairs at the SG13G2 core pair's size | DRC, LVS and extraction pass in sign-off (doc/cross_quad_pair.rst, section 4) |
| resistor_pair | SKY130, SG13G2 | two 2 kOhm (SKY130) or 1.56 kOhm (SG13G2) poly resistors of two segments each, interdigitated with dummies, series straps by the router, in a substrate ring | DRC, LVS and extraction pass in sign-off, and the own value and match check passes (doc/resistor_pair.rst) |
| converter | SKY130 | CML-to-CMOS converter: four resistor-loaded gain stages with an offset loop, a duty loop that senses out against half the supply and trims the offset loop, MIM coupling, two mirror-loaded stages setting and resetting a NAND latch, output buffer into a fan-out of four | schematic only; in sign-off its testbench meets the converter's duty row at the six corners (49.90 to 50.24 %), and misses the spread row at ss_hot (6.62 ps) against 5.9 ps and the step row at ss_hot (3.17 ps) against 3.1 ps; over 20 mismatch samples at tt, a study run outside CI, the duty spans 48.88 to 50.88 % (sigma 0.46 %) (doc/converter.rst, doc/studies/converter.rst, section 9) |
| phase_interpolator | SKY130 | the block: two CML input buffers, two NMOS cross-quad pairs on a resistor pair with MIM integrating capacitors, the weight DAC with a switch pair per group and code inverters, a bias mirror, the converter, into a fan-out of four | schematic only; in sign-off its code-sweep testbench meets phase_inl and phase_dnl at the six locked corners (doc/phase_interpolator.rst, doc/studies/core.rst) |

The unit, pair and capacitor sizes come from `nagphasecells.sizing`, which
codes the noise and mismatch rules of the group's lecture notes and reads
C1, noise and headroom from the project's own studies in `studies/`
(doc/studies/sizing.rst).

Everything else of the specification is open, and stands in
`signoff/pending`.

## 2 Build and check

Two commands serve every user of the repository:

    make          # installs the Python dependencies into .venv, builds every layout and netlist into build/
    make check    # runs pytest, then `signoff run` on each configuration in signoff/, whole
    make study    # reruns the sizing studies and rewrites studies/results (not part of check)
    python studies/noise_lengths.py   # SKY130 channel noise against the rule over lengths (not part of check)

`make check` fails when pytest fails or when either sign-off run fails.
`python -m nagphasecells build --kit sky130` builds one kit into
`build/sky130/` (GDS in `gds/`, schematic netlists in `netlist/`).
`python -m nagphasecells check-rings --kit sky130` holds every built cell
to the expected-ring list `rings/sky130.toml` and exits non-zero, naming
cell and ring, when a ring is missing, open, does not enclose its devices
(MOS gates and resistor bodies) or encloses none.
`python -m nagphasecells check-lu-b --kit sg13g2` and `check-wide-metal`
measure the SG13G2 latch-up tie reach (LU.b) and the space beside wide
metal on every built cell, and exit non-zero when a rule fails.
`python -m nagphasecells post-sweep` is the code-sweep bench's post
script. It prints INL and DNL of every code at out (with `--core`, at the
core's own crossing too) and fails a code whose phase has not settled,
misses an edge or whose output does not reach both rails
(doc/phase_interpolator.rst, section 2).
`python -m nagphasecells post-converter` is the converter bench's post
script, which `signoff` runs in each run folder. It fails a code whose
delay or duty has not settled, an output that does not reach both rails
and a run whose supply node differs from the corner's supply
(doc/converter.rst, section 2).
`python -m nagphasecells post-startup` is the post script of the duty
loop study's start-up decks. It prints how many periods after the clocks
start, or after the supply ramp ends, out's duty enters 45 to 55 % and
stays there, and the loop's decay time constant between bands of 1 % and
0.1 % around its final duty, and fails a run whose last cycles are out of
the window or miss an edge (doc/studies/converter.rst, section 9.7).
`make crossings KIT=sky130` runs the tail and converter benches on the
schematic at the crossing corners of `signoff/crossings_sky130.toml`,
outside `make check`.
`python -m nagphasecells check-current-density --kit sky130` holds every
strap and via that the strap router drew to the kit's current limits at
125 C (doc/router.rst).
`python -m nagphasecells check-resistors --kit sky130` compares the
resistor pair in the netlist that `signoff extract` writes with its
schematic and the two resistors with each other, and fails on a netlist
extracted for the other kit or from another build of the layout
(doc/resistor_pair.rst).
`.ci/run` installs, builds, runs `make check`, prints the time of each step
and then prints `signoff/pending`.

## 3 Tools

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. It runs the kit's DRC and LVS,
extracts parasitics, runs the project's testbenches on the extracted
netlists over the locked corners and mismatch samples, and holds every
figure against the specification. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which is not a sign-off.

Besides `signoff`, the flow uses ngspice 45, Magic 8.3, netgen and KLayout
0.30 as installed, and the kits under `$PDK_ROOT`. The Python packages are
numpy, scipy, gdstk, jinja2, pytest and klayout, all served from PyPI, so no
substitute package is used.

## 4 Verification time

CI must end within 60 minutes. The measured times of `.ci/run` on a clean
clone with an empty HOME are given in the following table, in seconds.
The 8-core column is the run of revision 0beaeae, which held the sweep
bench's step to 15 ps, and whose netlists, benches, post scripts and
faults equal this one's. The 2-core column was not run. Its figures are
estimates from the per-run times below, and the 2-core figure stays a
goal, not a bar.

| Step | 8 cores | 2 cores (estimate, not run) |
|---|---|---|
| Install (venv and pip) | 18 | 18 |
| Build | 0 | 1 |
| pytest | 53 | about 55 |
| `signoff run signoff/interpolator_sky130.toml` | 2500 | about 4300 |
| `signoff run signoff/interpolator_sg13g2.toml` | 29 | 60 |
| Total | 2602 | about 4450 |

The SKY130 sign-off took 754 s in its specification rows and 1745 s in
its faults. The code-sweep bench of the interpolator is a transient of 704
periods at a 15 ps step, and one run took 288 to 316 s in the
specification rows with eight runs sharing the machine and 259 to 323 s
in the fault phase. The sign-off command runs the corners of one fault
one after another, so the two half-width unit faults, each of which
simulates the sweep at the six corners, take about 29 minutes however
many cores there are. At 5 ps, in the clean-clone run of revision 9817189
on the same machine, one sweep run took 657 to 694 s, neither of the two
faults finished within the sign-off command's 60 minutes, and `.ci/run`
took 4765 s and failed. The duty loop's revision had passed in 3404 s on
an earlier session's machine, where a sweep run at 5 ps took 413 to 487 s.
The step's saving and error are in doc/studies/core.rst, section 3. The
converter bench is a transient of 960 periods at a 5 ps step, and one run
took 436 to 478 s with eight runs sharing the machine. The tail bench at
six corners with 40 samples each took 47 s, and the three layout faults
started with the two half-width faults and ran alongside them. The next levers of the plan
(section 3.8) are needed before the duty and mismatch benches join CI.

Of pytest, about 13 s is one test that runs a study deck three times to
show that a seed repeats its draws, and a few seconds go to `signoff
extract` of the two resistor pairs and one ngspice run of an RC low-pass.
The sizing studies (`make study`), the converter study
(`studies/converter` and `studies/duty_loop`), the core study
(`studies/core`) and the crossing
runs (`make crossings KIT=sky130`, about 20 minutes with `JOBS=2` since the duty loop) are not
part of CI; from an empty `build/study` folder the sizing studies took
160 s on 8 cores.

## 5 Repository

| Folder | Contents |
|---|---|
| nagphasecells/ | the library: kits, sizes, netlist, layout generators, blocks, own checks |
| kits/ | rule tables, one per kit, each rule citing the kit's design rules |
| rings/ | expected-ring lists, one per kit, kept apart from the drawing code |
| sizes/ | size tables read by both schematic and layout |
| templates/ | netlist templates, one folder per kit |
| benches/ | ngspice testbenches, one folder per kit |
| studies/ | ngspice decks of the sizing studies, their runner and the committed results; the converter structure study (studies/converter) and its duty loop study (studies/duty_loop); the core study (studies/core) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheets and the design review table |
| tests/ | pytest; tests/cases holds the project's own inputs, tests/faults the patches of the planted faults; tests/fixtures is for files from elsewhere, and holds none yet, so it is not in the repository |
