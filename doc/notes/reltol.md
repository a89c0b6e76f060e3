# Relative tolerance of the loop run

The line's gain at lock is about 72 ns/V at ff_cold, so each picosecond of static error is about
14 uV of vctrl, and the loop's figures could depend on the solver's tolerance
(the design review, DR-22). We ran the loop bench's short transistor run at ff_cold twice on
21 December 2026, from the schematic: once with the deck exactly as the bench writes it (ngspice's
default reltol of 1e-3), and once with `reltol=1e-4` added to its `.options` line and nothing
else changed.

| | CI setting (reltol 1e-3) | reltol 1e-4 |
|---|---|---|
| command | `python3 -m kuntap.loop --corner ff_cold` | scratch script on the bench's functions, below |
| band, trim, start vctrl | 4, 8, 0.8077 V | 4, 8, 0.8077 V |
| static phase error (mean of the last six cycles) | 4.54 ps | 4.97 ps |
| deterministic jitter, last six cycles | 44.78 ps pp | 46.14 ps pp |
| decay of the error after the step | 0.825 a cycle (5.19 cycles) | 0.819 a cycle (5.01 cycles) |
| model time constant | 3.12 cycles | 3.12 cycles |
| correction of the right sign | 8 of 8 cycles | 8 of 8 cycles |
| time points kept | 10776 | 25982 |
| wall time of the short run, two loop runs side by side | about 17 min | about 30 min |

The errors after the +0.5 % period step read, cycle by cycle:

| run | error after the step (ps) |
|---|---|
| reltol 1e-3 | -349.3 -343.3 -282.8 -208.5 -148.4 -92.5 -55.4 -22.6 -11.7 7.4 6.3 9.3 8.0 8.0 |
| reltol 1e-4 | -345.4 -337.9 -269.3 -201.7 -142.4 -89.8 -51.2 -22.7 -5.7 3.7 7.3 8.8 8.3 7.5 |

The tighter tolerance moves the static error by 0.4 ps, the jitter by 1.4 ps and the time
constant by 4 %, against limits of 60 ps, 120 ps pp and 20 %. The cycle-by-cycle errors differ by
13.5 ps at most, in the third cycle after the step while the error falls fastest, and by 0.3 to
3.7 ps over the last five cycles. The time constant of the
transistors stays 1.6 times the model's either way (39.9 % off at 1e-3, 37.7 % at 1e-4), so the
solver's tolerance is not what keeps that agreement row open. The tighter run kept 2.4 times the
time points and took 1.8 times as long, so the benches' default reltol is enough for these figures.

The tighter run's deck was written by a scratch script outside the tree that repeats the steps of
`two_run` in `kuntap/loop.py` (the model's band, trim and time constant, then `lock_point`,
`reference_edges` and `bench_top`) and then adds `reltol=1e-4` to the `.options` line. Its deck
differs from the bench's `short.sp` only in that line and in the folder of the copied kit cells,
whose contents are the same. Both runs read their figures with `analyse_short`. The two runs
started together, each with its own lock probe, and shared the machine with other work.
