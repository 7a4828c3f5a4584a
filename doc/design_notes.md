# Design notes

Each entry is a design failure met while building the macro, with its cause and the fix that went in.

## Bias and op-amps

**V-to-I phase margin of 15 degrees at tt.** The pfet pass device adds a gain of about 9 (its gm times R_REF) inside the loop, which pushed the crossover to 13 MHz. The op-amp now senses R_REF's top through about 740 kohm with 2 pF to a tap three units above VSS, which cuts the loop gain tenfold above about 1 MHz. The sensed node equals R_REF's top at DC, so VR must load nothing but the op-amp input.

**Phase margin of 9 degrees from the tail-bias share.** Taking the I_REF-following share of NBA straight from PB made a local positive-feedback path through the V-to-I op-amp's own sink (PB to NBA to the sink). The share device's gate is now fed through a filter with a corner near 100 kHz.

**LBOT 8.7% above 20 I_REF.** The kit model gives devices of one or two fingers about 5% less current per finger than wide multi-finger devices. Every mirror unit is now four fingers, and the four end currents agree within 7 uA.

**Device geometries that stop ngspice.** An nfet_01v8 with 1 um fingers at L = 1 um has a negative Dsub at ss, and a pfet_01v8 of W 0.42 um, L 20 um has a negative Pclm. The cells use 2 um fingers and a W 0.5 um, L 8 um pull-up instead.

**Weak start-up device.** The first start-up nfet (W 0.42 um, L 1 um) could not pull PB down past a dead op-amp. It was enlarged to W 2 um, L 0.5 um.

**False loop gain from voltage injection alone.** Injecting voltage alone at PB showed the loop gain rising again above 50 MHz, because the op-amp output impedance is not small against the mirror gates there. The loop testbenches inject voltage and current (Middlebrook's general method).

## Ladder and trim selector

**Selector path of 27 kohm a gate at ss.** A transmission gate of 1 um by 1 um lvt devices measured 27 kohm at ss, 1.62 V, -40 C near a 0.85 V tap, where both devices are weak and body-biased. The gates were resized to 3/0.15 um (nfet) and 5/0.35 um (pfet), which gives 6 kohm a gate and 11.5 kohm for two in series.

**S16 and T8 on one net.** A SPICE subcircuit cannot carry two port names on one net, so labels could not tie the trim-string midpoint to T8. The tie is a kit res_generic_m1 strap of about 0.25 ohm, so both ports remain.

## Comparator

**Servo that never rests (first cell).** The first cell drove VX straight from a tri-state inverter and let it leak through the summing resistors, as the principle describes. Every comparator re-ran its servo several times a cycle, so all 15 toggled without pause. The array cost 2.9 CPU seconds a clock cycle and 38 to 48 uW a comparator. The servo now charges a Miller integrator (MINTN, MINTP, CINT) whose input VXS simply holds once the two sides differ, so a comparator away from balance is static.

**Dead zone of the stacks gated by VPB and VNB.** Gating the servo stacks with the slow first-inverter outputs left them off for about 15 mV either side of VM, because a pfet_01v8 with its gate at mid-rail hardly conducts. The comparison then stalled with both sides on one side of VM, and the decision held its old value over several millivolts. The stacks are now gated by the crisp complements VP1N and VN1N.

**Decision lost in a short resolved window.** With an XOR flag enabling a tri-state inverter, a window of VP1 differing from VN1 shorter than the XOR and enable delays was never captured, and the servo swept both sides past VM without a decision. A C-element of VP1 and VN1N replaced the XOR and the enabled inverter. It follows VP1 while the sides differ and holds while they agree, with no gate in between.

**Loop delay of the first inverters.** INV1 and INV3 carry the offset area (20 um2 of nfet at L = 10 um, 60 um2 of lvt pfet at L = 8.57 um). At a few millivolts of overdrive their outputs lag VP and VN by 10 to 20 ns, so the servo overshoots VM by tens of millivolts and the comparators near balance limit-cycle with a period of 100 to 200 ns. On a slow ramp this shows as a lag of the trip point in the ramp direction, about 7 mV between rising and falling trips at tt. These figures come from single-cell runs at tt (two comparators on ramps of 12.5 mV/us and on steps between 0.85 and 0.99 V) that are not kept in the project. After a step the decision comes 20 to 115 ns late, which misses the latency of one cycle. Shorter first inverters of the same area (L = 5, 4 and 3.2 um) cut the lag to 70 to 130 ns at 29 to 59 uA a comparator, and a faster servo (limiter L = 1 um, smaller CINT) made the limit cycle larger and the trip lag up to 20 mV. The kept sizes are the long inverters with a 2 um limiter. The latency row stays open.

**Unequal servo slew.** The first limiter pair had the nfet at half the pfet length, so VX rose six times faster than it fell. The nfet limiter is now 2.5 times the pfet length.
