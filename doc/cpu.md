# CPU time

The figures come from the CI run of 2026-12-25 on commit af33a8d: `.ci/run` on a fresh clone with ../shared beside it and an empty HOME, which ran `signoff run signoff/speedwindow.toml -j 8` on 8 cores, one ngspice thread a run. Up to four other simulations shared the machine for most of that run, so the times are somewhat higher than on an idle machine. A deck's time is the analysis time that ngspice reports at its end, and the trim bench's is the CPU time of its ngspice session, which it prints as session_cpu_s. The startup deck's own report covers only its last analysis, so its time in the table is too low.

## Each bench at each corner

| bench | corner | runs | CPU s a run, mean | max | total |
|---|---|---|---|---|---|
| ramp | tt | 1 | 694 | 694 | 694 |
| ramp | ss | 1 | 875 | 875 | 875 |
| ramp | ff | 1 | 666 | 666 | 666 |
| ramp40 | ss | 1 | 719 | 719 | 719 |
| thresholds | tt | 20 | 165 | 184 | 3290 |
| thresholds | ss | 20 | 151 | 169 | 3020 |
| thresholds | ff | 20 | 144 | 170 | 2884 |
| trim | tt | 20 | 361 | 423 | 7217 |
| trim | ss | 20 | 330 | 398 | 6607 |
| trim | ff | 20 | 340 | 406 | 6804 |
| trim_sweep | tt | 1 | 816 | 816 | 816 |
| power | tt | 1 | 344 | 344 | 344 |
| buffer_loop | tt, ss, ff | 3 | 77 | 91 | 231 |
| servo_loop | tt, ss, ff | 3 | 18 | 25 | 55 |
| bias_loop | tt, ss, ff | 3 | 1 | 2 | 4 |

The benches in the table took about 34,300 CPU seconds, against about 49,200 in the CI run on commit 1f636d2. The spec group of speedwindow took 5,313 s of wall time. The encoder's benches (logic_bench, logic_reset and the flow) print no CPU time; the flow took about 66 CPU s when it was written.

## What changed

The ramp, trim-sweep and trim decks carry the encoder in d_cosim, and ngspice cuts trtol to 1 in any run with an XSPICE device. They now set xtrtol to 7, the default of the other decks, which roughly halves their time points. The trim session no longer simulates a wait for a trim code that its operating point already holds, nor the wait after the kept code, which the next change of supply and temperature overtakes. The thresholds deck's time-step limit went from 1 to 5 ns, which saved about a tenth of a run on an idle machine and nothing visible under load.

## Budget

The whole of CI must stay within 12,000 CPU seconds, and it needs about three times that, so the row ci_time stands in signoff/pending. The trim bench takes about 20,600 s over its 60 runs and the thresholds bench about 9,200 s. A profile of one trim session at tt on an idle machine (sample 1, a scratch run before the waits were cut) gave about 110 s to its five transient operating points with the four clocks that follow each, about 95 s to its 32 probes and about 80 s to its waits after trim changes, of which about half remain. The whole converter costs about 2 CPU seconds a clock cycle with xtrtol at 7, mostly the evaluation of about 1,600 transistors at about five Newton iterations a time point, and the extracted comparator would raise that by about half (doc/design_notes.md, Comparator layout).

## Corner crossings

`make crossings` on 2026-12-25 on commit 0c5b9f9 took 1,740 CPU seconds for its 42 runs, two at a time, in about 17 minutes of wall time, while a CI run shared the machine for most of it.
