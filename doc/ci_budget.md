# CI budget

CI runs `.ci/run` on every landing. The run below was made in a clean clone of commit 7c8aa9b beside the project, with an empty HOME, `CI=true` and the whole of `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-25. Each figure in this page comes from that run, which ended with `SIGNOFF OPEN`, 6 of 6 faults caught and 615 passing tests with 4 listed misses (strict xfails). The commits after 7c8aa9b in the same issue change documents only.

## Time by stage

| Stage | What it runs | Wall time on 2 cores (s) | At most, in core-minutes |
|---|---|---|---|
| install | apt-get and pip installs, tool check | 9 | 0.3 |
| size | `make size` for column16 and for column8: for each, the spec table, operating points, one row's bitline capacitance, three attempts at the column's load, write step and precharge restore, the bound of the write step, the SNM bench, the sense offset bench on nominal devices, the write driver's level and write-trip runs and three rail-current runs at five corners (85 ngspice runs), then a check that no committed file changed | 109 | 3.6 |
| build | `make all`: schematic netlists, device generation, the cell, its 3x3 abutment tile, the precharge, the write driver and the sense amplifier, LEF, the same check, then `make check-layout` | 8 | 0.3 |
| signoff | `signoff run signoff/sopwise.toml` whole: DRC (4 s), LVS (3 s) and extraction (3 s) of five layouts, LEF, the spec check (71 s: the SNM bench and the offset bench on the extracted blocks at five corners, and the offset bench in 30 samples at each of the five corners), six faults (24 s) | 95 | 3.2 |
| test | `make test`: 615 pytest tests and 4 listed misses | 36 | 1.2 |
| total | | 257 | 8.6 |

The core-minute column is the wall time times two, an upper bound because not every stage keeps both cores busy.

## What this issue added

Against the pinned run of commit 661e0de (284 s in all), the whole column's load, the precharge restore, the write step and its bound, and the new tests added 329 s on two cores at first: a pinned run of commit 2a3c465 took 613 s, with 294 s of sizing and 204 s of tests. Most of each run went to ngspice reading the model files of every section of the kit's library through its `.lib` call. The runner now writes out the corner's own section (section "Runs" of the README), which gives the same figures and cut the sizing to 109 s and the tests to 36 s, so the whole run is now 27 s shorter than that of 661e0de.

## Against the plan's budget

| Budget line | Budget (core-minutes) | Used in this run (at most) |
|---|---|---|
| install, build and pytest | 10 | 5.4, with the sizing step counted here |
| DRC, LVS and extraction of every layout | 15 | 0.3 |
| benches at five corners | 30 | 2.4 for the spec check, mismatch sets included |
| mismatch sets | 25 | in the spec check above |
| faults | 15 | 0.8 |

The column, the array and the count benches will take most of the 95 core-minutes. Each later issue updates this page with a new pinned run.
