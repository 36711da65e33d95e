# Integration windows on DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R

The library integrates every event over its full window, from the start of the input ramp to
the end of its settling interval. The 10 to 90% window, an option of the characterisation
(`--window 10-90`), integrates a switching event only between the output's 10% and 90%
crossings, taken in time order. The load then takes (0.9 - 0.1) C VDD² of a rising output and
nothing of a falling one, and the clock-only energy taken off the arc is integrated over the
same interval, measured from the clock's 50% crossing. Energies are in fJ, and "arc" is the
method A entry of the table: E_cell less E_clock, plus in the full window the toggle's excess at
the next clock edge, which flows outside the 10 to 90% window. That window also leaves out what
flows before the output moves, such as the clock buffers and the master latch.

Made by `pewter-arcs report-window --full build/data/DFFHQNx2_ASAP7_75t_R_tt_events.csv build/data/DFFLQNx1_ASAP7_75t_R_tt_events.csv build/data/DHLx1_ASAP7_75t_R_tt_events.csv --windowed build/data/DFFHQNx2_ASAP7_75t_R_tt_10_90_events.csv build/data/DFFLQNx1_ASAP7_75t_R_tt_10_90_events.csv build/data/DHLx1_ASAP7_75t_R_tt_10_90_events.csv --output reports/energy_window.md` at commit 5d2429f.

| cell | related pin | output edge | slew ps | load fF | E_cell full | E_clock full | arc full | E_cell 10-90 | E_clock 10-90 | arc 10-90 | arc 10-90 / full |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.141 | 0.489 | 0.657 | 0.351 | -0.008 | 0.359 | 0.55 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 5 | 92.16 | 1.180 | 0.489 | 0.697 | 0.169 | -0.001 | 0.170 | 0.24 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 1.117 | 0.466 | 0.656 | 0.343 | -0.008 | 0.351 | 0.53 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 40 | 92.16 | 1.157 | 0.466 | 0.695 | 0.170 | -0.001 | 0.171 | 0.25 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.192 | 0.526 | 0.670 | 0.353 | -0.008 | 0.361 | 0.54 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 320 | 92.16 | 1.231 | 0.526 | 0.709 | 0.170 | -0.002 | 0.172 | 0.24 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 1.179 | 0.714 | 0.470 | 0.291 | 0.007 | 0.284 | 0.61 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.204 | 0.714 | 0.494 | 0.202 | 0.000 | 0.202 | 0.41 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 1.157 | 0.693 | 0.469 | 0.292 | 0.007 | 0.284 | 0.61 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 1.182 | 0.693 | 0.494 | 0.202 | 0.000 | 0.202 | 0.41 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 1.218 | 0.761 | 0.460 | 0.319 | 0.034 | 0.285 | 0.62 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.237 | 0.761 | 0.480 | 0.233 | 0.027 | 0.206 | 0.43 |
| DHLx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 0.850 | 0.369 | 0.508 | 0.285 | 0.000 | 0.285 | 0.56 |
| DHLx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 0.869 | 0.369 | 0.527 | 0.159 | 0.000 | 0.159 | 0.30 |
| DHLx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.832 | 0.347 | 0.512 | 0.285 | 0.000 | 0.284 | 0.55 |
| DHLx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 0.850 | 0.347 | 0.530 | 0.156 | 0.000 | 0.156 | 0.29 |
| DHLx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 0.911 | 0.415 | 0.523 | 0.289 | 0.018 | 0.271 | 0.52 |
| DHLx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 0.935 | 0.415 | 0.546 | 0.158 | 0.001 | 0.157 | 0.29 |
| DHLx1_ASAP7_75t_R | D | rise | 5 | 0.72 | 0.487 | none | 0.514 | 0.281 | none | 0.281 | 0.55 |
| DHLx1_ASAP7_75t_R | D | rise | 5 | 11.52 | 0.509 | none | 0.536 | 0.160 | none | 0.160 | 0.30 |
| DHLx1_ASAP7_75t_R | D | rise | 40 | 0.72 | 0.475 | none | 0.502 | 0.285 | none | 0.285 | 0.57 |
| DHLx1_ASAP7_75t_R | D | rise | 40 | 11.52 | 0.498 | none | 0.525 | 0.155 | none | 0.155 | 0.29 |
| DHLx1_ASAP7_75t_R | D | rise | 320 | 0.72 | 0.544 | none | 0.571 | 0.309 | none | 0.309 | 0.54 |
| DHLx1_ASAP7_75t_R | D | rise | 320 | 11.52 | 0.560 | none | 0.587 | 0.178 | none | 0.178 | 0.30 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.203 | 0.482 | 0.751 | 0.297 | 0.001 | 0.296 | 0.39 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 5 | 92.16 | 1.223 | 0.482 | 0.770 | 0.161 | 0.000 | 0.161 | 0.21 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.178 | 0.458 | 0.750 | 0.297 | 0.001 | 0.296 | 0.40 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 40 | 92.16 | 1.198 | 0.458 | 0.769 | 0.161 | 0.000 | 0.161 | 0.21 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.226 | 0.518 | 0.736 | 0.296 | -0.001 | 0.297 | 0.40 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 320 | 92.16 | 1.249 | 0.518 | 0.759 | 0.160 | -0.001 | 0.161 | 0.21 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.217 | 0.700 | 0.546 | 0.176 | 0.002 | 0.175 | 0.32 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.238 | 0.700 | 0.567 | 0.155 | -0.000 | 0.155 | 0.27 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 1.197 | 0.681 | 0.546 | 0.177 | 0.002 | 0.175 | 0.32 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.218 | 0.681 | 0.567 | 0.154 | -0.000 | 0.155 | 0.27 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.279 | 0.750 | 0.560 | 0.198 | 0.027 | 0.171 | 0.31 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.299 | 0.750 | 0.580 | 0.181 | 0.025 | 0.156 | 0.27 |
| DHLx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 0.931 | 0.339 | 0.597 | 0.218 | 0.009 | 0.210 | 0.35 |
| DHLx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 0.959 | 0.339 | 0.624 | 0.124 | -0.000 | 0.124 | 0.20 |
| DHLx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 0.903 | 0.317 | 0.590 | 0.219 | 0.009 | 0.209 | 0.36 |
| DHLx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 0.931 | 0.317 | 0.618 | 0.124 | 0.000 | 0.124 | 0.20 |
| DHLx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 0.960 | 0.386 | 0.578 | 0.257 | 0.014 | 0.243 | 0.42 |
| DHLx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 0.986 | 0.386 | 0.604 | 0.133 | -0.002 | 0.135 | 0.22 |
| DHLx1_ASAP7_75t_R | D | fall | 5 | 0.72 | 0.724 | none | 0.728 | 0.212 | none | 0.212 | 0.29 |
| DHLx1_ASAP7_75t_R | D | fall | 5 | 11.52 | 0.752 | none | 0.756 | 0.124 | none | 0.124 | 0.16 |
| DHLx1_ASAP7_75t_R | D | fall | 40 | 0.72 | 0.714 | none | 0.718 | 0.214 | none | 0.214 | 0.30 |
| DHLx1_ASAP7_75t_R | D | fall | 40 | 11.52 | 0.742 | none | 0.746 | 0.124 | none | 0.124 | 0.17 |
| DHLx1_ASAP7_75t_R | D | fall | 320 | 0.72 | 0.798 | none | 0.802 | 0.236 | none | 0.236 | 0.29 |
| DHLx1_ASAP7_75t_R | D | fall | 320 | 11.52 | 0.816 | none | 0.820 | 0.181 | none | 0.181 | 0.22 |

| output edge | events | median arc 10-90 / full | median E_load 10-90 / full |
|---|---|---|---|
| rise | 196 | 0.47 | 0.800 |
| fall | 196 | 0.32 | no load share (0 on a fall) |

Clock-only and hidden-power events keep the full window in both runs; they differ by at most 0 fJ between the two files.
