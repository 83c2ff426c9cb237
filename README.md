# maeref

maeref is a trimmed 1.2 V bandgap voltage reference for the 3.3 V domain of SKY130 chips. It runs from vdda between 3.0 and 3.6 V, takes its enable and a 4-bit trim code at vccd levels (1.62 to 1.98 V), and drives VREF into 5 pF and the gate of the next stage. After one trim at 27 C it is designed to hold under 50 ppm/C from -40 to 125 C.

It is a three-leg current-mode bandgap. One PMOS mirror feeds a diode leg (Q1), a PTAT leg (R1 and eight units Q2) and an output leg whose tapped resistor string ends in Q3. An error amplifier holds the two core legs at the same voltage, so the leg current is VT ln 8 / R1. The mirror is a cascode whose gates are driven by two folded-cascode boost amplifiers, which keep the three leg currents equal while the supply, the temperature and the output leg's voltage move. VREF is taken from one of sixteen taps of the string through an NMOS pass tree, and the tap is the trim.

## Block diagram

```
 vdda ──┬──────────────┬──────────────┬──────────── bias (beta multiplier) ── vbn vbp vcn vcp vxref
        M1             M2             M3
 pgate ─┴──────────────┴──────────────┘            start-up: kicks the bias, pulls pgate low,
        │ x_a          │ x_b          │ x_c         clears leg_a and leg_b while en is low
        MC1 ◄─ cas_core ─► MC2        MC3 ◄─ cas_output
        │   boost_core: x_a to vxref   │   boost_output: x_c to x_a
        │ leg_a        │ leg_b        │ leg_c
        │              R1             string top
        │              │              tap15 .. tap0 ──► trim mux ──► vref (5 pF and next stage)
        Q1             Q2 (8)         Q3
 vss ───┴──────────────┴──────────────┴──
 error amplifier: + leg_b, - leg_a, out pgate      vccd detector and five level shifters: en, trim3..0
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vccd | supply | 1.62 to 1.98 V | supply of the control inputs' levels |
| vss | ground | 0 V | ground of both domains |
| en | input | vccd | enable, high is on |
| trim3..trim0 | input | vccd | trim code in two's complement: 0000 untrimmed, 0111 highest VREF, 1000 lowest |
| vref | output | about 1.231 V | reference, 5 pF and a gate as load, no DC load |

With en low every branch is off and vref is pulled to vss. With vccd below about 1 V the control inputs read as low.

## Control logic and model

maeref_ctrl (rtl/maeref_ctrl.sv) is the digital side, synthesised for sky130hd in the vccd domain and built for a 10 MHz clock. It registers en and the trim code for maeref's pins (en_q, trim_q), resets to off and code 0000, and raises ready 500 clocks (50 us) after en_q rises. model/maeref_model.sv is a real-number model of maeref's pins for chip simulations in Icarus Verilog and Verilator, whose parameters come from block simulations at each corner. The datasheet (doc/datasheet.rst) gives their ports, timing and use.

## Results

Every leaf is drawn and wired into one macro (see Layout below). Each figure in the first table comes from the run `signoff run signoff/maeref.toml` of 2026-12-25 that .ci/run made on a clean clone of commit cf8866a (SIGNOFF PASS, the three planted faults of this configuration caught), in which all ten leaves are simulated from their extracted layouts (capacitance only). The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 125 C, low). The trim target VT27 is 1.22953 V, fixed from the tc bench at tt (see the design notes).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| tc_ppm, box, -40 to 125 C, after trim | at most 50 ppm/C | 22.25 | 24.52 | 23.56 | met |
| tc_typical_ppm (stretch) | at most 25 ppm/C | 22.25 | | | met |
| trim_error_mv | at most 2.0 mV | 1.665 | 1.484 | 1.128 | met |
| trim_step_mv | at most 4.0 mV | 3.889 | 3.888 | 3.891 | met |
| trim_cover_mv | at least 30 mV | 31.11 | 31.10 | 31.12 | met |
| vref_typical_v, code 0000 | 1.15 to 1.25 V | 1.2312 | | | met |
| vref_sigma_mv, 30 samples | at most 8 mV | 4.10 | | | met |
| line_mv, 3.0 to 3.6 V | at most 1.0 mV | 0.035 | 0.031 | 0.069 | met |
| psrr_db at 10 kHz | at least 45 dB | 56.8 | 52.6 | 60.5 | met |
| idd_ua | at most 60 uA | 32.0 | | | met |
| startup_us, 10 us ramp | at most 50 us | 18.9 | 29.7 | 11.3 | met |
| startup_us, 1 ms ramp | at most 50 us | 0.0 | 0.0 | 0.0 | met |
| pm_error_deg | at least 50 deg | 81.2 | 82.6 | 79.6 | met |
| pm_boost_core_deg | at least 50 deg | 79.6 | 81.3 | 77.7 | met |
| pm_boost_output_deg | at least 50 deg | 82.8 | 84.2 | 81.1 | met |
| noise_uvrms, 10 Hz to 100 kHz (stretch) | at most 100 uV | 168 | 164 | 173 | missed |
| trim_cover_low_mv (the project's own) | at least 30 mV | 30.83 | 30.87 | 30.89 | met |
| trim_cover_high_mv (the project's own) | at least 30 mV | 31.39 | 31.34 | 31.36 | met |
| model_error_mv, model against transistors | at most 1.0 mV | 0.164 | 0.167 | 0.165 | met |
| model_simulators_uv (the project's own) | at most 10 uV | 0 | 0 | 0 | met |
| logic_failures | 0 | 0 | | | met |
| logic_reset_unknowns | 0 | 0 | | | met |
| flow_setup_slow_ns, flow_hold_slow_ns | at least 0 ns | 77.95, 0.786 | | | met |
| flow_setup_fast_ns, flow_hold_fast_ns | at least 0 ns | 79.18, 0.107 | | | met |
| flow_violations (routing, antenna, unrouted) | 0 | 0 | | | met |

Each drawn leaf also has a configuration of its own, signoff/LEAF.toml, which checks its DRC in KLayout and Magic, its LVS in Netgen and its extraction, and judges one row of the specification with that leaf alone extracted. The figures come from the runs `signoff run signoff/LEAF.toml` of 2026-12-25 in the same .ci/run.

| configuration | row | limit | tt | ss_cold | ff_hot | DRC, LVS, extraction | verdict |
|---|---|---|---|---|---|---|---|
| maeref_pnp_array | tc_ppm | at most 50 ppm/C | 22.23 | 24.52 | 23.54 | clean, match, done | SIGNOFF PASS, planted layout fault caught |
| maeref_resistors | trim_step_mv | at most 4.0 mV | 3.889 | 3.888 | 3.891 | clean, match, done | SIGNOFF PASS |
| maeref_mirror | line_mv | at most 1.0 mV | 0.040 | 0.029 | 0.068 | clean, match, done | SIGNOFF PASS |
| maeref_boost_amp | pm_boost_core_deg | at least 50 deg | 79.4 | 81.3 | 77.4 | clean, match, done | SIGNOFF PASS |
| maeref_error_amp | pm_error_deg | at least 50 deg | 81.3 | 82.7 | 79.6 | clean, match, done | SIGNOFF PASS |
| maeref_bias | startup_us, 10 us and 1 ms ramps | at most 50 us | 16.9, 0.0 | 26.6, 0.0 | 10.0, 0.0 | clean, match, done | SIGNOFF PASS |
| maeref_startup | startup_us, 10 us and 1 ms ramps | at most 50 us | 17.1, 0.0 | 26.7, 0.0 | 10.2, 0.0 | clean, match, done | SIGNOFF PASS |
| maeref_trim_mux | trim_step_mv | at most 4.0 mV | 3.889 | 3.888 | 3.891 | clean, match, done | SIGNOFF PASS |
| maeref_level_shifter | startup_us, 10 us and 1 ms ramps | at most 50 us | 16.9, 0.0 | 26.6, 0.0 | 10.0, 0.0 | clean, match, done | SIGNOFF PASS |
| maeref_vccd_detect | startup_us, 10 us and 1 ms ramps | at most 50 us | 16.9, 0.0 | 26.6, 0.0 | 10.0, 0.0 | clean, match, done | SIGNOFF PASS |

In these runs only the configuration's own leaf is extracted and the other blocks are on their schematics, which carry no estimated wire loads, so the start-up figures of the last four lie about 2 us under those of the whole circuit with every leaf extracted.

The schematic figures before the layout, with estimated wire loads, come from the run `signoff run signoff/maeref.toml` of 2026-12-24. Against those, the extracted layout lengthened the start-up at the 10 us ramp by 1.0 to 2.8 us (ss_cold: 26.8 to 29.6 us), raised PSRR at 10 kHz by 1.1 to 2.1 dB, and moved no phase margin by more than 0.5 degrees.

Under fixed-seed mismatch (`make mismatch`, run of 2026-12-25, every leaf extracted), the untrimmed VREF of 300 samples at tt has a mean of 1.23097 V and a sigma of 4.82 mV (1.21645 to 1.24397 V). The TC after trim of 30 samples a corner has a mean of 27.6, 28.2 and 27.6 ppm/C and a sigma of 7.2, 6.6 and 6.4 ppm/C at tt, ss_cold and ff_hot, and one sample of the 30 reaches 51.5 ppm/C at tt and 52.9 at ss_cold, which signoff/pending lists. Switched off block by block (`make mismatch-share`), the error amplifier's offset gives 72% of that spread, the pnp array 15% and the mirror 13%. The design notes explain it.

signoff/pending lists every row not met, with its figure and reason, and everything of the specification that is not built yet. A missed stretch row does not fail the sign-off, which prints it as a note. The noise row's causes, and the one attempt at it, are in the design notes.

## Layout

Each leaf is placed from the kit's Magic device generators and wired by coordinates in one script, layout/LEAF.tcl. The procedures that they share are in layout/common.tcl, with those of the row-built leaves in layout/rows.tcl and those of the two smallest in layout/fingers.tcl. `make layout` builds the GDS of every leaf into build/layout. The areas are the leaves' outlines from the same .ci/run.

| leaf | area (um2) | arrangement |
|---|---|---|
| maeref_pnp_array | 1244 | 5 x 5 units at a 6.44 um pitch: Q1 in the centre, the eight Q2 units around it, Q3 in the middle of the top row, 15 dummies in the ring, e2 as a closed 3 um loop through the Q2 units and e1 on its axis, every collector ring under metal1 |
| maeref_resistors | 23222 | 7 rows of 25 units of two strips each, with a dummy strip at both ends of every row. R1 takes two columns mirrored about the centre and crosses between them under the lowest row on stacked metal1 to metal3, the string's foot fractions the middle row, and the string's centroid lies within 0.03 um of R1's |
| maeref_mirror | 9239 | one row of M1 to M3 fingers paired on shared drains as a b c c b a, a dummy at each end, MC1 to MC3 beside it between dummies, in an n-tap guard ring |
| maeref_boost_amp | 2097 | input pair as inp inn inn inp and loads as A B over B A, with dummies at the row ends, fold sources common-centroid, and the 1 pF MIM beside them |
| maeref_error_amp | 34626 | the fold sinks and replica interleaved in one resistor array about a shared centre along the left side, the input pair as a cross-quad of W75 L20 fingers with dummies beside it, the fold cascodes crossed on a diagonal, the loads common-centroid in a band across the top, and the 12.5 pF Miller MIM with its zero resistor in the top right corner |
| maeref_bias | 4946 | a PMOS row with the mirror pair side by side on one source, two NMOS rows above it, one of them the beta multiplier's diode and four ratio units as dummy a b diode c d dummy, and the 26 degeneration and vxref strips in one array with the two degeneration strips in the middle and dummies at both ends |
| maeref_startup | 1326 | the six long kick reference devices folded into two rows of three on shared diffusion above a sense row, all in one n-well, and the NMOS in one row in a p-tap ring |
| maeref_trim_mux | 542 | the 30 switches as 15 two-finger devices in four columns, one a tree level, the taps entering on metal2 from the left, the selects on metal3 to the top, and vref leaving to the right between two vss shields |
| maeref_level_shifter | 116 | a 7.6 x 15.3 um tile whose vss, vccd, vccd_ok and vdda rails run the full width, so the macro's five copies join by abutment, with in at the bottom and out and out_b at the top |
| maeref_vccd_detect | 189 | the four long loads stacked in one well beside the sense NMOS and the output inverter |

| | |
|---|---|
| ![pnp array](doc/layout_maeref_pnp_array.png) | ![resistor array](doc/layout_maeref_resistors.png) |
| ![boost amplifier](doc/layout_maeref_boost_amp.png) | ![error amplifier](doc/layout_maeref_error_amp.png) |
| ![bias generator](doc/layout_maeref_bias.png) | ![trim mux](doc/layout_maeref_trim_mux.png) |
| ![start-up](doc/layout_maeref_startup.png) | ![vccd detector](doc/layout_maeref_vccd_detect.png) |
| ![level shifter](doc/layout_maeref_level_shifter.png) | |

![mirror](doc/layout_maeref_mirror.png)

The pictures are made from the built GDS by `make layout-png` (layout/render.py in KLayout).

### The macro

layout/maeref.tcl places the ten leaves that `make layout` has just built and wires them by coordinates into one macro, cell maeref, 328 by 362 um (0.1187 mm2), with the placements in layout/placement.tcl. `make layout` also writes its LEF abstract (layout/maeref_lef.tcl) and a Verilog blackbox stub with the LEF's port order (layout/maeref_stub.tcl) to build/layout. vdda, vss and vccd are metal4 straps across the full width, each joined to the macro's wiring at one point; en, trim3 to trim0 are metal3 pins at the bottom edge and vref a metal3 pin at the left edge. The datasheet gives the pins' positions, the obstructions and how a chip's power grid connects, and the design notes give the arrangement, the Kelvin senses and the leg-current paths between the leaves.

![macro](doc/layout_maeref.png)

signoff/maeref_macro.toml checks the macro's DRC, LVS, extraction and LEF and simulates its rows with the whole macro extracted (capacitance only). The table sets its figures beside those of the models configuration, in which the leaves are extracted one by one and wired by the schematic. Both columns come from the runs `signoff run signoff/maeref_macro.toml` (SIGNOFF PASS, its two planted layout faults caught) and `signoff run signoff/maeref.toml` of 2026-12-25 in the .ci/run on a clean clone of commit 8211600.

| row | limit | whole macro, tt | ss_cold | ff_hot | leaves alone, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| psrr_db at 10 kHz | at least 45 dB | 56.8 | 52.5 | 60.6 | 56.8 | 52.6 | 60.5 |
| vref_typical_v, code 0000 (the project's own on the macro) | 1.15 to 1.25 V | 1.2312 | | | 1.2312 | | |
| startup_us, 10 us ramp (the project's own on the macro) | at most 50 us | 18.9 | 29.7 | 11.3 | 18.9 | 29.7 | 11.3 |
| startup_us, 1 ms ramp (the project's own on the macro) | at most 50 us | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |

The floorplan that came first, the leaves placed as in the macro without wiring, is drawn by `make floorplan` (layout/floorplan.tcl) into doc/floorplan.png.

## Use

`make` builds the leaves' layouts and the macro with its abstract and stub, then runs the whole circuit with every leaf extracted at the typical corner and prints VREF, the supply current and the TC after trim. `make test` builds the layouts, runs the project's own tests of its measurement scripts, then `signoff run` on every configuration in signoff/, three at a time with the whole circuit and the macro first (SIGNOFF_JOBS sets how many), and prints each run's log whole in a fixed order once all have ended, then signoff/pending. `make resistors` types out spice/maeref_resistors.spice from spice/gen_resistors.tcl with the string foot in whole units and eighths.

`make flow` runs the stock OpenROAD flow on maeref_ctrl and prints its slack and violations, as the flow bench does in the sign-off. Six targets run what is too long for CI and write their results for the documents:

| target | what it runs | where the results go |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, power sequencing, an enable pulse and a trim walk (bench/crossings.toml) | build/crossings, recorded in the design review (Crossing runs) |
| `make mismatch` | the vref bench with 300 fixed-seed samples at tt and the tc bench with 30 at tt, ss_cold and ff_hot | the mismatch records in doc/ |
| `make mismatch-share` | the tc bench with 30 samples at tt on the schematics, as built and in copies with one block's mismatch switched off at a time | the mismatch share records in doc/ |
| `make compare-mirror` | the boosted mirror against a plain cascode and a simple mirror, each with long and short fingers, in patched copies at every corner | the mirror comparison in doc/ |
| `make model-records` | the model bench at the three corners, then the model for all sixteen codes over temperature and against vdda | the model records in doc/, the tt parameters in model/, curves in build/model_records |
| `make datasheet` | the benches of bench/datasheet.toml at the three corners (curves of PSRR, noise, the supply ramp and the disabled current), with the tc and startup benches and the mismatch records | the datasheet's plots in doc/, figures in build/datasheet/figures.txt |

The project needs ngspice 45, Tcl 8.6, Magic, Netgen, KLayout, Icarus Verilog 13, Verilator 5, the OpenROAD flow scripts under $FLOW_HOME with Yosys (read_slang built in), the SKY130 kit under $PDK_ROOT and the machine's sign-off command `signoff`, which judges every row against the specification's locked limits. Only a run that ends SIGNOFF PASS is signed off. `make datasheet` also needs gnuplot, which it installs from Debian's packages when it is missing.

## Layout of the repository

| folder | contents |
|---|---|
| spice | one subcircuit a file: the leaf blocks and the levels maeref, maeref_core and maeref_boosted_mirror |
| layout | one Magic script a leaf, the procedures they share, the macro's placements, wiring, abstract and stub scripts, the floorplan, and the KLayout script that renders the pictures |
| bench | ngspice decks, one a bench, with the include files that every deck shares, the Tcl post scripts and their measurement procedures, the command benches of the model and the logic with their testbenches, the scripts of the mismatch records and shares, the datasheet's decks and plot script, and the patches of the mirror comparison in bench/variants |
| rtl | maeref_ctrl, the control logic |
| model | the real-number model and its tt parameters, generated by bench/model.tcl |
| flow | the script, configuration and constraints that run the stock OpenROAD flow on maeref_ctrl, and the procedures that read its reports |
| tests | tests of the measurement procedures, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configurations (the whole circuit, the macro and each leaf), the copies of the locked limits, and the pending list |
| doc | the datasheet and its plots, the design review table, the design notes, the mismatch, mismatch share and model records, the mirror comparison and the layout pictures |
