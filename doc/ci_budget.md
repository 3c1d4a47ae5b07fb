# CI budget

CI runs `.ci/run` on every landing. The run below was made in a clean clone of commit ef8828e beside the project, with an empty HOME, `CI=true` and the whole of `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-25. Each figure in this page comes from that run, which ended with `SIGNOFF OPEN` and 99 passing tests.

## Time by stage

| Stage | What it runs | Wall time on 2 cores (s) | At most, in core-minutes |
|---|---|---|---|
| install | apt-get and pip installs, tool check | 8 | 0.3 |
| size | `make size`: operating points and the SNM bench at five corners, then a check that the sizes file is reproduced | 42 | 1.4 |
| build | `make all` and `make check-abut`: schematic netlist, device generation, layout, 2x2 tile DRC, LEF | 6 | 0.2 |
| signoff | `signoff run signoff/sopwise.toml` whole: DRC, LVS, extraction, LEF, the SNM bench on the extracted cell at five corners, three faults | 13 | 0.4 |
| test | `make test`: 99 pytest tests | 37 | 1.2 |
| total | | 106 | 3.5 |

The core-minute column is the wall time times two, an upper bound because not every stage keeps both cores busy.

## Against the plan's budget

| Budget line | Budget (core-minutes) | Used in this run (at most) |
|---|---|---|
| install, build and pytest | 10 | 3.3, with the sizing step counted here |
| DRC, LVS and extraction of every layout | 15 | 0.4, together with the benches and the faults below |
| benches at five corners | 30 | in the signoff stage |
| mismatch sets | 25 | none yet |
| faults | 15 | in the signoff stage |

Only the bit cell is built, so the run uses a small part of the 95 core-minutes. The column, the array and the mismatch sets will take most of it. Each later issue updates this page with a new pinned run.
