# CPU time

The figures come from the local CI run of 2026-12-26 on commit c3717a8: `.ci/run` on a fresh clone with ../shared beside it and an empty HOME, on 8 cores, one ngspice thread a run. `make check` ran the drawn blocks' configurations side by side first (801 s of wall time, the longest being the centre ramp at ss in speedwindow_drawn) and then `signoff run signoff/speedwindow.toml -j 8`, whose benches took 6,682 s of wall time. Up to five other simulations shared the machine for the last 45 minutes of that run, so its last part ran slower than on an idle machine. The table below was written by `python3 bench/cpu_table.py` from that run's folders. A deck's time is the analysis time that ngspice reports at its end, and the trim bench's and model_check's are the CPU time of their own simulations, which they print. The start-up deck's report covers only its last analysis, so its time is too low, and the benches of the drawn blocks and the encoder print no CPU time, so they have no figure.

## Each bench at each corner

| configuration | bench | corner | runs | CPU s a run, mean | max | total |
|---|---|---|---|---|---|---|
| speedwindow | bias_loop | ff | 1 | 2 | 2 | 2 |
| speedwindow | bias_loop | ss | 1 | 2 | 2 | 2 |
| speedwindow | bias_loop | tt | 1 | 2 | 2 | 2 |
| speedwindow | buffer_loop | ff | 1 | 84 | 84 | 84 |
| speedwindow | buffer_loop | ss | 1 | 125 | 125 | 125 |
| speedwindow | buffer_loop | tt | 1 | 91 | 91 | 91 |
| speedwindow | flow | tt | 0 (+1 without a figure) | - | - | 0 |
| speedwindow | logic_bench | tt | 0 (+1 without a figure) | - | - | 0 |
| speedwindow | logic_reset | tt | 0 (+1 without a figure) | - | - | 0 |
| speedwindow | model_check | ff | 1 | 703 | 703 | 703 |
| speedwindow | model_check | ss | 1 | 704 | 704 | 704 |
| speedwindow | model_check | tt | 1 | 767 | 767 | 767 |
| speedwindow | power | tt | 1 | 700 | 700 | 700 |
| speedwindow | ramp | ff | 1 | 871 | 871 | 871 |
| speedwindow | ramp | ss | 1 | 1208 | 1208 | 1208 |
| speedwindow | ramp | tt | 1 | 943 | 943 | 943 |
| speedwindow | ramp40 | ss | 1 | 916 | 916 | 916 |
| speedwindow | servo_loop | ff | 1 | 38 | 38 | 38 |
| speedwindow | servo_loop | ss | 1 | 45 | 45 | 45 |
| speedwindow | servo_loop | tt | 1 | 47 | 47 | 47 |
| speedwindow | startup | ff | 1 | 41 | 41 | 41 |
| speedwindow | startup | ss | 1 | 58 | 58 | 58 |
| speedwindow | startup | tt | 1 | 53 | 53 | 53 |
| speedwindow | thresholds | ff | 20 | 200 | 217 | 3995 |
| speedwindow | thresholds | ss | 20 | 207 | 230 | 4132 |
| speedwindow | thresholds | tt | 20 | 213 | 241 | 4250 |
| speedwindow | trim | ff | 20 | 480 | 547 | 9594 |
| speedwindow | trim | ss | 20 | 408 | 489 | 8150 |
| speedwindow | trim | tt | 20 | 453 | 546 | 9055 |
| speedwindow | trim_sweep | tt | 1 | 1307 | 1307 | 1307 |
| speedwindow_drawn | centre_ramp | ff | 1 | 410 | 410 | 410 |
| speedwindow_drawn | centre_ramp | ss | 1 | 789 | 789 | 789 |
| speedwindow_drawn | centre_ramp | tt | 1 | 719 | 719 | 719 |
| sw_array | array_codes | ff | 0 (+1 without a figure) | - | - | 0 |
| sw_array | array_codes | ss | 0 (+1 without a figure) | - | - | 0 |
| sw_array | array_codes | tt | 0 (+1 without a figure) | - | - | 0 |
| sw_comparator | comparator_decision | ff | 0 (+1 without a figure) | - | - | 0 |
| sw_comparator | comparator_decision | ss | 0 (+1 without a figure) | - | - | 0 |
| sw_comparator | comparator_decision | tt | 0 (+1 without a figure) | - | - | 0 |
| sw_comparator | comparator_ramp | ff | 0 (+1 without a figure) | - | - | 0 |
| sw_comparator | comparator_ramp | ss | 0 (+1 without a figure) | - | - | 0 |
| sw_comparator | comparator_ramp | tt | 0 (+1 without a figure) | - | - | 0 |
| sw_ladder | ladder_taps | ff | 0 (+1 without a figure) | - | - | 0 |
| sw_ladder | ladder_taps | ss | 0 (+1 without a figure) | - | - | 0 |
| sw_ladder | ladder_taps | tt | 0 (+1 without a figure) | - | - | 0 |
| all | | | | | | 49801 |

## Where the time goes

The trim bench took 26,800 CPU s over its 60 runs and the thresholds bench 12,400 s, four fifths of the macro's 47,900 s. The whole converter costs about 5 CPU seconds a clock cycle, mostly the evaluation of about 1,900 transistors at about five Newton iterations a time point. A trim session spends about half of its time in its six or seven transient operating points, one at the trim setting, one for each new trim code and one for each of the four hold settings, and most of the rest in its 30 or so probes of a clock each. The macro's queue follows the order of the specification's rows, so the trim sweep (1,307 s, one run) starts when the last trim run starts and the three model_check runs (about 700 s each) start last; the last 20 minutes of the macro's benches ran on few cores.

The planted faults took another 764 s, almost all of it the start-up bench with the floor device's gate on VDD, whose runs took 10 to 13 minutes each. After that run the first probe after an operating point moved one clock earlier, the trim sweep took a 5 ns step limit, and the start-up deck runs its reference dip first and stops at a case that never settles (doc/design_notes.md, CI still past two hours, and Planted start-up fault slower than the benches). The whole run took 8,279 s of wall time from `.ci/run` to its end. With those changes the CI run that landed commit dcb8376 on 2026-12-26 passed in 6,869 s; its CPU times are not on record here.

## Budget

The whole of CI must stay within 12,000 CPU seconds and 60 minutes, and it needs about four times the CPU and about two hours, so the row ci_time stands in signoff/pending.

## Corner crossings

`make crossings` on 2026-12-25 on commit 0c5b9f9 took 1,740 CPU seconds for its 42 runs, two at a time, in about 17 minutes of wall time, while a CI run shared the machine for most of it.
