# Design notes

Each entry is a design failure met while building the macro, with its cause and the fix that went in.

## Bias and op-amps

**V-to-I phase margin of 15 degrees at tt.** The pfet pass device adds a gain of about 9 (its gm times R_REF) inside the loop, which pushed the crossover to 13 MHz. The op-amp now senses R_REF's top through about 740 kohm with 2 pF to a tap three units above VSS, which cuts the loop gain tenfold above about 1 MHz. The sensed node equals R_REF's top at DC, so VR must load nothing but the op-amp input.

**Phase margin of 9 degrees from the tail-bias share.** Taking the I_REF-following share of NBA straight from PB made a local positive-feedback path through the V-to-I op-amp's own sink (PB to NBA to the sink). The share device's gate is now fed through a filter with a corner near 100 kHz.

**LBOT 8.7% above 20 I_REF.** The kit model gives devices of one or two fingers about 5% less current per finger than wide multi-finger devices. Every mirror unit is now four fingers, and the four end currents agree within 7 uA.

**Device geometries that stop ngspice.** An nfet_01v8 with 1 um fingers at L = 1 um has a negative Dsub at ss, and a pfet_01v8 of W 0.42 um, L 20 um has a negative Pclm. The cells use 2 um fingers and a W 0.5 um, L 8 um pull-up instead.

**Weak start-up device.** The first start-up nfet (W 0.42 um, L 1 um) could not pull PB down past a dead op-amp. It was enlarged to W 2 um, L 0.5 um.

**False loop gain from voltage injection alone.** Injecting voltage alone at PB showed the loop gain rising again above 50 MHz, because the op-amp output impedance is not small against the mirror gates there. The loop testbenches inject voltage and current (Middlebrook's general method).

**Buffer DC loop gain of 26 to 41 dB.** Longer channels alone could not reach 60 dB: the intrinsic gain of nfet_01v8 levels off near 240 at tt, lvt pfets reach only 6 to 40, and the comparators' summing networks (about 4 kohm to the mean VX) leave the second stage little gain. At ff and 125 C the lvt mirror of the old cell sat in triode, because the lvt pfet threshold falls to 0.13 V there, which gave the 25.9 dB. The first stage is now a telescopic cascode (lvt pair with lvt nfet cascodes, wide-swing lvt pfet mirror with regular pfet cascodes), and the class-A sink grew from 24 to 32 NBA units, so a 150 uA load moves T(8) by under 0.9 mV.

**Buffer gain bought with a slower reference.** At ff and 125 C the telescopic buffer still misses 60 dB (58.8 dB in the CI run of 2026-12-25 on 1f636d2). In buffer_loop alone, a longer output pfet (L = 2 um at the same W/L) gave 59.7 dB, longer pfet cascodes lost gain to the mirror's headroom (58.1 dB), a longer pair and nfet cascodes on top gave 59.95 dB, and a narrower pfet cascode diode (W 2 um) with the longer pair and output pfet gave 74.9, 74.4 and 62.0 dB at tt, ss and ff with 73 to 81 degrees of margin and start-up within 5.3 us. That cell was taken back, because the reference then settled more slowly from its node sets: in the thresholds bench at ss the ladder of sample 14 still moved by 42 mV after the 3 us operating point, so two searches ran out of range, and the ramp deck's operating point failed at ss. The node sets were written for the old cell at tt, and new ones were not tried.

**Folded cascode dropped.** A folded-cascode first stage was tried first. With a regular-threshold output device it needed 4 to 5 us to leave the node sets, so the ss reading was lost, and it had a state with a dead mirror along the gmin-stepping path.

**Second operating point of the V-to-I loop.** Where the output pfet M6 is weaker than the NBA-driven sink M7 with PB low, the loop can hold PB low with milliamps in the bias. M6 is kept at W/L = 48, and a DC sweep with PB forced puts the latch point at 0.5 to 0.8 mA.

**False operating points from device bypass.** With a high-gain op-amp in the V-to-I loop, dynamic gmin stepping fails in the bias_loop bench, and true gmin stepping can report a wrong solution (I_REF near 1 mA) as converged, most easily at ss. The final cell converges at the three corners, but a change of 2 C or 10 mV flipped it once. Benches that hold the array start from the node sets with a transient operating point.

## Ladder and trim selector

**Selector path of 27 kohm a gate at ss.** A transmission gate of 1 um by 1 um lvt devices measured 27 kohm at ss, 1.62 V, -40 C near a 0.85 V tap, where both devices are weak and body-biased. The gates were resized to 3/0.15 um (nfet) and 5/0.35 um (pfet), which gives 6 kohm a gate and 11.5 kohm for two in series.

**Ladder layout.** A top-cell label over metal that exists only in a subcell moves to space in Magic, so metal1 is painted in the top cell under the VSS label. Tap bars of metal1 and metal2 3.6 um tall added 0.66 ohm to a segment, 3.85 mV at T(1) and T(15) with the contacts, so metal3 was added and the bars made 4.6 um tall. Magic 8.3.629's resistance extraction crashes on the res_generic_m1 strap from S16 to T8, so the configuration extracts capacitance only (signoff/pending, ladder_resistance).

**S16 and T8 on one net.** A SPICE subcircuit cannot carry two port names on one net, so labels could not tie the trim-string midpoint to T8. The tie is a kit res_generic_m1 strap of about 0.25 ohm, so both ports remain.

## Comparator

**Servo that never rests (first cell).** The first cell drove VX straight from a tri-state inverter and let it leak through the summing resistors, as the principle describes. Every comparator re-ran its servo several times a cycle, so all 15 toggled without pause. The array cost 2.9 CPU seconds a clock cycle and 38 to 48 uW a comparator. The servo now charges a Miller integrator (MINTN, MINTP, CINT) whose input VXS simply holds once the two sides differ, so a comparator away from balance is static.

**Dead zone of the stacks gated by VPB and VNB.** Gating the servo stacks with the slow first-inverter outputs left them off for about 15 mV either side of VM, because a pfet_01v8 with its gate at mid-rail hardly conducts. The comparison then stalled with both sides on one side of VM, and the decision held its old value over several millivolts. The stacks are now gated by the crisp complements VP1N and VN1N.

**Decision lost in a short resolved window.** With an XOR flag enabling a tri-state inverter, a window of VP1 differing from VN1 shorter than the XOR and enable delays was never captured, and the servo swept both sides past VM without a decision. A C-element of VP1 and VN1N replaced the XOR and the enabled inverter. It follows VP1 while the sides differ and holds while they agree, with no gate in between.

**Loop delay of the first inverters.** INV1 and INV3 carry the offset area (20 um2 of nfet at L = 10 um, 60 um2 of lvt pfet at L = 8.57 um). At a few millivolts of overdrive their outputs lag VP and VN by 10 to 20 ns, so the servo overshoots VM by tens of millivolts and the comparators near balance limit-cycle with a period of 100 to 200 ns. On a slow ramp this shows as a lag of the trip point in the ramp direction, about 7 mV between rising and falling trips at tt. These figures come from single-cell runs at tt (two comparators on ramps of 12.5 mV/us and on steps between 0.85 and 0.99 V) that are not kept in the project. After a step the decision comes 20 to 115 ns late, which misses the latency of one cycle. Shorter first inverters of the same area (L = 5, 4 and 3.2 um) cut the lag to 70 to 130 ns at 29 to 59 uA a comparator, and a faster servo (limiter L = 1 um, smaller CINT) made the limit cycle larger and the trip lag up to 20 mV. The kept sizes are the long inverters with a 2 um limiter. The latency row stays open.

**Servo that cycles after every step.** With the 2 um limiter, VX slewed at about 7 mV/ns, and the first inverters answered 20 to 25 ns after VP or VN crossed VM. A comparator that a step had started moving swept through the whole window in which VP and VN straddle VM before either inverter reported it, and then cycled between about 0.71 and 1.21 V with a period near 110 ns, even 100 mV and more from its threshold. Its decisions stayed right, because the C-element holds between crossings, but the fifteen cycling summing networks drew tens of microamps from the taps at 10 MHz, where the reference buffer has no loop gain, and T(8) moved by up to 40 mV. With limiters four times longer (8 um pfet, 20 um nfet), a comparator more than about 50 mV from its threshold settled and stayed static after a step, and one within 20 mV cycled with about 200 mV of VX (single-cell runs at tt with ideal taps, four comparators, steps of 5 to 255 mV, not kept in the project). The nfet of 0.42 by 20 um has a negative Pclm at ss, which stops ngspice, so the kept limiters are 6 um (pfet) and 15 um (nfet), three times the first lengths, with the same ratio between them.

**No operating point for the whole core.** With the array attached, Newton iteration, gmin stepping and source stepping all fail, although the reference alone converges at once and the array alone with ideal taps converges by gmin stepping. The transient operating point that ngspice falls back to took minutes and left the bias far from its solution when it started from zero. The reference now carries node sets for its bias, op-amp and tap nodes, taken from its own operating point at tt, and the benches that hold the array ask for 3 us of transient from there (optran) without the Newton, gmin and source-stepping attempts. One microsecond was enough at tt but left the bias unsettled at ss, where the buffer's loop gain then read -33 dB instead of 41 dB. Where a bench allows it, the inputs are parked far from every threshold during the operating point, so that no comparator hunts and the transient is cheap.

**Ladder ripple from hunting comparators.** A comparator whose input sits at its threshold never rests. Its VX hunts over about 200 mV with a period near 150 ns, and its summing network moves the tap current by a few microamps. In the thresholds bench all fifteen comparators sit at balance together, and T(8) ripples by about 28 mV peak at tt (0.870 to 0.927 V against a mean of 0.898 V), because the reference buffer has a loop gain of only 29 dB at DC and a unity-gain frequency of 0.7 MHz (buffer_loop at tt) against a load of fifteen summing networks. With the input 300 mV from every threshold the ripple is below 1 mV. These figures come from single runs at tt of the thresholds circuit that are not kept in the project. The taps are now averaged over the last probe of the search rather than the last cycle. The ripple itself is not fixed, and the window_error row stays open.

**Unequal servo slew.** The first limiter pair had the nfet at half the pfet length, so VX rose six times faster than it fell. The nfet limiter is now 2.5 times the pfet length.

## Static comparator

**The first cell limit-cycled, and was replaced.** Every entry above under Comparator describes the first cell, whose servo moved VX whenever both arms agreed. With first inverters large enough for the offset row, the arms answered 10 to 20 ns after VP or VN crossed their trip point, so the bang-bang servo overshot and the comparator nearest VIN hunted, rippled the ladder and cost 2.2 CPU seconds a clock. The cell now servos on the reference arm alone, through a tri-state inverter enabled while CLK is low into a Miller integrator (three inversions, so the loop is negative), and VX is static within a clock. Each arm is reset to its own trip level while CLK is high and amplifies while CLK is low, and a clocked cross-coupled pair decides at the rising edge.

**Arm kick when a tri-state inverter enabled.** With the enable devices next to the rails, the inner node between an enable device and a large input device swung by up to 0.5 V at each clock edge, and the input device's gate capacitance coupled that step onto the arm (+113 mV on VNA at tt). The kick depended on the last decision, so it acted as hysteresis. Every tri-state inverter now has its input devices next to the rails and its enable devices next to the output.

**Decision carried into the next cycle.** INV2 and INV4 are long devices, so starting from the rails of the last decision they could not bring DP and DN across each other in 20 ns (DN rose from 0 to only 0.42 V at tt). A transmission gate then shorted DP to DN for about 3 ns after each falling edge, timed by three slow inverters, so every decision started from equal nodes. The gate was later replaced (see "Equaliser that did not conduct at ss").

**Arm gain near one.** With every gate on an arm at 1.8 um2 or more, each arm carried over 100 fF, and over 20 ns the arms amplified a 2.9 mV input difference to only 3 mV. The reset inverters and INV2 and INV4 keep the 1.8 um2 that their offset needs, the servo's input devices are small, and INV1 and INV3 were shortened from L = 10 and 8.57 um to 5 um at the same area, which raises their gm from 33 to 120 uS at tt. On one cell with an ideal tap, 16 mismatch seeds gave an offset sigma of 3.3 mV before and 1.7 mV (tt), 2.0 mV (ss) and 2.2 mV (ff) after the change (single-cell runs, not kept in the project). The arms now draw 11.5 uA each at tt.

**Reset too weak to clear a rail.** Reset inverters of W 0.42 by L 4.3 um needed more than a clock to bring an arm back from 1.45 V after a 200 mV input step, and the next decision carried 50 mV of residue. They are now W 0.75 by L 2.4 um (nfet) and W 1.8 by L 2.4 um (lvt pfet). INV2 and INV4 first had the same geometry, so that they tripped at the reset level, and later took the servo's (see "Comparators stuck at ss").

**Crowbar current in the flag logic.** DP and DN rest near mid-rail while CLK is low, and the XOR inverters and gates drew 13 uA of crowbar current a comparator (31 uA in all at tt). The flag logic is now clocked: the inverters of DP and DN are tri-state inverters enabled while CLK is high, and their outputs are precharged low while CLK is low.

**Flag logic pushed the pair towards the last decision.** The XOR inverters' outputs still held the last decision at the rising edge, and as they moved they kicked DP and DN through their gate capacitance, by about 40 mV, towards the old result. Precharging both outputs low makes the kick common to DP and DN, and the flag is now a NAND of NAND(DP, DNB) and NAND(DN, DPB), which stays low until one side has resolved.

**Output stage that lost to its keeper at ss.** At ss, -40 C and 1.62 V the output tri-state inverter (two regular pfets of 0.84 um in series) lifted QI to only 0.45 V against a keeper of L = 1 um. The keeper is now L = 4 um and the tri-state's pfets are 1.68 um wide.

**Servo that rang with CLK held low.** With CLK held low no arm is reset, and INV3 alone has a DC gain near 430 with its output pole near 0.14 MHz, so the servo loop became a double integrator. VX swung from rail to rail at every corner. Each arm now carries a weak always-on diode-connected inverter (W 0.42 by L 8 um nfet, W 1.0 by L 8 um lvt pfet), which sets the arm's gain near 5 with its pole near 10 MHz while CLK is held low, and C_INT is 2.2 pF. A 9.2 kohm resistor in series with C_INT was tried first, and the loop still rang. By hand arithmetic a zero low enough would have needed a C_INT of over 10 pF with any practical servo transconductance, and the resistor made VX softer.

**Servos ringing with the reference buffer.** With C_INT at 2.2 pF a single cell was stable with CLK held low, but the fifteen cells and the reference together rang at about 4.5 MHz with CLK held low, every tap swinging by up to 20 mV and the ringing taking 6 us to die away (a run of the thresholds circuit at tt with the clock held low, not kept in the project). The servos' crossover near 1 to 2 MHz sat too close to the reference buffer's unity-gain frequency near 5 MHz. C_INT is now 4.4 pF (MIM of 47 um a side), and the same run settled within 0.6 mV in 2 us.

**Divider under-compensated.** After a full-window step VP took only 94% of its share at once at tt and the rest settled with the summing-node time constant, so the first decision after the step could be wrong. C_IN was raised from 17 to 18.2 um a side. The balance still moves with the corner, because MIM capacitance moves more than gate capacitance: right after a full-window step VP - VN is 6 mV off at tt, 16 mV at ss and 17 mV at ff, and 2 to 4 mV remain at the falling edge.

**VX moved by a full-window step.** The VIN network carries up to 4.6 uA more after a full-window step, and the integrator's output impedance turned that into 65 mV on VX. VX is common to both arms, but its move saturated INV2 and INV4 together and shifted the threshold by about 5 mV until the servo brought VX back over several clocks. The integrator devices were made three times wider (W 3 and 9 um at L = 1 um), which halves the move at about 4 uA more supply current. The rest is open and the latency row stays listed.

**Comparators stuck at ss.** In the thresholds runs at ss with mismatch, some comparators did not turn until 20 to 30 mV past their tap, from below and from above alike (three of fifteen in the first sample). Their waveforms showed DP and DN both driven to VDD during every low phase. The servo holds VNA where its own tri-state inverter trips, and INV4, of another geometry (W 0.75 by L 2.4 um against W 0.42 by L 4.3 um), trips about 28 mV away at ss, so INV4 drove DN to a rail every cycle, and INV2 did the same with DP. The pair then decided from two nodes near VDD, where its minimum-size devices differ in threshold by up to 0.2 V at ss (0.77 against 0.96 V for the two enable nfets of one comparator). The enable that closed first won, whatever the input. INV2 and INV4 now have the servo's geometry, and the pair was rebuilt: lvt devices of 0.5 and 1 um2, switches of 0.6 and 1.2 um2, and a local clock inverter (CLKL) that sharpens the edges at which the switches close.

**Equaliser that did not conduct at ss.** The transmission gate between DP and DN left them 150 mV apart after its pulse at ss, because at mid-rail, 1.62 V and -40 C its nfet is barely above threshold and its pfet is off, so the last decision carried over. DP and DN are now cleared to ground by two nfets during the pulse.

**Pair that could not regenerate at mid-rail.** With regular-threshold devices the pair starting from DP and DN near 0.6 V took 15 ns to resolve at ss, because the nfet and pfet thresholds add up to more than 1.62 V at -40 C. The pair's input devices are lvt.

**Last decision carried onto the arms.** With DP and DN cleared only while INV2 and INV4 were already driving them, the inner nodes of those large tri-state inverters swung with the last decision and coupled it onto VPA and VNA, which gave 6 to 12 mV of hysteresis at ss. INV2, INV4 and the servo now drive only in a window that opens four slow-inverter delays after the falling edge, once DP and DN are clear, so the servo still integrates over exactly the time that INV4 drives.

**Divider still under-compensated.** With the arms' Miller capacitance, VP took too small a share of a VIN step at once, and the comparator decided about 2 mV late in the thresholds runs at tt after a 20 mV approach step. Runs at tt with C_IN of 15, 22, 25 and 28 um a side gave lags of 3.2, 0.9, 0.3 and -0.9 mV from below, and C_IN is now 22 um a side. With the MIM capacitance of the ss and ff corners the divider is over- and under-compensated by about 10%. These are runs of the thresholds circuit at tt and ss, not kept in the project.

**Hysteresis from the opening of the drive window.** At ss the thresholds found from below and from above differed by up to 15 mV, and the offsets fell into two groups. The waveforms of comparator 7 in one mismatch sample at ss (thresholds bench, probes held two clocks) showed why. As the drive window opened, four slow-inverter stages after the falling edge, the node that had lost the last decision jumped by about 0.15 V and the winner's by half as much, so each decision started about 70 mV towards the opposite of the one before. INV2 and INV4 build only tens of millivolts between DP and DN from a few millivolts at the input in the window at ss, so a repeated decision needed several millivolts more input than a changed one. Moving the pair's switches next to DP and DN, or joining the two halves' switched nodes, left the hysteresis as it was. The clear of DP and DN now lasts one stage longer than the window's delay (a fifth slow inverter), so the kick lands while both nodes are still held at ground, and in a scratch rerun of the same sample the two search directions agreed within 2.5 mV for every comparator, against up to 14 mV before. In other samples the kick only moved to the end of the clear. In sample 18 at ss of the CI run of 2026-12-25 on commit 1f636d2 the directions still differ by up to 14.4 mV. There DP and DN leave the clear 5 to 7 mV apart and 80 to 140 mV apart 2 ns later, always towards the last decision's loser. The pair's nfet sources float while CLK is low and are coupled below ground by the falling clock, to -0.35 V on the winner's side and -0.26 V on the loser's, so the winner's cross-coupled nfet starts to pull its node down first as DP and DN rise. Clearing both sources to ground during the clear (two small nfets, a scratch rerun of that sample) did not remove it either (up to 11.8 mV, comparator 2), so more than one floating node carries the last decision, and the offset row stays open.

**Decisions that alternated near the threshold.** On a ramp of 0.25 mV a clock across its tap, the drawn comparator alone returned decisions that flipped every clock over about 4 mV at tt and 6 mV at ss (15 and 17 decisions back), and the whole converter on the drawn comparators and ladder read 7, 8, 7, 8 over about 4 mV at tt (8 codes back). The schematic alternated over 0.5 to 1 mV. Each decision started tilted against the one before, because nodes that float while CLK is low kept the last decision: the pair's switched nodes, which the clear of DP and DN left at levels set by the side that had won; the inner nodes of the clocked flag inverters and NAND gates, whose channel charge on DP and DN followed the last result; and, in the drawing, nodes beside DP and DN that the clear of the winner's node kicked (DP to VPA 0.9 fF, which moved VPA by about 13 mV at ss in a scratch run, just as the arms began to amplify). Clearing or equalising the pair's switched nodes during EQ alone made it worse, up to 28 decisions back at ss on the schematic, because the floating nodes then formed a weak latch as the clear ended, and so did switched nodes shared by both halves (21 back). With the flag and window nodes below but the pair's switches still at the rails, the schematic showed 13 mV of hysteresis at ss. The pair's switches now sit next to DP and DN, so the input pfets hold their drains at VDD while CLK is low, and two small nfets hold the nfet drains at VSS. DP and DN drive only two static buffers, whose outputs rest at VDD, and the XOR is built on the buffered signals. INV2 and INV4 drive their own window nodes DPW and DNW, held at VSS while the window is closed and joined to DP and DN only within the window, so the long routes to the arms never swing with a decision and the pair regenerates on its own short nodes. Holding the inner nodes of INV2 and INV4 at the rails while the window was closed was tried as well and taken out again: after a step of 150 mV at ss the first decision then read high 12 mV below the tap, against 4 mV without. One intermediate schematic alternated over 0.9 mV at ss with the simulator's default tolerance and not at all with reltol 1e-4, so a band at ss under a millivolt can be numerical.

**Offset from the real load of the window nodes.** The schematic's estimated wire loads on DP and DN had been 2 fF, against 45 fF in the drawn cell. They now come from the drawing (18 fF on DPW and DNW, 4 fF on DP and DN), and with them the spread of the trips at ss rose to 4.4 mV (thresholds, two mismatch samples, scratch runs of 2026-12-26), because INV2 and INV4 build less voltage on the heavier nodes. Weaker or longer pair switches did not help (4.7 to 4.8 mV), and neither did INV2 and INV4 at half the length (4.2 mV). With twice the servo's width at its length the spread over six samples came to 2.9 mV, but the CI run of 2026-12-26 on commit 3ed7051, stopped after its thresholds bench, read a DNL of 1.03 LSB and one missing code at ss and 0.81 LSB at tt, from single comparators 8 to 15 mV off their taps. INV2 and INV4 now have three times the servo's width at its length, which keeps their trip where the servo holds VNA. Over six samples at ss the spread was then 2.5 mV with a largest DNL of 0.57 LSB, but over 20 samples at each corner (thresholds, signoff sim runs of 2026-12-26) comparator 8's offset sigma is 2.09, 2.69 and 2.26 mV at tt, ss and ff, every row of offset met, while the largest DNL is 0.77 LSB at tt (sample 17) and 0.90 LSB at ss (sample 16) against 0.75, with no missing code. The trips spread by about 3 mV rms about their taps at ss, yet single comparators sit 8 to 12.6 mV off: comparator 15 in sample 16 at ss, whose offsets at ss also lie within 0.35 mV of +0.9 mV in 7 of the 20 samples, which mismatch alone would hardly give, and comparator 2 in sample 17 at tt. The cause was found later (see "Window switches of minimum size"). The CI run of 2026-12-25 on af33a8d read 0.66 LSB at ss and 0.51 LSB at tt on the previous comparator, but a changed list of devices draws other samples, so the runs do not compare sample by sample. A regular pfet in the pair, with half the lvt device's threshold mismatch, gave 2.7 mV but took Q past 5 ns at ss. Their gates load the arms more, and in the drawn cell an arm that a full-window input had driven towards a rail was then not reset within the high phase at ss, so after a step of 160 mV down the first decision read high 8 mV below the tap and the core read one wrong code at ss. The reset devices are now 1.5 times as wide (1.12 and 2.7 um at L = 2.4 um). Shorter ones, or ones four times as strong at the same area, reset faster but widened the spread to 3.4 and 3.7 mV, because their drains load the arms. The servo's phase margin is 63.6, 73.8 and 69.6 degrees at tt, ss and ff (servo_loop, signoff sim runs of 2026-12-26).

**Window switches of minimum size.** On the comparator alone at ss (comparator_ramp with a span of 25 mV and steps of 0.5 mV a clock, 48 mismatch samples, signoff sim runs of 2026-12-26) the trips spread by 4.9 mV rms with a tail to -19 mV, and the decisions went back against the ramp in 12 of the 48 samples. Gate shifts of 5 mV on single devices of the nominal cell at ss gave the input shift per millivolt: 0.95 for INV1's nfet, 0.75 for its pfet, 0.25 for INV2's pfet, 0.18 for a pair pfet, 0.17 for a pair pfet's switch and 0.025 for a window switch. The kit's threshold mismatch is not Avt / sqrt(WL) alone: a regular nfet's is scaled up with its size, by about 4.2 times at W 0.42 by L 0.15 um, a sigma near 55 mV, and the lvt pfet's Avt is 10.9 mV um against 5.86 for the regular pfet. So the minimum window switches (MWSP and MWSN) and the lvt pair pfets carried most of the spread, the switches far beyond what their sensitivity suggests, because their mismatch is so large. With window switches of W 1 by L 0.5 um (a sigma near 7 mV) the spread over the same 48 samples came to 2.73 mV rms, with a largest trip 8 mV from the mean, and 1 sample of 48 went back against the ramp. Regular pair pfets gave 3.23 mV, but Q then crossed mid-rail up to 7.4 ns after the edge at ss against 2.1 ns; lvt pair pfets of 4 by 1 um gave 3.50 mV alone and 2.56 mV with the larger window switches, with Q at 2.4 and 2.7 ns; with the larger window switches, clear nfets (MEQP, MEQN) of 1.68 by 0.3 um made the decisions go back in 32 of 36 samples. The window switches are now W 1 by L 0.5 um and the pair is unchanged. In the thresholds bench over 20 samples (signoff sim runs of 2026-12-26) comparator 8's offset sigma is now 1.92, 2.43 and 2.06 mV at tt, ss and ff (2.09, 2.69 and 2.26 before) and the largest DNL 0.55, 0.66 and 0.53 LSB (0.77, 0.90 and 0.54 before), with no missing code, so the dnl row is met again. But in the local CI run of 2026-12-26 on commit f862ed5, the first with the larger switches, the whole converter on the drawn comparators and ladder read DOUT 7, 8, 7, 8 once on its centre ramp at tt (one code back, 0 at ss and ff, against 0 at every corner before), while the drawn comparator alone read no decision back at any corner; the cause is not found, and that row stands in signoff/pending. Single comparators still sit up to 9 mV off their taps at ss. In the two comparators farthest from the mean of the 48 samples at ss (-10.3 and -9.5 mV), gate sources that cancelled the threshold mismatch of one group of devices at a time, read from the sample's own draws, showed where the rest comes from: INV1 and INV3 moved the trip by 6.3 and 1.5 mV, the pair pfets by 3.3 mV in both, INV2 and INV4 by 1.5 and 2.0 mV, the reset and load devices by 1.0 and 1.5 mV, and every other group by under 1 mV (scratch runs, not kept in the project). The drawn cell keeps its outline (10,827 um2), DRC and LVS; its trip lies 0.8 to 1.3 mV below the tap at ss, and Q crosses mid-rail 4.6 to 4.7 ns after the edge at ss (comparator_ramp, and comparator_decision read at 15 ns, runs of 2026-12-26).

**Search centre taken before the taps settle.** In the thresholds runs of the local CI run of 2026-12-26 on commit c3717a8, 141 of the 300 trips at tt from below lay exactly one resolution step (0.31 mV) above the search's centre and none one step below it, so the first probe, at the centre, read low for comparators whose final trip lay up to about 1.3 mV below it. The centre is each tap as it stands before the first probe, and over the search the taps move by -1.3 mV at tt, +1.0 mV at ss and +2.0 mV at ff on average, so the first probe compares VIN with a tap that has not yet reached the level against which the trip is reported. Parking the inputs one approach step (20 mV) below their ideal taps instead of 100 mV left this as it was (111 of 300 at tt, thresholds at tt, ss and ff over 20 samples, signoff sim runs of 2026-12-26 with the present comparator) but moved single trips by 0.74 mV rms and up to 4.4 mV, and the largest DNL at ss came to 0.77 LSB against 0.66 with the 100 mV park, so this bench reads the DNL to about 0.1 LSB and the row's margin at ss is thin. The park stays at 100 mV; a longer settle before the centre is taken, or a centre taken from the taps at each probe, is not yet tried.

## Comparator layout

**Extracted comparator decided DP every cycle.** In the first drawing the DP lane ran beside CLKL, which gave DP 5.3 fF to CLKL against 0.8 fF for DN, and the clock edge kicked the pair towards DP. The columns are now mirrored about an axis, and in every channel DP and DN, VPA and VNA, and VP and VN sit together between VSS shield tracks.

**Threshold moved by the integrator plate.** C_INT placed from the left edge covered the routes of DP and VPA but not those of DN and VNA (VPA to VXO 10.2 fF against 6.5 fF for VNA), and its bottom plate moved the threshold by 5 mV. C_INT is centred on the axis, and the threshold is back within 1 mV of the schematic's.

**Shorted dummy resistors on nets of their own.** The dummy units at the ends of each resistor row were shorted across but tied to nothing else, so each formed a floating node. ngspice reported a singular matrix at the operating point, which the trim session treats as an error. The dummies are now strapped to the guard ring (VSS).

**Unused gate pads.** The kit's transistor cells drew metal1 gate pads that failed the metal1 minimum area 186 times, because the gates are wired in local interconnect. The cells are drawn without them. Metal4 over the MIM contacts had to overlap them by one more grid step, as the kit's own capacitor cell does.

**Extracted array too slow for CI.** With the extracted comparator in the macro's benches, a thresholds run took 238 s at tt against about 150 s on the schematic, and a ramp run 1489 s at ff (runs of 2026-12-24 on a loaded machine), because the extraction adds about 800 wiring capacitors to each of the fifteen comparators. CI would then need well over two hours, so the macro's benches still simulate the schematic with its estimated wire loads, and the drawn comparator is judged alone by its own configuration (signoff/pending, layout_sw_comparator).

**Offset from couplings that only one side had.** Once the decisions no longer depended on each other, the drawn comparator's trip lay 3 to 4 mV below its tap at ss against 0.3 to 0.8 mV for the schematic, and the core then read a wrong code at ss after steps of seven codes and more up the window. Scratch runs that left out groups of extracted capacitors found the causes: the output-stage nets beside the route of DNW (2 mV at ss), and 1 fF between the inner nodes of INV4 and the servo, which INV2, beside the servo's gate-only replica, did not have (1.5 mV). The clock, timing and output logic now stand in a strip of their own above the pair, so that DPW, DNW, DP and DN pass only their mirror images, and the servo's input devices are turned so that INV4's inner nodes face rails, as INV2's do. With the wider INV2, INV4 and reset devices the trip lies 0.55 to 1.3 mV below the tap at ss, 0.13 to 0.36 mV above at tt and 0.37 to 0.86 mV above at ff, Q crosses mid-rail 4.75 to 4.9 ns after the edge at ss, as before the change, and the first decision after a step of 160 mV up or down is right from 8 mV past the tap at ss (comparator_ramp and comparator_decision, runs of 2026-12-26). The arms carry about 55 fF of wiring in the drawing against the 3 fF that the schematic estimates, so the schematic's arms are faster than the drawn ones.

## Core layout

**Vias drawn flush with their metal.** The first drawing of sw_array had 154 Magic DRC errors, because every via was drawn exactly as large as the metal around it, and each metal needs an enclosure. The metal is now 0.1 um larger than each via on every side.

**Tap ports that a fault shorted.** The T ports were first labelled on the tap wires, so the planted wrong-tap fault joined two labelled ports, the extraction refused the layout and no row was simulated. The T ports are labelled on the ladder's bars, and the fault now moves comparator 9 onto T11 and is caught by array_code_errors.

**Array bench too slow.** The array_codes bench first ran the clock through the 2 us in which the servos settle, and took 577 CPU s at tt, about 7 s a clock on the extracted array. CLKD now rests low while the servos settle, as in the start-up bench, and starts two clocks before the first level, and a run takes about 150 CPU s. The codes are read 30 ns after their edge, because at ss a Q crossed mid-rail up to 4.8 ns after its edge, which left 0.2 ns against a read at 5 ns.

## Testbenches

**Searches ended at the edge at ss.** The comparators' tap currents bow the ladder at ss by up to 17 mV at T(1) and T(15), so searches of 20 mV either side of the ideal taps ran out of range before the comparators turned. Each search is now centred on its own tap, measured before the first probe, and the post-processor takes the centres from the log.

**A threshold read from an unsettled input.** Each probe followed one approach cycle, and the decision on the probe level came one clock after the 20 mV step, so the summing node's settling showed as hysteresis. Each probe level is now held for two clocks and the second decision is read, which measures the static threshold. The one-clock response to a step is the ramp bench's latency figure. The full-window steps of the ramp bench, which land 5 mV past the outer transitions, print their own figure, full_step_latency_cycles, because the latency row counts only the steps between mid-code 4 and 11.

**Start-up cases slowed by a stopped clock.** The start-up bench scales its clock phase source to zero in the cases that hold CLK low, but that source still had 25,000 edges in the 1 ms case, and each edge set a time point, so the case ran for more than 15 minutes at tt. The phase source now starts after the run in those cases, and the whole bench takes 3.5 minutes at tt.

**Buffer loop with an unsettled bias.** After 3 us of transient operating point the bias filter had not settled at ff with the new array, and the buffer's loop gain read -14 dB with no crossover. The bench now takes 8 us.

**Step levels a code off.** The ramp bench stepped to 0.85 V and 0.99 V as mid-code 4 and 11, but those levels lie in codes 5 and 12, so the latency figure counted a step that could never hold its expected code. The levels are now VREF - 3.5 LSB and VREF + 3.5 LSB.

**A wrong bias from the direct operating point.** With the static array, Newton iteration from the reference's node sets failed and gmin stepping converged on a latched V-to-I loop (VR at 1.78 V, T(8) at 0.48 V) in the ramp deck, and on the right point in the thresholds deck. The benches keep the transient operating point from the node sets.

**Start-up figure never computed.** The start-up deck formed its settled flag with `>` inside `let`, which ngspice reads as an output redirection, so every case printed an empty settle time. The comparison now uses `gt`, and a case whose last point is still outside the limits reports the whole window instead of a failed measure.

**Start-up cases that ran for a second.** The start-up deck built its per-case reference delays and dip times from `vector(5)`, which ngspice fills with 0 to 4, not zeros. Cases 1 to 3 therefore held VREF at 0 V for one to three seconds. The vectors are now scaled by zero before use.

**Start-up bench too slow to run.** With the whole array attached, the comparators hunted through every supply ramp, and the 10 us case alone had used 8 minutes of CPU at tt without finishing, so the run was stopped. The start-up bench now loads each tap with a comparator's tap-side summing network (the same res_high_po resistors and MIM capacitor) returned to VIN, which draws tap currents of the same size, and the same case takes seconds.

**Trim sweep that found no operating point.** With the input 300 mV below the window (0.6 V), the transient operating point failed at its first time point under the simulator's HSPICE compatibility mode, and the trim session failed in the same way with its input parked there. The trim sweep now parks the input 300 mV above the window, which keeps every comparator at least 85 mV from its threshold at every trim code. The trim session later moved its input to its resting level (see the next entry).

**Trim decided from an unsettled servo.** The trim session parked VIN 300 mV above the window through each operating point and then moved it to its resting level four cycles before the first probe. That step moved every VX, which the servos bring back over microseconds, and the first decision at 1.8 V and 27 C came out wrong, so one run at tt trimmed a transition 2.5 mV high (900.4 mV at trim against 897.6 to 897.9 mV at every hold setting). VIN now rests at its level through the operating point. The same runs stopped once on a decision still between the rails 5 ns after its edge, so the session reads Q 11 ns after the edge and applies the next level at 12 ns.

**Trim holds on an unsettled ladder.** After a change of supply and temperature the session restarted from the reference's node sets at tt, and 1 us of transient left the ladder span at 530 mV instead of 280 mV at 1.62 V and 125 C, so the hold searches read codes 0 and 15 and widened several times. The hold settings now take 2 us of transient operating point, which brings the span within 1 mV, and the trim code is applied before it.

**Trim sessions lost at a hold setting.** In the CI run of 2026-12-24, two of the twenty trim runs at tt gave no figure. In sample 7 the transient operating point after the change to a hold setting failed at its first time point (trouble at the body of comparator 8's integrator nfet). In sample 13 the session stopped answering after it moved to 1.62 V and 125 C and was ended at the run's time limit. The cause is not found yet. The centre-error row stays open.

**Decision read before it reached Q.** With the looser time step, a hold search at ss, 1.62 V and -40 C in sample 1 found Q(8) still between the rails 11 ns after its edge, 3.8 mV from the transition, and the session stopped on an unknown code; by 15 ns Q(8) was at VDD. Where Q is between the rails at 11 ns, the session now reads it again 19 ns after the edge, before the clock falls, and the next level waits a cycle.

**CI over its time.** In the CI run of 2026-12-25 on 1f636d2 the trim bench cost about 550 to 700 CPU seconds a run over its 60 runs and the thresholds bench about 150 s, about four times the budget of 12,000 CPU seconds. With the trim decks' time step and waits above, a trim run costs about 340 s (CI run of af33a8d, doc/cpu.md), and CI still needs about three times its budget. In scratch runs of one thresholds sample, device bypass switched off cost about a third more. Trip points there moved by up to 2.7 mV between runs that differed only in the simulator's tolerances (abstol, vntol, reltol, trtol or the step limit), because a probe within a millivolt or two of a trip can decide either way, so no setting could be judged by the trips of one sample. Scratch reruns of a run folder must load the kit's ngspice initialisation (the hsa compatibility mode), as signoff's runs do, or devices with several fingers are read differently and every figure moves by millivolts.

**Encoder forcing a tight time step.** ngspice cuts trtol from 7 to 1 in any run that holds an XSPICE device, so the ramp, trim-sweep and trim decks, which carry the encoder in d_cosim, took about twice the time points of the decks without it. Those decks now keep the analog default with `set xtrtol=7`. At tt the ramp run took 16,400 time points and 552 CPU s against 32,700 and 991 s, with the same codes and latencies, and a trim session about 310 CPU s against 505 s, with transitions within 0.8 mV (one search step) of the tighter run. The tap ripple figure is sensitive to the step, because it interpolates the taps at the sampling edges, where the clock's feedthrough moves them: on the same tree at tt it read 1.01 mV with xtrtol 7 and 0.84 mV with trtol 1 (the CI run before the wire loads returned read 0.71 mV), so the looser step adds about 0.2 mV to a row that is missed either way.

**Trim waits that nothing needed.** The trim session waited for T(8) and VX after setting TRIM = 16, which its operating point already held, and after setting the kept code, which the next change of supply and temperature overtakes with a new operating point. A wait is now simulated only before the next probe, and only after a code change since the last operating point.

**Input sources on the trim-string nets.** When the ladder moved from sw_reference into sw_array, the thresholds deck gained the trim-string nets s0 to s32, which were already the names of its fifteen input sources before their 20 ohm resistors. Each comparator's source then drove a trim-string tap, the buffer lost control of the ladder, the taps drifted about 110 mV upward during the run, and every trip sat about one LSB above its search centre. The input sources are now named source1 to source15.


**Trim at the corner's supply.** The trim session copied the corner's header, whose `.param vdd` set the supply source, so the trim that the specification puts at 1.8 V ran at 1.62 V at ss and 1.98 V at ff, while the session judged Q against 1.8 V. At ss a high Q of 1.6199 V then lay below 90% of 1.8 V and read as between the rails, and the session stopped on an unknown code: 11 of the 60 trim runs in the CI run of 2026-12-26 on 3ed7051 gave no figure. The session now writes its own supply into its deck, and the hold settings move it as before. The centre-error figures of the CI run of af33a8d were trimmed at the corner's supply at ss and ff.

**Trim waits that cost more than an operating point.** The CI run of 2026-12-26 on 3ed7051 did not finish within two hours: its macro configuration alone took 6,106 s of wall time for its benches, and the trim bench, at about 450 CPU s a run over 60 runs, was the largest part. A profile of one trim session at ss showed about 40 CPU s for each transient operating point with the clocks that follow it, about 5 s for each probe, and 85 s for a wait of 38 clocks with the clock stopped after a trim change, because the stopped pulse source still set its breakpoints every half period. A new trim code is now settled by an operating point of its own at the present supply and temperature; each operating point takes steps of 100 ns instead of 10 ns, which cost about a fifth less, and falls back to 10 ns where they fail; and the first probe follows the second edge after an operating point instead of the fourth. At ss samples 1 and 2 a session then took 348 and 346 CPU s against 488 and 506 s, sample 1 trimmed to the same transitions and centre error (0.100 LSB), and in sample 2 the transitions moved by 0.4 and 0.1 mV and the centre error from 0.057 to 0.062 LSB (signoff sim runs of 2026-12-26 on a shared machine). The operating point alone in place of the wait changed no figure of either sample. Stopping the clock by stretching its period to a second instead was tried and taken back: after the restart the pulse source set no breakpoints at all, and the next transition moved by 2.3 mV. Shortening the trim sweep's six clocks a code to four was tried on paper from a run's waveform and not kept: after four clocks its T(8) still lies up to 0.45 mV from its level after six.

**CI still past two hours.** On the tree with the changes above the local CI run of 2026-12-26 on c3717a8 (a fresh clone, an empty HOME, up to five other simulations sharing the machine for its last 45 minutes) took 801 s for the drawn blocks' configurations, whose longest was the centre ramp at ss, and 6,682 s for the macro's benches, 47,900 CPU s in all, 26,800 of them in the 60 trim runs (408 to 480 s a run). Its queue, in the order of the specification's rows, ends with the trim sweep (1,307 s, one run started when the last trim run started) and the three model_check runs (about 700 s each, started last), so the last 20 minutes ran on few cores. The trim searches were then given narrower ranges, which cost fewer probes: the holds 4 mV either side of the kept transition instead of 8 (in that run 239 of 240 hold transitions lay within 4 mV, the farthest 4.25 mV away), and the searches at a new code three quarters of a step either side of the predicted transition instead of one and a half (all 67 lay within 1.2 mV of it), each still moving outward where it ended at an edge. With them and with the first probe one edge after an operating point instead of two, a trim session at tt, ss and ff took 30 or 31 clocks against 35, and samples 1 and 2 gave centre errors of 0.106 and 0.037 LSB at tt, 0.100 and 0.062 LSB at ss and 0.150 and 0.113 LSB at ff, against 0.100, 0.037, 0.100, 0.034, 0.150 and 0.060 LSB in the CI run (signoff sim runs of 2026-12-26). But the model's trim-yield run with the same procedure then found no transition in 15, 18 and 203 of 1,000 parts at tt, ss and ff, so the narrower ranges were taken back before the cause was found; the earlier first probe stays. The trim sweep now limits its step to 5 ns, which saved about a tenth of a run and moved the trim steps by up to 0.08 mV, and the centre ramp on the drawn array settles for 8 clocks before it reads T(8) instead of 12, and still reads no code back at tt, ss and ff (signoff sim runs of 2026-12-26). The CI run that landed commit dcb8376, with these changes, passed in 6,869 s, within the two hours in which a run lands but over the 60 minutes and 12,000 CPU seconds of the budget.

**Operating point of the centre ramp at ss.** On the drawn comparators and ladder with INV2 and INV4 at three times the servo's width, the centre ramp's transient operating point in steps of 10 ns stopped at ss with the time step too small at a body node of comparator 9. In steps of 5 ns and of 20 ns it converged, and the deck now takes 20 ns; the ramp then read no code back at tt, ss and ff (signoff sim runs of 2026-12-26).

**Array bench on a loose step.** The array_codes bench limited its time step to 1 ns through the 2 us of settling with the clock at rest and through every cycle. With a 5 ns limit, where the clock's edges are still breakpoints, it reads the same codes at tt, ss and ff, in about 130 s of wall time a run on a shared machine (signoff sim runs of 2026-12-26). The core's configuration is the longest of the drawn blocks' part of CI: its checks added up to about 1,250 s in a local CI run of 2026-12-26 on 3ed7051, 575 s of them in this bench and 281 s in its fault.

**Planted start-up fault slower than the benches.** In the local CI run of 2026-12-26 on c3717a8 the planted start-up fault (the floor device's gate on VDD) took 764 s, its start-up runs 10 to 13 minutes each against about a minute on the design, because with the bias unable to restart after the reference dip the array's servos, with the clock stopped, moved for the rest of that case and through the cases after it. The start-up deck now runs the dip case first and ends the run at a case whose taps never settle within its window, since the worst case then already misses the limit, and each window closes 12 us after its event instead of 20 us, more than the 10 us that the row allows, with the step limit of the 20 us window. On the design the dip case settles after 3.46, 5.03 and 2.77 us at tt, ss and ff, as in that run; with the fault applied to a copy the dip case at tt reads 12 us and ends the run after about 3.5 minutes (signoff sim runs of 2026-12-26).
## Model and encoder benches

**Taps still moving after the operating point.** model_check first started its block runs from a 3 us transient operating point, and the taps then drifted by about 2 mV over about 6 us while the bias filter settled. Its runs now start from 10 us of transient operating point with the clock stopped.

**Ringing on VIN in the core run.** With trapezoidal integration, the 20 ohm source rang after each VIN step in model_check's run of the core with the clock held low. That run uses the gear method.

**Trim code 0 read unsettled.** The 80 mV jump of the window centre to code 0 left T(8) still undershooting when it was read, so the step from code 0 to 1 read 3.8 mV. Code 0 is now held longer.

**Delays read on the time points.** The first crossing-time code read about 1.5 ns for every delay, because it took the first time point past mid-rail. The crossings are now interpolated between time points. d_cosim adds its own default delay of 1 ns, so the output delay really is about 1.5 ns.

**Own-input trips that the ramp does not see.** At ss the comparators trip lower after a low decision, so a binary search with a 1 mV approach split the trips into two groups, and the model missed transition 8 by 10 mV. model_check now raises each own input on a staircase from 20 mV below its tap, which gives every comparator the history that it has on a rising ramp.

**Icarus on strings.** Icarus Verilog stopped with internal errors on string arrays and on strings assigned in clocked blocks in the encoder testbench, which now keeps integer group codes instead.

**Decoder output for adjacent double bubbles.** The encoder's multiplexer decoder returns the count of ones only for a clean thermometer code after the majority of three. Two adjacent flipped decisions are not removed by the majority, and then DOUT is not the count (code 15 with decisions 5 and 6 low gives 15, the count 13). The encoder testbench drives only the double bubbles that the majority removes.
