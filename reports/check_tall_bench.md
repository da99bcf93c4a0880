# cideq check tall against the kit DRC (issue 7)

`bench/check_tall_bench.py --runs 3 --warmup 1 --sizes 10,20,40 --cpu 2`, one run, 2026-12-17, x86_64, 8 cores (shared machine: read medians and ratios).  Whole processes, each command alternated with its partner after the warm-up; seconds min / median / max; ratio = check / kit DRC pair by pair.  Kit DRC: `run_drc.py --run_mode=deep --no_density --mp=1 --density_thr=1` (main deck and sg13g2_maximal).

| layout | check tall wall s | kit DRC wall s | ratio (wall) min / median / max | check CPU s (median) | kit DRC CPU s (median) | findings |
|---|---|---|---|---|---|---|
| (a) tspc_array_40x40 (tspc_array_40x40.gds) | 1.55 / 1.84 / 1.88 | 23.49 / 27.32 / 28.83 | 0.065 / 0.066 / 0.068 | 1.84 | 27.31 | check clean, kit DRC 0 item(s) |
| (b) sg13g2_dfrbp_1 (sg13g2_stdcell.gds) | 0.15 / 0.16 / 0.16 | 6.98 / 7.13 / 7.16 | 0.021 / 0.022 / 0.022 | 0.16 | 7.12 | check exit 1 (not a tall-template cell), kit DRC 0 item(s) |

check tall on the whole sg13g2_stdcell.gds (every one of its top cells): 0.37 / 0.37 / 0.39 s wall.

Scaling of check tall (TSPC arrays with taps, tests/cases/arrays.py):

| array | placements | check tall wall s min / median / max | CPU s (median) |
|---|---|---|---|
| 10 × 10 | 130 | 0.23 / 0.23 / 0.25 | 0.23 |
| 20 × 20 | 500 | 0.47 / 0.47 / 0.47 | 0.47 |
| 40 × 40 | 1960 | 1.56 / 1.57 / 1.57 | 1.57 |

<!-- kept: the benchmark rewrites the report above this line only -->

## Notes (measured separately, same machine, one core, 2026-12-17)

Target (issue 7): check tall ≤ 0.1 × the kit DRC time on the 40 × 40 array: **met**
(median ratio 0.066 above; a second series of 5 alternated pairs after a warm-up gave
check 1.73 s, kit DRC 28.1 s, ratio 0.064 (0.060–0.070) wall; kit cell sg13g2_dfrbp_1:
0.19 s against 8.99 s, ratio 0.020).

The kit GDS has no top cell of its own: its 84 top cells are the standard cells, so the kit
DRC runs on one of them (`--topcell`), and check tall on the same one (`--cell`).  Those cells
are not tall-template cells: check tall reports findings on them (exit 1); only the time counts.

Scaling, check tall wall s (median of 5 whole-process runs, 3 for the 40 × 40 flat ones),
before and after this change.  "flat" is a flattened copy of the same array (one cell, no
hierarchy: the case the issue measured, about 70 s).

| layout | placements | e0e6e26 (older rule set) | current rules, without this change | current rules, with it |
|---|---|---|---|---|
| 10 × 10 array | 130 | 0.15 | 0.31 | 0.24 |
| 20 × 20 array | 500 | 0.20 | 0.71 | 0.47 |
| 40 × 40 array | 1960 | 0.41 | 2.51 | 1.56 |
| 80 × 80 array | 7760 | 1.28 | 10.5 | 5.9 |
| 10 × 10 flat | – | 0.35 | 0.74 | 0.33 |
| 20 × 20 flat | – | 2.43 | 6.08 | 0.97 |
| 40 × 40 flat | – | 31.0 | 73.9 | 3.41 |
| 80 × 80 flat | – | – | – | 15.8 |

With the change the time grows about as the placements (array: ×3.3 from 20 × 20 to
40 × 40, ×3.8 from 40 × 40 to 80 × 80, for ×3.9 and ×4.0 placements); the flat path
without it grew as their square (label × pin-shape scan of rule tall.e).  Linear growth is
tested by counts, not time (tests/test_check_hier.py).
