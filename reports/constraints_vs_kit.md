# Constraints against the kit

Made by `pewter-arcs report-constraints build/lib/pewter_asap7_R_tt_sample.lib --flavour R --corner tt --output reports/constraints_vs_kit.md` at commit da76fb6. Each written value against the kit's table
entry at the same index point, in ps (ours less the kit's). signoff compares
constraints only roughly; the exact bound of ours is held by its own tests.

| table kind | tables | points | median of abs(error) | worst error | worst point |
|---|---|---|---|---|---|
| hold fall | 3 | 147 | 1.87 ps | -6.29 ps | SDFHx1_ASAP7_75t_R SE when D * !SI at 320, 20 ps (kit -73.11) |
| hold rise | 2 | 98 | 3.29 ps | -11.49 ps | DHLx1_ASAP7_75t_R D at 320, 20 ps (kit -16.81) |
| min_pulse_width fall | 2 | 14 | 2.64 ps | -112.30 ps | DFFHQNx2_ASAP7_75t_R CLK when D at 320 ps (kit 321.05) |
| min_pulse_width rise | 3 | 21 | 3.13 ps | -115.92 ps | DHLx1_ASAP7_75t_R CLK when D at 320 ps (kit 321.05) |
| setup fall | 2 | 98 | 1.36 ps | -8.50 ps | DFFHQNx2_ASAP7_75t_R D at 20, 320 ps (kit -34.98) |
| setup rise | 5 | 245 | 1.98 ps | -7.95 ps | DFFHQNx2_ASAP7_75t_R D at 5, 320 ps (kit -3.38) |
