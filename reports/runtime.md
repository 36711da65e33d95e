# Runtime of DFFHQNx2 at TT

Every run is one ngspice process on one thread in its own folder, and the pool runs one worker
a core. A delay-table point is one run that measures both output edges. Arc runs step at most a
25th of the expected output slew, within 1 to 2 ps, and each event waits 200 ps plus three
expected output slews to settle, so the heavy-load points dominate.

## Runs and CPU time per table kind

From `build/reports/pewter_asap7_R_tt_sample.json` of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`
in a clean clone at commit da7b0a2 (two cores, nothing reused).

| table kind | runs | CPU s |
|---|---|---|
| discovery (transition table and memory walks) | 11 | 9.7 |
| calibration of the expected output slew | 2 | 18.1 |
| CLK to QN delay, slew and energy (7 by 7 points) | 49 | 104.9 |
| still-output events (CLK clock-only and D hidden, 7 slews each) with pin charge | 14 | 71.0 |
| leakage (8 states, 200 ns hold each) | 8 | 106.5 |
| all | 84 | 310.3 |

## Benchmark

From `taskset -c 2-7 build/venv/bin/python bench/delay_points.py` (six workers) at commit
da7b0a2, in a fresh folder so that nothing is reused.

| figure | measured | target |
|---|---|---|
| CPU s per delay-table point, median of 49 runs | 2.37 | 1 (missed, listed in `signoff/pending`) |
| CPU s per delay-table point, mean | 2.38 | |
| runs per delay table | 49, plus 2 calibration runs per arc | |
| longest deck (320 ps into 92.16 fF), median CPU s of 5 runs | 3.23 | |
| peak memory of one worker | 98 MB | 300 MB |

## Energy checks

The replay's 21 direct runs (0.5 ps step cap) are shared by the method A and method B
libraries, so the second library costs no simulation. Its figures are the median of three cold
runs of `make check-energy` (replay run folders removed before each) on cores 0 and 1, in a clean
clone at commit c37fe5c.

| step of `.ci/run` | CPU s | wall s on 2 cores |
|---|---|---|
| `make check-energy`, cold | 172.8 | 90.3 |
| `make energy-libs` (both split settings from the cached runs), one run | | 9.8 |
| `make energy-vs-kit`, one run | | 6.5 |
| signoff's faults item (two planted faults, from the cached runs), one run | | 32 |

## CI time

| machine | command | commit | wall |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) bash .ci/run` in a clean clone | 4fa59ac | 182 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone | da7b0a2 | 256 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone, with the energy checks and planted faults | c37fe5c | 428 s |
