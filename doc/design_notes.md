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
