# Constraint gate

Made by `pewter-arcs check constraints build/lib/pewter_asap7_R_tt.lib --flavour R --corner tt --report reports/constraint_gate_lib.md` at commit a39c0be, on `pewter_asap7_R_tt.lib`. Each point is a direct search (whole runs, its own reference probe, a 10 ps bracket, 0.25 ps) at a point the table never saw; the written value is the table's bilinear value there. The bound is 5% or 2 ps of the direct value, whichever is larger. Every probe drives 0.413508 fF, the smallest input capacitance in the library. Pulse widths and still outputs are also searched at each cell's max_capacitance, and the direct value is the worse of the two, as in the table.

| table | constrained-pin slew, ps | related-pin slew, ps | written, ps | direct, ps | error, ps | bound, ps | verdict |
|---|---|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R hold D fall when RESETN=1 SETN=1 | 56.57 | 97.98 | 27.989 | 28.015 | -0.025 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R hold D fall when RESETN=1 SETN=1 | 5.25 | 316 | 58.831 | 58.861 | -0.030 | 2.943 | pass |
| DFFASRHQNx1_ASAP7_75t_R hold D fall when RESETN=1 SETN=1 | 312 | 5.25 | -5.118 | -5.078 | -0.040 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R hold D rise when RESETN=1 SETN=1 | 56.57 | 56.57 | -7.890 | -8.008 | +0.117 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R hold D rise when RESETN=1 SETN=1 | 5.25 | 312 | 13.469 | 13.217 | +0.252 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R hold D rise when RESETN=1 SETN=1 | 312 | 5.25 | -35.229 | -35.334 | +0.105 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise | 56.57 | 56.57 | 20.143 | 20.052 | +0.091 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise | 5.25 | 312 | 38.760 | 38.787 | -0.027 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise | 312 | 5.25 | 34.896 | 34.607 | +0.290 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=0 | 56.57 | 56.57 | 20.143 | 20.052 | +0.091 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=0 | 5.25 | 312 | 38.709 | 38.736 | -0.027 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=0 | 312 | 5.25 | 34.896 | 34.607 | +0.290 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=1 | 56.57 | 56.57 | 18.417 | 18.322 | +0.095 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=1 | 5.25 | 312 | 38.759 | 38.786 | -0.027 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=1 | 312 | 5.25 | 27.274 | 27.120 | +0.154 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=0 | 56.57 | 56.57 | -2.541 | -2.533 | -0.007 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=0 | 5.25 | 312 | 14.008 | 13.878 | +0.130 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=0 | 312 | 5.25 | -17.659 | -17.839 | +0.180 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=1 | 56.57 | 56.57 | -2.539 | -2.532 | -0.007 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=1 | 5.25 | 312 | 14.012 | 13.882 | +0.130 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=1 | 312 | 5.25 | -17.703 | -17.857 | +0.154 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise | 56.57 | 56.57 | 11.642 | 11.542 | +0.099 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise | 5.25 | 312 | 37.646 | 37.546 | +0.099 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise | 312 | 5.25 | -7.813 | -8.037 | +0.224 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=0 | 56.57 | 56.57 | -14.058 | -14.148 | +0.090 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=0 | 5.25 | 312 | -13.188 | -13.107 | -0.081 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=0 | 312 | 5.25 | -34.978 | -35.067 | +0.088 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=1 | 56.57 | 56.57 | -12.813 | -12.904 | +0.091 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=1 | 5.25 | 312 | -8.380 | -8.318 | -0.062 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=1 | 312 | 5.25 | -35.069 | -35.158 | +0.089 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=0 | 56.57 | 56.57 | 11.601 | 11.502 | +0.099 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=0 | 5.25 | 312 | 37.469 | 37.522 | -0.053 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=0 | 312 | 5.25 | -8.042 | -8.141 | +0.099 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=1 | 56.57 | 56.57 | 11.539 | 11.592 | -0.053 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=1 | 5.25 | 312 | 37.640 | 37.540 | +0.099 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=1 | 312 | 5.25 | -7.813 | -8.037 | +0.224 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise | 56.57 | 56.57 | 8.944 | 8.723 | +0.222 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise | 5.25 | 312 | -10.816 | -10.908 | +0.092 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise | 312 | 5.25 | 35.389 | 35.446 | -0.057 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=0 | 56.57 | 56.57 | -16.749 | -16.839 | +0.090 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=0 | 5.25 | 312 | -36.692 | -36.905 | +0.213 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=0 | 312 | 5.25 | -18.460 | -18.550 | +0.089 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=1 | 56.57 | 56.57 | -15.368 | -15.459 | +0.091 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=1 | 5.25 | 312 | -36.735 | -36.949 | +0.214 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=1 | 312 | 5.25 | -13.254 | -13.470 | +0.216 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=0 | 56.57 | 56.57 | 8.944 | 8.723 | +0.222 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=0 | 5.25 | 312 | -10.816 | -10.908 | +0.092 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=0 | 312 | 5.25 | 35.389 | 35.446 | -0.057 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=1 | 56.57 | 56.57 | 8.944 | 8.723 | +0.222 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=1 | 5.25 | 312 | -10.817 | -10.908 | +0.092 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=1 | 312 | 5.25 | 35.389 | 35.446 | -0.057 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise | 56.57 | 56.57 | 17.436 | 17.342 | +0.095 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise | 5.25 | 312 | 26.406 | 26.361 | +0.045 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise | 312 | 5.25 | 36.972 | 36.995 | -0.023 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=0 | 56.57 | 56.57 | 17.436 | 17.342 | +0.095 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=0 | 5.25 | 312 | 26.406 | 26.361 | +0.045 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=0 | 312 | 5.25 | 36.723 | 36.900 | -0.177 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=1 | 56.57 | 56.57 | 15.767 | 15.668 | +0.099 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=1 | 5.25 | 312 | 20.318 | 20.276 | +0.042 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=1 | 312 | 5.25 | 36.965 | 37.039 | -0.074 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=0 | 56.57 | 56.57 | -5.467 | -5.595 | +0.128 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=0 | 5.25 | 312 | -20.640 | -20.750 | +0.110 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=0 | 312 | 5.25 | 11.428 | 11.292 | +0.136 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=1 | 56.57 | 56.57 | -5.656 | -5.659 | +0.003 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=1 | 5.25 | 312 | -20.746 | -20.922 | +0.176 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=1 | 312 | 5.25 | 11.320 | 11.184 | +0.136 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK fall when D=0 RESETN=1 SETN=1 |  | 56.57 | 49.498 | 49.385 | +0.113 | 2.469 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK fall when D=0 RESETN=1 SETN=1 |  | 312 | 205.285 | 205.173 | +0.112 | 10.259 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK fall when D=1 RESETN=1 SETN=1 |  | 56.57 | 49.460 | 49.472 | -0.013 | 2.474 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK fall when D=1 RESETN=1 SETN=1 |  | 312 | 205.931 | 205.944 | -0.013 | 10.297 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK rise when D=0 RESETN=1 SETN=1 |  | 48.99 | 44.939 | 44.445 | +0.494 | 2.222 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK rise when D=0 RESETN=1 SETN=1 |  | 312 | 202.958 | 202.846 | +0.113 | 10.142 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK rise when D=1 RESETN=1 SETN=1 |  | 48.99 | 50.995 | 50.248 | +0.747 | 2.512 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK rise when D=1 RESETN=1 SETN=1 |  | 312 | 206.533 | 206.421 | +0.112 | 10.321 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse RESETN fall when CLK * SETN |  | 56.57 | 46.705 | 46.402 | +0.303 | 2.320 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse RESETN fall when CLK * SETN |  | 312 | 195.375 | 195.262 | +0.112 | 9.763 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse RESETN fall when SETN * !CLK |  | 56.57 | 49.266 | 49.154 | +0.113 | 2.458 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse RESETN fall when SETN * !CLK |  | 312 | 212.164 | 212.052 | +0.112 | 10.603 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse SETN fall when CLK * RESETN |  | 56.57 | 57.571 | 56.824 | +0.747 | 2.841 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse SETN fall when CLK * RESETN |  | 312 | 212.770 | 212.657 | +0.112 | 10.633 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse SETN fall when RESETN * !CLK |  | 56.57 | 51.143 | 50.524 | +0.619 | 2.526 | pass |
| DFFASRHQNx1_ASAP7_75t_R pulse SETN fall when RESETN * !CLK |  | 312 | 205.908 | 205.795 | +0.113 | 10.290 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise | 56.57 | 56.57 | -32.097 | -32.608 | +0.512 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise | 5.25 | 312 | -64.622 | -64.946 | +0.324 | 3.247 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise | 312 | 5.25 | -18.041 | -17.315 | -0.726 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise when D=1 SETN=1 | 56.57 | 56.57 | -32.097 | -32.608 | +0.512 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise when D=1 SETN=1 | 5.25 | 312 | -64.622 | -64.946 | +0.324 | 3.247 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise when D=1 SETN=1 | 312 | 5.25 | -18.041 | -17.315 | -0.726 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise | 56.57 | 97.98 | -25.081 | -25.060 | -0.021 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise | 5.25 | 316 | -64.705 | -64.769 | +0.064 | 3.238 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise | 312 | 5.25 | 41.375 | 41.233 | +0.142 | 2.062 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise when D=0 RESETN=1 | 56.57 | 97.98 | -25.081 | -25.060 | -0.021 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise when D=0 RESETN=1 | 5.25 | 316 | -64.705 | -64.769 | +0.064 | 3.238 | pass |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise when D=0 RESETN=1 | 312 | 5.25 | 41.375 | 41.233 | +0.142 | 2.062 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise | 56.57 | 56.57 | 38.808 | 39.220 | -0.412 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise | 5.25 | 312 | 69.238 | 69.306 | -0.068 | 3.465 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise | 312 | 5.25 | 40.452 | 40.172 | +0.280 | 2.009 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise when D=1 SETN=1 | 56.57 | 56.57 | 38.808 | 39.220 | -0.412 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise when D=1 SETN=1 | 5.25 | 312 | 69.238 | 69.306 | -0.068 | 3.465 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise when D=1 SETN=1 | 312 | 5.25 | 40.452 | 40.172 | +0.280 | 2.009 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise | 56.57 | 56.57 | 30.949 | 31.006 | -0.057 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise | 5.25 | 316 | 75.788 | 75.693 | +0.096 | 3.785 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise | 312 | 5.25 | -5.271 | -5.492 | +0.221 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise when D=0 RESETN=1 | 56.57 | 56.57 | 30.949 | 31.006 | -0.057 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise when D=0 RESETN=1 | 5.25 | 316 | 75.788 | 75.693 | +0.096 | 3.785 | pass |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise when D=0 RESETN=1 | 312 | 5.25 | -5.271 | -5.492 | +0.221 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R setup D fall when RESETN=1 SETN=1 | 56.57 | 97.98 | -9.168 | -9.231 | +0.063 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R setup D fall when RESETN=1 SETN=1 | 5.25 | 316 | -47.743 | -47.806 | +0.063 | 2.390 | pass |
| DFFASRHQNx1_ASAP7_75t_R setup D fall when RESETN=1 SETN=1 | 316 | 5.25 | 45.473 | 45.576 | -0.103 | 2.279 | pass |
| DFFASRHQNx1_ASAP7_75t_R setup D rise when RESETN=1 SETN=1 | 56.57 | 97.98 | 9.353 | 9.239 | +0.114 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R setup D rise when RESETN=1 SETN=1 | 5.25 | 316 | -11.932 | -11.955 | +0.023 | 2.000 | pass |
| DFFASRHQNx1_ASAP7_75t_R setup D rise when RESETN=1 SETN=1 | 312 | 5.25 | 49.955 | 50.173 | -0.219 | 2.509 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 56.57 | 97.98 | 26.175 | 26.199 | -0.025 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 5.25 | 316 | 55.278 | 55.175 | +0.102 | 2.759 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 312 | 5.25 | -7.883 | -7.945 | +0.063 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 56.57 | 56.57 | -4.399 | -4.515 | +0.116 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 5.25 | 312 | 15.573 | 15.325 | +0.248 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 312 | 5.25 | -26.341 | -26.589 | +0.248 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 48.219 | 48.107 | +0.112 | 2.405 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 204.245 | 204.132 | +0.113 | 10.207 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 56.57 | 46.963 | 46.851 | +0.112 | 2.343 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 203.796 | 203.684 | +0.112 | 10.184 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 48.99 | 45.170 | 44.676 | +0.494 | 2.234 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.209 | 202.097 | +0.112 | 10.105 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 61.740 | 59.373 | +2.367 | 2.969 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 206.093 | 205.980 | +0.112 | 10.299 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 56.57 | 97.98 | -10.040 | -10.103 | +0.062 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 5.25 | 316 | -46.138 | -46.325 | +0.188 | 2.316 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 316 | 5.25 | 42.594 | 42.683 | -0.089 | 2.134 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 56.57 | 56.57 | 9.966 | 9.722 | +0.244 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 5.25 | 312 | -12.377 | -12.413 | +0.036 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 312 | 5.25 | 40.543 | 40.682 | -0.139 | 2.034 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -4.043 | -4.143 | +0.101 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 21.021 | 20.907 | +0.115 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -29.290 | -29.365 | +0.075 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 28.383 | 28.413 | -0.030 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 63.467 | 63.497 | -0.030 | 3.175 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 312 | 5.25 | -12.284 | -12.710 | +0.426 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 56.121 | 55.502 | +0.619 | 2.775 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 210.232 | 210.120 | +0.113 | 10.506 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 48.99 | 48.040 | 47.928 | +0.112 | 2.396 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 206.464 | 206.352 | +0.112 | 10.318 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.052 | 46.940 | +0.113 | 2.347 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.115 | 202.128 | -0.013 | 10.106 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 46.654 | 46.541 | +0.113 | 2.327 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 202.449 | 202.336 | +0.113 | 10.117 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 9.531 | 9.404 | +0.127 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 5.25 | 316 | -18.541 | -18.549 | +0.009 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 312 | 5.25 | 42.942 | 43.068 | -0.126 | 2.153 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -19.615 | -19.874 | +0.259 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -59.144 | -59.207 | +0.062 | 2.960 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 312 | 5.25 | 31.811 | 31.887 | -0.076 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -10.655 | -10.740 | +0.085 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 10.779 | 10.695 | +0.084 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -38.592 | -38.699 | +0.107 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 17.119 | 17.166 | -0.047 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 51.278 | 51.183 | +0.095 | 2.559 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 316 | 5.25 | -31.869 | -31.959 | +0.090 | 2.000 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.701 | 47.397 | +0.303 | 2.370 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.386 | 202.399 | -0.012 | 10.120 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 44.219 | 44.232 | -0.013 | 2.212 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 200.047 | 200.060 | -0.013 | 10.003 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 18.011 | 17.660 | +0.350 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 5.25 | 316 | 23.843 | 23.981 | -0.138 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 316 | 5.25 | 53.648 | 53.704 | -0.056 | 2.685 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -13.592 | -13.787 | +0.196 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -46.461 | -46.540 | +0.079 | 2.327 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 316 | 5.25 | 39.384 | 39.291 | +0.093 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 56.57 | 56.57 | -33.283 | -33.553 | +0.270 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 5.25 | 312 | -18.710 | -18.809 | +0.100 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 312 | 5.25 | -67.598 | -67.824 | +0.225 | 3.391 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 56.57 | 56.57 | -55.069 | -55.668 | +0.599 | 2.783 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 5.25 | 316 | -84.132 | -84.357 | +0.224 | 4.218 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 312 | 5.25 | -67.349 | -67.437 | +0.088 | 3.372 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 56.57 | 56.57 | -31.578 | -31.677 | +0.099 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 5.25 | 312 | -19.151 | -19.251 | +0.100 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 312 | 5.25 | -61.150 | -61.409 | +0.260 | 3.070 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 56.57 | 56.57 | -56.207 | -56.999 | +0.791 | 2.850 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 5.25 | 312 | -84.059 | -84.408 | +0.349 | 4.220 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 312 | 5.25 | -70.798 | -71.011 | +0.213 | 3.551 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 |  | 34.64 | 28.951 | 28.839 | +0.112 | 2.000 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 |  | 312 | 199.070 | 199.083 | -0.013 | 9.954 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 56.57 | 56.57 | 41.781 | 41.834 | -0.053 | 2.092 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 5.25 | 312 | 28.444 | 28.345 | +0.100 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 312 | 5.25 | 80.327 | 80.227 | +0.100 | 4.011 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 56.57 | 56.57 | 60.815 | 61.073 | -0.258 | 3.054 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 5.25 | 312 | 96.246 | 96.436 | -0.190 | 4.822 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 312 | 5.25 | 74.202 | 74.323 | -0.121 | 3.716 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 56.57 | 56.57 | 40.104 | 40.004 | +0.100 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 5.25 | 312 | 28.946 | 28.846 | +0.100 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 312 | 5.25 | 73.571 | 73.624 | -0.053 | 3.681 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 56.57 | 56.57 | 61.980 | 62.275 | -0.294 | 3.114 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 5.25 | 312 | 96.657 | 96.859 | -0.202 | 4.843 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 312 | 5.25 | 77.818 | 77.961 | -0.143 | 3.898 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | 7.664 | 7.717 | -0.052 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 5.25 | 316 | 47.949 | 47.708 | +0.241 | 2.385 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 316 | 5.25 | -16.749 | -16.848 | +0.099 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 56.57 | 56.57 | 7.664 | 7.717 | -0.052 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 5.25 | 316 | 47.949 | 47.708 | +0.241 | 2.385 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 316 | 5.25 | -16.749 | -16.848 | +0.099 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 56.57 | 56.57 | 7.399 | 7.494 | -0.095 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 5.25 | 316 | 46.620 | 46.516 | +0.105 | 2.326 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 316 | 5.25 | -16.844 | -16.960 | +0.117 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 56.57 | 56.57 | -15.575 | -15.803 | +0.228 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 5.25 | 312 | 5.248 | 5.136 | +0.112 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 312 | 5.25 | -50.216 | -50.446 | +0.231 | 2.522 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 56.57 | 56.57 | -15.575 | -15.803 | +0.228 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 5.25 | 312 | 4.936 | 4.824 | +0.111 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 312 | 5.25 | -50.463 | -50.675 | +0.212 | 2.534 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 56.57 | 56.57 | -15.818 | -16.047 | +0.229 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 5.25 | 312 | 5.248 | 5.136 | +0.112 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 312 | 5.25 | -50.221 | -50.449 | +0.228 | 2.522 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 56.57 | 56.57 | 10.946 | 11.028 | -0.082 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 5.25 | 316 | 51.697 | 51.436 | +0.261 | 2.572 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 316 | 5.25 | -15.623 | -15.637 | +0.015 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 56.57 | 56.57 | 10.946 | 11.028 | -0.082 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 5.25 | 316 | 51.697 | 51.436 | +0.261 | 2.572 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 312 | 5.25 | -15.440 | -15.770 | +0.329 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 56.57 | 56.57 | -35.717 | -36.163 | +0.446 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 5.25 | 312 | -10.444 | -10.431 | -0.012 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 316 | 5.25 | -81.578 | -81.801 | +0.223 | 4.090 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 97.98 | 56.57 | -13.416 | -13.389 | -0.027 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 5.25 | 316 | 35.937 | 35.841 | +0.095 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 316 | 5.25 | -34.781 | -34.879 | +0.099 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 56.57 | 56.57 | -9.521 | -9.633 | +0.111 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 5.25 | 312 | 8.985 | 9.074 | -0.089 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 312 | 5.25 | -34.532 | -34.756 | +0.224 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 97.98 | 56.57 | -17.940 | -17.895 | -0.045 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 5.25 | 316 | 35.937 | 35.841 | +0.095 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 316 | 5.25 | -57.318 | -57.725 | +0.407 | 2.886 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 56.57 | 56.57 | 10.568 | 10.714 | -0.146 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 5.25 | 316 | 50.475 | 50.244 | +0.231 | 2.512 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 312 | 5.25 | -15.423 | -15.467 | +0.044 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 56.57 | 56.57 | 10.568 | 10.714 | -0.146 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 5.25 | 316 | 50.475 | 50.244 | +0.231 | 2.512 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 312 | 5.25 | -15.423 | -15.467 | +0.044 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 56.57 | 56.57 | 8.310 | 8.414 | -0.103 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 5.25 | 316 | 48.092 | 47.988 | +0.104 | 2.399 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 312 | 5.25 | -18.755 | -18.826 | +0.071 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 56.57 | 56.57 | -10.438 | -10.545 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 5.25 | 312 | 10.545 | 10.307 | +0.238 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 312 | 5.25 | -40.248 | -40.463 | +0.215 | 2.023 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 56.57 | 56.57 | -10.438 | -10.545 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 5.25 | 312 | 10.545 | 10.307 | +0.238 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 312 | 5.25 | -40.248 | -40.463 | +0.215 | 2.023 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 56.57 | 56.57 | -12.267 | -12.375 | +0.108 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 5.25 | 312 | 8.981 | 9.058 | -0.077 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 312 | 5.25 | -42.272 | -42.522 | +0.251 | 2.126 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI |  | 56.57 | 49.866 | 50.100 | -0.234 | 2.505 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI |  | 312 | 204.360 | 204.248 | +0.112 | 10.212 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE |  | 56.57 | 49.226 | 49.114 | +0.113 | 2.456 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE |  | 312 | 204.865 | 204.753 | +0.112 | 10.238 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI |  | 48.99 | 48.263 | 47.644 | +0.619 | 2.382 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI |  | 312 | 205.453 | 205.150 | +0.303 | 10.258 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE |  | 48.99 | 42.838 | 42.726 | +0.113 | 2.136 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE |  | 312 | 202.148 | 202.036 | +0.112 | 10.102 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 56.57 | 97.98 | 1.385 | 1.323 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 5.25 | 316 | -36.511 | -36.573 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 316 | 5.25 | 55.291 | 55.192 | +0.099 | 2.760 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 56.57 | 97.98 | -1.808 | -1.870 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 5.25 | 316 | -39.296 | -39.359 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 316 | 5.25 | 51.208 | 51.294 | -0.087 | 2.565 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 56.57 | 97.98 | 1.385 | 1.323 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 5.25 | 316 | -36.511 | -36.573 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 316 | 5.25 | 55.291 | 55.192 | +0.099 | 2.760 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 56.57 | 56.57 | 22.625 | 22.524 | +0.101 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -1.945 | -1.963 | +0.018 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 312 | 5.25 | 66.259 | 66.450 | -0.191 | 3.323 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 56.57 | 56.57 | 22.371 | 22.270 | +0.101 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 5.25 | 316 | -1.945 | -1.963 | +0.018 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 312 | 5.25 | 65.891 | 65.932 | -0.041 | 3.297 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 56.57 | 56.57 | 22.625 | 22.524 | +0.101 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 5.25 | 316 | -2.067 | -2.210 | +0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 312 | 5.25 | 66.259 | 66.450 | -0.191 | 3.323 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 56.57 | 97.98 | 37.978 | 38.241 | -0.263 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 5.25 | 316 | 13.476 | 13.459 | +0.018 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 316 | 5.25 | 92.755 | 92.836 | -0.081 | 4.642 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 56.57 | 97.98 | -1.903 | -1.755 | -0.148 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 5.25 | 316 | -41.342 | -41.530 | +0.188 | 2.076 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 316 | 5.25 | 55.731 | 55.508 | +0.222 | 2.775 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 56.57 | 56.57 | 42.008 | 42.031 | -0.023 | 2.102 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 5.25 | 312 | 13.661 | 13.519 | +0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 316 | 5.25 | 92.755 | 92.836 | -0.081 | 4.642 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 56.57 | 97.98 | 16.980 | 17.153 | -0.173 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 5.25 | 316 | -5.999 | -6.151 | +0.152 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 316 | 5.25 | 78.863 | 78.770 | +0.093 | 3.938 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 56.57 | 56.57 | 15.653 | 15.543 | +0.109 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 5.25 | 312 | -5.810 | -5.962 | +0.152 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 312 | 5.25 | 49.348 | 49.425 | -0.077 | 2.471 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 56.57 | 97.98 | 16.980 | 17.153 | -0.173 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 5.25 | 316 | -25.066 | -25.129 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 316 | 5.25 | 78.863 | 78.770 | +0.093 | 3.938 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 56.57 | 97.98 | 1.243 | 1.181 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 5.25 | 316 | -37.865 | -37.927 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 316 | 5.25 | 60.074 | 60.100 | -0.026 | 3.005 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 56.57 | 97.98 | -4.056 | -3.893 | -0.163 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 5.25 | 316 | -41.574 | -41.636 | +0.062 | 2.082 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 316 | 5.25 | 49.609 | 49.726 | -0.117 | 2.486 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 56.57 | 97.98 | 1.243 | 1.181 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 5.25 | 316 | -37.865 | -37.927 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 316 | 5.25 | 60.074 | 60.100 | -0.026 | 3.005 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 56.57 | 56.57 | 18.699 | 18.592 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 5.25 | 316 | -6.012 | -6.007 | -0.004 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 312 | 5.25 | 58.674 | 58.756 | -0.082 | 2.938 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 56.57 | 56.57 | 17.004 | 16.897 | +0.108 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 5.25 | 316 | -7.181 | -7.329 | +0.148 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 312 | 5.25 | 56.037 | 56.196 | -0.159 | 2.810 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 56.57 | 56.57 | 18.699 | 18.592 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 5.25 | 316 | -6.012 | -6.007 | -0.004 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 312 | 5.25 | 58.674 | 58.756 | -0.082 | 2.938 | pass |

Slews that refinement added to each table, beyond the header's template:

| table | constrained-pin slews added, ps | related-pin slews added, ps |
|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R hold D fall when RESETN=1 SETN=1 | none | 120, 240 |
| DFFASRHQNx1_ASAP7_75t_R hold D rise when RESETN=1 SETN=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=0 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold RESETN rise when CLK=1 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=0 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq hold SETN rise when CLK=1 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=0 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup RESETN rise when CLK=1 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=0 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R non seq setup SETN rise when CLK=1 D=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK fall when D=0 RESETN=1 SETN=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK fall when D=1 RESETN=1 SETN=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK rise when D=0 RESETN=1 SETN=1 | none | 60 |
| DFFASRHQNx1_ASAP7_75t_R pulse CLK rise when D=1 RESETN=1 SETN=1 | none | 60 |
| DFFASRHQNx1_ASAP7_75t_R pulse RESETN fall when CLK=1 SETN=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R pulse RESETN fall when SETN=1 CLK=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R pulse SETN fall when CLK=1 RESETN=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R pulse SETN fall when RESETN=1 CLK=0 | none | none |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise | none | none |
| DFFASRHQNx1_ASAP7_75t_R recovery RESETN rise when D=1 SETN=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise | none | 120, 240 |
| DFFASRHQNx1_ASAP7_75t_R recovery SETN rise when D=0 RESETN=1 | none | 120, 240 |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise | none | none |
| DFFASRHQNx1_ASAP7_75t_R removal RESETN rise when D=1 SETN=1 | none | none |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise | none | 240 |
| DFFASRHQNx1_ASAP7_75t_R removal SETN rise when D=0 RESETN=1 | none | 240 |
| DFFASRHQNx1_ASAP7_75t_R setup D fall when RESETN=1 SETN=1 | 240 | 120, 240 |
| DFFASRHQNx1_ASAP7_75t_R setup D rise when RESETN=1 SETN=1 | none | 120, 240 |
| DFFHQNx2_ASAP7_75t_R hold D fall | none | 120, 240 |
| DFFHQNx2_ASAP7_75t_R hold D rise | none | none |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 | none | none |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 | none | none |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 | none | 60 |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 | none | 120 |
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
| DHLx1_ASAP7_75t_R setup D fall | 240 | 240 |
| DHLx1_ASAP7_75t_R setup D rise | 240 | 120, 240 |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | none | none |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | none | 240 |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | none | none |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | none | none |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 | none | 30 |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | none | none |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | none | none |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | none | none |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | none | none |
| SDFHx1_ASAP7_75t_R hold D fall | 240 | 240 |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 240 | 240 |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 240 | 240 |
| SDFHx1_ASAP7_75t_R hold D rise | none | none |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | none | none |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | none | none |
| SDFHx1_ASAP7_75t_R hold SE fall | 240 | 240 |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | none | 240 |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 240 | none |
| SDFHx1_ASAP7_75t_R hold SE rise | 120, 240 | 240 |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | none | none |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 120, 240 | 240 |
| SDFHx1_ASAP7_75t_R hold SI fall | none | 240 |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | none | 240 |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | none | 240 |
| SDFHx1_ASAP7_75t_R hold SI rise | none | none |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | none | none |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | none | none |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI | none | none |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE | none | none |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI | none | 60 |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE | none | 60 |
| SDFHx1_ASAP7_75t_R setup D fall | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup D rise | none | 240 |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | none | 240 |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | none | 240 |
| SDFHx1_ASAP7_75t_R setup SE fall | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 240 | none |
| SDFHx1_ASAP7_75t_R setup SE rise | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | none | none |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup SI fall | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup SI rise | none | 240 |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | none | 240 |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | none | 240 |
