# Integration windows on DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R

The library integrates every event over its full window, from the start of the input ramp to
the end of its settling interval. The 10 to 90% window, an option of the characterisation
(`--window 10-90`), integrates a switching event only between the output's 10% and 90%
crossings, taken in time order. The load then takes (0.9 - 0.1) C VDD² of a rising output and
nothing of a falling one, and the clock-only energy taken off the arc is integrated over the
same interval, measured from the clock's 50% crossing. Energies are in fJ, and "arc" is the
method A entry of the table: E_cell less E_clock, plus in the full window the toggle's excess at
the next clock edge, which flows outside the 10 to 90% window. That window also leaves out what
flows before the output moves, such as the clock buffers and the master latch.

Made by `pewter-arcs report-window --full build/data/DFFHQNx2_ASAP7_75t_R_tt_events.csv build/data/DFFLQNx1_ASAP7_75t_R_tt_events.csv --windowed build/data/DFFHQNx2_ASAP7_75t_R_tt_10_90_events.csv build/data/DFFLQNx1_ASAP7_75t_R_tt_10_90_events.csv --output reports/energy_window.md` at commit 49a3b10.

| cell | output edge | slew ps | load fF | E_cell full | E_clock full | arc full | E_cell 10-90 | E_clock 10-90 | arc 10-90 | arc 10-90 / full |
|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | rise | 5 | 11.52 | 1.141 | 0.489 | 0.657 | 0.351 | -0.008 | 0.359 | 0.55 |
| DFFHQNx2_ASAP7_75t_R | rise | 5 | 92.16 | 1.180 | 0.489 | 0.697 | 0.169 | -0.001 | 0.170 | 0.24 |
| DFFHQNx2_ASAP7_75t_R | rise | 40 | 11.52 | 1.117 | 0.466 | 0.656 | 0.343 | -0.008 | 0.351 | 0.53 |
| DFFHQNx2_ASAP7_75t_R | rise | 40 | 92.16 | 1.157 | 0.466 | 0.695 | 0.170 | -0.001 | 0.171 | 0.25 |
| DFFHQNx2_ASAP7_75t_R | rise | 320 | 11.52 | 1.192 | 0.526 | 0.670 | 0.353 | -0.008 | 0.361 | 0.54 |
| DFFHQNx2_ASAP7_75t_R | rise | 320 | 92.16 | 1.231 | 0.526 | 0.709 | 0.170 | -0.002 | 0.172 | 0.24 |
| DFFLQNx1_ASAP7_75t_R | rise | 5 | 0.72 | 1.179 | 0.714 | 0.470 | 0.291 | 0.007 | 0.284 | 0.61 |
| DFFLQNx1_ASAP7_75t_R | rise | 5 | 11.52 | 1.204 | 0.714 | 0.494 | 0.202 | 0.000 | 0.202 | 0.41 |
| DFFLQNx1_ASAP7_75t_R | rise | 40 | 0.72 | 1.157 | 0.693 | 0.469 | 0.292 | 0.007 | 0.284 | 0.61 |
| DFFLQNx1_ASAP7_75t_R | rise | 40 | 11.52 | 1.182 | 0.693 | 0.494 | 0.202 | 0.000 | 0.202 | 0.41 |
| DFFLQNx1_ASAP7_75t_R | rise | 320 | 0.72 | 1.218 | 0.761 | 0.460 | 0.319 | 0.034 | 0.285 | 0.62 |
| DFFLQNx1_ASAP7_75t_R | rise | 320 | 11.52 | 1.237 | 0.761 | 0.480 | 0.233 | 0.027 | 0.206 | 0.43 |
| DFFHQNx2_ASAP7_75t_R | fall | 5 | 11.52 | 1.203 | 0.482 | 0.751 | 0.297 | 0.001 | 0.296 | 0.39 |
| DFFHQNx2_ASAP7_75t_R | fall | 5 | 92.16 | 1.223 | 0.482 | 0.770 | 0.161 | 0.000 | 0.161 | 0.21 |
| DFFHQNx2_ASAP7_75t_R | fall | 40 | 11.52 | 1.178 | 0.458 | 0.750 | 0.297 | 0.001 | 0.296 | 0.40 |
| DFFHQNx2_ASAP7_75t_R | fall | 40 | 92.16 | 1.198 | 0.458 | 0.769 | 0.161 | 0.000 | 0.161 | 0.21 |
| DFFHQNx2_ASAP7_75t_R | fall | 320 | 11.52 | 1.226 | 0.518 | 0.736 | 0.296 | -0.001 | 0.297 | 0.40 |
| DFFHQNx2_ASAP7_75t_R | fall | 320 | 92.16 | 1.249 | 0.518 | 0.759 | 0.160 | -0.001 | 0.161 | 0.21 |
| DFFLQNx1_ASAP7_75t_R | fall | 5 | 0.72 | 1.217 | 0.700 | 0.546 | 0.176 | 0.002 | 0.175 | 0.32 |
| DFFLQNx1_ASAP7_75t_R | fall | 5 | 11.52 | 1.238 | 0.700 | 0.567 | 0.155 | -0.000 | 0.155 | 0.27 |
| DFFLQNx1_ASAP7_75t_R | fall | 40 | 0.72 | 1.197 | 0.681 | 0.546 | 0.177 | 0.002 | 0.175 | 0.32 |
| DFFLQNx1_ASAP7_75t_R | fall | 40 | 11.52 | 1.218 | 0.681 | 0.567 | 0.154 | -0.000 | 0.155 | 0.27 |
| DFFLQNx1_ASAP7_75t_R | fall | 320 | 0.72 | 1.279 | 0.750 | 0.560 | 0.198 | 0.027 | 0.171 | 0.31 |
| DFFLQNx1_ASAP7_75t_R | fall | 320 | 11.52 | 1.299 | 0.750 | 0.580 | 0.181 | 0.025 | 0.156 | 0.27 |

| output edge | events | median arc 10-90 / full | median E_load 10-90 / full |
|---|---|---|---|
| rise | 98 | 0.51 | 0.800 |
| fall | 98 | 0.34 | no load share (0 on a fall) |

Clock-only and hidden-power events keep the full window in both runs; they differ by at most 0 fJ between the two files.
