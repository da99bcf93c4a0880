# `cideq check dyn`: time per cell (issue 9 target: under one second per cell)

A benchmark, not a test: nothing passes or fails on a time.  Whole-process
figures (interpreter start-up, reading the GDS, extraction, switch-level
analysis, Magic for the cells that need it, writing the report), median of 5
runs after 1 uncounted warm-up (the array: 3 runs, no warm-up), the process
pinned to 2 cores of an 8-core AMD EPYC machine shared with other work;
`make draw` first.  Reproduce one figure with public tools:

    /usr/bin/time -v .venv/bin/cideq check dyn build/lib.gds --report /tmp/lib.dyn.lyrdb

| input | cells | Magic runs | wall, median (min–max) | per cell | peak memory |
|---|---|---|---|---|---|
| `build/lib.gds` (the whole library, every top cell) | 11 | 2 (the TSPC cells) | 1.338 s (1.283–1.389) | **0.12 s** | 88.5 MiB |
| `build/tspc_div2.gds` | 1 | 1 | 0.835 s (0.793–0.876) | 0.84 s | 88.3 MiB |
| `build/tspc_div2_2.gds` | 1 | 1 | 0.859 s (0.795–0.872) | 0.86 s | 88.4 MiB |
| `build/msr_div2.gds` (static: no Magic) | 1 | 0 | 0.375 s (0.352–0.394) | 0.38 s | 86.7 MiB |
| `build/inv_1.gds` | 1 | 0 | 0.388 s (0.373–0.398) | 0.39 s | 86.5 MiB |
| the sign-off's pair array (`cideq.signoff.drc.pair_array`, 1221 placements, 200 × 106 µm, 160 of them TSPC cells with 480 dynamic nodes) | 1221 | 1 (the flat array) | 40.78 s (40.38–41.74) | 0.033 s | 130.6 MiB |

Where the time goes (one cell alone): about 0.35 s is the Python process and
its imports (the static cells' figure is almost all of it), the extraction and
the analysis 10–30 ms, Magic 0.3–0.5 s for a cell with an exposed node near a
clock wire.  On the library the start-up is paid once: 0.12 s per cell.  On the
array the facing-edge search (`PEX.sidehalo`, 8 µm, against the clock nets
within reach of each of the 480 dynamic nodes) takes most of the 41 s, Magic on
the flat array about 9 s.

Target met: under one second per cell for the whole library (0.12 s) and for
every cell checked alone (at most 0.86 s).
