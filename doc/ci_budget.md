# CI budget

CI runs `.ci/run` on every landing. The run below was made in a clean clone of commit 518edd9 beside the project, with an empty HOME, `CI=true` and the whole of `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-25. Each figure in this page comes from that run, which ended with `SIGNOFF OPEN`, 4 of 4 faults caught and 227 passing tests.

## Time by stage

| Stage | What it runs | Wall time on 2 cores (s) | At most, in core-minutes |
|---|---|---|---|
| install | apt-get and pip installs, tool check | 7 | 0.2 |
| size | `make size` for column16 and for column8: for each, the spec table, operating points, bitline capacitance, the SNM bench and three rail-current runs at five corners (30 ngspice runs), then a check that no committed file changed | 69 | 2.3 |
| build | `make all`: schematic netlists, device generation, the cell and its 3x3 abutment tile, LEF, then the same check | 3 | 0.1 |
| signoff | `signoff run signoff/sopwise.toml` whole: DRC, LVS and extraction of the cell and the tile, LEF, the SNM bench on the extracted cell at five corners, four faults | 16 | 0.5 |
| test | `make test`: 227 pytest tests | 63 | 2.1 |
| total | | 158 | 5.3 |

The core-minute column is the wall time times two, an upper bound because not every stage keeps both cores busy.

## Against the plan's budget

| Budget line | Budget (core-minutes) | Used in this run (at most) |
|---|---|---|
| install, build and pytest | 10 | 4.7, with the sizing step counted here |
| DRC, LVS and extraction of every layout | 15 | 0.5, together with the benches and the faults below |
| benches at five corners | 30 | in the signoff stage |
| mismatch sets | 25 | none yet |
| faults | 15 | in the signoff stage |

Only the bit cell and its abutment tile are built, so the run uses a small part of the 95 core-minutes. The column, the array and the mismatch sets will take most of it. Each later issue updates this page with a new pinned run.
