# Constraints against the kit

Made by `pewter-arcs report-constraints build/lib/pewter_asap7_R_tt_sample.lib --flavour R --corner tt --output reports/constraints_vs_kit.md` at commit a39c0be. Each written value against the kit's table
entry at the same index point, in ps (ours less the kit's). signoff compares
constraints only roughly; the exact bound of ours is held by its own tests.

| table kind | tables | points | median of abs(error) | worst error | worst point |
|---|---|---|---|---|---|
| hold fall | 2 | 98 | 1.71 ps | -4.33 ps | DHLx1_ASAP7_75t_R D at 160, 5 ps (kit -23.97) |
| hold rise | 3 | 147 | 4.57 ps | -48.22 ps | ICGx1_ASAP7_75t_R ENA when !SE at 320, 320 ps (kit -71.42) |
| min_pulse_width fall | 2 | 14 | 2.64 ps | -112.30 ps | DFFHQNx2_ASAP7_75t_R CLK when D at 320 ps (kit 321.05) |
| min_pulse_width rise | 4 | 28 | 6.69 ps | -120.85 ps | ICGx1_ASAP7_75t_R CLK when ENA + SE at 320 ps (kit 321.05) |
| setup fall | 3 | 147 | 1.41 ps | -10.44 ps | ICGx1_ASAP7_75t_R ENA when !SE at 10, 320 ps (kit 39.62) |
| setup rise | 6 | 294 | 2.41 ps | +14.21 ps | ICGx1_ASAP7_75t_R ENA when !SE at 320, 320 ps (kit 118.56) |
