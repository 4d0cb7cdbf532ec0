# sulvo

sulvo is a Python layout-primitive library and ring compiler for open PDKs. Its first product is
`adc_clock`, a current-starved ring VCO with its bias block, the clock source of a mixed-signal tile
that shares its supply with digital logic. One description builds on SKY130 (1.8 V) and, later,
SG13G2 (1.2 V). The SKY130 ring core is drawn now; the bias block, the output buffer and the
`adc_clock` top follow.

## 1. Getting started

Two commands set up everything on a fresh machine with the tools listed in section 4.

```
make ring KIT=sky130     # .venv with the package, then the ring core in build/adc_clock
make test                # .venv with the package, then the unit tests
```

`make signoff KIT=sky130` runs the full specification table and `make signoff-ci KIT=sky130` the
short form that CI runs. `make osc KIT=sky130` extracts the ring core and runs its oscillation
bench.

## 2. Ring core

Each stage is a current-starved inverter: a PMOS current source (Mpcs, gate VBP), the inverter pair
(Mp, Mn, gates IN) and an NMOS current sink (Mncs, gate VBN). The tiler folds N stages (odd, 5 to
21) into two rows of (N+1)/2 and (N-1)/2. The second row is turned by 180 degrees onto the shared
VDD rail and runs back, so the closing wire stays at the left end and the turn at the right end.
The bias buses run on met2, and every other connection is on li and met1.

The ports of `ring_core` are listed below.

| Port | Layer | Function                                       |
|------|-------|------------------------------------------------|
| VDD  | met1  | supply, the rail shared by both rows           |
| VSS  | met1  | ground, both outer rails joined at the right   |
| VBP  | met2  | gate bias of every Mpcs                        |
| VBN  | met2  | gate bias of every Mncs                        |
| OSC  | met1  | ring node, output of the last stage            |

The stage cell `starved_stage` has the ports IN, OUT, VBP, VBN, VDD and VSS. Sizes are kept in
`configs/adc_clock.toml`, one table per kit, in nm. Widths are totals over the fingers of a device.

The measured figures of the 13-stage SKY130 ring core are given below. The sign-off figures come
from the short-form `signoff run` of `.ci/run` on a clean clone of commit 6dcac8d, and the
oscillation figures from `make osc KIT=sky130` at the same commit, at tt 27 C with VBP = 0.45 V
and VBN = 0.95 V from the bench.

| Figure                                   | Value      |
|------------------------------------------|------------|
| ring_core area (bounding box)            | 255.31 um2 |
| ring_core extracted wiring capacitance   | 61.04 fF   |
| starving current I_D of one stage        | 19.76 uA   |
| oscillation frequency, extracted         | 206.9 MHz  |
| hand estimate f0 = I_D / (N C_TOT VDD)   | 214.7 MHz  |

The hand estimate takes C_TOT from equation (1) of "Design of Parasitic and Process-Variation
Aware Nano-CMOS RF Circuits: A VCO Case Study" (section III.A) with the gate oxide of the kit
table, so it leaves out junction and wiring capacitance. Its agreement within 4 % is partly a
cancellation, and only agreement within a factor of 2 is claimed.

## 3. Command line

`sulvo ring --kit sky130 --stages 13 --config adc_clock --out build/adc_clock` writes
`ring_core` and `starved_stage` as GDS, SPICE and LEF, and `build.json` with the kit, the
configuration and every size. `--stages` overrides the configuration. Bad input stops with one line
that names the argument and its allowed values, exit code 2, and nothing is written. In Python the
same build is `Ring(load_kit("sky130"), stages=13, **sizes).build()`.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine, which judges every layout,
netlist and figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which lists every figure not yet met and every
part of the specification not yet built. The other tools are Magic, Netgen, KLayout, ngspice 45
and the SKY130 PDK under `$PDK_ROOT`.

## 5. Repository

The folders are listed below.

| Folder          | Contents                                                        |
|-----------------|-----------------------------------------------------------------|
| `sulvo`         | the library: `kits`, `prims`, `vco`, cells and views            |
| `configs`       | design configurations                                           |
| `benches`       | ngspice decks                                                   |
| `signoff`       | configurations, copies of the locked limits, `pending`          |
| `views/sky130`  | committed SPICE and LEF, held to the built ones by signoff      |
| `doc`           | `design_review.rst`                                             |
| `tests`         | pytest, `cases` (own inputs), `faults` (planted test bugs)      |
