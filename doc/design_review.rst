Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan, and a second reading of the revised plan followed. Each finding below is a failing case worked through the plan, with its severity, the fix that went into the design or the reason for none, and the bench or run that covers it. Figures quoted here come from the runs named in the text. Cases that have not been shown to hold yet are listed in signoff/pending as well.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - An nfet pass device under VREF in the V-to-I converter needs a gate near 1.7 V at tt and ss, so I_REF collapses.
     - blocks every row
     - pfet_01v8 pass device from VDD into R_REF, with the op-amp inputs swapped and the pass gate on the pfet mirror rail. The bias loop bench includes the pass device as a second gain stage.
     - bias_loop and startup at every corner; the bias operating point at ss below
   * - R2
     - With pfet_01v8 inverters the inverter threshold VM falls to 0.56 V at ss, so VX would have to go below ground and comparators 5 to 15 never report an input above their tap.
     - blocks ramp, dnl, missing_codes
     - pfet_01v8_lvt in the four first inverters, with a summing ratio near 0.6.
     - ramp at ss and ff, which prints vx_margin_v, the closest approach of any VX to a rail
   * - R3
     - Regular-threshold transmission gates at a 0.9 V tap are nearly off at ss, which puts megohms in the buffer's sense path and a feedback pole below 1 MHz.
     - blocks buffer_phase_margin
     - lvt transmission gates, at most two in series with decoded selects, and AC feedback from T(8) through C_BP so the selector carries DC only.
     - buffer_loop at every corner with TRIM = 0, the selector's longest path; trim_sweep
   * - R4
     - A summing-node time constant of 9 to 23 ns with 300 kohm networks, against a 5 ns budget.
     - degrades every timing margin
     - R_IN of about 28 kohm and R_FB of about 35 kohm (res_high_po, 1.41 um wide), I_LAD raised to 400 uA so that tap currents cost little DNL, VIN taken through 20 ohm.
     - ramp, thresholds and power; the table of time constant and currents below
   * - R5
     - The start-up figure watched only the span T(15) - T(1), which stays correct while T(8) is stuck at a rail.
     - a broken part passes
     - Settled means T(8) within 5 mV of VREF and the span within 5% of 280 mV, over supply ramps of 1 us, 10 us and 1 ms, without CLK, and also with VREF arriving 5 us late and with VREF dipping to 0 V.
     - startup at every corner (4.5 us at worst, at ss, in the CI run of 2026-12-24); the planted fault tests/faults/floor_gate_to_vdd.patch, which that run caught (20 us at every corner)
   * - R6
     - A trim search that reads only the sign at VIN = VREF ends up to one trim step from centre, and a probe one clock after a TRIM change sees T(8) still moving.
     - blocks centre_error_trimmed
     - The procedure finds the transition at both trim codes that bracket VREF and keeps the nearer, and waits after every TRIM change.
     - centre_error_trimmed; tests/test_trim.py, whose crossing sits 0.4 and 0.6 of a code from a probe
   * - R7
     - CI time, since the locked rows need about 20,000 cycles of the whole converter with ramp-based searches.
     - no row can be signed off in time
     - Thresholds by 15 parallel binary searches in one session, trim in one session, start-up without CLK.
     - the CPU table in doc/cpu.md
   * - R8
     - A model that takes thresholds from comparators on their own inputs misses the shared VIN current.
     - blocks model_agreement
     - The model is not built yet.
     - pending (model_agreement)
   * - R9
     - Offset and DNL budgets used the wrong inverter sensitivity and a 3.2 sigma bound.
     - degrades offset_sigma and dnl
     - Budgets per device with Avt of each device type, summing resistors at least 1.41 um wide, DNL at 3.5 sigma, and the 0.5 LSB stretch row declared out of budget.
     - offset_sigma, dnl and dnl_stretch at every corner over 20 samples
   * - R10
     - A step from code 4 to 11 needs up to 260 mV of VX travel, which a servo sized for one LSB covers only in four clocks.
     - blocks latency
     - A faster servo was planned. The kept servo slews VX at about 2 mV/ns, because a faster one hunts across the whole window (doc/design_notes.md, Comparator).
     - latency from the ramp bench's steps at every corner; pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - Summing nodes that settle with a 12 ns time constant leave 13 mV of a full-window step after one cycle at ss, and steps from code 4 to 11 landing mid-code cannot show it.
     - degrades latency
     - The ramp bench steps from below the window to code 15 and back to code 0, landing 5 mV past the outer transitions that the ramp measured, as well as between codes 4 and 11.
     - ramp at every corner (latency)
   * - S2
     - Comparator input currents bend the ladder, which only the buffer holds at T(8), and can move a window edge by almost an LSB while every row passes.
     - degrades dnl and the window
     - The thresholds bench prints window_error_lsb, the largest distance of any transition from VREF + (k - 8) LSB, and the configuration holds it to 0.5 LSB at every corner as the row window_error. Hunting comparators make the bend dynamic as well (T(8) ripple below).
     - thresholds (window_error)
   * - S3
     - A start-up circuit that acts only on the supply ramp leaves the op-amps without tail current when VREF arrives after VDD, or dips and returns.
     - blocks every row
     - MP_FLOOR keeps a small op-amp tail current whenever VDD is present, and the start-up bench includes a late VREF and a VREF dip.
     - startup at every corner; the planted fault that ties MP_FLOOR's gate to VDD
   * - S4
     - A comparator that holds its last resolved decision has hysteresis, which no budget covers, and a binary search lands inside the band.
     - degrades centre_error_trimmed
     - Still open. The kept comparator hunts across about 1 mV near balance, so a transition found from below can differ from one found from above.
     - pending (hysteresis)
   * - S5
     - Capacitance-only extraction hides wire and contact resistance in a ladder of 50 ohm segments, where one ohm is 2% of an LSB.
     - hides a DNL error in silicon
     - The ladder is not drawn yet. Its extraction must include wire and contact resistance (Magic extresist) for sw_ladder and its connections in the core, and the thresholds bench must use that netlist.
     - pending (ladder_resistance)

Bias operating point
--------------------

The bias at the three corners, from the bias_loop bench run by ``signoff sim signoff/speedwindow.toml bias_loop --corner CORNER`` at each corner on 2026-12-24, schematic, no mismatch. The trim-string current is a one-to-one copy of I_REF.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.62 V, -40 C
     - tt, 1.8 V, 27 C
     - ff, 1.98 V, 125 C
   * - trim-string current (uA)
     - 17.9
     - 19.7
     - 21.7
   * - ladder top current (uA)
     - 357
     - 393
     - 434
   * - ladder bottom current (uA)
     - 363
     - 399
     - 440
   * - PB, pfet mirror rail (V)
     - 0.351
     - 0.626
     - 0.942
   * - NB (V)
     - 0.746
     - 0.703
     - 0.656
   * - NBA, op-amp tails (V)
     - 0.686
     - 0.639
     - 0.586
   * - VR, top of R_REF (V)
     - 0.900
     - 0.901
     - 0.902
   * - T(1), T(8), T(15) (V)
     - 0.757, 0.899, 1.038
     - 0.757, 0.899, 1.038
     - 0.756, 0.898, 1.037
   * - V-to-I loop phase margin (deg)
     - 72.0
     - 70.4
     - 67.7

Summing network and ladder loading
----------------------------------

The time constant of a summing node is estimated as R_IN in parallel with R_FB, from the kit's res_high_po sheet resistance at each corner (370, 325 and 280 ohm per square, heads left out), times about 1.1 pF (the first inverter's gate area at about 8.4 fF/um2 and C_FB at about 2 fF/um2). It is not simulated. The currents come from the thresholds bench in the CI run of 2026-12-24 (20 mismatch samples at each corner, schematic), where every comparator sits at its own threshold, so that its input current equals the current that it draws from its tap.

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - tt
     - ff
   * - R_IN, R_FB (kohm)
     - 32.3, 39.6
     - 28.4, 34.8
     - 24.4, 29.9
   * - summing-node time constant, estimated (ns)
     - 20
     - 18
     - 15
   * - largest input current of one comparator, worst sample (uA)
     - 8.6
     - 6.4
     - 13.3
   * - sum over the fifteen comparators, range over samples (uA)
     - 49 to 56
     - -24 to -16
     - -123 to -101

The comparator draws more than the plan's 7 uA at ff, and the ff threshold runs miss DNL and show missing codes (signoff/pending).

Review of the static comparator
-------------------------------

The first cell's servo limit-cycled, so the comparator was redesigned around a servo on the reference arm alone, and the redesign was read again before it was built. The figures in the last column come from the runs named in the text and in doc/design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R11
     - A servo of INV3 and a tri-state inverter driving a held node has two inversions. At power-up with VN 1 mV above the trip point VX runs to VDD, and every code is wrong.
     - blocks every row
     - The tri-state inverter drives a Miller integrator (an always-enabled inverter with C_INT from its input VXS to its output VXO), three inversions in all. Its output devices source and sink the summing-network current.
     - servo_loop, which prints the sign of the low-frequency loop gain beside pm_deg; startup, which prints the VX settling time; ramp_codes at every corner
   * - R12
     - At ss after a step from code 4 to 11, INV1 of comparator 11 must slew back from VDD at its trip current before it can settle, which takes over two clocks.
     - blocks latency at ss
     - Each arm is reset to its own trip level while CLK is high by a clocked tri-state inverter in unity feedback, W 1.12 (nfet) and 2.7 um (lvt pfet) by L 2.4 um, strong enough to clear a rail in half a clock at ss.
     - latency at every corner; the crossing runs at ss and -40 C
   * - R13
     - The servo's phase margin left out INV3's output pole. The built cell showed a worse case: with CLK held low INV3's DC gain near 430 made the loop a double integrator, and VX rang from rail to rail.
     - fails servo_phase_margin
     - A weak always-on diode load on each arm sets the arm gain near 5 while CLK is held low, and C_INT of 4.4 pF keeps the servos well below the reference buffer's bandwidth, with which the first value of 2.2 pF rang at 4.5 MHz. The trim procedure waits for VX and T(8) after each TRIM change.
     - servo_loop at every corner (pm_deg); centre_error_trimmed
   * - R14
     - A start-up bench that runs CLK through the 1 ms supply ramp costs 25,000 clocks a corner.
     - blocks the CI budget
     - The 10 us and 1 ms ramps hold CLK low, and only the 1 us ramp runs CLK, for 4 us after it.
     - startup at every corner; doc/cpu.md
   * - R15
     - INV2, INV4 and the reset inverters of minimum size put 1.4 mV of their trip mismatch on the input at ff, where the arm gain is lowest.
     - degrades offset_sigma and dnl
     - These devices are at least 1.8 um2 each. Their gate capacitance lowers the arm gain, so INV1 and INV3 were shortened at equal area for a gm of 120 uS at tt. INV2 and INV4 have three times the servo's width at its length (W 1.26 by L 4.3 um nfet), so that they trip where the servo holds VNA, the regenerative pair's devices are 0.5 to 1.2 um2, because minimum devices differ in threshold by up to 0.2 V at ss, and the window switches are W 1 by L 0.5 um, because the kit gives a minimum nfet a threshold sigma near 55 mV.
     - offset_sigma and dnl at every corner over 20 samples
   * - R16
     - The compensated divider balanced at tt leaves several millivolts at VP after a full-window step at ss and ff, because MIM and gate capacitance move differently over the corners.
     - degrades latency
     - C_IN (22 um a side) is balanced at tt with the arms' Miller capacitance, and is about 10% off at ss and ff, so a step that lands 5 mV past an outer transition can take two clocks there.
     - latency at every corner, and the own row full_step_latency for the steps that land 5 mV past the outer transitions
   * - R17
     - At ff with TRIM 0 and VIN at T(1) the VIN current is about 175 uA, above the 150 uA once stated.
     - datasheet error
     - The ports table states up to 180 uA and about 15 pF.
     - the ports table in README.md; the datasheet when written
   * - R18
     - On a slow ramp the drawn comparator's decisions alternate over up to 6 mV at ss, as floating nodes keep the last decision.
     - degrades ramp codes
     - No floating node at DP, DN or the flag inputs.
     - comparator_ramp_reversals, centre_ramp_steps_back
