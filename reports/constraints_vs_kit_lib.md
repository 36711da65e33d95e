# Constraints against the kit

Made by `pewter-arcs report-constraints build/lib/pewter_asap7_R_tt.lib --flavour R --corner tt --output reports/constraints_vs_kit_lib.md` at commit fe92ed4. Each written value against the kit's table
entry at the same index point, in ps (ours less the kit's). signoff compares
constraints only roughly; the exact bound of ours is held by its own tests.

| table kind | tables | points | median of abs(error) | worst error | worst point |
|---|---|---|---|---|---|
| hold fall | 15 | 735 | 2.58 ps | +11.11 ps | SDFHx1_ASAP7_75t_R D when !SE * !SI at 80, 320 ps (kit 24.40) |
| hold rise | 15 | 735 | 3.12 ps | -49.02 ps | ICGx1_ASAP7_75t_R SE when !ENA at 320, 320 ps (kit -74.23) |
| min_pulse_width fall | 13 | 91 | 3.55 ps | -120.98 ps | DFFASRHQNx1_ASAP7_75t_R RESETN when CLK * SETN at 320 ps (kit 321.05) |
| min_pulse_width rise | 10 | 70 | 4.32 ps | -116.11 ps | DHLx1_ASAP7_75t_R CLK when D at 320 ps (kit 321.05) |
| non_seq_hold rise | 10 | 490 | 3.01 ps | -17.03 ps | DFFASRHQNx1_ASAP7_75t_R RESETN when CLK * !D at 320, 320 ps (kit 5.64) |
| non_seq_setup rise | 10 | 490 | 4.06 ps | -22.72 ps | DFFASRHQNx1_ASAP7_75t_R RESETN when CLK * D at 5, 320 ps (kit 11.52) |
| recovery rise | 4 | 196 | 2.10 ps | -11.58 ps | DFFASRHQNx1_ASAP7_75t_R SETN at 20, 320 ps (kit -50.75) |
| removal rise | 4 | 196 | 4.00 ps | -13.74 ps | DFFASRHQNx1_ASAP7_75t_R RESETN at 320, 80 ps (kit 70.71) |
| setup fall | 15 | 735 | 1.66 ps | -11.50 ps | SDFHx1_ASAP7_75t_R D when !SE * !SI at 80, 320 ps (kit -13.78) |
| setup rise | 15 | 735 | 2.24 ps | +14.21 ps | ICGx1_ASAP7_75t_R ENA when !SE at 320, 320 ps (kit 118.56) |
