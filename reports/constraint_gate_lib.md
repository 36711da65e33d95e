# Constraint gate

Made by `pewter-arcs check constraints build/lib/pewter_asap7_R_tt.lib --flavour R --corner tt --report reports/constraint_gate_lib.md` at commit ab16297, on `pewter_asap7_R_tt.lib`. Each point is a direct search (whole runs, its own reference probe, a 10 ps bracket, 0.25 ps) at a point the table never saw; the written value is the table's bilinear value there. The bound is 5% or 2 ps of the direct value, whichever is larger.

| table | constrained-pin slew, ps | related-pin slew, ps | written, ps | direct, ps | error, ps | bound, ps | verdict |
|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R hold D fall | 56.57 | 97.98 | 25.953 | 26.007 | -0.054 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 5.25 | 316 | 55.131 | 55.241 | -0.110 | 2.762 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 312 | 5.25 | -8.821 | -8.883 | +0.062 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 56.57 | 56.57 | -4.432 | -4.671 | +0.239 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 5.25 | 312 | 15.239 | 15.309 | -0.070 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 312 | 5.25 | -26.662 | -26.885 | +0.223 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 48.340 | 48.037 | +0.303 | 2.402 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 204.253 | 204.141 | +0.112 | 10.207 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 56.57 | 46.963 | 46.851 | +0.112 | 2.343 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 203.796 | 203.684 | +0.112 | 10.184 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 48.99 | 44.180 | 43.877 | +0.303 | 2.194 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.206 | 201.903 | +0.303 | 10.095 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 69.28 | 61.674 | 61.370 | +0.303 | 3.069 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 205.662 | 205.674 | -0.013 | 10.284 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 56.57 | 97.98 | -10.237 | -10.299 | +0.063 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 5.25 | 316 | -46.261 | -46.448 | +0.188 | 2.322 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 316 | 5.25 | 42.550 | 42.452 | +0.098 | 2.123 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 56.57 | 56.57 | 10.782 | 10.664 | +0.119 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 5.25 | 312 | -10.940 | -11.226 | +0.287 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 312 | 5.25 | 40.719 | 40.622 | +0.097 | 2.031 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -4.147 | -4.248 | +0.101 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 21.020 | 20.906 | +0.114 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -29.188 | -29.467 | +0.279 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 28.309 | 28.338 | -0.030 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 63.493 | 63.398 | +0.095 | 3.170 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 312 | 5.25 | -12.493 | -12.918 | +0.426 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 55.860 | 55.113 | +0.747 | 2.756 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 209.904 | 209.916 | -0.013 | 10.496 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 48.99 | 47.740 | 47.436 | +0.303 | 2.372 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 206.518 | 206.405 | +0.113 | 10.320 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.052 | 46.940 | +0.113 | 2.347 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.115 | 202.128 | -0.013 | 10.106 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 46.654 | 46.541 | +0.113 | 2.327 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 202.449 | 202.336 | +0.113 | 10.117 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 9.519 | 9.392 | +0.126 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 5.25 | 316 | -18.559 | -18.539 | -0.019 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 312 | 5.25 | 42.749 | 42.776 | -0.027 | 2.139 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -19.617 | -19.882 | +0.265 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -59.171 | -59.234 | +0.062 | 2.962 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 312 | 5.25 | 31.772 | 31.851 | -0.079 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -11.242 | -11.328 | +0.086 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 10.208 | 10.248 | -0.040 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -40.078 | -40.186 | +0.107 | 2.009 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 16.805 | 16.889 | -0.084 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 51.092 | 51.121 | -0.029 | 2.556 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 316 | 5.25 | -32.376 | -32.716 | +0.340 | 2.000 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.285 | 47.173 | +0.112 | 2.359 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.311 | 202.198 | +0.113 | 10.110 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 44.299 | 44.187 | +0.113 | 2.209 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 200.237 | 200.125 | +0.112 | 10.006 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 17.944 | 17.489 | +0.455 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 5.25 | 316 | 23.456 | 23.528 | -0.072 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 312 | 5.25 | 52.237 | 52.444 | -0.207 | 2.622 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -12.982 | -13.178 | +0.196 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -46.667 | -46.621 | -0.046 | 2.331 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 316 | 5.25 | 40.461 | 40.369 | +0.092 | 2.018 | pass |

Slews that refinement added to each table, beyond the header's template:

| table | constrained-pin slews added, ps | related-pin slews added, ps |
|---|---|---|
| DFFHQNx2_ASAP7_75t_R hold D fall | none | 120, 240 |
| DFFHQNx2_ASAP7_75t_R hold D rise | none | none |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 | none | none |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 | none | none |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 | none | 60 |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 | none | 60, 120 |
| DFFHQNx2_ASAP7_75t_R setup D fall | 240 | 120, 240 |
| DFFHQNx2_ASAP7_75t_R setup D rise | none | none |
| DFFLQNx1_ASAP7_75t_R hold D fall | none | none |
| DFFLQNx1_ASAP7_75t_R hold D rise | none | 120, 240 |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 | none | none |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 | none | 60 |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 | none | none |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 | none | none |
| DFFLQNx1_ASAP7_75t_R setup D fall | none | 240 |
| DFFLQNx1_ASAP7_75t_R setup D rise | none | 120, 240 |
| DHLx1_ASAP7_75t_R hold D fall | none | none |
| DHLx1_ASAP7_75t_R hold D rise | 240 | 120, 240 |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 | none | none |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 | none | none |
| DHLx1_ASAP7_75t_R setup D fall | none | 240 |
| DHLx1_ASAP7_75t_R setup D rise | 240 | 120, 240 |
