# CPU time

All figures come from the CI run of 2026-12-24: `.ci/run` on a fresh clone with an empty HOME, which ran `signoff run signoff/speedwindow.toml -j 8` on 8 cores, one ngspice thread a run. A deck's time is the elapsed time that ngspice reports at its end (each run has a core of its own, so it is close to its CPU time), and the trim bench's is the CPU time of its ngspice session, which it prints as session_cpu_s.

## The whole converter

The ramp bench at tt simulates 156 clock cycles of the whole converter after its operating point, and its transient analysis took 350 s, so the whole converter costs about 2.2 CPU seconds a clock cycle at tt with eight runs in parallel. The operating point adds 3 us of transient without a clock.

## Each bench at each corner

| bench | corner | runs | CPU s a run, mean | max | total |
|---|---|---|---|---|---|
| bias_loop | ff | 1 | 2 | 2 | 2 |
| bias_loop | ss | 1 | 2 | 2 | 2 |
| bias_loop | tt | 1 | 2 | 2 | 2 |
| buffer_loop | ff | 1 | 21 | 21 | 21 |
| buffer_loop | ss | 1 | 22 | 22 | 22 |
| buffer_loop | tt | 1 | 22 | 22 | 22 |
| power | tt | 1 | 261 | 261 | 261 |
| ramp | ff | 1 | 443 | 443 | 443 |
| ramp | ss | 1 | 460 | 460 | 460 |
| ramp | tt | 1 | 421 | 421 | 421 |
| ramp40 | ss | 1 | 308 | 308 | 308 |
| startup | ff | 1 | 5 | 5 | 5 |
| startup | ss | 1 | 6 | 6 | 6 |
| startup | tt | 1 | 5 | 5 | 5 |
| thresholds | ff | 20 | 81 | 101 | 1614 |
| thresholds | ss | 20 | 80 | 95 | 1610 |
| thresholds | tt | 20 | 68 | 91 | 1359 |
| trim | ff | 20 (9 without a figure) | 897 | 1047 | 9864 |
| trim | ss | 20 (2 without a figure) | 494 | 748 | 8898 |
| trim | tt | 20 (2 without a figure) | 687 | 1127 | 12372 |
| trim_sweep | tt | 1 | 364 | 364 | 364 |

A trim run without a figure failed at a hold setting or was ended at the 30-minute limit of a run (doc/design_notes.md). Its time is left out of the mean, the maximum and the total.

## Budget

The plan allows 10,000 clock cycles of the whole converter, about 30 minutes on 8 cores at 1.5 CPU seconds a cycle. CI must stay within 60 minutes on 8 cores, which is 28,800 CPU seconds at best packing.

The CI run took 109 minutes of wall time and 687 CPU minutes, so the 60-minute limit is missed, and the row ci_time stands in signoff/pending. The trim bench is most of it: 31,000 CPU seconds in the 47 runs that gave a figure, and up to 1,800 s more for each run that did not. At 2.2 s a cycle, its 150 to 270 cycles a run (session_cycles) over 60 runs cannot fit, so the next step is a trim bench with fewer cycles or a comparator that costs less to simulate.

The benches were restructured for time before this run: the thresholds search takes 8 probes instead of 12 after 10 settling cycles instead of 15, the trim search works to 1 mV (2 mV at the four hold settings) instead of 0.25 mV, the start-up bench loads the ladder with the comparators' summing networks instead of the running array, and every operating point is found with the inputs parked away from the thresholds. Device bypass and the KLU solver are on for every run ([spice] options in signoff/speedwindow.toml), which cut a 1.2 us run of the thresholds circuit, with the comparator of that time, from 91 to 51 s (run alone, not kept in the project).
