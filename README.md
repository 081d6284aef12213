# oveldo

oveldo is a capacitor-less linear regulator for a SKY130 power-management chip. It gives 1.2 V (SEL low, 2.5 to 5.0 V in) or 1.8 V (SEL high, 3.0 to 5.0 V in) at 0 to 1 mA, stable with 10 to 100 pF of load and no external capacitor, from -40 to 125 C. A native 5 V NMOS follower pre-regulates the source of the PMOS pass device, and its gate rides a bipolar stack two emitter-base drops above the output. Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice and judged by `signoff`.

The core (error_amp, pass_stage, feedback_divider and release_clamp) is drawn, one short Magic script a block, and every row simulates it as its C-only extraction; the current reference and the gate bias are simulated as schematics. A class-AB gate drive carries the output's slew current into the pass gate, so the loop needs no external capacitor and the load step stays within its limit at tt, ss_cold and ff_hot; at two crossing corners in the 1.2 V range, ss at 125 C and ff at 125 C with high passives, it misses (154.7 and 156.9 mV against 150 mV in the crossing-corner run named under Results), as listed in signoff/pending. A release clamp sinks current from the output once it stands about 3 % above nominal, which holds the load release, the release of an output short and a start-up with the reference already present under 110 %. A continuous-time Verilog-A model (model/oveldo.va, OpenVAF), fitted at each corner from short decks on the extracted core, agreed with the transistors' supply rejection at 10 kHz within 1.6 dB in the run named under Results, and carries the long rectifier-ripple records. The datasheet is doc/datasheet.rst.

## Block diagram

```
VIN ─┬──────────────┬──────────────────┬───────────────────────────────┐
     │              │                  │                               │
bias_reference  gate_bias          error_amp                      pass_stage
beta loop with  cascode mirror     FB ──► (+)  recycling          native follower ── VS
stack diode,    npn max(VOUT, 2VEB) VREF ► RC ► (−) folded          │
start-up        3 pnp followers ── VG ───────────────────────────►  pass PMOS ─┬── DRAIN = VOUT
IAMP IGATE      RC from VOUT        │      cascode ── GATE ──────►  18 pF Miller + 2 kOhm to DRAIN
IBLEED                              │                    ▲          copy of the pass current
                                    │                    │          ── adaptive bias ─► IAMP
                                    │                    └───────── class-AB drive from VOUT:
                                    │                               2 x 20 pF common-gate pair,
                                    │                               pull-down boost over a threshold,
                                    │                               20 pF hold-off on VG
                                    │                               10 uA bleed
                                    │                               adaptive copy gated by VOUT
                           feedback_divider ◄── SENSE ◄── 1 kOhm ── VOUT
                           6 x 25 kOhm res_high_po, SEL picks 3/6 or 2/6
                                                                     │
                           release_clamp: own 1.55 MOhm tap at 103 % ─┤
                           PMOS pair vs VREF, 5 uA tail ── sink on VOUT
                           holds the boost off (BOOST_HOLD) while it conveys
```

Areas come from each block's own `signoff run` on a clean clone of commit 800c8f2.

| block | drawn | area (um²) |
|---|---|---|
| error_amp | yes, doc/plots/error_amp_layout.png | 17 881 |
| pass_stage | yes, doc/plots/pass_stage_layout.png | 90 329 |
| feedback_divider | yes, doc/plots/feedback_divider_layout.png | 3 155 |
| release_clamp | yes, doc/plots/release_clamp_layout.png | 7 714 |
| bias_reference, gate_bias | no (outside the core) | |

## Results

Every figure below comes from `.ci/run` (`make check`) on a clean clone of commit 800c8f2 on 2026-12-25, with ../shared beside it and an empty HOME, which exited 0 in 15 min 34 s (934 s) on 8 cores; `signoff run` ended SIGNOFF PASS for signoff/oveldo.toml and for each drawn block's configuration. The latest such run, on a clean clone of commit 13c9ff0 on 2026-12-26 (changed since 800c8f2 in documents and a comment of the model only), exited 0 in 21 min 34 s (1294 s), with SIGNOFF PASS for all five configurations, 491 tests passed and the same four stretch rows missed at the same worst values. The drawn core (error_amp, pass_stage, feedback_divider, release_clamp) is simulated as its C-only extraction and the current reference and gate bias as schematics; signoff's own table calls such a mixed run "on the schematic". Corners are tt (3.3 V, 27 C), ss_cold (ss, 2.5 V / 3.0 V, -40 C, passives high) and ff_hot (ff, 5.0 V, 125 C, passives low), and each bench also runs at the range's minimum input and at 5.0 V. Worst values are over both ranges. The run met all 30 of its binding rows; only the stretch rows below miss, and they gate nothing. Its fault check caught the three planted faults of the configuration. The drawn blocks' figures come from their own configurations in the same run (extraction), each ended SIGNOFF PASS (DRC, LVS, extraction, one row each, and the planted layout fault of error_amp, feedback_divider and release_clamp). The source of each figure is the extraction, except the current reference's start-up (schematic) and the model's rows (the model, and the model against the extraction).

| row | limit | worst | where | status |
|---|---|---|---|---|
| function at tt (1 ms ramp, then 1 mA) | ±3 % | -0.140 % | tt, 1.2 V | met |
| function at every corner | ±3 % | -0.350 % | ff_hot, 1.2 V | met |
| accuracy, 0 to 1 mA, 30 mismatch samples a corner | ±3 % | 1.15 % | ff_hot, 1.8 V, sample 16 | met |
| load regulation at the minimum input, -40 and 125 C | ±1 % | -0.720 % | ff_hot, 1.8 V, 125 C | met |
| phase margin, 0 to 1 mA, 10 and 100 pF, -40 and 125 C | ≥ 45 deg | 55.8 deg | ff_hot, 1.2 V, -40 C | met |
| load-step undershoot, 10 uA to 1 mA in 1 us, 100 pF | ≤ 150 mV | 139.8 mV | ff_hot, 1.2 V | met |
| load-step settling to 1 % | ≤ 20 us | 1.09 us | ff_hot, 1.2 V | met |
| supply rejection at 10 kHz, 1 mA | ≥ 40 dB | 42.2 dB | ss_cold, 1.8 V | met |
| input current, no load, 3.3 V, tt | ≤ 80 uA | 63.8 uA | tt, 1.8 V | met |
| start-up settling, 10 us ramp, from zero and with the reference present | ≤ 100 us | 59.8 us | ss_cold, 1.2 V | met |
| start-up peak, both starting states | ≤ 110 % | 106.2 % | ff_hot, 1.2 V | met |
| current reference start-up | ≤ 20 us | 6.93 us | ss_cold | met |
| model's rejection at 10 kHz, 1 mA, less the transistors' | ±3 dB | 1.51 dB | tt, 1.8 V | met |
| line regulation (stretch) | ±5 mV/V | -1.15 mV/V | ff_hot, 1.8 V | met |
| rejection at 1 MHz from 3.0 V (stretch) | ≥ 25 dB | 22.8 dB | ss_cold, 1.2 V | missed |

Rows of the project, from the design review, in the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| start from all nodes at zero with 3.3 V held | ≤ 100 us | 60.5 us | ss_cold, 1.2 V | met |
| recovery from a 10 us output short | ≤ 100 us | 19.8 us | ff_hot, 1.8 V | met |
| peak after a 100 us output short at 5.0 V, released in 10 ns | ≤ 110 % | 107.7 % | ss_cold, 1.2 V | met |
| output change for a 40 mV reference step | ±10 % of +80 / +120 mV | -0.63 % | ss_cold, 1.2 V | met |
| ring-down after a 2 uA load step at 10 uA | ≤ 25 % | 1.69 % | ff_hot, 1.8 V | met |
| release peak, 1 mA to 10 uA in 1 us, 100 pF | ≤ 110 % | 108.2 % | ss_cold, 1.2 V | met |
| ringing after the 10 uA to 1 mA step | ≤ 25 % | 9.99 % | ff_hot, 1.8 V | met |
| brown-out peak, 5.0 V to 1.5 V for 50 us | ≤ 110 % | 105.4 % | ss_cold, 1.8 V | met |
| brown-out recovery | ≤ 100 us | 24.1 us | ss_cold, 1.8 V | met |
| output with SENSE open | ±3 % | 1.46 % | ff_hot, 1.8 V | met |
| Miller loop margin | ≥ 45 deg | 59.8 deg | ss_cold, 1.8 V | met |
| adaptive-bias loop margin | ≥ 45 deg | 180 deg (no crossing) | every condition | met |
| gate-drive loop margin, drive forced to 10 uA | ≥ 45 deg | 107.1 deg | ff_hot, 1.2 V | met |
| same loop with the pull-down boost forced past its threshold | ≥ 45 deg | 52.5 deg | ff_hot, 1.2 V | met |
| release clamp's loop, clamp conveying, also with the boost forced | ≥ 45 deg | 51.0 deg | ff_hot, 1.2 V | met |
| release clamp's current in regulation, with mismatch | -10 to 1000 nA | 0.06 nA at most | every condition | met |
| the model's own rejection at 10 kHz, 1 mA | ≥ 40 dB | 42.3 dB | ss_cold, 1.8 V | met |
| 1 mA, 100 ns pulse into 10 pF, lowest (stretch) | ≥ 90 % | 65.0 % | ff_hot, 1.2 V | missed |
| same pulse, highest (stretch) | ≤ 110 % | 122.0 % | ff_hot, 1.2 V | missed |
| line step minimum to 5.0 V and back in 1 us, lowest (stretch): the dip comes on the return to the minimum at no load | ≥ 90 % | 82.8 % | ss_cold, 1.2 V | missed |
| same line step, highest (stretch) | ≤ 110 % | 104.1 % | tt, 1.2 V | met |

Printed by the startup bench in the same run, with no limit: the 100 us input ramp peaks at 106.2 % (ff_hot, 1.2 V range), and the input draws 13.6 mA during the 100 us output short at 5.0 V at ss_cold (8.9 mA at tt, 4.1 mA at ff_hot), since nothing limits the output current.

Drawn blocks, each from its own configuration's `signoff run` in the same CI run (extraction):

| block | row | limit | worst | area (um²) | wiring |
|---|---|---|---|---|---|
| error_amp | open-loop gain at 2 uA, OUT at 0.5 V | ≥ 60 dB | 70.6 dB | 17 881 | 1 076 fF |
| pass_stage | pass gate voltage for 1 mA at VG = VIN - 0.4 V | ≥ 150 mV | 177.6 mV | 90 329 | 5 300 fF |
| feedback_divider | tap ratio error | ±0.1 % | -0.0003 % | 3 155 | 72 fF |
| release_clamp | trip point above nominal | 1.3 to 6 % | 2.79 to 3.06 % | 7 714 | 333 fF |

CI's time goes mostly to the spec group of signoff/oveldo.toml. In the run of commit 2d7864b (the same circuit and benches but for the supply-rejection deck's seeds) its ngspice runs took about 5 500 core-seconds in 13.5 minutes: dc with its mismatch samples 1 524 s, startup 1 152 s (its longest run 4.5 minutes, at ss_cold), load_step 542 s, inner_loops 525 s, line_transient 471 s, loop 388 s, clamp_loop 383 s, and less for the rest. The clamp_loop bench and the startup bench's new cases were the additions of this step; the seeded operating points took the loop bench from 503 to 388 s.

The crossing corners (`make crossings`, doc/crossings.rst) ran at commit c94136f, the same circuit, with the drawn core extracted. They miss the load-step undershoot at ff_passives_high and ss_hot in the 1.2 V range (156.9 mV worst), the release peak at ss_hot (110.4 %), the clamp's loop at ss_hot (the clamp under its 5 uA line at 2.5 V, 23 deg with the boost forced at 5.0 V) and the short release at ff_cold (115.9 %); the boost's loop now holds (47.0 deg worst). The three loop benches alone ran again at those corners on the tree of commit 357d952, after the route loads joined them: the boost's loop reads 46.7 deg worst and the clamp's loop misses at the same two points (38.3 deg in the 1.8 V range). The open items, with their reasons, are in [signoff/pending](signoff/pending), which CI prints.

The long rectifier-ripple records (`make ripple`, not part of CI) ran on the model fitted at tt, ss_cold and ff_hot, at commit bc4ca44 (the same circuit): a full-wave rectified 50 Hz and 60 Hz input from 0.5 V under the range's minimum to 5.0 V for 120 ms, 1 mA, 100 pF. On the model the output never left regulation (no time more than 1 % under nominal), and the worst ripple was 13.2 mV at 60 Hz at ss_cold in the 1.8 V range. These records are the model's alone: on the transistors at ss_cold in the 1.2 V range a steady 2.0 V input, the records' valley, at 1 mA holds the output 1.39 % under nominal in the regulate bench (`signoff sim` at ss_cold, commit 1305d97, 2026-12-26, written up in the datasheet under Verilog-A model), so there the model is not borne out below the range's minimum. The datasheet gives every corner.

## Set-up

The project needs `signoff`, the machine's sign-off command, together with ngspice, OpenVAF (for the model), GNU make, xschem (for the symbol's test) and Python 3 with numpy and pytest (matplotlib only for `make plots`). Drawn blocks need Magic and the sky130A PDK under $PDK_ROOT, and the layout picture needs KLayout's Python module. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

```
make sim      # the regulate bench at tt, both ranges
make check    # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs what is missing, calls `make check`, which builds the layouts and compiles the model first, and prints its wall time.

Other targets: `make model` compiles model/oveldo.va into build/model with OpenVAF, `make ripple` runs the ripple records on the model (tools/ripple.toml, not part of CI), `make plots` redraws the datasheet's plots from typical-corner runs, the loop at ff_hot and the ripple records (tools/plots.py), `make crossings` runs the short benches at the crossings of the specification's ranges (not part of CI), and `make corners` writes the corner headers that the plain-ngspice block bench in benches/blocks uses. `make layout` writes each drawn block's GDS to build/layout from its Magic script (`make signoff` runs it first), and `make layout_plots` redraws the layout pictures in doc/plots (tools/layout_png.py).

## Layout of the repository

| folder | contents |
|---|---|
| cells | one subcircuit a file; cells/oveldo.spice holds the top level and oveldo_core, which brings the pass drain out for the loop probe, and cells/oveldo.sym is its xschem symbol |
| layout | one Magic script a drawn block, drawing it with the kit's device generators |
| benches | ngspice decks, one a bench; they write records and a manifest (doc/bench_data.rst) |
| meas | the Python measurements that turn records into figures, run as each bench's post script |
| model | the Verilog-A model, its fit from the block decks in benches/model, and the model and ripple benches |
| signoff | the sign-off configurations (the regulator and each drawn block), the locked limits and the pending list |
| tests | unit tests of the measurements and the model's fit, the symbol's netlist test (tests/cases), planted faults (tests/faults) |
| doc | datasheet, design notes, design review, bench data, plots |

## Use

cells/oveldo.sym places oveldo in a chip's xschem schematic, with the pins in the order of cells/oveldo.spice. The symbol writes only the instance line, so the chip's deck includes cells/oveldo.spice and the blocks it instantiates from cells.

SENSE must be tied to VOUT at the load. Left open, a 1 kOhm resistor inside the divider keeps it on VOUT, and the output stays within 1.5 % of nominal (row sense_open). SEL is a static strap: GND for 1.2 V, VIN for 1.8 V. An internal keeper is meant to hold an open SEL low, but no bench has run with SEL open yet.
