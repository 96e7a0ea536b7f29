# Line sweep resolution

The blocks bench sweeps every band through codes 0 to 2, 31 to 33 and 61 to 63, so each place in the
band shows a step of a node A unit and one of a node B unit. fine_step_min_ps is the smallest step of
every band. fine_step_max_ps is the largest step with either of its two delays between 1.25 and 2.5 ns,
so a step that crosses an end of the window is judged. The band overlap is read from the curve through
all nine codes. Each band runs with the trap step capped at 12.5 ps and without device bypass.

## The 25 ps sweep judged within its own error

Release 0.2 swept codes 0 to 2 and 61 to 63 at a 25 ps cap with device bypass. The 25 ps step takes
about two time points on a 60 ps tap edge, and it read single-code steps up to 0.84 ps away from a run
at 3.125 ps. That is larger than the 0.1 ps of fine_monotonic and a good part of the margin of
fine_step.

We ran band 3 at tt (codes of the new plan, 13 periods of 2.255 ns) at several caps and held every
single-code step against the 3.125 ps run (`st3-3`). Band 7 at ss, the slowest band in the window, was
run at 12.5 and 3.125 ps. All figures are from the schematic netlists of commit `3020d75`.

| Run | Band, corner | Cap | Bypass | CPU seconds | Largest step error |
|---|---|---|---|---|---|
| `st3-25b` | 3, tt | 25 ps | on | 38 | 0.84 ps |
| `st3-25` | 3, tt | 25 ps | off | 51 | 0.87 ps |
| `st3-16` | 3, tt | 16.7 ps | off | 58 | 0.07 ps |
| `st3-12` | 3, tt | 12.5 ps | off | 66 | 0.15 ps |
| `st3-12b` | 3, tt | 12.5 ps | on | 70 | 0.17 ps |
| `st3-6` | 3, tt | 6.25 ps | off | 119 | 0.02 ps |
| `st3-3` | 3, tt | 3.125 ps | off | 200 | reference |
| `st7ss-12` | 7, ss | 12.5 ps | off | 137 | 0.13 ps |
| `st7ss-3` | 7, ss | 3.125 ps | off | 426 | reference |

Bypass saves a quarter of the CPU time at 25 ps but nothing at 12.5 ps, where it only adds error, so it
is off. The error at 25 ps falls roughly with the square of the step, so the low reading at 16.7 ps is
partly the luck of where the time points fell on one band. We chose 12.5 ps, which keeps a margin of
about three against the 0.5 ps we need.

## Resolution run

The whole sweep at tt was run at 6.25 ps on the same header and netlists as the tt blocks run (`sw1-tt`)
and compared step by step (`res1-tt`, with `python3 benches/line_sweep.py HEADER NETLIST FOLDER tt
--step-ps 6.25 --reference line_table.csv`).

| Figure | `sw1-tt`, 12.5 ps | `res1-tt`, 6.25 ps |
|---|---|---|
| line_min_ns | 0.7990 | 0.7968 |
| line_max_ns | 4.1302 | 4.1294 |
| band_overlap_codes | 19.12 | 19.17 |
| fine_step_max_ps | 12.89 | 12.95 |
| fine_step_min_ps | 2.12 | 2.10 |
| sweep CPU minutes | 15.6 | 23.8 |

No single-code step of the 60 differs by more than 0.25 ps between the two runs (mean 0.06 ps), and the
largest differences are in bands 0 to 2, where the edges are fastest. The sweep at 12.5 ps therefore
resolves a step to better than 0.5 ps. Every delay reads 0.7 to 2.4 ps longer at 12.5 ps, which moves
the range figures by a few picoseconds and the overlap by under 0.1 code.

## Cost

The blocks bench took 16.2 CPU minutes at tt (`sw1-tt`) and 16.9 at ss (`sw1-ss`), 15.6 and 16.4 of them
in the line sweep, against its budget of 24. The duty and tap order runs moved to a bench of their own
(`duty`), which finds its lock points from its own sweep of two bands a period (3.2 CPU minutes at tt,
`du1-tt`). The trim sweep has its own bench (`trim`, 2.1 to 2.4 CPU minutes, in the note on the trim
carry). A leaner line will cut the sweep's cost, since most of it is device evaluation.
