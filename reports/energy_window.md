# Integration windows on DFFHQNx2_ASAP7_75t_R

The library integrates every event over its full window, from the start of the input ramp to
the end of its settling interval. The 10 to 90% window, an option of the characterisation
(`--window 10-90`), integrates a switching event only between the output's 10% and 90%
crossings, taken in time order. The load then takes (0.9 - 0.1) C VDD² of a rising output and
nothing of a falling one, and the clock-only energy taken off the arc is integrated over the
same interval, measured from the clock's 50% crossing. Energies are in fJ, and "arc" is
E_cell less E_clock, the method A entry of the table. The 10 to 90% window leaves out what flows
before the output moves, such as the clock buffers and the master latch.

Made by `pewter-arcs report-window --full build/data/DFFHQNx2_ASAP7_75t_R_tt_events.csv --windowed build/data/DFFHQNx2_ASAP7_75t_R_tt_10_90_events.csv --output reports/energy_window.md` at commit c37fe5c.

| cell | output edge | slew ps | load fF | E_cell full | E_clock full | arc full | E_cell 10-90 | E_clock 10-90 | arc 10-90 | arc 10-90 / full |
|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | rise | 5 | 1.44 | 1.136 | 0.492 | 0.644 | 0.307 | -0.005 | 0.312 | 0.49 |
| DFFHQNx2_ASAP7_75t_R | rise | 5 | 11.52 | 1.157 | 0.492 | 0.664 | 0.333 | -0.007 | 0.339 | 0.51 |
| DFFHQNx2_ASAP7_75t_R | rise | 5 | 92.16 | 1.164 | 0.492 | 0.672 | 0.153 | -0.001 | 0.153 | 0.23 |
| DFFHQNx2_ASAP7_75t_R | rise | 40 | 1.44 | 1.112 | 0.470 | 0.642 | 0.307 | -0.005 | 0.312 | 0.49 |
| DFFHQNx2_ASAP7_75t_R | rise | 40 | 11.52 | 1.132 | 0.470 | 0.663 | 0.333 | -0.007 | 0.340 | 0.51 |
| DFFHQNx2_ASAP7_75t_R | rise | 40 | 92.16 | 1.141 | 0.470 | 0.672 | 0.153 | -0.001 | 0.154 | 0.23 |
| DFFHQNx2_ASAP7_75t_R | rise | 320 | 1.44 | 1.177 | 0.527 | 0.649 | 0.310 | -0.002 | 0.312 | 0.48 |
| DFFHQNx2_ASAP7_75t_R | rise | 320 | 11.52 | 1.198 | 0.527 | 0.671 | 0.332 | -0.007 | 0.339 | 0.51 |
| DFFHQNx2_ASAP7_75t_R | rise | 320 | 92.16 | 1.216 | 0.527 | 0.689 | 0.153 | -0.002 | 0.155 | 0.23 |
| DFFHQNx2_ASAP7_75t_R | fall | 5 | 1.44 | 1.198 | 0.485 | 0.713 | 0.253 | 0.001 | 0.252 | 0.35 |
| DFFHQNx2_ASAP7_75t_R | fall | 5 | 11.52 | 1.205 | 0.485 | 0.721 | 0.297 | 0.001 | 0.297 | 0.41 |
| DFFHQNx2_ASAP7_75t_R | fall | 5 | 92.16 | 1.227 | 0.485 | 0.742 | 0.163 | 0.000 | 0.163 | 0.22 |
| DFFHQNx2_ASAP7_75t_R | fall | 40 | 1.44 | 1.174 | 0.461 | 0.713 | 0.253 | 0.001 | 0.252 | 0.35 |
| DFFHQNx2_ASAP7_75t_R | fall | 40 | 11.52 | 1.179 | 0.461 | 0.718 | 0.298 | 0.001 | 0.297 | 0.41 |
| DFFHQNx2_ASAP7_75t_R | fall | 40 | 92.16 | 1.201 | 0.461 | 0.740 | 0.163 | 0.000 | 0.163 | 0.22 |
| DFFHQNx2_ASAP7_75t_R | fall | 320 | 1.44 | 1.224 | 0.520 | 0.704 | 0.253 | 0.003 | 0.250 | 0.35 |
| DFFHQNx2_ASAP7_75t_R | fall | 320 | 11.52 | 1.228 | 0.520 | 0.708 | 0.297 | -0.000 | 0.297 | 0.42 |
| DFFHQNx2_ASAP7_75t_R | fall | 320 | 92.16 | 1.252 | 0.520 | 0.732 | 0.162 | -0.001 | 0.163 | 0.22 |

| output edge | events | median arc 10-90 / full | median E_load 10-90 / full |
|---|---|---|---|
| rise | 49 | 0.49 | 0.800 |
| fall | 49 | 0.35 | no load share (0 on a fall) |

Clock-only and hidden-power events keep the full window in both runs; they differ by at most 0 fJ between the two files.
