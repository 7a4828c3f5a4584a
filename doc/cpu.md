# CPU time

The figures come from the CI run of 2026-12-24 on commit 25c037f: `.ci/run` on a fresh clone with an empty HOME, which ran `signoff run signoff/speedwindow.toml -j 8` on 8 cores, one ngspice thread a run. Other runs of the project's own benches shared the machine for part of it, so the times are somewhat high. A deck's time is the analysis time that ngspice reports at its end, and the trim bench's is the CPU time of its ngspice session, which it prints as session_cpu_s. The run had not finished when this table was written: the trim rows cover the runs that had ended, and the benches after trim are not in it.

## Each bench at each corner

| bench | corner | runs | CPU s a run, mean | max | total |
|---|---|---|---|---|---|
| ramp | tt | 1 | 786 | 786 | 786 |
| ramp | ss | 1 | 1116 | 1116 | 1116 |
| ramp | ff | 1 | 822 | 822 | 822 |
| ramp40 | ss | 1 | 972 | 972 | 972 |
| thresholds | tt | 20 | 118 | 133 | 2354 |
| thresholds | ss | 20 | 156 | 200 | 3115 |
| thresholds | ff | 20 | 117 | 168 | 2336 |
| trim | tt | 14 finished | 609 | 803 | 8530 |

Benches run alone with `signoff sim` on the same day took about 200 s for startup at tt (five cases with the real array), 8 s a corner for servo_loop and 20 s a corner for buffer_loop.

## Budget

The whole of CI must stay within 12,000 CPU seconds. From the table, the thresholds bench needs about 7,800 s and the trim bench about 33,000 s over their 60 runs each, so CI needs about 45,000 CPU seconds, and the row ci_time stands in signoff/pending. The whole converter costs about 3.7 CPU seconds a clock cycle, about half of it in the reference, whose ladder network of 617 resistor units is solved at every time point whether the clock runs or not (runs of the thresholds circuit alone at tt, not kept in the project). A trim run needs 57 clock cycles, about 5 us with the clock stopped while T(8) and VX settle after each trim change, and five transient operating points of about 26 s each.

## Corner crossings

`make crossings` on 2026-12-24 took 2,241 CPU seconds for its 42 runs, two at a time, and 19 minutes of wall time, on a machine whose load average other runs raised to between 5 and 8 of its 8 cores. The thresholds runs took 144 to 217 CPU seconds each and the buffer_loop runs 76 to 88. An earlier run of the same day took 1,407 CPU seconds in 12 minutes, with the comparator still simulated from its schematic and a quieter machine, and buffer_loop runs of 37 to 60 CPU seconds.
