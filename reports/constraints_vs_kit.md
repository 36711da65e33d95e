# Constraints against the kit

Made by `pewter-arcs report-constraints build/lib/pewter_asap7_R_tt_sample.lib --flavour R --corner tt --output reports/constraints_vs_kit.md` at commit 7405668. Each written value against the kit's table
entry at the same index point, in ps (ours less the kit's). signoff compares
constraints only roughly; the exact bound of ours is held by its own tests.

| table kind | tables | points | median of abs(error) | worst error | worst point |
|---|---|---|---|---|---|
| hold fall | 3 | 27 | 1.85 ps | +6.25 ps | DFFHQNx2_ASAP7_75t_R D at 40, 320 ps (kit 44.34) |
| hold rise | 3 | 27 | 2.87 ps | -10.74 ps | DHLx1_ASAP7_75t_R D at 320, 5 ps (kit -22.39) |
| min_pulse_width fall | 4 | 12 | 1.61 ps | -112.56 ps | DFFHQNx2_ASAP7_75t_R CLK when D at 320 ps (kit 321.05) |
| min_pulse_width rise | 6 | 18 | 2.99 ps | -116.07 ps | DHLx1_ASAP7_75t_R CLK when D at 320 ps (kit 321.05) |
| setup fall | 3 | 27 | 1.29 ps | -7.93 ps | DFFHQNx2_ASAP7_75t_R D at 5, 320 ps (kit -38.89) |
| setup rise | 3 | 27 | 1.76 ps | -7.95 ps | DFFHQNx2_ASAP7_75t_R D at 5, 320 ps (kit -3.38) |
