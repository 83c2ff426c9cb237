maeref datasheet
================

maeref is a trimmed 1.2 V bandgap voltage reference for the 3.3 V domain of SKY130 chips. It runs from vdda between 3.0 and 3.6 V, takes an enable and a 4-bit trim code at vccd levels, and drives VREF into 5 pF and the gate of the next stage. After one trim at 27 C its temperature coefficient from -40 to 125 C is 22.2 to 24.7 ppm/C at the sign-off corners, and above the specification's 50 ppm/C in one sample of the thirty at tt and at ss_cold in the mismatch records (see Mismatch).

It is a three-leg current-mode bandgap. One PMOS mirror feeds a diode leg (Q1, one pnp unit), a PTAT leg (R1 and eight units Q2) and an output leg whose tapped resistor string ends in one more unit, Q3. An error amplifier holds the two core legs at the same voltage, so the leg current is VT ln 8 / R1, and

    VREF(code) = VBE3 + (R_below(code) / R1) x VT ln 8

The mirror is a cascode whose cascode gates are driven by two folded-cascode boost amplifiers. They hold the drains of the three mirror devices within 64 uV of each other, so the leg currents stay equal to better than 1 nA in 5 uA while the supply, the temperature and the output leg's voltage move. VREF is taken from one of sixteen taps of the string through an NMOS pass tree, and the tap is the trim. A beta-multiplier generator biases the amplifiers, and a start-up circuit that senses currents brings the loop up from an all-zero state.

Block diagram
-------------

::

     vdda ──┬──────────────┬──────────────┬──────────── bias (beta multiplier) ── vbn vbp vcn vcp vxref
            M1             M2             M3
     pgate ─┴──────────────┴──────────────┘            start-up: kicks the bias, pulls pgate low,
            │ x_a          │ x_b          │ x_c         clears leg_a and leg_b while en is low
            MC1 ◄─ cas_core ─► MC2        MC3 ◄─ cas_output
            │   boost_core: x_a to vxref   │   boost_output: x_c to x_a
            │ leg_a        │ leg_b        │ leg_c
            │              R1             string top
            │              │              tap15 .. tap0 ──► trim mux ──► vref
            Q1             Q2 (8)         Q3
     vss ───┴──────────────┴──────────────┴──
     error amplifier: + leg_b, - leg_a, out pgate      vccd detector and five level shifters: en, trim3..0

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vccd
     - supply
     - 1.62 to 1.98 V
     - supply of the control inputs' logic levels
   * - vss
     - ground
     - 0 V
     - ground of both domains
   * - en
     - input
     - vccd
     - enable, high is on
   * - trim3..trim0
     - input
     - vccd
     - trim code in two's complement: 0000 untrimmed, 0111 highest VREF, 1000 lowest
   * - vref
     - output
     - about 1.23 V
     - reference output, for a capacitive load and a gate only

While en is low every branch is off, leg_a and leg_b are discharged and vref is pulled to vss. While vccd is below about 1 V a detector on vdda forces every control input to read low, so maeref is off and every trim switch is open whatever the inputs do.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - max
     - unit
   * - vdda
     - 3.0
     - 3.6
     - V
   * - vccd
     - 1.62
     - 1.98
     - V
   * - junction temperature
     - -40
     - 125
     - C
   * - capacitance on vref
     - 
     - 5
     - pF
   * - DC current drawn from vref
     - 
     - 1
     - nA

vdda and vccd may come up in either order. ready holds only if en rises after vdda is up (see Control logic). With vccd held at 0 while vdda ramps, VREF stays under 2.4 uV and the supply current under 0.015 uA, and VREF settles once vccd rises as it does after a supply ramp (design review, crossing run X5).

Electrical characteristics
--------------------------

The corners are tt (tt, 3.3 V, 27 C, vccd 1.8 V), ss_cold (ss, 3.0 V, -40 C, resistors and capacitors high, vccd 1.62 V) and ff_hot (ff, 3.6 V, 125 C, resistors and capacitors low, vccd 1.98 V). The minimum and maximum are the lowest and highest of the three corners, and typical is tt. The source column says how each figure was made:

- extracted: the run ``signoff run signoff/maeref.toml`` of 2026-12-25 that .ci/run made on a clean clone of commit f039b61, with all ten leaves simulated from their extracted layouts (capacitance only);
- mismatch: ``make mismatch`` of 2026-12-25, with the same netlists and the sign-off's fixed seeds;
- crossing: ``make crossings`` of 2026-12-25, recorded in the design review;
- datasheet: ``make datasheet`` of 2026-12-25 on the same commit, the benches of bench/datasheet.toml on the same netlists;
- model: the real-number model with the parameters of its bench at each corner.

The error amplifier's layout was compacted after these runs. In the sign-off run that .ci/run made on a clean clone of commit cf8866a, PSRR at 10 kHz is 52.6, 56.8 and 60.5 dB at ss_cold, tt and ff_hot, 0.4 to 0.7 dB under the figures below, the noise rises by 0.3 uV rms, and no other row of the table moves by more than 0.1 of its unit, except the untrimmed sigma of its 30 samples (4.10 mV), which are other draws once the extracted devices are reordered.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - VREF, untrimmed
     - code 0000, 27 C
     - 1.2307
     - 1.2312
     - 1.2319
     - V
     - extracted
   * - VREF sigma, untrimmed
     - code 0000, 27 C, 300 samples
     - 
     - 4.82
     - 
     - mV
     - mismatch
   * - trim target VT27
     - 27 C
     - 
     - 1.22953
     - 
     - V
     - extracted, tt
   * - trim error
     - 27 C, nearest code to VT27
     - 1.13
     - 1.66
     - 1.66
     - mV
     - extracted
   * - trim step
     - adjacent codes, 27 C
     - 3.888
     - 3.889
     - 3.891
     - mV
     - extracted
   * - trim cover
     - half the correctable band
     - 31.10
     - 31.11
     - 31.12
     - mV
     - extracted
   * - temperature coefficient
     - box, -40 to 125 C, after trim
     - 22.25
     - 22.25
     - 24.52
     - ppm/C
     - extracted
   * - temperature coefficient under mismatch
     - 30 samples a corner, after trim
     - 19.11
     - 27.62
     - 52.89
     - ppm/C
     - mismatch
   * - line regulation
     - vdda 3.0 to 3.6 V
     - 0.031
     - 0.035
     - 0.069
     - mV
     - extracted
   * - PSRR
     - 10 kHz
     - 53.0
     - 57.3
     - 61.1
     - dB
     - extracted
   * - PSRR
     - 100 Hz
     - 80.8
     - 84.3
     - 89.5
     - dB
     - extracted
   * - supply current, enabled
     - vdda and vccd, settled
     - 
     - 32.0
     - 
     - uA
     - extracted, tt
   * - supply current, disabled
     - en low
     - 0.330
     - 0.389
     - 0.448
     - uA
     - datasheet
   * - start-up
     - 10 us ramp of vdda, from all zero, to 1%
     - 11.2
     - 18.9
     - 29.7
     - us
     - extracted
   * - start-up
     - 1 ms ramp of vdda
     - 0
     - 0
     - 0
     - us
     - extracted
   * - enable to VREF within 1%
     - en rising after 50 us low, ss_cold
     - 
     - 
     - 26.1
     - us
     - crossing
   * - output noise
     - 10 Hz to 100 kHz
     - 164
     - 168
     - 173
     - uV rms
     - extracted
   * - phase margin, error loop
     - 
     - 79.6
     - 81.3
     - 82.7
     - deg
     - extracted
   * - phase margin, boost loops
     - core and output
     - 77.7
     - 79.6
     - 84.2
     - deg
     - extracted
   * - model error
     - -40 to 125 C, code 0000 and the trimmed code
     - 0.164
     - 0.164
     - 0.167
     - mV
     - model against extracted

The untrimmed VREF is read at 27 C in each corner's process, so it shows the spread of the process and not of the temperature. The noise misses the specification's stretch figure of 100 uV rms; the error amplifier's input pair, Q1 and the bias generator's diodes give most of it (design notes, "Noise attempt before the error amplifier was drawn").

.. figure:: datasheet_tc.png

   VREF after trim from -40 to 125 C at the three corners, each at the code that its trim at 27 C chose (0000, 1111 and 0000).

.. figure:: datasheet_psrr.png

   Rejection of vdda ripple at vref, code 0000. PSRR is 80.9 to 89.3 dB at 100 Hz, 53.2 to 61.6 dB at 10 kHz and 30.7 to 33.1 dB at 1 MHz.

.. figure:: datasheet_noise.png

   Output noise density, code 0000. It is 8.2 to 8.7 uV/rtHz at 10 Hz and 550 to 569 nV/rtHz at 10 kHz. The noise power falls as 1/f up to a corner near 3 kHz, so flicker noise sets most of the integrated figure.

.. figure:: datasheet_startup_10u.png

   Start-up with vdda ramped from 0 to the corner's supply in 10 us, from an all-zero state.

.. figure:: datasheet_startup_1m.png

   Start-up with a 1 ms ramp. VREF is within 1% of its final value before the ramp ends at every corner.

Trimming
--------

The trim moves the tap of the string, so it changes the PTAT term and not the current. Every code is one string unit, a ratio of identical resistors, and the step is VT ln 8 x Ru / R1 = 3.889 mV at 27 C at every corner. The codes, with VREF at 27 C at tt:

.. list-table::
   :header-rows: 1

   * - code
     - tap
     - VREF at tt (V)
   * - 1000
     - 0
     - 1.20009
   * - 1001
     - 1
     - 1.20398
   * - 1010
     - 2
     - 1.20787
   * - 1011
     - 3
     - 1.21175
   * - 1100
     - 4
     - 1.21564
   * - 1101
     - 5
     - 1.21953
   * - 1110
     - 6
     - 1.22342
   * - 1111
     - 7
     - 1.22731
   * - 0000
     - 8
     - 1.23120
   * - 0001
     - 9
     - 1.23509
   * - 0010
     - 10
     - 1.23898
   * - 0011
     - 11
     - 1.24286
   * - 0100
     - 12
     - 1.24675
   * - 0101
     - 13
     - 1.25064
   * - 0110
     - 14
     - 1.25453
   * - 0111
     - 15
     - 1.25842

To trim, hold the part at 27 C with vdda at its operating value, enable it and wait for ready (or 50 us), then read VREF at code 0000 and load the code nearest VT27 = 1.22953 V. The code is the nearest whole number to (VT27 - VREF(0000)) / 3.889 mV, limited to -8 to +7, in two's complement. The trimmed VREF then lies within half a step of VT27, and the curve is the flattest that a single PTAT trim gives. The codes cover untrimmed values from 30.8 mV below to 31.4 mV above the typical VREF.

A trim change moves VREF by one step within 3.7 us and never disturbs the loop, because the string current does not flow through a switch (crossing run X7, where the code was walked through all sixteen values and back).

The trim to a fixed VT27 removes every error proportional to absolute temperature, but not the error amplifier's offset, which moves a part's own flattest curve away from VT27. Under mismatch the TC after trim therefore rises by about 1.55 ppm/C for each millivolt between a part's flattest curve and VT27 (design notes, "Trimmed TC under mismatch").

Loading
-------

VREF is a tap of a resistor string fed by a current source, so its source resistance is that of the string below the tap in series with the pass tree's four switches, more than the 110 kOhm estimated for the string alone at code 0000 (R_below + 1/gm of Q3, from the unit resistance of 768 Ohm and the 135 units below tap 8, not simulated). A DC current of 1 nA from the pin moves VREF by more than 0.1 mV, so the pin must see only a capacitor and a gate. Every bench loads it with 5 pF of MIM capacitance and the gate of a g5v0d10v5 NMOS input pair. The tap lies outside every feedback loop, so the load on vref does not bear on stability.

Power-down and the disabled current
-----------------------------------

With en low the supply current is that of the vccd detector, a ratioed inverter on vdda whose input is vccd and whose long PMOS load is always on. The datasheet bench ``disabled`` measures the whole circuit with en low, and beside it the detector and one level shifter on supplies of their own:

.. list-table::
   :header-rows: 1

   * - corner
     - total (uA)
     - detector (uA)
     - five level shifters (uA)
     - the rest (uA)
     - vref (uV)
   * - tt
     - 0.389
     - 0.388
     - 0.0001
     - 0.0002
     - 0.06
   * - ss_cold
     - 0.330
     - 0.330
     - 0.0001
     - 0.0001
     - 0.04
   * - ff_hot
     - 0.448
     - 0.431
     - 0.014
     - 0.004
     - 0.17

At tt and ss_cold the detector takes all of it. At ff_hot, 125 C, the level shifters' leakage and that of the analog blocks add 0.018 uA. The detector draws from vdda only while vccd is up, so the current falls to leakage when vccd is off.

Power-up
--------

VREF follows vdda up once the bias generator and the core run. With vdda ramped from 0 to 3.6 V in 2 ms and en high, VREF enters 1% of its final value at 2.31 V at tt, 2.45 V at ss_cold and 2.14 V at ff_hot, so it is within 1% over the whole operating range of vdda with more than 0.5 V to spare.

.. figure:: datasheet_supply.png

   VREF against vdda during a 2 ms ramp from 0 to 3.6 V. The dashed lines mark where VREF enters 1% of its final value.

Mismatch
--------

``make mismatch`` (run of 2026-12-25) records the vref bench with 300 fixed-seed samples at tt and the tc bench with 30 at tt, ss_cold and ff_hot, with every leaf extracted. The untrimmed VREF has a mean of 1.23097 V and a sigma of 4.82 mV, from 1.21645 to 1.24397 V, so every sample lies inside the trim cover. After trim the TC has a mean of 27.6, 28.2 and 27.6 ppm/C and a sigma of 7.2, 6.6 and 6.4 ppm/C at the three corners. One sample of the 30 exceeds the 50 ppm/C limit, with 51.5 ppm/C at tt and 52.9 at ss_cold: the error amplifier's offset, which a trim at one temperature cannot remove, gives 72% of the spread (design notes, "Each block's share of the trimmed TC's spread"). The full records, with each sample's chosen code, are in "Mismatch records".

.. figure:: datasheet_vref_histogram.png

   Untrimmed VREF at code 0000, 300 samples at tt.

.. figure:: datasheet_tc_histogram.png

   TC after trim, 30 samples at tt.

The mirror
----------

``make compare-mirror`` (run of 2026-12-25, on the schematic) compares the boosted mirror with a plain cascode whose gates follow vdda through a fixed bias and with a simple mirror, each also with short W4 L4 fingers in place of W20 L20. The worst of tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1

   * - mirror
     - leg_c - leg_a (nA)
     - line (mV)
     - PSRR at 10 kHz (dB)
     - TC after trim (ppm/C)
   * - boosted
     - -0.07 to -0.80
     - 0.068
     - 51.0
     - 24.66
   * - plain cascode
     - -0.78 to -1.41
     - 0.088
     - 46.6
     - 24.51
   * - simple
     - -37 to -70
     - 0.124
     - 45.8
     - 22.19
   * - simple, short fingers
     - -29 to -75
     - 0.392
     - 46.8
     - 25.68

The boost keeps the leg currents ten times closer than the plain cascode and fifty times closer than the simple mirror, and gives 6.0 dB of margin over the 45 dB PSRR limit at ss_cold where the others keep 1.6 and 0.8 dB. With fingers 20 um long, the TC after trim and the line regulation do not need it. Supplies and temperatures beyond the operating conditions were not run. The full table is in "Boosted mirror against a plain cascode and a simple mirror".

Macro
-----

maeref is delivered as one hard macro, cell maeref, 328.0 by 362.0 um (0.1187 mm2), built from source by ``make layout``: build/layout/maeref.gds, its abstract build/layout/maeref.lef and a Verilog blackbox stub build/layout/maeref.v whose ports follow the LEF's order. The origin is the lower left corner of the outline.

.. figure:: layout_maeref.png

   The macro, with the vss and vdda straps over the mirror at the top and the vccd strap along the bottom edge.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - position (um)
     - use
   * - vdda
     - metal4
     - strap across the full width, y 352.0 to 360.0
     - power
   * - vccd
     - metal4
     - strap across the full width, y 0.0 to 5.0
     - power
   * - vss
     - metal4
     - strap across the full width, y 341.0 to 349.0
     - ground
   * - en
     - metal3
     - bottom edge, x 300.0 to 300.6
     - input
   * - trim3
     - metal3
     - bottom edge, x 298.5 to 299.1
     - input
   * - trim2
     - metal3
     - bottom edge, x 297.0 to 297.6
     - input
   * - trim1
     - metal3
     - bottom edge, x 295.5 to 296.1
     - input
   * - trim0
     - metal3
     - bottom edge, x 294.0 to 294.6
     - input
   * - vref
     - metal3
     - left edge, y 261.085 to 261.485
     - output

With the whole macro extracted, PSRR at 10 kHz is 56.8, 52.5 and 60.6 dB at tt, ss_cold and ff_hot, the untrimmed VREF 1.2312 V at tt, and the start-up after a 10 us ramp 18.9, 29.7 and 11.3 us (the .ci/run on a clean clone of commit 8211600), within 0.2 dB and 0.1 us of the leaves extracted one by one.

The control pins sit in the bottom right corner, which should face the chip's logic, and vref leaves at the left edge. vref is shielded by vss inside the macro and should be routed on to its load the same way, away from digital lines.

The abstract obstructs li1, metal1 and metal2 over the whole outline, metal3 everywhere except the signal pins with 0.4 um around them, and metal4 everywhere except the three straps with 0.4 um around them. Metal5 is obstructed over the MIM capacitors, each with 2 um around its plates, and over the core:

.. list-table::
   :header-rows: 1

   * - metal5 obstruction
     - x (um)
     - y (um)
   * - core: the pnp array and the resistor array
     - 39.0 to 217.1
     - 152.0 to 322.1
   * - the error amplifier's 12.5 pF MIM
     - 178.2 to 261.2
     - 56.8 to 139.8
   * - boost_core's 1 pF MIM
     - 269.1 to 295.1
     - 165.4 to 191.4
   * - boost_output's 1 pF MIM
     - 269.1 to 295.1
     - 201.0 to 227.0

The script that writes the abstract (layout/maeref_lef.tcl) finds these areas in the layout itself, from the placed core cells and the MIMs' capm shapes.

Power grid. Each strap joins the macro's own wiring at exactly one field of vias, so the chip's grid may tie to a strap anywhere along its length and as often as it likes without its current flowing in the macro's returns. The usual connection is a metal5 stripe laid along each strap with via4 arrays, or metal4 at the straps' ends on the left and right edges. No chip supply may cross the macro on metal1 to metal4, and none on metal5 over the obstructed areas, since a digital supply over the MIM capacitors would couple into the amplifiers' compensation nodes and one over the core into the senses.

Layout
------

Every leaf is drawn in Magic from the kit's device generators, each by one script in layout/, and passes DRC in KLayout and Magic and LVS in Netgen (the leaf configurations' runs in the same .ci/run). layout/maeref.tcl places and wires them into the macro above.

.. list-table::
   :header-rows: 1

   * - leaf
     - area (um2)
     - arrangement
   * - maeref_pnp_array
     - 1244
     - 5 x 5 units, Q1 in the centre, the eight Q2 around it, Q3 and 15 dummies in the ring
   * - maeref_resistors
     - 23222
     - R1 and the string interleaved about a shared centroid, dummy strips at both ends of every row
   * - maeref_mirror
     - 9239
     - M1 to M3 interdigitated with end dummies, MC1 to MC3 beside them, in a guard ring
   * - maeref_boost_amp
     - 2097
     - input pair and loads common-centroid with end dummies, the 1 pF MIM capacitor
   * - maeref_error_amp
     - 34626
     - cross-quad input pair, matched loads, fold sinks and replica, the Miller capacitor and its zero resistor in one corner
   * - maeref_bias
     - 4946
     - the beta multiplier's diode and ratio units in one common-centroid row, the PMOS mirror pair side by side, the resistors in one array with end dummies
   * - maeref_startup
     - 1326
     - the long kick reference devices folded into two rows
   * - maeref_trim_mux
     - 542
     - the 30 switches in four columns, one a tree level, vref between vss shields
   * - maeref_level_shifter
     - 116
     - one tile whose rails abut, placed five times
   * - maeref_vccd_detect
     - 189
     - the long loads stacked beside the inverters

.. figure:: layout_maeref_error_amp.png

   The error amplifier, the largest leaf.

.. figure:: layout_maeref_resistors.png

   The resistor array.

.. figure:: layout_maeref_mirror.png

   The mirror.

.. figure:: layout_maeref_pnp_array.png

   The pnp array.

.. figure:: layout_maeref_boost_amp.png

   The boost amplifier.

.. figure:: layout_maeref_bias.png

   The bias generator.

.. figure:: layout_maeref_trim_mux.png

   The trim mux.

Real-number model
-----------------

model/maeref_model.sv is a SystemVerilog real-number model of maeref's pins for chip simulations. It runs in Icarus Verilog 13 (``iverilog -g2012``) and in Verilator 5 (``--timing``), and reads its parameters from maeref_model_params.svh, found on the include path. The file in model/ holds the tt set; ``make model-records`` writes the set of each corner from its block simulations.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - function
   * - vdda
     - input real
     - supply (V)
   * - temp_c
     - input real
     - junction temperature (C)
   * - en
     - input logic
     - enable, from maeref_ctrl's en_q
   * - trim
     - input logic [3:0]
     - trim code, from maeref_ctrl's trim_q
   * - vref
     - output real
     - VREF (V)

The model computes

    VREF = VBE3(T) + (R_below(code) / R1) x (n(T) VT ln 8 - Vos(T)) + k_line (vdda - vdda_ref)

    VBE3(T) = VG0 - (VG0 - VBE0) T / T0 - eta VT ln(T / T0),  n(T) = n0 + n1 (t - 27),  Vos(T) = Vos0 + Vos1 (t - 27)

with T0 = 300.15 K. VBE0, VG0 and eta are fitted to Q3's VBE over temperature, n0 and n1 to the difference between Q1 and Q2, each taken from the pnp and resistor arrays alone with equal leg currents forced by the bench. The string ratios come from the same run, Vos from the error amplifier alone at the core's common mode, the supply slope from the line bench, the start-up time from the startup bench, and the start threshold from a DC sweep of vdda down from the corner's supply, where VREF leaves 1% of its value at that supply. VREF is 0 while en is low, while vdda is below the start threshold (2.02 V at tt) or while the trim code is unknown. It takes its value the start-up time after en rises or vdda passes the threshold, whichever is later, and a trim change moves it at once. The delay is measured after the end of the startup bench's supply ramp but counted from the threshold crossing, so on a supply ramp the model's VREF appears before the circuit's.

The model bench compares the model with the whole circuit on transistors from -40 to 125 C in 5 C steps, at code 0000 and at the code that the model's own trim chooses:

.. list-table::
   :header-rows: 1

   * - corner
     - largest difference (mV)
     - Icarus against Verilator (uV)
     - TC after trim, model (ppm/C)
     - TC after trim, transistors (ppm/C)
   * - tt
     - 0.167
     - 0
     - 23.37
     - 22.23
   * - ss_cold
     - 0.166
     - 0
     - 25.15
     - 24.69
   * - ff_hot
     - 0.167
     - 0
     - 24.64
     - 23.57

These figures come from ``make model-records`` of 2026-12-25, which also writes VREF over temperature for all sixteen codes and VREF against vdda at each corner ("Model records"). The model has no noise, no mismatch and no transient response beyond the start-up delay, and it gives 0 V below the start threshold where the circuit's VREF rises with vdda (see Power-up).


Control logic, maeref_ctrl
--------------------------

maeref_ctrl is a small synthesisable block in the vccd domain (rtl/maeref_ctrl.sv) that registers en and the trim code, so that maeref's level shifters see clean levels, and tells the chip when VREF can be used. It is built for a 10 MHz clock.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - clock, 10 MHz
   * - rst_n
     - input
     - asynchronous reset, low active
   * - en
     - input
     - enable request, synchronous to clk
   * - trim_in[3:0]
     - input
     - trim code to load
   * - trim_load
     - input
     - loads trim_in into trim_q on the next clock
   * - en_q
     - output
     - to maeref's en pin
   * - trim_q[3:0]
     - output
     - to maeref's trim3..trim0 pins
   * - ready
     - output
     - rises 500 clocks after en_q. VREF is then within 1% of its final value if vdda was within its operating range when en_q rose

Reset leaves en_q low, trim_q at 0000 and ready low. en_q follows en one clock later. ready rises READY_CYCLES clocks after en_q rises (500 clocks, 50 us at 10 MHz, against the slowest start-up of 29.6 us after a supply ramp and 26.1 us after en), and falls on the same clock edge as en_q. maeref_ctrl does not sense vdda, so if en rises before vdda is up (for example with vccd first) ready rises before VREF is valid. Raise en only once vdda is within its operating range. ready does not fall during a trim load, although a load of several steps moves VREF by more than 1% while it goes to the new code. trim_q keeps its code while en is low. en, trim_in and trim_load are not synchronised inside the block and must come from logic on the same clock.

The testbench bench/maeref_ctrl_tb.sv drives maeref_ctrl with the real-number model as the analog load, with vdda held at 3.3 V. It checks the reset state with unknown inputs, the count from en_q to ready, that VREF is within 1% of its settled value when ready rises, every code one step above the one below it in tap order, and en falling. In the sign-off run above it reports no failed check and no unknown output after reset. With the planted fault that ends the count one clock early, it reports two failures, one for each enable.

The block goes through the kit's stock OpenROAD flow for sky130hd by one script (flow/run_flow.tcl, ``make flow``), with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners and a 5% derate on both edges. Synthesis gives 58 cells (666.9 um2), placed on a die of 44.83 by 44.83 um (``make flow`` of 2026-12-25). In the sign-off run above the routed block has these figures:

.. list-table::
   :header-rows: 1

   * - corner
     - worst setup slack (ns)
     - worst hold slack (ns)
   * - slow
     - 77.95
     - 0.786
   * - fast
     - 79.18
     - 0.107

The router left no DRC marker, no antenna violation and no unrouted net. Inputs and outputs are constrained at 20 ns, a fifth of the period, against clk.

