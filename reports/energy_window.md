# Integration windows on DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R, ICGx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R

The library integrates every event over its full window, from the start of the input ramp to
the end of its settling interval. The 10 to 90% window, an option of the characterisation
(`--window 10-90`), integrates a switching event only between the output's 10% and 90%
crossings, taken in time order. The load then takes (0.9 - 0.1) C VDD² of a rising output and
nothing of a falling one, and the clock-only energy taken off the arc is integrated over the
same interval, measured from the clock's 50% crossing. Energies are in fJ, and "arc" is the
method A entry of the table: E_cell less E_clock, plus in the full window the toggle's excess at
the next clock edge, which flows outside the 10 to 90% window. That window also leaves out what
flows before the output moves, such as the clock buffers and the master latch.

Made by `pewter-arcs report-window --full build/data/DFFHQNx2_ASAP7_75t_R_tt_events.csv build/data/DFFLQNx1_ASAP7_75t_R_tt_events.csv build/data/DHLx1_ASAP7_75t_R_tt_events.csv build/data/SDFHx1_ASAP7_75t_R_tt_events.csv build/data/ICGx1_ASAP7_75t_R_tt_events.csv --windowed build/data/DFFHQNx2_ASAP7_75t_R_tt_10_90_events.csv build/data/DFFLQNx1_ASAP7_75t_R_tt_10_90_events.csv build/data/DHLx1_ASAP7_75t_R_tt_10_90_events.csv build/data/SDFHx1_ASAP7_75t_R_tt_10_90_events.csv build/data/ICGx1_ASAP7_75t_R_tt_10_90_events.csv --output reports/energy_window.md` at commit a39c0be.

| cell | related pin | output edge | slew ps | load fF | E_cell full | E_clock full | arc full | E_cell 10-90 | E_clock 10-90 | arc 10-90 | arc 10-90 / full |
|---|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.152 | 0.490 | 0.668 | 0.344 | -0.007 | 0.352 | 0.53 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 5 | 92.16 | 1.178 | 0.490 | 0.694 | 0.163 | -0.001 | 0.164 | 0.24 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 1.127 | 0.467 | 0.666 | 0.348 | -0.007 | 0.355 | 0.53 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 40 | 92.16 | 1.154 | 0.467 | 0.693 | 0.164 | -0.001 | 0.165 | 0.24 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.198 | 0.525 | 0.677 | 0.348 | -0.008 | 0.356 | 0.53 |
| DFFHQNx2_ASAP7_75t_R | CLK | rise | 320 | 92.16 | 1.229 | 0.525 | 0.707 | 0.165 | -0.002 | 0.167 | 0.24 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 1.179 | 0.714 | 0.470 | 0.291 | 0.007 | 0.285 | 0.61 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.207 | 0.714 | 0.497 | 0.197 | 0.001 | 0.196 | 0.39 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 1.158 | 0.693 | 0.469 | 0.292 | 0.007 | 0.284 | 0.61 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 1.185 | 0.693 | 0.496 | 0.197 | 0.001 | 0.196 | 0.39 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 1.218 | 0.763 | 0.458 | 0.318 | 0.034 | 0.284 | 0.62 |
| DFFLQNx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.241 | 0.763 | 0.482 | 0.225 | 0.028 | 0.197 | 0.41 |
| DHLx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 0.850 | 0.370 | 0.508 | 0.285 | 0.000 | 0.285 | 0.56 |
| DHLx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 0.873 | 0.370 | 0.531 | 0.155 | 0.000 | 0.155 | 0.29 |
| DHLx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.832 | 0.347 | 0.512 | 0.284 | 0.000 | 0.284 | 0.55 |
| DHLx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 0.855 | 0.347 | 0.535 | 0.155 | 0.000 | 0.154 | 0.29 |
| DHLx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 0.911 | 0.416 | 0.522 | 0.288 | 0.018 | 0.270 | 0.52 |
| DHLx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 0.936 | 0.416 | 0.547 | 0.151 | 0.001 | 0.149 | 0.27 |
| DHLx1_ASAP7_75t_R | D | rise | 5 | 0.72 | 0.489 | none | 0.516 | 0.281 | none | 0.281 | 0.54 |
| DHLx1_ASAP7_75t_R | D | rise | 5 | 11.52 | 0.514 | none | 0.541 | 0.153 | none | 0.153 | 0.28 |
| DHLx1_ASAP7_75t_R | D | rise | 40 | 0.72 | 0.477 | none | 0.505 | 0.285 | none | 0.285 | 0.57 |
| DHLx1_ASAP7_75t_R | D | rise | 40 | 11.52 | 0.504 | none | 0.531 | 0.155 | none | 0.155 | 0.29 |
| DHLx1_ASAP7_75t_R | D | rise | 320 | 0.72 | 0.544 | none | 0.571 | 0.308 | none | 0.308 | 0.54 |
| DHLx1_ASAP7_75t_R | D | rise | 320 | 11.52 | 0.562 | none | 0.589 | 0.173 | none | 0.173 | 0.29 |
| ICGx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 0.103 | none | 0.103 | 0.141 | none | 0.141 | 1.37 |
| ICGx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 0.089 | none | 0.089 | 0.138 | none | 0.138 | 1.56 |
| ICGx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 0.103 | none | 0.103 | 0.141 | none | 0.141 | 1.37 |
| ICGx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 0.117 | none | 0.117 | 0.155 | none | 0.155 | 1.32 |
| ICGx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 0.103 | none | 0.103 | 0.148 | none | 0.148 | 1.43 |
| ICGx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 0.117 | none | 0.117 | 0.157 | none | 0.157 | 1.34 |
| ICGx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.056 | none | 0.056 | 0.141 | none | 0.141 | 2.54 |
| ICGx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.042 | none | 0.042 | 0.139 | none | 0.139 | 3.32 |
| ICGx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.056 | none | 0.056 | 0.141 | none | 0.141 | 2.51 |
| ICGx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 0.081 | none | 0.081 | 0.172 | none | 0.172 | 2.12 |
| ICGx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 0.067 | none | 0.067 | 0.161 | none | 0.161 | 2.42 |
| ICGx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 0.080 | none | 0.080 | 0.171 | none | 0.171 | 2.13 |
| ICGx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 0.382 | none | 0.382 | 0.220 | none | 0.220 | 0.58 |
| ICGx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 0.374 | none | 0.374 | 0.220 | none | 0.220 | 0.59 |
| ICGx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 0.383 | none | 0.383 | 0.221 | none | 0.221 | 0.58 |
| ICGx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 0.405 | none | 0.405 | 0.179 | none | 0.179 | 0.44 |
| ICGx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 0.397 | none | 0.397 | 0.173 | none | 0.173 | 0.44 |
| ICGx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 0.405 | none | 0.405 | 0.178 | none | 0.178 | 0.44 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 1.007 | 0.515 | 0.496 | 0.274 | -0.004 | 0.278 | 0.56 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 1.006 | 0.516 | 0.497 | 0.274 | -0.004 | 0.277 | 0.56 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 1.001 | 0.507 | 0.498 | 0.277 | -0.004 | 0.280 | 0.56 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 0.72 | 1.000 | 0.515 | 0.492 | 0.276 | -0.004 | 0.279 | 0.57 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.032 | 0.515 | 0.521 | 0.187 | -0.004 | 0.192 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.031 | 0.516 | 0.522 | 0.187 | -0.004 | 0.191 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.026 | 0.507 | 0.523 | 0.187 | -0.005 | 0.191 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 5 | 11.52 | 1.025 | 0.515 | 0.516 | 0.188 | -0.004 | 0.192 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.981 | 0.491 | 0.495 | 0.275 | -0.003 | 0.278 | 0.56 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.980 | 0.491 | 0.496 | 0.274 | -0.003 | 0.277 | 0.56 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.975 | 0.483 | 0.497 | 0.277 | -0.003 | 0.280 | 0.56 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 0.72 | 0.974 | 0.491 | 0.490 | 0.276 | -0.003 | 0.279 | 0.57 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 1.007 | 0.491 | 0.520 | 0.186 | -0.004 | 0.190 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 1.004 | 0.491 | 0.520 | 0.186 | -0.004 | 0.191 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 1.001 | 0.483 | 0.522 | 0.187 | -0.004 | 0.191 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 40 | 11.52 | 0.999 | 0.491 | 0.514 | 0.187 | -0.004 | 0.191 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 1.049 | 0.546 | 0.507 | 0.279 | 0.004 | 0.275 | 0.54 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 1.046 | 0.546 | 0.506 | 0.279 | 0.004 | 0.275 | 0.54 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 1.044 | 0.539 | 0.508 | 0.281 | 0.004 | 0.277 | 0.54 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 0.72 | 1.040 | 0.546 | 0.498 | 0.281 | 0.004 | 0.276 | 0.55 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.075 | 0.546 | 0.532 | 0.186 | -0.006 | 0.191 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.071 | 0.546 | 0.531 | 0.185 | -0.006 | 0.191 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.069 | 0.539 | 0.534 | 0.187 | -0.006 | 0.192 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | rise | 320 | 11.52 | 1.064 | 0.546 | 0.523 | 0.186 | -0.006 | 0.192 | 0.37 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.203 | 0.482 | 0.751 | 0.297 | 0.001 | 0.297 | 0.40 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 5 | 92.16 | 1.224 | 0.482 | 0.771 | 0.162 | 0.000 | 0.161 | 0.21 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.178 | 0.458 | 0.750 | 0.297 | 0.001 | 0.296 | 0.39 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 40 | 92.16 | 1.199 | 0.458 | 0.770 | 0.162 | 0.000 | 0.161 | 0.21 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.226 | 0.517 | 0.736 | 0.296 | -0.000 | 0.297 | 0.40 |
| DFFHQNx2_ASAP7_75t_R | CLK | fall | 320 | 92.16 | 1.249 | 0.517 | 0.758 | 0.161 | -0.001 | 0.162 | 0.21 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.218 | 0.701 | 0.547 | 0.176 | 0.002 | 0.175 | 0.32 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.238 | 0.701 | 0.567 | 0.155 | -0.000 | 0.155 | 0.27 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 1.198 | 0.681 | 0.546 | 0.177 | 0.002 | 0.175 | 0.32 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.218 | 0.681 | 0.567 | 0.155 | -0.000 | 0.155 | 0.27 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.280 | 0.750 | 0.561 | 0.198 | 0.027 | 0.171 | 0.30 |
| DFFLQNx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.300 | 0.750 | 0.580 | 0.181 | 0.026 | 0.155 | 0.27 |
| DHLx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 0.931 | 0.339 | 0.597 | 0.218 | 0.008 | 0.210 | 0.35 |
| DHLx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 0.959 | 0.339 | 0.624 | 0.124 | 0.000 | 0.124 | 0.20 |
| DHLx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 0.904 | 0.318 | 0.590 | 0.219 | 0.009 | 0.209 | 0.35 |
| DHLx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 0.931 | 0.318 | 0.618 | 0.124 | 0.000 | 0.124 | 0.20 |
| DHLx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 0.960 | 0.385 | 0.578 | 0.256 | 0.014 | 0.242 | 0.42 |
| DHLx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 0.986 | 0.385 | 0.605 | 0.133 | -0.002 | 0.135 | 0.22 |
| DHLx1_ASAP7_75t_R | D | fall | 5 | 0.72 | 0.722 | none | 0.725 | 0.212 | none | 0.212 | 0.29 |
| DHLx1_ASAP7_75t_R | D | fall | 5 | 11.52 | 0.750 | none | 0.753 | 0.123 | none | 0.123 | 0.16 |
| DHLx1_ASAP7_75t_R | D | fall | 40 | 0.72 | 0.711 | none | 0.715 | 0.214 | none | 0.214 | 0.30 |
| DHLx1_ASAP7_75t_R | D | fall | 40 | 11.52 | 0.739 | none | 0.743 | 0.123 | none | 0.123 | 0.17 |
| DHLx1_ASAP7_75t_R | D | fall | 320 | 0.72 | 0.796 | none | 0.799 | 0.235 | none | 0.235 | 0.29 |
| DHLx1_ASAP7_75t_R | D | fall | 320 | 11.52 | 0.814 | none | 0.818 | 0.180 | none | 0.180 | 0.22 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.048 | none | 1.048 | 0.095 | none | 0.095 | 0.09 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.047 | none | 1.047 | 0.094 | none | 0.094 | 0.09 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.048 | none | 1.048 | 0.095 | none | 0.095 | 0.09 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.513 | none | 1.564 | 0.191 | none | 0.191 | 0.12 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.057 | none | 1.057 | 0.053 | none | 0.053 | 0.05 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.057 | none | 1.057 | 0.053 | none | 0.053 | 0.05 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.057 | none | 1.057 | 0.053 | none | 0.053 | 0.05 |
| ICGx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.524 | none | 1.574 | 0.440 | none | 0.440 | 0.28 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 1.003 | none | 1.003 | 0.224 | none | 0.224 | 0.22 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 1.003 | none | 1.003 | 0.223 | none | 0.223 | 0.22 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 1.003 | none | 1.003 | 0.224 | none | 0.224 | 0.22 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 1.480 | none | 1.532 | 0.314 | none | 0.314 | 0.20 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.025 | none | 1.025 | 0.064 | none | 0.064 | 0.06 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.024 | none | 1.024 | 0.064 | none | 0.064 | 0.06 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.025 | none | 1.025 | 0.064 | none | 0.064 | 0.06 |
| ICGx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 1.505 | none | 1.554 | 0.444 | none | 0.444 | 0.29 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.357 | none | 1.357 | 0.214 | none | 0.214 | 0.16 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.357 | none | 1.357 | 0.214 | none | 0.214 | 0.16 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.357 | none | 1.357 | 0.214 | none | 0.214 | 0.16 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.860 | none | 1.906 | 0.385 | none | 0.385 | 0.20 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.378 | none | 1.378 | 0.208 | none | 0.208 | 0.15 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.378 | none | 1.378 | 0.208 | none | 0.208 | 0.15 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.378 | none | 1.378 | 0.208 | none | 0.208 | 0.15 |
| ICGx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.883 | none | 1.930 | 0.566 | none | 0.566 | 0.29 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.006 | 0.491 | 0.544 | 0.196 | 0.001 | 0.195 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 1.005 | 0.491 | 0.544 | 0.195 | 0.001 | 0.194 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 0.997 | 0.491 | 0.536 | 0.192 | 0.001 | 0.191 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 0.72 | 0.997 | 0.485 | 0.542 | 0.192 | 0.000 | 0.192 | 0.35 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.027 | 0.491 | 0.566 | 0.159 | -0.000 | 0.159 | 0.28 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.026 | 0.491 | 0.565 | 0.159 | -0.000 | 0.159 | 0.28 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.019 | 0.491 | 0.558 | 0.159 | -0.000 | 0.159 | 0.29 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 5 | 11.52 | 1.019 | 0.485 | 0.564 | 0.159 | -0.000 | 0.159 | 0.28 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 0.978 | 0.466 | 0.542 | 0.196 | 0.002 | 0.195 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 0.977 | 0.465 | 0.541 | 0.195 | 0.002 | 0.194 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 0.970 | 0.465 | 0.534 | 0.193 | 0.002 | 0.191 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 0.72 | 0.970 | 0.460 | 0.540 | 0.193 | 0.001 | 0.192 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 0.999 | 0.466 | 0.564 | 0.159 | 0.000 | 0.159 | 0.28 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 0.998 | 0.465 | 0.562 | 0.159 | 0.000 | 0.159 | 0.28 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 0.992 | 0.465 | 0.557 | 0.159 | 0.000 | 0.159 | 0.29 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 40 | 11.52 | 0.992 | 0.460 | 0.562 | 0.159 | 0.000 | 0.159 | 0.28 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.025 | 0.524 | 0.529 | 0.201 | 0.007 | 0.194 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.024 | 0.524 | 0.528 | 0.200 | 0.007 | 0.193 | 0.37 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.020 | 0.524 | 0.525 | 0.198 | 0.007 | 0.191 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 0.72 | 1.020 | 0.519 | 0.530 | 0.198 | 0.006 | 0.192 | 0.36 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.044 | 0.524 | 0.548 | 0.157 | -0.002 | 0.159 | 0.29 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.043 | 0.524 | 0.546 | 0.157 | -0.002 | 0.159 | 0.29 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.040 | 0.524 | 0.544 | 0.157 | -0.002 | 0.160 | 0.29 |
| SDFHx1_ASAP7_75t_R | CLK | fall | 320 | 11.52 | 1.039 | 0.519 | 0.549 | 0.157 | -0.002 | 0.160 | 0.29 |

| output edge | events | median arc 10-90 / full | median E_load 10-90 / full |
|---|---|---|---|
| rise | 539 | 0.56 | 0.800 |
| fall | 588 | 0.26 | no load share (0 on a fall) |

Clock-only and hidden-power events keep the full window in both runs; they differ by at most 0 fJ between the two files.
