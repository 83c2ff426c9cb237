Design review
=============

The plan of maeref was reviewed before design work began, by hand calculation from the kit's model cards and with no simulation. Every finding below was accepted and is built into the circuit. A second reading of the plan found two faults in how the benches judge line and trim cover (C1 and C2). No limit of the specification was eased for any of them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - An NMOS output stage holds pgate to vss through the Miller capacitor, while its path to vdda is over 2 MOhm. Ripple on vdda then lands on the mirror's VSG with a gain of about 3.3 into VREF, and PSRR at 10 kHz is near 20 dB.
     - blocks psrr_db
     - First stage folded into NMOS cascodes with its output on the PMOS side, second stage a PMOS common source from vdda, so the Miller capacitor ties pgate to vdda above the dominant pole.
     - psrr bench (prints pgate's tracking of vdda at 10 kHz), stability bench
   * - R2
     - The first plan's R_below/R1 of 10.2 came from VBE = 0.68 V, but the kit's W3p40 unit gives about 0.72 V at 5 uA. Untrimmed VREF lands at 1.257 V, above the 1.25 V limit of vref_typical_v and several codes above the flattest point.
     - blocks vref_typical_v, trim_error_mv
     - R_below set from a tt temperature sweep of the built circuit, and the trim target VT27 fixed from the same sweep.
     - tc bench at tt (prints the flattest tap), vref bench
   * - R3
     - Untrimmed sigma near 5.9 mV with 400 um2 mirror devices, res_high_po_1p41 units with large heads and a small input pair, which leaves little of the trim cover for corners.
     - degrades margin
     - M1 to M3 at 1600 um2 each, input pair at 3000 um2 a side, first-stage loads at 400 um2, res_high_po_2p85 units of two strips with the head under 15% of a strip.
     - vref bench with 30 samples (vref_sigma_mv)
   * - R4
     - A start-up that releases on leg_a's voltage lets go at pA currents at ss_cold during a 1 ms ramp, before the bias generator or the error amplifier can run, and the core stays dead. A short en-low pulse leaves leg_a charged, so no kick comes.
     - blocks startup_us
     - The start-up senses currents. It kicks the bias generator until a replica of its current passes about half its nominal value, and pulls pgate low until a replica PMOS on pgate carries more than a bias current. leg_a and leg_b are discharged while en is low.
     - startup bench at both ramps; the en-low pulse at ss_cold (X6 below)
   * - R5
     - A dead or stuck VREF is already within 1% of its own final value when the ramp ends, so the start-up figure passes it. line and psrr also pass a dead core.
     - blocks startup_us, line_mv, psrr_db as checks
     - settle_us is printed only if the final VREF lies between 1.19 and 1.28 V, and line and psrr print only if VREF lies in the same window.
     - startup bench with the pgate pull-down cut in a scratch copy (see the design notes)
   * - R6
     - With vccd absent both pull-downs of each level shifter are off and the outputs can read high, so en is on and every trim switch conducts.
     - degrades function at power sequencing
     - A vccd detector on vdda holds every level shifter's out low and out_b high while vccd is below about 1 V.
     - the power sequencing runs at tt, ss_cold and ff_hot (X5 below)
   * - R7
     - Placing code 0000 half a step above the target makes codes 0000 and 1111 tie at tt, so the tt trim error is always near half a step.
     - degrades margin
     - Code 0000 placed off the half step (0.44 of a step at tt, see C2).
     - tc bench at tt, which prints both neighbouring codes' distance from VT27
   * - R8
     - The noise budget counted only the error amplifier. R1, Q1 and Q2 shot noise, the mirror and R_below add about 76 uV, for about 110 uV in all.
     - misses a stretch row
     - Leg current raised from 3.5 to 5 uA, every source budgeted.
     - noise bench, which lists the largest contributors and the sign of each trim switch's noise
   * - R9
     - The W0p68L0p68 pnp bows VREF by 3.7 mV over temperature in the kit's model and adds 4.9 mV of sigma.
     - degrades margin if used
     - Dropped, W3p40L3p40 only.
     - none needed
   * - C1
     - The line figure taken as V(3.6 V) - V(3.0 V) keeps its sign. A VREF that falls by 3 mV prints -3 mV and passes a row that has only a maximum of 1 mV.
     - hides a miss of line_mv
     - dvref_mv is the highest minus the lowest VREF over the whole 3.0 to 3.6 V sweep, which is never negative.
     - line bench. The first run at ss_cold found VREF falling by 3.41 mV between 3.0 and 3.6 V, which the bench printed as 3.42 mV and the row failed
   * - C2
     - With code 0000 a quarter step above VT27, the low side of the trim covers only 29.8 mV, and cover_mv, taken from the total span, still prints 30.8 mV. It would print the same with code 0000 several steps off centre.
     - hides a miss of trim_cover_mv
     - Code 0000 is placed between three eighths and half a step above VT27; with the string foot in eighths of a unit it now sits 0.44 of a step above, for sides of 30.9 and 31.3 mV at tt. The tc bench prints cover_mv only if both sides of the band it corrects, measured from the typical untrimmed VREF, reach 30 mV. At tt that is the run's own code 0000, so a string moved off centre shows, and at the other corners the recorded tt value.
     - tc bench, with the project's own rows trim_cover_low_mv and trim_cover_high_mv, and the measurement tests with a string two steps off centre. With the plan's first string, code 0000 sat 4.9 steps above the flattest curve at tt and the sides were 45.5 and 16.8 mV, so no cover figure was printed. With the second error amplifier and the old VT27 the sides were 29.6 and 32.6 mV, again with no cover figure, until VT27 was fixed again

Decisions at the corners
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The noise stretch row of 100 uV rms is missed: 167.3 uV at tt before the error amplifier was drawn. The error amplifier makes 117.0 uV, the core 89.8 uV, the bias generator 72.1 uV and the mirror 32.1 uV.
     - misses a stretch row
     - One attempt: the error amplifier's tail doubled to 4 uA, fold sinks of four units, a replica of ten, and the Miller capacitor scaled to 19.2 pF. It gave 150.9 uV, with idd 33.3 uA and a phase margin of 84.2 degrees, but every block other than the error amplifier already makes 121.5 uV. Not kept; the amplifier was restored and VT27 did not move. The row stays missed at 163.5 to 173.1 uV on the extracted leaves.
     - noise bench at tt in a scratch copy (design notes, noise attempt); models run of 2026-12-25
   * - D2
     - TC after trim under mismatch is not the nominal figure. The tc bench at tt with 30 fixed-seed samples gives 19.56 to 41.46 ppm/C (mean 27.73, sigma 5.89) against 22.23 ppm/C without mismatch, because the trim to a fixed VT27 cannot follow a sample whose own flattest curve lies elsewhere.
     - degrades margin
     - No circuit change. The spread is set by each sample's flattest curve, which lies 6.2 mV (sigma) from VT27, and grows about 1.55 ppm/C for each millivolt of that distance. The worst sample, 13.4 mV off, reaches 41.5 ppm/C, and 50 ppm/C is about 19 mV or 3.1 sigma away. The design notes say what would narrow it.
     - ``make mismatch`` of 2026-12-25 ("Mismatch records")
   * - D3
     - With L = 20 um mirror fingers, no row of the specification shows what the boost amplifiers buy: a plain cascode and a simple mirror meet every row that was run on them.
     - none (a question of worth)
     - Kept. In ``make compare-mirror`` the boost holds the leg currents equal to 0.07 to 0.80 nA against 0.78 to 1.41 nA for a plain cascode and 37 to 70 nA for a simple mirror, and PSRR at 10 kHz at ss_cold is 51.0 dB against 46.6 and 45.8 dB, a margin of 6.0 dB over the row where the others keep 1.6 and 0.8 dB. TC after trim, untrimmed VREF and line do not need it. Supplies and temperatures beyond the specification's were not run.
     - ``make compare-mirror`` on the schematic ("Boosted mirror against a plain cascode and a simple mirror"; design notes, "What the boost buys")

Crossing runs
-------------

Each block's shortest bench run once outside CI at the crossings of the specification's ranges, and the three cases of sequencing, en pulse and trim walk. All ran with ``make crossings`` on 2026-12-25, with the five drawn leaves extracted and the other blocks on their schematics; each case is one ``signoff sim bench/crossings.toml BENCH --corner CORNER`` (``--samples 0`` for the six blocks' benches), logged in build/crossings. No case missed a row or its own condition, so none was added to signoff/maeref.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 44 20

   * - id
     - case
     - figures
     - run
   * - X1
     - ss MOS and passives, -40 C, vdda 3.0 V (ss_cold)
     - tc 24.68 ppm/C, trim error 1.48 mV; line 0.031 mV; phase margins 82.66, 81.65 and 84.24 degrees; start-up 29.55 us at the 10 us ramp and 0 us after the 1 ms ramp; VREF 1.2277 V; idd 21.66 uA
     - tc, line, stability, startup, vref and idd at ss_cold
   * - X2
     - ff MOS, low passives, 125 C, vdda 3.0 V (ff_hot_low)
     - tc 23.49 ppm/C, trim error 1.09 mV; line 0.069 mV; phase margins 79.58, 78.66 and 81.45 degrees; start-up 12.49 us and 0 us; VREF 1.2276 V; idd 49.02 uA, the highest of all runs, under the 60 uA row
     - the same six benches at ff_hot_low
   * - X3
     - ss MOS with low resistors and capacitors, 27 C, 3.3 V (ss_passives_low)
     - tc 20.97 ppm/C, trim error 1.57 mV; line 0.046 mV; phase margins 80.07, 78.52 and 81.32 degrees; start-up 14.09 us and 0 us; VREF 1.2319 V; idd 40.04 uA
     - the same six benches at ss_passives_low
   * - X4
     - ff MOS with high resistors and capacitors, 27 C, 3.3 V (ff_passives_high)
     - tc 21.68 ppm/C, trim error 1.23 mV; line 0.028 mV; phase margins 82.24, 81.30 and 83.98 degrees; start-up 24.16 us and 0 us; VREF 1.2308 V; idd 26.91 uA
     - the same six benches at ff_passives_high
   * - X5
     - vccd held at 0 while vdda ramps and stays up, then vccd rising 100 us after vdda, en tied to vccd (R6)
     - while vccd is low: VREF at most 2.4 uV, en at most 55 nV, every trim select at most 0.18 uV and every inverse select at vdda, leg_c at most 10 uV, supply current at most 0.015 uA. After vccd rises VREF settles in 16.43 us at tt, 27.61 us at ss_cold and 8.53 us at ff_hot, against 18.83, 29.55 and 11.19 us in the startup bench's 10 us ramp
     - sequencing at tt, ss_cold and ff_hot
   * - X6
     - en low for 50 us at ss_cold after VREF has settled, then high again (R4)
     - leg_a and leg_b fall to -7.8 and -7.9 uV and VREF to 0.3 uV while en is low; VREF is within 1% of its final value 26.06 us after en rises
     - enable_pulse at ss_cold
   * - X7
     - trim code stepped from 1000 to 0111 and back one code at a time while running at tt
     - no failing step: every step moves VREF 3.889 mV the right way and settles within 1% of the step in 3.67 us at most; the lowest VREF is 1.1973 V
     - trim_walk at tt

Drawn core and the plan for the macro
-------------------------------------

The drawn core was read again with the plan for the macro, by hand calculation from the layout scripts and the kit's rules and with thirty samples of the tc bench at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - The trimmed TC under mismatch is as wide at ss_cold and ff_hot as at tt: thirty samples gave 20.8 to 42.7 ppm/C at ss_cold and 20.1 to 42.3 at ff_hot (mean 27.7 and 28.3, sigma 5.9), so mean plus 3 sigma is 45 to 46 ppm/C against 50. The spread was put on the error amplifier's offset by equation only.
     - degrades margin of tc_ppm
     - No circuit change. With all ten leaves extracted, ``make mismatch`` gives a TC after trim of mean 27.6, 28.2 and 27.6 ppm/C and sigma 7.2, 6.6 and 6.4 ppm/C at tt, ss_cold and ff_hot, so mean plus 3 sigma is 49.3, 47.9 and 46.7 ppm/C, and one sample of 30 (seed 7, loop offset +0.80 mV) reaches 51.5 ppm/C at tt and 52.9 at ss_cold. Measured by switching each block's mismatch off in turn, the error amplifier gives 72% of the flattest-curve voltage's variance, the pnp array 15% and the mirror 13%. No plain slip was found, so the fix of the spread comes later with its own review; the miss of seed 7 is listed in signoff/pending.
     - ``make mismatch`` and ``make mismatch-share`` ("Mismatch records", "Mismatch share records"; design notes, "Each block's share of the trimmed TC's spread")
   * - E2
     - The error amplifier's layout takes 58,803 um2 and is more than half empty.
     - degrades area
     - Compacted to 34,626 um2 (135.5 by 255.6 um) with the same devices, before the macro is assembled. A first compact version lost about 5 dB of PSRR at 10 kHz to a few fF at the mirror node, which the routing now balances (design notes, "Error amplifier compacted").
     - the error amplifier's own configuration (pm_error_deg); the models configuration's psrr_db with every leaf extracted
   * - M1
     - With maeref as the one cell of the models configuration, the stability bench would run the leaves as schematics, and no Tian probe can be placed at pgate, cas_core or cas_output inside a flat extracted macro.
     - blocks three rows as judged
     - signoff/maeref.toml lists all ten leaves with their layouts, so every row except psrr_db on the whole macro is judged with each leaf extracted. signoff/maeref_macro.toml judges psrr_db with the whole macro extracted, and the project's own vref_typical_v at tt and startup_us at both ramps on it.
     - the models configuration, every leaf extracted; the macro's configuration
   * - M2
     - R1's crossing between its columns was 105 squares of metal1, 13.1 ohm in series with R1: VREF 0.62 mV low at 27 C and a tilt of -3.1 ppm/C that no simulation shows. The 1 ohm rule was sized at tt, not at ff_hot.
     - degrades margin
     - The crossing is stacked metal1, metal2 and metal3, 6.8 um wide, about 0.32 ohm. Every leg-current path inside the leaves was worked through at ff_hot (7.4 uA) against 0.68 ohm, which also found the pnp array's base and collector returning on li alone (144 uV between Q1's and the Q2 units' bases), the string's bridges over R1 (11.5 ohm each) and its riser (21 ohm). Each now has metal on via arrays. The macro adds three paths between the leaves: e2 (0.09 ohm), e3 (0.52 ohm) and the core's vss return (0.84 ohm, common to the three legs).
     - the table of hand calculations in the design notes ("Leg-current paths"); DRC and LVS of the two leaves
   * - M3
     - A circuit fault moved into a layout script alone makes the drawn block differ from its schematic, so LVS, not the fault's row, would catch it.
     - blocks the faults as tests
     - startup_kick_polarity makes the same slip in spice/maeref_startup.spice and in layout/maeref_startup.tcl, and its fault entry rebuilds the start-up's GDS. r1_unit_shorted already patched the resistor array's layout script, which the simulation reads, layout_emitter_open is a layout fault that LVS catches, and ready_one_clock_early is in the logic.
     - LVS of the patched start-up matched (design notes, "Start-up fault on the drawn start-up"); the faults check of the models configuration
   * - M4
     - The plan's 0.10 mm2 cannot be met by the leaves' own areas and the floorplan's arrangement.
     - degrades the plan's own budget
     - The floorplan was drawn to scale first (doc/floorplan.png). The wired macro is 328 by 362 um, 0.1187 mm2.
     - the macro's area in its configuration
   * - M5
     - Three leaf scripts rename their cell and end with gds write and quit, so one Magic session cannot source them into the macro.
     - blocks the macro's build
     - layout/maeref.tcl reads the GDS that ``make layout`` builds, each leaf in its own Magic process, and its make rule depends on every leaf's GDS, so a fault's build of build/layout/maeref.gds rebuilds the patched leaf first.
     - the macro's faults check, in which layout_emitter_open fails the macro's LVS

Planted faults
--------------

Five faults are planted by the sign-off's faults check in a copy of the project, each from a patch under tests/faults:

- startup_kick_polarity: the kick chain's gates tied to en in place of en_b, so the bias generator is never kicked. The patch makes the same slip in the start-up's schematic and layout script, so LVS of the patched start-up still matches, and its entry rebuilds the start-up's GDS. vref_typical_v fails (VREF -0.27 mV at tt in the faults check of the .ci/run on commit f039b61). In signoff/maeref.toml.
- layout_emitter_open: one emitter of Q2 left unwired in the pnp array's layout script; lvs fails. In signoff/maeref_pnp_array.toml, and in signoff/maeref_macro.toml, where it is built into the macro.
- vss_joint_left_out: the via3 field that joins the vss strap to the macro's wiring left out of layout/maeref.tcl, so the strap floats; the macro's lvs fails with the port vss unconnected. In signoff/maeref_macro.toml.
- r1_unit_shorted: a jumper of R1 in the resistor array's layout script drawn from the wrong head, which shorts one of R1's 14 units. The leg current rises by a thirteenth, and so does the model's string ratio, which the model bench fits from the extracted array. vref_typical_v fails (VREF 1.27253 V at tt, in the faults check of 2026-12-25). In signoff/maeref.toml.
- ready_one_clock_early: the terminal count of maeref_ctrl's ready counter one short; logic_failures fails (ready rises 499 clocks after en_q, twice). In signoff/maeref.toml.
