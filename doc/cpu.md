# CPU time

The figures come from the CI run of 2026-12-25 on commit 1f636d2: `.ci/run` on a fresh clone with ../shared beside it and an empty HOME, which ran `signoff run signoff/speedwindow.toml -j 8` on 8 cores, one ngspice thread a run. A deck's time is the analysis time that ngspice reports at its end, and the trim bench's is the CPU time of its ngspice session, which it prints as session_cpu_s. The startup deck's own report covers only its last analysis, so its time is not in the table.

## Each bench at each corner

| bench | corner | runs | CPU s a run, mean | max | total |
|---|---|---|---|---|---|
| ramp | tt | 1 | 991 | 991 | 991 |
| ramp | ss | 1 | 1113 | 1113 | 1113 |
| ramp | ff | 1 | 985 | 985 | 985 |
| ramp40 | ss | 1 | 986 | 986 | 986 |
| thresholds | tt | 20 | 166 | 209 | 3324 |
| thresholds | ss | 20 | 142 | 156 | 2841 |
| thresholds | ff | 20 | 157 | 173 | 3140 |
| trim | tt | 20 | 580 | 694 | 11598 |
| trim | ss | 20 | 554 | 642 | 11087 |
| trim | ff | 20 | 573 | 632 | 11462 |
| trim_sweep | tt | 1 | 1139 | 1139 | 1139 |
| power | tt | 1 | 304 | 304 | 304 |
| buffer_loop | tt, ss, ff | 3 | 75 | 92 | 225 |
| servo_loop | tt, ss, ff | 3 | 16 | 18 | 49 |
| bias_loop | tt, ss, ff | 3 | 1 | 2 | 4 |

The benches in the table took about 49,200 CPU seconds. In that run the spec group of speedwindow took 6,918 s of wall time and the planted start-up fault's reruns 366 s, so the macro's configuration took about two hours. signoff does not start the benches in the order of the configuration, and the trim sweep started last, after the trim runs. The make target stopped after speedwindow, because two rows of the pending list were met in that run, so the three drawn blocks' configurations were run afterwards in the same clone (below).

## Drawn blocks

In the same clone, after the macro's configuration, signoff/sw_array.toml took 113 s of wall time for DRC, 156 s for its array_codes runs at the three corners, which ran side by side, and 160 s for its planted fault's reruns. The array_codes deck does not print its CPU time, and a run took about 150 CPU seconds at each corner when it was written. signoff/sw_comparator.toml and signoff/sw_ladder.toml took under 20 s for each of their checks.

## Budget

The whole of CI must stay within 12,000 CPU seconds, and it needs about four times that, so the row ci_time stands in signoff/pending. The trim bench alone takes about 34,000 s over its 60 runs. Each session needs five transient operating points of 3 us with the clock stopped, a short start of the clock after each, about 48 clock cycles and a few microseconds of waiting with the clock stopped while T(8) and VX settle. A profile of one session at tt (a scratch run, not kept in the project) gave 193 s to the operating points, 141 s to the first 110 ns after them and 223 s to the clocked probes. The whole converter costs about 4.7 CPU seconds a clock cycle, mostly the evaluation of about 1,600 transistors at four to five Newton iterations a time point, and the extracted comparator would raise that by about half (doc/design_notes.md, Comparator layout).

## Corner crossings

`make crossings` on 2026-12-25 on commit 0c5b9f9 took 1,740 CPU seconds for its 42 runs, two at a time, in about 17 minutes of wall time, while a CI run shared the machine for most of it.
