# CI budget

CI runs `.ci/run` on every landing. The run below was made in a clean clone of commit 5b5a4f2 beside the project, with an empty HOME, `CI=true` and the whole of `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-25. Each figure in this page comes from that run, which ended with `SIGNOFF OPEN`, 6 of 6 faults caught and 700 passing tests with 4 listed misses (strict xfails). The commits after 5b5a4f2 in the same issue change documents, a test input's comment string and the line breaks of one log message.

## Time by stage

| Stage | What it runs | Wall time on 2 cores (s) | At most, in core-minutes |
|---|---|---|---|
| install | apt-get and pip installs, tool check | 7 | 0.2 |
| size | `make size` for column16 and for column8: for each, the spec table, operating points, one row's bitline capacitance, four attempts at the column's load, write step and precharge restore, the bound of the write step, the SNM bench, the sense offset bench on nominal devices, the write driver's level and write-trip runs, three rail-current runs and the count sequence in both phases of the supply square at five corners, then a check that no committed file changed | 156 | 5.2 |
| build | `make all`: schematic netlists (the clamp row's among them), device generation, the cell, its 3x3 abutment tile, the precharge, the write driver and the sense amplifier, LEF, the same check, then `make check-layout` | 7 | 0.2 |
| signoff | `signoff run signoff/sopwise.toml` whole: DRC (3 s), LVS (2 s) and extraction (2 s) of five layouts, LEF, the spec check (72 s: the SNM bench and the offset bench on the extracted blocks at five corners, and the offset bench in 30 samples at each of the five corners), six faults (26 s) | 98 | 3.3 |
| test | `make test`: 700 pytest tests and 4 listed misses | 49 | 1.6 |
| total | | 317 | 10.6 |

The core-minute column is the wall time times two, an upper bound because not every stage keeps both cores busy.

## What this issue added

Against the pinned run of commit 7c8aa9b (257 s in all), the count study added 60 s on two cores. The sizing step's count runs, twenty 80 ns transients of four columns each over the two designs, and the fourth precharge attempt that the heavier column needs, took the sizing from 109 s to 156 s. The new tests took the tests from 36 s to 49 s. The study itself (`python3 -m sopwise.count_study`) runs outside CI.

## Against the plan's budget

| Budget line | Budget (core-minutes) | Used in this run (at most) |
|---|---|---|
| install, build and pytest | 10 | 7.3, with the sizing step counted here |
| DRC, LVS and extraction of every layout | 15 | 0.2 |
| benches at five corners | 30 | 2.4 for the spec check, mismatch sets included |
| mismatch sets | 25 | in the spec check above |
| faults | 15 | 0.9 |

The column, the array and the count benches will take most of the 95 core-minutes. Each later issue updates this page with a new pinned run.
