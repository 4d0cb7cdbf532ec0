# sulvo

sulvo is a Python layout-primitive library and ring compiler for open PDKs. Its first product is
`adc_clock`, a current-starved ring VCO with its bias block, the clock source of a mixed-signal
tile whose supply is shared with digital logic. The same description is meant to build on SKY130
(1.8 V) and SG13G2 (1.2 V). Today the block and its primitives are built and signed off on SKY130,
and the SG13G2 instance is not built yet.

## 1. The adc_clock block

### 1.1 Circuit

The control voltage VCTRL drives the V-to-I device of the bias block (`mvi`), an NMOS degenerated
by NMOS in triode. The share of the degeneration whose gate is on VDD (`mdeg`) makes the starving
current grow with VDD, and the rest has its gate on VCTRL (`mdegc`). Either part vanishes with the
V-to-I current at the bottom of the control window. The pushing study (`doc/pushing-sky130.md`)
puts the whole degeneration on VCTRL, because the ring adds a VDD sensitivity of its own. The
current is mirrored by a wide-swing cascoded PMOS mirror to VBP and a wide-swing cascoded NMOS
mirror to VBN.

The reference devices of both mirrors stand in the ring, one unit in each row of the stage current
sources or sinks, so each mirror is 1:1 from its reference to a stage. Their sizes (`wrp`, `wrn`)
are kept apart from the stage devices, so a change of `wpcs` moves the stage current and not the
reference. The cascodes and the mirror outputs that feed the NMOS mirror (`mop`) and the cascode
bias (`mcp`) stay in the bias block, `mop` and `mcp` as one common-centroid `Array` of the ring's
PMOS unit. The PMOS current sources and mirrors are the kit's low-Vt pfet, because the plain
pfet_01v8 needs about 1.4 V of VSG at L = 0.5 um and would leave the V-to-I device under 0.4 V of
headroom at ss -40 C.

The cascoded mirrors have a second stable state that carries no current. The gate of the PMOS
cascodes (vcp) then sits just under VDD, both cascodes are off and `mvi` pulls VBP to 0 V, and the
block lands there after a power-up, a power cycle or a rest at the bottom of the window. A start-up
circuit of four regular-Vt devices of 0.42/1 um takes it out. Two PMOS in series, gated by VBP
(`mspb`) and by VBN (`mspn`), pull the node su up only while VBP and VBN are both low. An NMOS gated
by VBN (`msdn`) pulls su down once the NMOS reference carries current, and an NMOS gated by su
(`mssw`) pulls vcp to VSS, which turns both cascodes on. In the working state VBP is high at the
bottom of the window and VBN at the top, so the series pair carries no current at either end, and
the low-Vt pfet would still conduct there.

Each ring stage is a current-starved inverter: a PMOS current source (Mpcs, gate VBP), the
inverter pair (Mp, Mn, gates IN) and an NMOS current sink (Mncs, gate VBN). Each stage also holds a
load inverter on its output. The load inverter of the last stage is the first stage of the output
buffer, and the others are dummies, so every ring node sees the same load. The buffer's second
inverter stands left of the second row and drives OUT.

Sizes are kept in `configs/adc_clock.toml`, one table per kit, in nm, and widths are totals over
the fingers of a device. This file is the only source of sizes: the build, the benches' hand
readings and the tests all read it.

### 1.2 Ports

The ports of `adc_clock` are listed below. The LEF gives each pin the direction and use of its
role.

| Port  | Layer | Direction | Use    | Function                                                 |
|-------|-------|-----------|--------|----------------------------------------------------------|
| VDD   | met1  | inout     | power  | supply, the rail shared by both rows of the ring         |
| VSS   | met1  | inout     | ground | ground, the lowest ring rail, shared with the bias block |
| VSUB  | met1  | inout     | ground | the p+ substrate ring outside the deep n-well            |
| VCTRL | met2  | input     | signal | control voltage, window 0.1 VDD to 0.9 VDD               |
| OUT   | met1  | output    | signal | rail-to-rail clock, 50 fF load in every bench            |

### 1.3 Layout

The tiler folds N stages (odd, 5 to 21) into two rows of (N+1)/2 and (N-1)/2. The second row is
turned by 180 degrees onto the shared VDD rail and runs back. Stage-to-stage wires run on met2 over
the load inverters. The turn, the closing wire and the VDD and VBP connections of the bias block
cross the rows on met3. The bias block sits under the ring with its VSS rail beside the ring's
lowest one. Its start-up devices stand in a column at its right end, outside the low-Vt layer, and
VBN, VBP and vcp reach them on met3.

Every stage draws its Mpcs and its Mncs as two equal one-finger units side by side along its rail,
so the units of all columns form two lines for each polarity, one in each row. Each line holds N
stage units, one reference unit and a dummy at each end, and every unit carries its current the
same way, because the second row's units are drawn mirrored before the row is turned. Row 1 holds
one more stage than row 2, so the split stage in column a of row 1 keeps one unit of each polarity
and lends the other to the spare slot in column b of row 2, where the second row has no stage. The
split stage's free slot and the spare slot's other slot hold the reference units. With
a + b = (N - 1)/2 the references' centroid lies on the sources' centroid in both x and y, for
every odd N, and `tests/test_arrays.py` checks this on the placed geometry for N = 5, 13 and 21.
The lent units and the references (nets PREF and NREF) are joined on met3, and PREF and NREF run
down to the bias block's cascodes.

The whole block stands on a deep n-well, so its p-well is isolated from the substrate and tied to
VSS by the ring's rails. The deep n-well's edge lies under an n-well ring with an n+ tap on VDD,
joined to the shared VDD rail, and a p+ ring on VSUB encloses it. VSUB also has a pad of its own
outside the rings.

The cells are listed below.

| Cell            | Contents                                                    | Ports                              |
|-----------------|-------------------------------------------------------------|------------------------------------|
| `adc_clock`     | the top: ring core, bias block and output buffer            | VDD VSS VSUB VCTRL OUT             |
| `ring_core`     | N stages, the spare slot and the end columns in two rows    | VDD VSS VBP VBN OSC OSCB PREF NREF |
| `starved_stage` | one stage with its load inverter                            | IN OUT LD VBP VBN VDD VSS          |
| `bias_block`    | V-to-I device, cascodes, mirror outputs and start-up        | VCTRL VBP VBN VDD VSS P1 N1        |
| `out_buffer`    | the buffer's second inverter                                | A Y VDD VSS                        |

Every port is added with its role (supply, ground, input, output, inout or bias), and the LEF
writes DIRECTION and USE from it. The bias nets VBP, VBN, PREF and NREF are bias pins (INOUT,
ANALOG), because the mirrors' diode loops run through the bias block and the ring together.

## 2. Results on SKY130

Every figure of the block in this file and in the datasheet is post-layout, from a
capacitance-only extraction. signoff extracts each layout with Magic, with the wiring capacitance
and without wire resistance, and simulates the extracted netlist at every corner. The primitives'
benched cells are extracted with wire resistance as well, and `make rc` runs the block's range and
power benches on an extraction with wire resistance at the four extreme corners, which the
datasheet gives beside the signed-off figures.

The rows of the specification are given below from the full-table run `make signoff KIT=sky130`
(nine corners, 40 mismatch samples at each) at commit 42ded83. `doc/datasheet-sky130.md` gives
every row at the five corners of the short form, the clock output and the pins, from the CI run
that it names.

| Row             | Limit            | Worst       | Corner  | Range over the nine corners      |
|-----------------|------------------|-------------|---------|----------------------------------|
| range_low       | at most 100 MHz  | 0 MHz       | every   | 0 at every corner                |
| range_high      | at least 300 MHz | 356.6 MHz   | ss_125  | 356.6 to 540.6 MHz               |
| monotonic       | 0                | 0           | every   | 0 at every corner                |
| kvco_ratio      | at most 4        | 1.82        | ss_125  | 1.09 to 1.82                     |
| pushing         | -0.5 to 0.5      | -2.210      | ff_125  | -2.210 to +0.670, unmet at 4     |
| pushing_point   | 198 to 202 MHz   | 199.74 MHz  | ff_125  | 199.74 to 200.16 MHz             |
| supply_current  | at most 500 uA   | 317.9 uA    | ss_m40  | 280.0 to 317.9 uA                |
| supply_point    | 297 to 303 MHz   | 301.42 MHz  | ss_27   | 299.82 to 301.42 MHz             |
| mismatch        | sigma/mean 1.5 % | 1.37 %      | ff_m40  | 1.03 to 1.37 %, met at all nine  |
| mismatch_point  | 198 to 202 MHz   | 199.73 MHz  | ff_125  | 199.73 to 200.16 MHz, every sample |
| range_high_powerup | at least 300 MHz | 356.8 MHz | ss_125 | 356.8 to 541.0 MHz              |
| range_high_from_bottom | at least 300 MHz | 356.8 MHz | ss_125 | 356.8 to 541.0 MHz          |
| area            | at most 10000 um2| 4530.1 um2  |         |                                  |

The start-up bench of the same run gives the same frequency 2 us after a power cycle, and the first
rising edge of OUT comes 12.0 ns (ff_m40) to 20.7 ns (ss_125) after the end of the power-up ramp.
Its frequencies lie 0.03 to 0.08 % above range_high at every corner, because the steps in its
window are finer than the range bench's 10 ps.

One row is open. The ring adds a VDD sensitivity of its own, and `doc/pushing-sky130.md` shows
that its spread over the corners is wider than the pushing row's window for every fraction of
supply-proportional current and every inverter size tried. The redesign for the mismatch row made
the starving units larger, and the hot corners became much more negative (-2.21 at ff 125 C against
-0.55 before). With VBP and VBN held, the ring alone reads the same, so the sensitivity is the
ring's own. `make pushing-terms` splits it into the terms of one stage's edges, and the charge
stored on the starving nodes and the crowbar current carry its spread over the corners. No change
to the stage measured by `make pushing-candidates` meets the row, and the ring on an ideal rail of
its own meets it but loses range_high at ss 125 C (`doc/pushing-sky130.md`, sections 6 and 7;
design review, section 9). `signoff/pending` holds the row with its figures.

The mismatch row is met at every corner since the redesign of section 8 of the design review. The
mirror and stage units are 1.5 um long, their cascode gates keep them saturated, and the cascode
bias feeds draw an eighth and a quarter of the reference instead of a half each.
`doc/mismatch-sky130.md` gives the budget of the block by device group against the mc bench, and
`doc/mismatch-sky130-before.md` the same for the block before. With wire resistance the block keeps
range_high above 300 MHz at the four extreme corners (`doc/rc-sky130.csv`, `make rc`).

## 3. Getting started

sulvo needs Python 3.11 with `venv`, GNU make, and the tools of section 7 (signoff, Magic, Netgen,
KLayout, ngspice and the SKY130 PDK under `$PDK_ROOT`). Two commands set up a fresh clone and test
it.

```
make setup        # .venv with sulvo and its packages (the first run fetches them)
make test         # the unit tests
```

The command `sulvo` is `.venv/bin/sulvo` after `make setup`, and the make targets below call it for
you. Every target takes `KIT=sky130`, which is also the default. Each target builds what it needs
first, except where the table names a run that must have finished before it.

The make targets are listed below with what must have run before them and about how long each
takes. The times were measured on this machine in the runs of this edition (commits be020ca to
471b3f5, and e1d3f36 for `signoff-ci` and `signoff`), on 2 cores (CI's share) unless the table
names more.

| Target          | Needs first                 | Time              | Does                                                                                                 |
|-----------------|-----------------------------|-------------------|------------------------------------------------------------------------------------------------------|
| `setup`         | Python 3.11 with venv       | 30 s              | `.venv` with sulvo, KLayout, NumPy, SciPy, pytest and Matplotlib                                     |
| `test`          |                             | 2.5 min           | the unit tests (the test command of CI)                                                              |
| `ring`          |                             | 1 s               | the whole `adc_clock` block in `build/adc_clock`: GDS, SPICE and LEF of every cell, and `build.json` |
| `prims`         |                             | 1 s               | the two ringed 1:4 mirrors and the ABBA pair in `build/prims`                                        |
| `guard-check`   |                             | 2 s               | the own guard-ring check on the ringed mirrors and the block                                         |
| `signoff-ci`    |                             | 31 min            | the short form of the block, as CI runs it                                                           |
| `signoff-prims` |                             | 30 s              | the primitives' sign-off                                                                             |
| `signoff`       |                             | 28 min on 8 cores | the full table of the block, then the primitives                                                     |
| `crosscheck`    | `signoff-ci`                | 25 s              | range_high at tt 27 C read again                                                                     |
| `supply-check`  | `signoff-ci`                | 1 min             | supply current and f at the supply steps read again                                                  |
| `output`        |                             | 1.5 min           | the clock output testbench at the short form's corners                                               |
| `output-check`  | `signoff-ci`                | 1.5 min           | `output`, then its figures, Kvco and the tuning curve's current read again                           |
| `mirror-check`  | `signoff-prims`             | 6 s               | mirror_ratio at tt 27 C read again                                                                   |
| `datasheet`     | `signoff-ci`, or `RUN_DIR=` | 1.5 min           | `output`, then `doc/datasheet-sky130.md` from the run                                                |
| `osc`           |                             | 22 s              | the extracted ring core against the hand estimate                                                    |
| `points`        |                             | 4 min at `JOBS=4` | searches the kept points and brackets of the benches again                                           |
| `mismatch-budget` |                           | 16 min at `JOBS=5` | the mc bench at nine corners, then `doc/mismatch-sky130.md`, the budget by device group             |
| `rc`            |                             | 20 min at `JOBS=3` | range and power at the four extreme corners with and without wire resistance, then `doc/rc-sky130.csv` |
| `pushing-terms` |                           | 1 min at `JOBS=3` | push and edges benches at ss_m40, tt_27 and ff_125, then the terms section of `doc/pushing-sky130.md` |
| `pushing-candidates` | `signoff-ci`            | 15 min at `JOBS=6` | range, push and power on edited copies of the extracted block, then the candidates section of `doc/pushing-sky130.md` |
| `clean`         |                             |                   | removes `build`                                                                                      |

One bench can be run alone on the extracted block at chosen corners, which is the quickest way to
see a change:

```
make ring KIT=sky130
signoff sim signoff/adc_clock_sky130_ci.toml range --corner tt_27
signoff sim signoff/adc_clock_sky130_ci.toml tune --corner ss_125,ff_m40
```

`signoff sim` prints every figure that the bench prints and leaves `spec/values.csv` and each run's
deck and log under `build/signoff`. `--schematic` runs the committed schematic views in place of the
extraction, and `--samples N` runs N mismatch samples.

## 4. Benches

The benches are ngspice decks in `benches/` that signoff runs once per corner, loading the models
once. OUT drives 50 fF, and `python3 -m sulvo.bench` takes f from interpolated rising crossings of
OUT at VDD/2. Each transient runs in a window sized to the frequency expected at its point: 3
periods to settle, but at least 40 ns for the bias buses, and 7 more, so that at least 5 whole
periods lie between the first and last rising crossing down to 6/7 of that frequency. A point that shows fewer is run again in the floor
window of 3 settling and 5 counted periods of 50 MHz (160 ns), and its figure comes only from that
run, so a slow or stopped ring still ends on time and is measured. The maximum time step is 0.003
of the period that sizes the run (10 ps at 300 MHz and above, 60 ps for the floor) and never below
10 ps. `benches/point.inc` holds this rule, and every run prints its expected frequency, window and
step, which the post scripts check. A point with fewer than two crossings, or below the floor,
prints 0. No ngspice measure of these decks can fail, so they list no `may_fail`.

The expected frequency of each bench is given below.

| Bench           | Runs per corner                         | Expected frequency         | Prints                     |
|-----------------|-----------------------------------------|----------------------------|----------------------------|
| `range.sp`      | 2 transients, VCTRL 0.1 VDD and 0.9 VDD | floor window at the bottom (step sized for 100 MHz), 300 MHz at the top | f_low_mhz, f_high_mhz |
| `tune.sp`       | 33 transients on the VCTRL grid         | the previous point's f; the floor window for the first point and after a point below 100 MHz | steps_down, kvco_ratio, and f and supply current of every point in `tune.csv` |
| `push.sp`       | search to 200 MHz, then VDD -5 % and +5 % | 200 MHz                  | f_point_mhz, vctrl_v, pushing, f_supply_low_mhz, f_supply_high_mhz |
| `power.sp`      | search to 300 MHz, mean supply current over its counted window | 300 MHz | f_point_mhz, vctrl_v, idd_ua |
| `mc.sp`         | kept 200 MHz point, mismatch off and then on | 200 MHz               | f_point_mhz, f_mhz         |
| `output.sp`     | search to 200 MHz, then one 330 ns transient from the release of OSC, with a 20 mV step of VCTRL at 250 ns | 200 MHz | duty cycle, rise and fall time, start-up, VCTRL input capacitance |
| `startup.sp`    | 3 transients: a power-up, a rise from a rest at 0.1 VDD and a power cycle, each read 2 us after its last step | none, a 50 ns window | f_powerup_mhz, f_from_bottom_mhz, f_power_cycle_mhz, first_edge_ns |
| `ring_osc.sp`   | 1 transient of the ring core (`make osc`) | fixed 160 ns window      | f against the hand estimate |

The start-up bench runs three transients in one process. The power-up ramps VDD and VCTRL
(0.9 VDD) from 0 V in 10 ns with no operating point. The rest starts from the operating point at
VCTRL = 0.1 VDD and raises VCTRL to 0.9 VDD in 20 ns after 100 ns. The power cycle starts from the
operating point at 0.9 VDD, takes VDD to 0 V in 100 ns after 100 ns of running, holds it off for
1 us and brings it back in 100 ns, with VCTRL held at 0.9 VDD. Each run is read over the 50 ns
before 2 us have passed since its last step, and `first_edge_ns` is the time from the end of the
power-up ramp to the first rising crossing of VDD/2 on OUT. A run of 2 us at the 10 ps step of the
other benches would cost about 700 CPU-s a corner, and ngspice keeps one maximum step for a whole
transient, so the runs step by up to 100 ps. A 23 GHz sine on an RC of its own, flat until 5 ns
before each window, holds the step under 10 ps in the window, and the post script fails a run
whose window holds a longer step. 100 ps must not hold a whole number of the sine's half periods,
or steps of 100 ps from its delay would land on its zero crossings.

No row of the specification names the output testbench, so `signoff run` leaves it out and
`make output` runs it with `signoff sim`. `make output-check` reads its figures again at tt 27 C:
the VCTRL input capacitance against Cox W L of the gate devices on VCTRL, the rise and fall time
against a plain transient of the buffer's schematic on 50 fF, the duty cycle against an ngspice
`meas` of one settled period, and Kvco and the tuning curve's current against a finite difference
of the grid and the power testbench.

The search that push and power share takes at most 4 secant and 2 bisection steps, each one
transient in the window of its target, and stops within 0.5 % of its target. A deck sees only the
models, the temperature and VDD, so `benches/corner.inc` tells the corner apart from `temper` and
from VBP at VCTRL = 0.9 V, and `benches/search.inc` starts from that corner's kept bracket. The
final point's waveform is the one measured, so a search that misses fails its point row. The three
`.inc` files are typed into the decks (and `point.inc` into `search.inc`) by
`benches/insert_search.py`. The mc bench runs no search. It starts from the 200 MHz VCTRL kept for
its corner. After a change of the block, `make points KIT=sky130` runs both searches at the nine
corners and rewrites the corner splits, the brackets and the mc points. Where the old splits take a
corner for another, it rewrites the splits from the new probes first and runs the 200 MHz search
again. A large change can still leave a corner outside its bracket's reach, and the target then
stops with the corner it could not search.

The limits, the corners and the figures that the specification gives only in words (the control
window 0.1 VDD to 0.9 VDD, the 50 MHz floor, the 100 to 300 MHz band of Kvco, the 33-point grid,
the 5 % supply steps and the 50 fF load) are read from the locked limits files by
`sulvo/bench/spec.py`, so no module types them again.

Three figures are read again by a second simulation or by hand, at tt 27 C. `make crosscheck`
reads range_high from a plain ngspice transient of the extracted block, by `meas` between the 2nd
and 7th rising edges after 60 ns, within 5 %. `make supply-check` compares the supply current by
hand with N C_TOT VDD f plus the bias block's current from an operating point, within a factor of
two, and f at 1.71, 1.80 and 1.89 V from plain transients of the extracted block at the push
bench's VCTRL, counted by `meas` over 15 periods after 60 ns at a 10 ps step, with the push bench's
f at each supply within 0.1 %. `make mirror-check` reads mirror_ratio from a plain operating point.

`make osc KIT=sky130` runs the extracted ring core alone at tt 27 C, with VBP at 1.05 V from a
source and PREF and NREF on VBN, so that the reference units set VBN as the bias block does. At
commit 930a162 it ran at 187.3 MHz with I_D = 54.3 uA and VBN = 0.867 V, against 181.2 MHz from
f0 = I_D / (N C_TOT VDD) with C_TOT = 12.8 fF from equation (1) of "Design of Parasitic and
Process-Variation Aware Nano-CMOS RF Circuits: A VCO Case Study" (section III.A). The check allows
a factor of 2 either way. The deck places the ring core in the port order of the extracted
netlist and stops when its ports differ from the bench's table, and `tests/test_osc.py` builds it
against the committed view.

## 5. Primitives
The primitives are drawn from unit devices of one size in one row, at one pitch and in one
orientation. `Array` places the units in the order of a pattern, one letter a group and `D` a dummy,
and joins each group's gates, drains and sources on met2 tracks above and below the row. Dummies are
off, with gate, drain and source on the dummy net. `Mirror` puts the diode-connected reference
(A) on the centroid of the outputs (B), as in `DDBBABBDD` for 1:4 with two dummies at each end; a
ratio of two odd numbers is drawn with twice the units on each side. `Pair` places ABBA or ABAB with a
dummy at each end. `GuardRing` closes a tap ring around a cell, p+ for NMOS and n+ in an n-well for
PMOS, with contacts at the licon pitch on every side and its sides sized to whole pitches. Around a
primitive the ring is the body tie and carries B. With `dnw` the ring sits in an n-well ring over a
deep n-well, which isolates the p-well inside and gives the ring a net of its own. Without a ring,
a tap rail under the row carries B. Cell names carry the device, the ratio or pattern and the sizes
(`mirror_nfet_1x4_w4000_l4000_d2_ring`, `pair_nfet_abba_w2000_l150`).

The ports of the primitives are listed below.

| Cell   | Ports and roles                                                      | Unit size by default |
|--------|----------------------------------------------------------------------|----------------------|
| mirror | IN (bias), OUT (output), S and B (ground for nfet, supply for pfet)  | w 4 um, l 4 um       |
| pair   | GA GB (input), DA DB (output), S (inout, the tail), B (body rail)    | w 2 um, l 0.15 um    |

`signoff/prims_sky130.toml` signs off the ringed 1:4 mirror of each polarity and the ABBA pair,
with wire resistance extracted on the two benched cells. The mirror bench holds OUT at V(IN) at
10 uA in, and the pair bench finds the input that balances the drains at a 20 uA tail with 40 kohm
loads. The figures below come from `signoff run signoff/prims_sky130.toml` at commit 5f41f1f.

| Row             | Limit                  | tt 27 C    | ss 125 C   | ff -40 C   |
|-----------------|------------------------|------------|------------|------------|
| mirror_ratio    | -2 to 2 %              | -0.035 %   | -0.028 %   | -0.043 %   |
| pair_offset     | -1 to 1 mV             | -0.0038 mV | -0.0039 mV | -0.0038 mV |
| mirror_mismatch | at most 0.01 (stretch) | 0.0070     |            |            |
| pair_mismatch   | printed (stretch)      | 11.5 mV    |            |            |

The mismatch rows are sigma/mean of Iout/Iin and sigma of the offset over 40 samples at tt 27 C.
The pair's minimum length (0.15 um) gives it a large offset sigma; a pair for a comparator would
be drawn longer.

## 6. Command line

`sulvo ring --kit sky130 --stages 13 --config adc_clock --out build/adc_clock` builds the whole
block: it writes every cell of `adc_clock` (the top, the ring core, the starved stage, the bias
block and the output buffer) as GDS, SPICE and LEF, and `build.json` with the kit, the
configuration and every size. `--stages` overrides the configuration, and `--config` takes a name
in `configs/` or a path without `.toml`. Bad input stops with one line that names the argument
and its allowed values, exit code 2, and nothing is written. That includes a blank `--out` and any
width or length above 1 mm, the largest size that a device of the library may have. In Python the
same build is `Ring(load_kit("sky130"), stages=13).build()`, which returns `adc_clock`; keywords
such as `wpcs=6000` override single sizes of the configuration.

`sulvo prim mirror --kit sky130 --ratio 1:4 --dummies 2 --guard ring --out DIR` and
`sulvo prim pair --kit sky130 --w 2 --l 0.15 --centroid ABBA --out DIR` write CELL.gds, CELL.spice
and CELL.lef, and add the cell's sizes to `build.json` in DIR. `--device nfet` is the default and
`--device pfet` the other polarity, and `--w` and `--l` are the unit size in um. In Python the same
cells are `Mirror(kit, "nfet", ratio=(1, 4), guard="ring").build()` and
`Pair(kit, "nfet", 2000, 150).build()`, with sizes in nm.

`sulvo check guard-ring GDS --cell NAME --kit KIT` is the project's own guard-ring check. It
prints `guard.closed = 1` and exits 0 only when one closed, rectangular tap ring encloses every
diffusion of the cell, with no gap between contacts along the ring wider than the licon pitch, and
when every deep n-well's edge lies under n-well. Otherwise it prints `guard.closed = 0` with the
reason and exits 1, and an input that it cannot read is an error (exit 2).

## 7. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every layout,
netlist and figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which lists every figure not yet met and every
part of the specification not yet built. The other tools are Magic, Netgen, KLayout, ngspice 45
and the SKY130 PDK under `$PDK_ROOT`. CI runs `.ci/run`, which calls `make test`, builds the block, runs
the short form whole, `make crosscheck` and `make supply-check`, then `make guard-check`, the
primitives' sign-off and `make mirror-check`, and prints `signoff/pending`.

## 8. Repository

The folders are listed below.

| Folder            | Contents                                                                  |
|-------------------|---------------------------------------------------------------------------|
| `sulvo`           | the command line, the cell views (`cell.py`) and the configuration loader |
| `sulvo/kits`      | technology tables, one per kit                                            |
| `sulvo/prims`     | `Mos`, `Array`, `Mirror`, `Pair`, `GuardRing` and taps                    |
| `sulvo/vco`       | the starved stage, the ring tiler, the bias block and the output buffer   |
| `sulvo/checks`    | the own guard-ring check                                                  |
| `sulvo/bench`     | bench figures (`python3 -m sulvo.bench`), measurement, the specification's limits, searches kept by `make points`, the ngspice runner |
| `sulvo/readings`  | second readings: crosscheck, supply check, mirror check, oscillation check |
| `sulvo/studies`   | the pushing study and the hand equations                                  |
| `sulvo/documents` | the datasheet                                                             |
| `configs`         | design configurations, the only source of sizes                           |
| `benches`         | ngspice decks and their shared `.inc` files                               |
| `signoff`         | configurations, copies of the locked limits, `pending`                    |
| `views/sky130`    | committed SPICE and LEF of the block, and of the primitives in `prims`    |
| `doc`             | the datasheet with its plots, the pushing study, `design_review.rst`      |
| `tests`           | pytest, `cases` (own inputs), `faults` (planted test bugs)                |
