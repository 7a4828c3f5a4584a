# CPU time

The figures come from the CI run of 2026-12-25 on commit b35d162: `.ci/run` on a fresh clone with an empty HOME, which ran `signoff run signoff/speedwindow.toml -j 8` on 8 cores, one ngspice thread a run. A deck's time is the analysis time that ngspice reports at its end, and the trim bench's is the CPU time of its ngspice session, which it prints as session_cpu_s. The startup deck's own report covers only its last analysis, so its time is not in the table.

## Each bench at each corner

| bench | corner | runs | CPU s a run, mean | max | total |
|---|---|---|---|---|---|
| trim_sweep | tt | 1 | 1064 | 1064 | 1064 |
| ramp | tt | 1 | 1022 | 1022 | 1022 |
| ramp | ss | 1 | 1267 | 1267 | 1267 |
| ramp | ff | 1 | 1004 | 1004 | 1004 |
| ramp40 | ss | 1 | 1058 | 1058 | 1058 |
| trim | tt | 20 | 551 | 597 | 11018 |
| trim | ss | 20 | 548 | 600 | 10963 |
| trim | ff | 20 | 595 | 656 | 11891 |
| thresholds | tt | 20 | 164 | 190 | 3277 |
| thresholds | ss | 20 | 151 | 175 | 3027 |
| thresholds | ff | 20 | 164 | 184 | 3274 |
| power | tt | 1 | 308 | 308 | 308 |
| buffer_loop | tt, ss, ff | 3 | 53 | 60 | 158 |
| servo_loop | tt, ss, ff | 3 | 9 | 10 | 28 |
| bias_loop | tt, ss, ff | 3 | 1 | 2 | 4 |

The benches in the table took about 49,400 CPU seconds. The spec group of that run took 6,928 s of wall time and the planted fault's start-up reruns 357 s, so CI took about two hours. The trim sweep ran last and alone for about 15 minutes, so it now runs first, which does not change any figure.

## Budget

The whole of CI must stay within 12,000 CPU seconds, and it needs about four times that, so the row ci_time stands in signoff/pending. The trim bench alone takes about 34,000 s over its 60 runs: each session needs five transient operating points, about 58 clock cycles and a few microseconds with the clock stopped while T(8) and VX settle. The whole converter costs about 3.7 CPU seconds a clock cycle, mostly the evaluation of about 1,600 transistors at four to five Newton iterations a time point, and the extracted comparator would raise that by about half (doc/design_notes.md, Comparator layout).

## Corner crossings

`make crossings` on 2026-12-24 took 2,241 CPU seconds for its 42 runs, two at a time, and 19 minutes of wall time, on a machine whose load average other runs raised to between 5 and 8 of its 8 cores. The thresholds runs took 144 to 217 CPU seconds each and the buffer_loop runs 76 to 88. An earlier run of the same day took 1,407 CPU seconds in 12 minutes, with the comparator still simulated from its schematic and a quieter machine, and buffer_loop runs of 37 to 60 CPU seconds.
