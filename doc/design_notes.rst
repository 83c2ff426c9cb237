Design notes
============

Failures met while building the first circuit at the typical corner, each with its cause and fix. Figures name the bench and corner that made them.

String foot placed from the first tt sweep
------------------------------------------

With the plan's first estimate, code 0000 at tap 8 with 135.25 Ru below it, the vref bench gave 1.2493 V at tt, just under the 1.25 V limit of vref_typical_v, and the tc bench at tt found the flattest curve at tap 3.125, 4.9 steps lower, at 1.23030 V and 19.8 ppm/C. The kit's W3p40 unit at 5 uA gives a higher VBE than the plan assumed. The foot was lowered from 127 2/8 Ru to 122 6/8 Ru, which puts tap 8 three eighths of a step above the flattest curve, and VT27 was fixed at 1.23030 V. The same tt run after the change chose code 0000 at 1.23177 V, with both sides of the cover above 30 mV.

Trim target moved with the second error amplifier
-------------------------------------------------

The second error amplifier (Attempt 2 below) changed its systematic offset from -46 to -150 uV in its own operating point, and the tc bench at tt, with VT27 still 1.23030 V, gave cover sides of 29.62 and 32.61 mV: the low side fell under 30 mV and no cover figure was printed, as C2 of the design review intends. The same run found the flattest curve 0.77 mV lower, at 1.22953 V and 19.98 ppm/C, with code 0000 0.31 of a step above it. The foot was raised by one eighth to 122 7/8 Ru, which puts code 0000 0.44 of a step above the flattest curve (tap 7.562, the same 1.22953 V), nearer the half step where both sides of the cover are equal, and VT27 was fixed again at 1.22953 V. In that tt run code 0000 lies at 1.23124 V and the sides are 30.88 and 31.35 mV.

Temperature sweep too slow with the sign-off's start-up file
------------------------------------------------------------

The first tc deck swept temperature once for each of the 16 codes and took about 4 minutes a code at tt. In the HSPICE compatibility mode that the sign-off's ngspice start-up file selects, every point of a DC sweep of this circuit fails direct Newton iteration and falls back to true gmin stepping, about 5 s a point. A cascode of the kit's 5 V PMOS into a resistor shows the same behaviour on its own, and converges point to point without that mode. No option tried (itl1, itl2, gmin, rshunt, abstol, vntol, reltol, pivtol) changed it. Because a trim change moves no current in the string, the deck now sweeps temperature once at code 0000, recording every tap, and reads each code through the mux at 27 C. The post script checks the pin against tap 8 over the whole sweep (3.5 uV at tt).

Output file names lost in the control loop
------------------------------------------

``wrdata tc_$b3$b2$b1$b0.dat`` wrote ``tc_000``, because ngspice read ``$b0.dat`` as one variable name. The names are now written as ``tc_{$b3}{$b2}{$b1}{$b0}.dat``, and the post script fails on any missing code file.

Noise of the MOS devices missed by the first noise parser
---------------------------------------------------------

The first noise post script printed 94 uV rms while ngspice's own total was 221 uV. BSIM4 devices name their integrated noise with dots (``onoise_total.m.xdut...``, ``....id``), while bipolars and resistors use underscores, and the parser took only the second form. It now takes both, and a test holds it to a typed-in file with both forms and a negative switch.

Error amplifier noise and offset
--------------------------------

With every device counted, the noise bench at tt gives 221 uV rms against the 100 uV stretch row, and the vref bench's 30 samples give a sigma of 8.43 mV against 8 mV. The fold sinks of the first-cut error amplifier contribute about 111 uV each, mostly flicker noise, then Q1 (66 uV) and the mirror load and input fingers (about 43 uV each). The sinks' noise and mismatch reach the input as their gm over the input pair's, and VREF at about 10.7 times the input.

Attempt 1 was a single-stage folded cascode with resistor fold sinks, a 6000 um2 weak-inversion input pair, a degenerated cascoded load and 40 pF from out to vdda. In its own bench it reached 4.91 uV rms input-referred and 0.232 mV offset sigma over 30 seeds. It is not the two-stage Miller amplifier that the specification asks for, and in a scratch run of the whole circuit with a near-final draft of it, the flattest curve at tt moved to 1.219 V and the TC after trim to 36.5 ppm/C, so it was not kept.

Attempt 2 kept the two-stage Miller amplifier and its input pair, and changed the devices behind the pair after a sensitivity run: the amplifier alone at tt in a feedback loop that holds out at 2.0 V, with 1 mV put in series with each gate in turn and every gate's shift weighted by the kit's mismatch coefficient for its area (8.2 mV um for the nfet, 12 mV um for the pfet). That sum gave 0.763 mV of offset sigma against 0.785 mV over the 30 samples of the whole circuit, and split it into the fold sinks (0.39 mV each), the mirror load (0.30 mV each) and the four input fingers (0.15 mV each). The changes were:

- fold sinks: six res_high_po_1p41 units in series each (333 kOhm, 0.5 V at 1.5 uA) in place of the W24 L20 nfets, with a replica string under the cascode diode so the fold nodes track the bias current;
- fold cascodes: W40 L10 in place of W4 L1, because with resistor sinks a cascode's Vgs error moves its fold node. A first scratch version that kept W4 L1 gave 1.09 mV of offset sigma and 10.2 mV of VREF sigma, worse than before, with the cascodes at 0.64 mV each;
- mirror load: two W10 L20 units in series a side in place of one W40 L10, a third of the gm on the same 400 um2.

The sensitivity sum over the gates fell to 0.380 mV (the sink resistors' matching, about 45 uV a side by hand, is not in it), and in the whole circuit a scratch copy of the vref bench that also printed the amplifier's input difference gave an offset sigma of 451 uV and a VREF sigma of 4.99 mV over 30 samples. The run of 2026-12-24 after the change gave 4.98 mV, and the noise at tt fell from 222 to 167 uV rms. The rest of the noise is Q1 (65 uV), the four input fingers (41 uV each), the bias generator's diodes (36 and 34 uV) and the largest unit of the mirror load (31 uV), so the stretch row of 100 uV is still missed, and the four input fingers alone make 82 uV of it. The same run shows what the change cost: the error loop's phase margin fell from 85.6 to 81.3 degrees at tt, the start-up at the 10 us ramp grew from 14.2 to 17.1 us at tt and from 22.5 to 26.8 us at ss_cold, and line went from 0.0009 to 0.034 mV at tt, still far under 1 mV; the cause of that change was not looked into.

Start-up guard shown with the kick also cut
-------------------------------------------

With the start-up's pgate pull-down cut in a scratch copy of the circuit with the first error amplifier, the startup bench still settled at tt (13.8 us at the 10 us ramp, VREF 1.2318 V) and at ss_cold (21.8 us, VREF 1.2211 V). Once the bias generator runs, the error amplifier sees both core legs at 0 V and its own imbalance pulls pgate low, so the core starts without the pull-down at these two corners. The pull-down is kept for the opposite sign of that imbalance, which mismatch can give. The guard of the startup bench was then shown in a scratch copy with both the pull-down and the bias kick cut: VREF stayed at 0.05 V and no settle_us was printed at either ramp. A planted fault for the start-up must therefore remove more than the pgate pull-down to fail startup_us at every corner.

Error amplifier zero resistor
-----------------------------

The first draft of the error amplifier used res_xhigh_po for the Miller zero, which loses its temperature coefficient in ngspice. It is now a res_high_po_0p69 strip.

Boost amplifier compensation returned to vdda
---------------------------------------------

With the boost amplifiers' 1 pF output capacitors returned to vss, the cascode gates stood still while vdda rippled, and the leg current moved by 0.43 uA/V at 1 MHz in the block's own bench. Returned to vdda, the gates follow the ripple and the figure falls to 0.04 uA/V.

Line and PSRR at ss_cold
------------------------

The line bench at ss_cold gave 3.42 mV, with VREF falling from 1.22106 V at 3.0 V to 1.21765 V at 3.6 V, and PSRR at 10 kHz was 41.2 dB there. An operating point at both supplies showed Q1's emitter current fixed at 3.574 uA while the channel current of MC1 fell from 3.468 to 3.344 uA. The difference is the impact ionization current of the cascodes, which the kit's model reports as isub: 0.106 uA in MC1 and 0.042 uA in MC3 at 3.0 V and -40 C. It flows into the legs and grows with the cascodes' Vds, and vxref holds the mirror drains a fixed drop below vdda, so every volt of supply lands on the cascodes. leg_c sits 0.41 V higher than the core legs, so its cascode gets less of this current, and the output leg's share moves with vdda. The cascodes were lengthened from W10 L2 to W20 L4, which cuts isub in MC1 at ss_cold to 9 fA at 3.0 V and 3.4 pA at 3.6 V. In a scratch run of the line bench at ss_cold, before the rest of the circuit settled, the line figure fell from 3.42 to 0.078 mV and PSRR at 10 kHz rose from 41.2 to 55.5 dB.

Noise attempt before the error amplifier was drawn
--------------------------------------------------

The noise bench at tt gives 167.3 uV rms. Grouped by block, the error amplifier makes 117.0 uV, the core (Q1 and the eight Q2 units) 89.8 uV, the bias generator 72.1 uV, the mirror 32.1 uV and the trim switches 4.7 uV. Split at 1 kHz, the error amplifier's input fingers are white noise (41 uV each from 1 kHz to 100 kHz), and Q1 gives 46 uV below and 46 uV above 1 kHz.

A scratch diagnosis with ideal 16 Hz RC filters on the bias lines, never meant for the circuit, showed where the bias noise enters. Filtering vbp and vbn into the error amplifier gave 151.1 uV, vbn alone 152.8 uV, and every bias line into the boosted mirror 166.0 uV. The bias generator's noise reaches VREF through the error amplifier's output sink, whose current the loop divides by only its gain at 10 to 100 kHz.

The attempt doubled the error amplifier's tail to 4 uA (four W4 L4 sources), cut each fold sink to four res_high_po_1p41 units (222 kOhm at 2.5 uA), lengthened the replica to ten units, and scaled the Miller capacitor from 12.5 to 19.2 pF (MIM W98 L98) to keep the loop's unity frequency. In a scratch copy at tt it gave:

.. list-table::
   :header-rows: 1

   * - figure
     - as built
     - attempt
   * - noise_uvrms
     - 167.3
     - 150.9
   * - error amplifier's share (uV)
     - 117.0
     - 89.5
   * - idd_ua
     - 31.3
     - 33.3
   * - pm_error_deg
     - 81.3
     - 84.2
   * - error loop unity frequency (kHz)
     - 59.8
     - 61.0

Every block but the error amplifier already makes 121.5 uV, so no change to the amplifier alone can bring the total under the 100 uV stretch row. The attempt was not kept: it leaves the row missed by half, and costs 2 uA and 3400 um2 of MIM. The amplifier was restored and VT27 is unchanged. Reaching 100 uV needs a higher leg current (the core's shot noise falls as 1/sqrt(I)) together with a quieter bias for the output sink, which is a change of the architecture. The runs were `signoff sim signoff/maeref.toml noise --corner tt`, and the stability and idd benches likewise, in scratch copies of 2026-12-25.

Trim step read through separate operating points
------------------------------------------------

With the resistor array extracted, the tc bench at tt gave step_max_mv = 3.9458 against the limit of 4.0 mV, while the taps of the temperature sweep stepped by exactly 3.889 mV as on the schematic. Each code was read through the mux in a dc run of its own, and those separate solutions of the loop differed by up to about 50 uV at VREF, so the differences between codes carried that scatter. Setting reltol to 1e-5 in those runs only brought the figure to 3.929 mV, and 1e-6 did not converge. The bench now writes every tap beside the pin in each code's run and keeps only the pin's offset from its own tap, which is added to that tap's level at 27 C in the sweep. The same run then gave 3.8893 mV. A test in the measurement tests shifts each code's run by up to 50 uV and holds the trim error to 1 uV.

Drawn leaves
------------

The five leaves were drawn by Magic scripts from the kit's generators. These problems were met:

- LVS refused every schematic while it still held its estimated wiring capacitors (an ideal element), so they were deleted as each leaf was drawn. Until the models configuration carried each leaf's layout key, that leaf was simulated with no wiring load at all.
- Magic's full rules require every diffusion within 15 um of a tap (LU.2 and LU.3). The error amplifier's fold cascode row has a tap between each pair of devices, and in its input cross-quad each row's two fingers keep separate sources with a tail well tap between them.
- The kit's MIM generator limits a side to 30 um. The error amplifier's 79 um Miller capacitor is drawn with that limit turned off (wmax and lmax 0), and extracts as w=79 l=79. Magic also counts the metal4 over metal3 overlap of the plates, so the extracted Miller capacitance is about 4% above the device's.
- The input fingers' body is their source (tail), so their n-well's junction adds about 1.0 pF from tail to vss, where the estimate was 10 fF.
- The pnp array needs no substrate tap of its own: the kit cell's p+ collector ring ties the substrate, and the array's vss frame lies on it.

Trim target after extraction
----------------------------

With the five leaves extracted, the tc bench at tt (models run of 2026-12-25) found the flattest curve at 1.22949 V, 40 uV under VT27, and code 0000 at 1.23119 V against 1.23124 V on the schematic. Both moves are about a hundredth of a step, so VT27 stays at 1.22953 V and the string foot at 122 7/8 units. The cover sides are 30.83 and 31.39 mV at tt.

Trimmed TC under mismatch
-------------------------

In the 30 samples of ``make mismatch`` (run of 2026-12-25, tt, leaves extracted) the TC after trim runs from 19.56 to 41.46 ppm/C, mean 27.73 and sigma 5.89, while each sample's own flattest curve stays at 18.9 to 21.2 ppm/C. The curvature is therefore not what spreads. The tc bench prints, for every sample, the voltage at 27 C of its flattest curve. These voltages lie 6.2 mV (sigma) about VT27, and the TC after trim exceeds the sample's flattest figure by about 1.55 ppm/C for each millivolt of that distance (correlation 0.96 over the 30 samples, 1.6 ppm/C left over, which is the trim step's rounding). The worst sample's flattest curve sits 13.4 mV above VT27.

A trim at one temperature cancels only errors proportional to absolute temperature. The ratio of the mirror's legs, the area of the pnp units and the ratio of the resistors each scale VT ln 8 or add a term in VT, so the trim that restores VREF at 27 C also restores the slope. An offset of the error amplifier adds a term that is constant in temperature, about 10.7 times the offset, so the trim puts VREF back at 27 C with the slope of a different curve. The untrimmed VREF and the flattest voltage of a sample are correlated (0.85), and the flattest voltages spread more (6.2 mV) than the untrimmed ones (5.0 mV): the parts proportional to temperature partly cancel the constant part at 27 C, and the trim takes them out. The error amplifier's own offset sigma of 0.45 mV, measured before the layout, gives 4.8 mV of constant term, most of the 6.2 mV. The split by block was later measured by switching mismatch off block by block ("Each block's share of the trimmed TC's spread" below).

The spread would narrow with:

- a smaller offset of the error amplifier: four times the input pair's and loads' area halves their part, at the cost of area, since the error amplifier is already the largest leaf (58803 um2);
- chopping the error amplifier, which removes the offset and most of its flicker noise, the largest part of the missed noise row, but brings a clock and ripple into a circuit that has none;
- a trim of the constant term, either an offset trim of the error amplifier or a second trim temperature, which a single trim at 27 C cannot give;
- a finer trim step, which removes only the 1.6 ppm/C of rounding.

At the present spread, 50 ppm/C is about 19 mV of flattest-voltage distance, or 3.1 sigma, and 12 of the 30 samples meet the 25 ppm/C stretch.

Comparison variant that was no simple mirror
--------------------------------------------

The first simple-mirror variant of ``make compare-mirror`` tied both cascode gates to vss, expecting the cascodes to act as closed switches. A cascode whose source sits near 0.7 V cannot conduct with its gate at 0 V, so the source rose to about 1.64 V and the device stayed a cascode biased from ground (x_c - x_a of 6.5 mV at ff_hot). The variant now joins each mirror drain node to its leg at the level, which shorts the cascodes out, and x_c - x_a becomes the 0.41 to 0.71 V between the legs.

What the boost buys
-------------------

``make compare-mirror`` (bench/compare_mirror.tcl, run of 2026-12-25 on the schematic, full table in "Boosted mirror against a plain cascode and a simple mirror") applies the patches in bench/variants to a copy: the boost amplifiers replaced by a fixed cascode bias (cascode), the cascodes shorted out (simple), and each with W4 L4 mirror fingers in place of W20 L20 (short). The worst of tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1

   * - variant
     - untrimmed VREF (V)
     - leg_c - leg_a (nA)
     - x_c - x_a
     - line (mV)
     - PSRR 10 kHz (dB)
     - TC after trim (ppm/C)
   * - boosted
     - 1.2278 to 1.2312
     - -0.07 to -0.80
     - -8 to -64 uV
     - 0.068
     - 51.0
     - 24.66
   * - cascode
     - 1.2276 to 1.2312
     - -0.78 to -1.41
     - 0.61 to 1.45 mV
     - 0.088
     - 46.6
     - 24.51
   * - simple
     - 1.2211 to 1.2260
     - -37 to -70
     - 0.41 to 0.71 V
     - 0.124
     - 45.8
     - 22.19
   * - boosted_short
     - 1.2278 to 1.2312
     - -0.07 to -0.79
     - -8 to -64 uV
     - 0.069
     - 50.9
     - 24.66
   * - cascode_short
     - 1.2276 to 1.2311
     - -0.91 to -1.51
     - 0.60 to 1.45 mV
     - 0.091
     - 46.5
     - 24.61
   * - simple_short
     - 1.2207 to 1.2266
     - -29 to -75
     - 0.41 to 0.71 V
     - 0.392
     - 46.8
     - 25.68

Where the boost earns its place:

- PSRR at 10 kHz at ss_cold, the worst corner of every variant: 51.0 dB boosted against 46.6 dB for the cascode and 45.8 dB for the simple mirror, so 6.0 dB over the 45 dB row against 1.6 and 0.8 dB. These runs are of the schematics, with no wiring load; with the five leaves extracted the psrr bench gives 53.2 dB at ss_cold for the boosted mirror (models run of 2026-12-25). The variants were not run extracted.
- The leg currents: boosted, leg_c and leg_a differ by under 1 nA in 5 uA at every corner, ten times closer than the cascode's and fifty times closer than the simple mirror's 0.7 to 1.4%. The simple mirror's error lands in the untrimmed VREF (4 to 7 mV low), which the trim takes out at 27 C; what it leaves is the change with temperature and supply.
- Short fingers: with W4 L4 the boosted and cascode mirrors barely move, but the simple mirror's line grows to 0.39 mV at ff_hot, 40% of the 1 mV row.

Where it does not: TC after trim (all variants 20.5 to 25.7 ppm/C), line at L = 20 um (all under 0.13 mV) and the untrimmed VREF of the cascode. Supplies and temperatures beyond the specification's were not run, so what the boost buys there is not known.

Findings from the first circuit, closed at the corners
------------------------------------------------------

The mirror's first cascodes (W10 L2) passed 0.11 to 0.55 uA from drain to n-well at ff, 125 C in the boost amplifier's own bench, and the output leg ran about 5% below the core legs there. With the W20 L4 cascodes, an operating point of the whole circuit at ff_hot gives MC1 and MC3 the same current (7.484 uA) to within 1 ppm at 3.0 and 3.6 V, with isub under 1 pA. The bias generator's current moves from 0.72 to 1.30 uA between ss_cold and ff_hot, as a constant-gm generator with one resistor does, and vxref's drop from vdda moves from 0.34 to 0.68 V. The crossing runs in the design review (X1 to X4), at both ends of these ranges and with the passives against the transistors, missed no row.

Model parameters from the core alone
------------------------------------

The model bench first balanced the core's legs with a high-gain servo around the pnp and resistor arrays. The solver left the two leg currents unequal by enough to move VBE by up to 0.5 mV, so the fitted curvature was wrong. The bench now finds the balancing current by two secant passes over the temperature sweep at reltol 1e-7, and fails if the legs still differ by more than 20 nV. The default tolerance left about 10 uV of scatter between temperature points.

The first model took the error amplifier's offset as a constant, its mean over temperature. Its largest difference from the transistors was 0.39 to 0.40 mV, and its TC after trim read up to 3 ppm/C away from the transistors' (26.48 against 23.57 ppm/C at ff_hot). The offset drifts by about 0.42 uV/C, and at a string ratio near 9 that is a slope of 3.8 uV/C at VREF. With the drift as a second offset parameter the difference fell to 0.17 mV at every corner and the TC to within 1.1 ppm/C (``make model-records`` of 2026-12-25).

The line bench prints VREF with six digits, which is 10 uV and too coarse for a slope of 0.06 mV/V. The model bench reads the sweep from a data file of its own run instead.

Icarus Verilog looks for an include in the working folder and then on -I, never beside the file that includes it, and Verilator searches differently. The model bench therefore compiles a copy of the model in each run folder beside that corner's parameters, so neither simulator can pick up the committed tt set by accident.

At 125 C about 0.84 nA leaves the string taps, probably through the trim mux's junctions (not confirmed). It lowers VREF by about 0.1 mV at every corner's hot end and is not in the model.

Trim codes read as octal numbers
--------------------------------

The first mismatch records printed the chosen code 0011 as 9, because a Tcl expression reads a string with a leading zero as an octal number. The records' tests, which give each typed-in sample its own code, caught it, and the script now keeps codes as strings.

Leg-current paths
-----------------

Extraction gives capacitance only, so no simulation sees the resistance of a wire that carries a leg current between the error amplifier's sense points. R1's crossing between its two columns in the resistor array was metal1 0.7 um wide and 73.8 um long, 105 squares or 13.1 ohm in series with R1's 10.7 kohm. By hand that lowers VREF by 0.62 mV at 27 C, and because the metal's temperature coefficient (about 3.2e-3 per kelvin) is six times the poly's (0.51e-3), the error grows from 0.39 mV at -40 C to 1.03 mV at 125 C, which the trim at 27 C does not remove. The crossing is now metal1, metal2 and metal3 stacked, 6.8 um wide, on via arrays under the array's lowest row (the substrate ring moved down to make room), about 0.32 ohm.

Working through every other path for the table below found three more that were far above the 0.68 ohm that keeps a drop under 5 uV at 7.4 uA:

- The kit's pnp cell returns its base and collector on li rings only (12.8 ohm a square). The collector currents flow through the merged rings of the array to the vss frame, and a network solve of the rings put Q1's base 144 uV above the mean of the Q2 units' at ff_hot, an error in delta VBE that reaches VREF about nine and a half times. Every collector ring now has metal1 over a row of contacts, which brings the difference to 2.1 uV.
- The string's bridges over the two R1 units of each row were 0.5 um metal2 with a single via1 at each end, 11.5 ohm each, and its riser from row 0 to row 4 was 0.8 um metal2 with single vias, 21 ohm. The bridges are now metal2 and metal3 the height of the heads on via arrays, and the riser 9.5 um of metal3 over the last units and the right dummies.
- The pnp array's emitters were wired through 1 um via arrays and 1.2 um metal, 1.7 ohm to Q1. The via arrays and the metal are now 2.6 um and 3.0 um wide.

The table gives each path at ff_hot (leg current 7.4 uA, collector current 7.0 uA) from the sheet and contact resistances of the kit's Magic extraction rules: metal1 and metal2 0.125, metal3 0.047 and li 12.8 ohm a square, via1 4.5, via2 3.41 and mcon 9.3 ohm a cut. Squares are counted between the centres of the contacts that the current passes. These are hand calculations, not simulations.

.. list-table::
   :header-rows: 1

   * - leaf and path
     - drawn as
     - squares
     - ohm
     - drop (uV)
   * - resistors: R1's pin stub at r1_top, and the same at r1_bottom
     - metal1 4.2 um wide, 4.0 um
     - 0.97
     - 0.12
     - 0.9
   * - resistors: R1's jumper between rows, 12 in all
     - metal1 6.1 um wide, 2.7 um between head centres
     - 0.44
     - 0.055
     - 0.41
   * - resistors: R1's crossing between its columns
     - metal1, metal2 and metal3 stacked, 6.8 um wide, 80 um between column centres
     - 11.8
     - 0.32
     - 2.4
   * - resistors: R1 in all
     -
     -
     - 1.22
     - 9.0
   * - resistors: string head tie between neighbouring units, 113 below tap 8
     - metal1 head pad 2.0 um high, units 6.7 um apart
     - 2.4
     - 0.31
     - 2.3
   * - resistors: string bridge over an R1 unit, 11 below tap 8
     - metal2 and metal3, 2.0 um high, 13.3 um, via arrays of 68 via1 and 42 via2 cuts at each end
     - 6.5
     - 0.43
     - 3.2
   * - resistors: string jumper between rows, 5 below tap 8
     - metal1 6.1 um wide, 2.7 um
     - 0.44
     - 0.055
     - 0.41
   * - resistors: string riser from row 0 to row 4
     - metal3 9.5 um wide, 67.5 um, via arrays at both ends
     - 7.1
     - 0.62
     - 4.6
   * - resistors: string below tap 8 in all
     -
     -
     - 40.9
     - 303
   * - pnp array: e1, pin to Q1's emitter
     - metal3 3.0 um wide, 20 um, 36 via2 and 64 via1 cuts
     - 6.7
     - 0.47
     - 3.5
   * - pnp array: e2, pin to the eight Q2 units, mean
     - metal2 ring 3.0 um wide, 64 via1 cuts on each unit
     -
     - 0.45
     - 3.4
   * - pnp array: e3, pin to Q3's emitter
     - metal2 3.0 um wide, 4.6 um, 64 via1 cuts
     - 1.5
     - 0.26
     - 1.9
   * - pnp array: base and collector, Q1 against the mean of the Q2 units
     - metal1 over the collector rings, 1.0 um between units, with 60 mcon cuts a unit
     -
     - 0.30
     - 2.1
   * - pnp array: base and collector, Q3 against the vss pin
     - the same rings and the 0.5 um metal1 frame, 21 uA of collector current to the pin's corner
     -
     -
     - 36
   * - mirror: vdda ring to the source columns
     - metal1 0.6 um wide, 318 um along the row
     - 530
     - 66
     - up to 700
   * - mirror: source column stub
     - metal1 0.23 um wide, 1.0 um
     - 4.3
     - 0.54
     - 2.0

Every single path is under 0.68 ohm except four, and none of those four does harm:

- R1 in all and the string in all are sums. A metal resistance in series with R1 or R_below changes the ratio R_below/R1, which scales the PTAT part of VREF. The trim at 27 C takes out the scale, so what is left is the metal's temperature coefficient against the poly's. The string's 40.9 ohm is 4.1e-4 of its 100.5 kohm, and the loop's net metal (R1's 1.22 ohm and e2's 0.45 ohm, less e1's 0.47 ohm and the 0.30 ohm of base difference, which act on the other side) is 0.80 ohm, 7.4e-5 of R1. The ratio then moves by 3.3e-4, which raises VREF by about 0.17 mV at 27 C before the trim, and tilts it by about 0.46 uV/K (0.37 ppm/C) after it. Before the changes above, the same sum gave a ratio error of about 2.4e-3.
- Q3's base sits 36 uV above the vss pin and adds to VREF directly. The drop follows the leg current, which is PTAT, so the trim removes it except for the metal's temperature coefficient, about 19 uV over the whole range (0.1 ppm/C).
- The mirror's vdda ring drops up to about 0.7 mV between the ends of the row, but the fingers of every leg stand at mirrored places (a b c c b a). VREF moves with 0.48 eA + eC - 1.48 eB, whose weights add to zero, so a drop common to the legs or linear along the row cancels. What is left is the drop's curvature (lambda r / 2 = 7.3e-9 V/um2) times the legs' weighted mean squared distance from the centre (0.48 x 10702 + 824 - 1.48 x 4121 = -138 um2), 1.0 uV between the legs' sources, which with gm/Id of about 6 /V is about 3.5 uV at VREF.

The error amplifier, the boost amplifiers and the bias generator carry no leg current. The start-up's leg clears are off while the reference runs. The paths between the leaves are in the macro's table below.

The other five leaves
---------------------

The bias generator, the start-up, the trim mux, the level shifter and the vccd detector were drawn the same way as the first five. These problems were met:

- Deleting the estimated wiring capacitors moved the start-up at the 10 us ramp from 18.8 to 16.9 us at tt, mostly the 30 fF each that the bias generator's estimate put on vbp and vbn. The extracted bias generator gives the same 16.89 us as its schematic without them.
- The kit's g5v0d10v5 generator ends a diffusion column's metal1 0.05 um from the gate contact's metal1, so a column can only be carried out on the side away from its gate contact. The trim mux's clamp and inverter have their gate contacts at the bottom, and the small leaves carry columns out on metal2 or sideways past the diffusion's end.
- Stacking the start-up's 0.42/20 kick reference rows 1.23 um apart, to make their thick-oxide markers overlap, left 0.195 um between the poly of neighbouring rows (poly.2 asks for 0.21). Magic grows the thick-oxide marker over the whole n-well once the well holds a tap ring, so the markers merge anyway, and the rows are 1.25 um apart.
- The vccd detector's 0.42 um PMOS loads draw their thick-oxide marker about 0.6 um past the diffusion's ends, beyond the drawn well, and KLayout flagged the gaps between stacked rows (hvi.2a). The well now reaches 0.61 um past the loads.
- In the level shifter the input inverter's PMOS sits on vccd in a well of its own, which must keep 2.0 um from the vdda well, measured from the well that the generator draws 0.5 um past the diffusion on its gate-contact side. An NMOS diffusion must keep 0.37 um from a p-tap (diff/tap.15b) and a PMOS diffusion 0.76 um.
- The first trim mux passed DRC and LVS, but its select, enable and vdda lines and its vref track ended 0.15 to 0.2 um outside the ring, which grew the cell's outline. They now end on the ring's edge, so the outline is the ring's.
- Magic extracts the bias generator's shorted dummy with the whole vss diffusion as its source area. LVS drops it, since all its terminals are on vss.

Five level shifters placed 7.6 um apart and flattened were clean in KLayout and Magic, which checks the rails' abutment before the macro is drawn.

Start-up fault on the drawn start-up
------------------------------------

Once the start-up is drawn, every simulation uses its extracted layout, so the planted fault startup_kick_polarity, which patched only the schematic, changed nothing that was simulated. The patch now makes the same slip in the schematic and in layout/maeref_startup.tcl, where the kick chain's gate spine joins the en track in place of the en_b track through its one via2. With the patch applied in a copy, ``signoff run signoff/maeref_startup.toml --only drc,lvs,pex`` passed DRC and matched in LVS (2026-12-25), and the startup bench at tt printed no settle_us because VREF stayed at 0.049 V. With the schematic restored alone in that copy, LVS failed with six extra gates on en, as a slip in one view should.

The README's first command on a fresh clone
-------------------------------------------

``make`` on a fresh clone stopped with "there is no file build/layout/maeref_error_amp.gds": its default target simulated the drawn leaves before anything had built them. The target now depends on ``make layout``, and .ci/run runs ``make`` on its clean checkout before ``make test``.

Model bench test failing by chance
----------------------------------

The test that runs the model bench without models expected the core run to be the one named in the failure. The bench runs two simulations side by side, and with the machine loaded the whole-circuit run failed first. Either name is now accepted, and the test still requires that the bench fails and prints no figure.

Each block's share of the trimmed TC's spread
---------------------------------------------

``make mismatch`` now runs the tc bench with 30 fixed-seed samples at tt, ss_cold and ff_hot with all ten leaves extracted (run of 2026-12-25, "Mismatch records"). The TC after trim has a mean of 27.62, 28.20 and 27.60 ppm/C and a sigma of 7.21, 6.55 and 6.36 ppm/C, so mean plus 3 sigma is 49.3, 47.9 and 46.7 ppm/C. One sample, seed 7, exceeds 50 ppm/C: 51.49 at tt and 52.89 at ss_cold (40.92 at ff_hot). Its loop offset is +0.80 mV, 2.1 sigma from the mean, and its flattest curve lies 16.2 mV above VT27. Extraction reorders the devices, so these 30 samples are other draws than the 30 of the earlier run with five leaves drawn, whose worst was 41.46 ppm/C. The flattest-curve voltage spreads by the same 6.0 to 6.3 mV (sigma) at every corner, and the loop offset by 452 to 480 uV.

Each block's share was measured with ``make mismatch-share`` (bench/mismatch_share.tcl, run of 2026-12-25, "Mismatch share records"). The tc bench runs at tt on the schematics in copies of the project in which one block's kit devices carry mult=1e12. The kit's models use mult only to divide their mismatch draws, so that block applies none of its draws while every other device keeps the draw of the same seed, and the difference of each pair of samples is that block's own part. A copy with every device so marked gave the nominal figures for both samples that were run. With every block mismatched the flattest-curve voltage has a sigma of 5.29 mV.

.. list-table::
   :header-rows: 1

   * - block
     - sigma at VREF (mV)
     - share of the variance (%)
   * - error amplifier
     - 4.49
     - 72.0
   * - pnp array
     - 2.05
     - 15.0
   * - mirror
     - 1.91
     - 13.0
   * - bias generator
     - 0.20
     - 0.1
   * - boost amplifiers
     - 0.15
     - 0.1
   * - resistor array
     - 0.06
     - 0.0
   * - start-up, trim mux, level shifters and vccd detector
     - 0.03
     - 0.0

The shares add to 100.2%, so the parts add linearly. The loop offset, V(leg_b) - V(leg_a) at 27 C, has a sigma of 451 uV in these samples, and the flattest-curve voltage follows it with a slope of 9.55 and a correlation of 0.815. The error amplifier's part (4.49 mV) is its offset times that slope. What the offset does not explain (3.07 mV) is the pnp array and the mirror together.

No plain slip was found. The kit's models draw mismatch for each device with no regard to its place, so these runs can point at a size and not at a placement, and every size is the plan's. The mirror's 1.9 mV is the 1.8 mV of the plan's budget for its 1600 um2 a leg. The pnp array's 2.0 mV is three times the plan's 0.7 mV, which counted only the units' saturation current. A saturation-current ratio is proportional to absolute temperature in delta VBE and is trimmed out, so the part that stays is another parameter of the kit's pnp mismatch (its current gain is the other one that the model draws); which one was not measured. No circuit was changed. The spread is set three quarters by the error amplifier's offset, and its fix comes with a review of its own.

Error amplifier compacted
-------------------------

The first layout of the error amplifier took 58,803 um2, more than half of it empty. It now takes 34,626 um2 (135.5 by 255.6 um) with the same devices: the resistor array of fold sinks and replica keeps the full height at the left, the cross-quad input pair stands beside it, a right column holds the fold cascodes and diodes (crossed in two rows so that the cascodes sit on a diagonal) and the small devices, one band of common-centroid loads runs across the top of both, and the Miller MIM sits in the top right corner. The two end dummies of the old cascode row, which the schematic never had, were left out.

The first compact version met every row but lost about 5 dB of PSRR at 10 kHz (52.4, 49.0 and 55.4 dB at tt, ss_cold and ff_hot in the whole circuit with every leaf extracted). Removing the extracted capacitances of the psrr deck one group at a time showed that the figure depends almost wholly on the balance between the capacitance to ground of the first stage's output (out1) and that of the mirror node: it falls by about 0.3 dB for each fF that the mirror node carries beyond out1, while couplings to vdda barely matter. Both cascodes now put their drains beside the middle tap, out1 leaves from the lower cascode row, and a vdda guard runs above the loads' gate bar, which brought PSRR back to within 0.4 to 0.7 dB of the first layout (56.8, 52.6 and 60.5 dB at tt, ss_cold and ff_hot in the .ci/run on a clean clone of cf8866a, against 57.3, 53.0 and 61.1 dB in the one on f039b61). Taking inp and inn down to the bottom edge first put each riser over the other input's gate, which raised the coupling between them from 2 to 21 fF; swapping the risers brought it to 2.3 fF. The schematic alone gives 54.6 dB at tt with no wiring at all, so the PSRR margin is set by fF-level wiring at two nodes, and the macro's wiring near them needs the same care.

The macro
---------

layout/maeref.tcl places the ten leaves that ``make layout`` has just built, each written by its own Magic process, and wires them by coordinates. The placements and the straps are in layout/placement.tcl, which ``make floorplan`` also uses to draw the leaves without wiring (doc/floorplan.png). The outline is 328 by 362 um, 0.1187 mm2 against the 0.12 mm2 budget.

.. figure:: layout_maeref.png

   The macro: the mirror across the top under the vss and vdda straps, the resistor array with the pnp array on its top edge, the trim mux at its left end and the two boost amplifiers at its right, and the error amplifier, the bias generator and the control column along the bottom.

The bands, from the top:

- The mirror, turned end for end so that its leg pins sit at the left end and its gate pins face down. It has no metal above metal2, so the vss and vdda straps (metal4) lie over it, and metal3 over it carries leg_a to the core and x_a and x_c to the boost amplifiers, which tap the mirror's own x_a and x_c lines where they run closest.
- A channel under the mirror with the four gate lines (cas_output, cas_core, en_h and pgate) on metal3, each rising on metal2 into its gate pin.
- The core band. The pnp array stands on the resistor array's top edge beside R1's foot, so e2 drops onto r1_bottom through a field of 150 via1 cuts, and e3 comes over the top of the pnp array and down onto the string's foot on metal4. The sixteen taps cross a channel on metal3 tracks to the trim mux at the left end and enter it on metal2 columns ordered so that no column crosses another's entry. The two boost amplifiers stand at the right, the lower one upright and the upper one flipped, so that the bias generator's lines reach both from below and their outputs leave west through the gap between them.
- The bottom band: the error amplifier on its side with its inputs at the left edge, the bias generator turned with its pins up, and the control column of five abutted level shifters, the vccd detector and the start-up. A channel above the band carries the bias lines, en_h, pgate and the two senses on metal3, and every riser between the bands crosses it on metal4.

Kelvin senses. inn leaves Q1's emitter riser at its foot, while leg_a enters at its top over Q1's via stack, so the riser between them carries no current. inp leaves the right end of R1's head on its own metal1 stub, while leg_b enters on metal1 at the left end (the resistor array's tap 10 crossing covers R1's head on metal2, so both can only leave it upwards on metal1). Both senses run down over the resistor array on metal4, along the bottom channel and down the left edge to the inputs. The start-up's leg clears join the senses in the channel: they are off while the reference runs, so no leg current flows in a sense.

Supplies. Each strap joins the wiring at one field of via3 cuts. The core's vss return (the pnp frame, which carries the three legs' collector currents) runs on its own metal3 and metal4 to the vss joint, and every other leaf's vss reaches the same joint up the right edge from a metal2 bus along the bottom, so the chip's current through the strap flows in neither. vdda enters at the right end of its strap and feeds the mirror, a trunk down the right edge, and a metal2 bus over the error amplifier. vccd enters once, at the foot of the level shifters' rail. A substrate ring on vss runs around the outline, tied to the bottom bus at one point.

Separation. The level shifters, the vccd wiring and the control pins' wiring lie in the bottom right corner, at least 37 um from the start-up's leg and pgate pins and more than 200 um from vref. The eight select lines run on metal4 over the bias generator and the error amplifier's lower half, below its MIM, and up the left side to the mux. vref leaves the mux to the left edge on metal2 and metal3 between vss shields on both layers.

Three things of the first floorplan had to change for the wiring:

- The pnp array stood at the left of the resistor array, 141 um from R1's foot and further from the string's. A run that long stays under 0.68 ohm only at about 10 um of metal3, in a channel 2 um high. The pnp array now stands on the resistor array beside R1's foot, and the trim mux and the boost amplifiers moved out of the channel to its ends.
- The vss strap across the resistor array cut every metal4 run between the core and the bottom band. It now lies over the mirror beside the vdda strap.
- The vccd strap and the vss strap both at the bottom edge left the shifters' outputs under metal4, where no via3 could reach them. With vccd alone there, every select line leaves its shifter on a via3.

The outline grew from 343 to 362 um high for the channels. For three of the four bits the select pair reaches the mux in the opposite order to the shifter's outputs, so the western line of those pairs drops under its partner on a metal3 bridge over the bias generator.

In the .ci/run on a clean clone of commit 8211600, the whole macro extracted gives a PSRR at 10 kHz of 56.8, 52.5 and 60.6 dB at tt, ss_cold and ff_hot, against 56.8, 52.6 and 60.5 dB with the leaves alone extracted, so the wiring between the leaves moved it by about 0.1 dB. Its figures are in the README.

Leg-current paths between the leaves
------------------------------------

The paths that the macro adds, at ff_hot and with the same resistances as the table above:

.. list-table::
   :header-rows: 1

   * - path
     - drawn as
     - ohm
     - drop (uV)
   * - e2, r1_bottom to the pnp array's e2 bar
     - 150 via1 cuts under 3.6 um of metal2, 1.6 um to the bar
     - 0.09
     - 0.6
   * - e3, the string's foot to the pnp array's e3 pin
     - the foot's 0.8 um metal3 riser widened to 9 um with metal4 over it on 2856 via3 cuts, metal4 9 to 14 um wide, 105 via2 and 90 via3 cuts at the pin
     - 0.52
     - 3.9
   * - core vss, the pnp frame to the vss joint, three legs
     - 97 via1 and 77 via2 cuts along the frame, metal3 14 um wide and 122 um long, metal4 7 um wide, via3 fields
     - 0.84
     - 18 (at 22 uA)

e2 is in series with R1 and adds 0.09 ohm to the loop's net metal of 0.80 ohm above. e3 lies in the output leg, after the last tap, so its drop adds to VREF directly, follows the PTAT leg current, and is trimmed out except for the metal's temperature coefficient, about 2 uV over the whole range. The core's vss return carries all three legs, so both senses and Q3 move with it together. It raises VREF by about 18 uV against the vss pin, which the trim takes out except for about 10 uV over the range (0.05 ppm/C). The mirror's leg wires lie outside the senses and cost only headroom, and the senses carry no current.

CI time with the macro
----------------------

The .ci/run on a clean clone of commit a279396 took 19 min 52 s (``make`` 161 s, ``make test`` 1031 s), against 17 min 32 s on commit 8211600 with the same sources, just under the 20 minutes that CI may take on 8 cores. ``make test`` ran the twelve sign-off configurations one after another, and each used only part of the machine: the bias generator's run took 81 s of wall time for 255 s of processor time. ``make test`` now runs them three at a time, the whole circuit and the macro first, each into its own log in build/test, and prints the logs whole in a fixed order once all have ended. In that clone, with the layouts already built, ``make test`` then took 685 s with three at a time and 680 s with two, every configuration SIGNOFF PASS.
