# Constraint gate

Made by `pewter-arcs check constraints /tmp/lib26/build/lib/pewter_asap7_R_tt.lib --flavour R --corner tt --build /tmp/lib26/build --workers 4 --report reports/constraint_gate_lib.md` at commit ad0eed7, on `pewter_asap7_R_tt.lib`. Each point is a direct search (whole runs, its own reference probe, a 10 ps bracket, 0.25 ps) at a point the table never saw; the written value is the table's bilinear value there. The bound is 5% or 2 ps of the direct value, whichever is larger. Every probe drives 0.413778 fF, the smallest input capacitance in the library. Pulse widths and still outputs are also searched at each cell's max_capacitance, and the direct value is the worse of the two, as in the table.

| table | constrained-pin slew, ps | related-pin slew, ps | written, ps | direct, ps | error, ps | bound, ps | verdict |
|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R hold D fall | 56.57 | 97.98 | 26.176 | 26.200 | -0.025 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 5.25 | 316 | 55.278 | 55.175 | +0.102 | 2.759 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 312 | 5.25 | -7.883 | -7.946 | +0.063 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 56.57 | 56.57 | -4.399 | -4.515 | +0.116 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 5.25 | 312 | 15.573 | 15.326 | +0.248 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 312 | 5.25 | -26.341 | -26.589 | +0.248 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 48.340 | 48.037 | +0.303 | 2.402 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 204.253 | 204.141 | +0.112 | 10.207 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 56.57 | 46.963 | 46.851 | +0.112 | 2.343 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 203.796 | 203.684 | +0.112 | 10.184 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 48.99 | 45.170 | 44.676 | +0.494 | 2.234 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.209 | 202.097 | +0.112 | 10.105 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 61.740 | 59.373 | +2.367 | 2.969 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 206.093 | 205.980 | +0.112 | 10.299 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 56.57 | 97.98 | -10.017 | -10.079 | +0.063 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 5.25 | 316 | -46.136 | -46.324 | +0.188 | 2.316 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 316 | 5.25 | 42.593 | 42.674 | -0.081 | 2.134 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 56.57 | 56.57 | 9.966 | 9.722 | +0.244 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 5.25 | 312 | -12.379 | -12.415 | +0.036 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 312 | 5.25 | 40.543 | 40.681 | -0.138 | 2.034 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -4.042 | -4.143 | +0.101 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 21.021 | 20.907 | +0.114 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -29.290 | -29.365 | +0.075 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 28.383 | 28.413 | -0.030 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 63.463 | 63.493 | -0.030 | 3.175 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 312 | 5.25 | -12.285 | -12.710 | +0.425 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 56.121 | 55.502 | +0.619 | 2.775 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 210.232 | 210.120 | +0.113 | 10.506 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 48.99 | 48.040 | 47.928 | +0.112 | 2.396 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 206.464 | 206.352 | +0.112 | 10.318 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.052 | 46.940 | +0.113 | 2.347 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.115 | 202.128 | -0.013 | 10.106 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 46.654 | 46.541 | +0.113 | 2.327 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 202.449 | 202.336 | +0.113 | 10.117 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 9.531 | 9.404 | +0.127 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 5.25 | 316 | -18.539 | -18.559 | +0.020 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 312 | 5.25 | 42.942 | 43.068 | -0.126 | 2.153 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -19.618 | -19.870 | +0.252 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -59.143 | -59.205 | +0.062 | 2.960 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 312 | 5.25 | 31.811 | 31.873 | -0.062 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -10.655 | -10.740 | +0.085 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 10.779 | 10.694 | +0.084 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -38.592 | -38.712 | +0.120 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 17.119 | 17.151 | -0.032 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 51.278 | 51.183 | +0.095 | 2.559 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 316 | 5.25 | -31.870 | -31.960 | +0.090 | 2.000 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.701 | 47.397 | +0.303 | 2.370 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.386 | 202.399 | -0.012 | 10.120 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 44.219 | 44.232 | -0.013 | 2.212 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 200.047 | 200.060 | -0.013 | 10.003 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 18.011 | 17.661 | +0.350 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 5.25 | 316 | 23.843 | 23.827 | +0.016 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 316 | 5.25 | 53.648 | 53.704 | -0.056 | 2.685 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -13.590 | -13.786 | +0.196 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -46.462 | -46.541 | +0.079 | 2.327 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 316 | 5.25 | 39.396 | 39.303 | +0.093 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 56.57 | 56.57 | -33.284 | -33.553 | +0.269 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 5.25 | 312 | -18.721 | -18.696 | -0.025 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 312 | 5.25 | -67.597 | -67.817 | +0.220 | 3.391 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 56.57 | 56.57 | -55.069 | -55.668 | +0.599 | 2.783 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 5.25 | 316 | -84.132 | -84.357 | +0.224 | 4.218 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 312 | 5.25 | -67.349 | -67.437 | +0.088 | 3.372 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 56.57 | 56.57 | -31.578 | -31.677 | +0.099 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 5.25 | 312 | -19.152 | -19.251 | +0.100 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 312 | 5.25 | -61.150 | -61.405 | +0.256 | 3.070 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 56.57 | 56.57 | -56.207 | -56.999 | +0.791 | 2.850 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 5.25 | 312 | -84.059 | -84.408 | +0.349 | 4.220 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 312 | 5.25 | -70.798 | -71.011 | +0.213 | 3.551 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 |  | 56.57 | 41.529 | 41.416 | +0.112 | 2.071 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 |  | 312 | 199.255 | 199.143 | +0.113 | 9.957 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 56.57 | 56.57 | 41.580 | 41.786 | -0.206 | 2.089 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 5.25 | 312 | 28.096 | 28.302 | -0.206 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 312 | 5.25 | 80.181 | 80.234 | -0.053 | 4.012 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 56.57 | 56.57 | 60.815 | 61.071 | -0.256 | 3.054 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 5.25 | 312 | 96.243 | 96.444 | -0.202 | 4.822 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 312 | 5.25 | 74.201 | 74.323 | -0.122 | 3.716 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 56.57 | 56.57 | 39.945 | 39.998 | -0.053 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 5.25 | 312 | 28.452 | 28.839 | -0.386 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 312 | 5.25 | 73.535 | 73.588 | -0.053 | 3.679 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 56.57 | 56.57 | 61.980 | 62.275 | -0.296 | 3.114 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 5.25 | 312 | 96.659 | 96.859 | -0.200 | 4.843 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 312 | 5.25 | 77.818 | 77.962 | -0.144 | 3.898 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | 7.664 | 7.717 | -0.052 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 5.25 | 316 | 47.945 | 47.706 | +0.240 | 2.385 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 316 | 5.25 | -16.749 | -16.848 | +0.099 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 56.57 | 56.57 | 7.664 | 7.717 | -0.052 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 5.25 | 316 | 47.945 | 47.706 | +0.240 | 2.385 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 316 | 5.25 | -16.749 | -16.848 | +0.099 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 56.57 | 56.57 | 7.399 | 7.491 | -0.092 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 5.25 | 316 | 46.620 | 46.515 | +0.105 | 2.326 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 316 | 5.25 | -16.844 | -16.906 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 56.57 | 56.57 | -15.575 | -15.803 | +0.228 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 5.25 | 312 | 5.248 | 5.136 | +0.112 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 312 | 5.25 | -50.216 | -50.446 | +0.231 | 2.522 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 56.57 | 56.57 | -15.575 | -15.803 | +0.228 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 5.25 | 312 | 4.935 | 4.824 | +0.111 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 312 | 5.25 | -50.463 | -50.675 | +0.212 | 2.534 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 56.57 | 56.57 | -15.818 | -16.047 | +0.229 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 5.25 | 312 | 5.248 | 5.136 | +0.112 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 312 | 5.25 | -50.221 | -50.449 | +0.228 | 2.522 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 56.57 | 56.57 | 10.946 | 11.027 | -0.081 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 5.25 | 316 | 51.697 | 51.436 | +0.261 | 2.572 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 316 | 5.25 | -15.624 | -15.638 | +0.014 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 56.57 | 56.57 | 10.946 | 11.027 | -0.081 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 5.25 | 316 | 51.697 | 51.436 | +0.261 | 2.572 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 312 | 5.25 | -15.441 | -15.770 | +0.329 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 56.57 | 56.57 | -35.717 | -36.147 | +0.431 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 5.25 | 312 | -10.445 | -10.432 | -0.012 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 316 | 5.25 | -81.578 | -81.801 | +0.223 | 4.090 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 97.98 | 56.57 | -13.417 | -13.376 | -0.041 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 5.25 | 316 | 35.933 | 35.837 | +0.095 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 316 | 5.25 | -34.781 | -34.879 | +0.099 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 56.57 | 56.57 | -9.522 | -9.633 | +0.111 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 5.25 | 312 | 8.985 | 9.075 | -0.091 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 312 | 5.25 | -34.532 | -34.756 | +0.224 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 97.98 | 56.57 | -17.941 | -17.889 | -0.051 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 5.25 | 316 | 35.933 | 35.837 | +0.095 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 316 | 5.25 | -57.319 | -57.714 | +0.395 | 2.886 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 56.57 | 56.57 | 10.568 | 10.711 | -0.142 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 5.25 | 316 | 50.479 | 50.372 | +0.106 | 2.519 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 312 | 5.25 | -15.424 | -15.458 | +0.034 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 56.57 | 56.57 | 10.568 | 10.711 | -0.142 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 5.25 | 316 | 50.479 | 50.372 | +0.106 | 2.519 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 312 | 5.25 | -15.424 | -15.458 | +0.034 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 56.57 | 56.57 | 8.311 | 8.413 | -0.103 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 5.25 | 316 | 48.093 | 47.989 | +0.104 | 2.399 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 312 | 5.25 | -18.755 | -18.889 | +0.134 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 56.57 | 56.57 | -10.437 | -10.544 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 5.25 | 312 | 10.543 | 10.306 | +0.238 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 312 | 5.25 | -40.248 | -40.463 | +0.215 | 2.023 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 56.57 | 56.57 | -10.437 | -10.544 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 5.25 | 312 | 10.543 | 10.306 | +0.238 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 312 | 5.25 | -40.248 | -40.463 | +0.215 | 2.023 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 56.57 | 56.57 | -12.249 | -12.356 | +0.108 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 5.25 | 312 | 8.983 | 9.046 | -0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 312 | 5.25 | -42.272 | -42.522 | +0.250 | 2.126 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI |  | 56.57 | 49.866 | 50.100 | -0.234 | 2.505 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI |  | 312 | 204.360 | 204.248 | +0.112 | 10.212 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE |  | 56.57 | 49.258 | 48.955 | +0.303 | 2.448 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE |  | 312 | 204.862 | 204.749 | +0.112 | 10.237 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI |  | 48.99 | 48.263 | 47.644 | +0.619 | 2.382 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI |  | 312 | 205.453 | 205.150 | +0.303 | 10.258 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE |  | 48.99 | 42.838 | 42.726 | +0.113 | 2.136 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE |  | 312 | 202.148 | 202.036 | +0.112 | 10.102 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 56.57 | 97.98 | 1.402 | 1.211 | +0.191 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 5.25 | 316 | -36.511 | -36.573 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 316 | 5.25 | 55.291 | 55.192 | +0.099 | 2.760 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 56.57 | 97.98 | -1.808 | -1.870 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 5.25 | 316 | -39.296 | -39.358 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 316 | 5.25 | 51.208 | 51.298 | -0.090 | 2.565 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 56.57 | 97.98 | 1.402 | 1.211 | +0.191 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 5.25 | 316 | -36.511 | -36.573 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 316 | 5.25 | 55.291 | 55.192 | +0.099 | 2.760 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 56.57 | 56.57 | 22.625 | 22.524 | +0.101 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -1.751 | -1.894 | +0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 312 | 5.25 | 66.252 | 66.438 | -0.186 | 3.322 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 56.57 | 56.57 | 22.372 | 22.271 | +0.101 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 5.25 | 316 | -1.753 | -1.896 | +0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 312 | 5.25 | 65.891 | 65.932 | -0.041 | 3.297 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 56.57 | 56.57 | 22.625 | 22.524 | +0.101 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 5.25 | 316 | -2.065 | -2.208 | +0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 312 | 5.25 | 66.252 | 66.438 | -0.186 | 3.322 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 56.57 | 97.98 | 37.978 | 38.283 | -0.305 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 5.25 | 316 | 13.428 | 13.417 | +0.011 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 316 | 5.25 | 92.755 | 92.835 | -0.081 | 4.642 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 56.57 | 97.98 | -1.903 | -1.756 | -0.147 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 5.25 | 316 | -41.343 | -41.531 | +0.188 | 2.077 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 316 | 5.25 | 55.731 | 55.509 | +0.222 | 2.775 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 56.57 | 56.57 | 42.008 | 42.031 | -0.023 | 2.102 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 5.25 | 312 | 13.613 | 13.692 | -0.079 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 316 | 5.25 | 92.755 | 92.835 | -0.081 | 4.642 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 56.57 | 97.98 | 16.982 | 17.125 | -0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 5.25 | 316 | -6.011 | -6.163 | +0.152 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 316 | 5.25 | 78.863 | 78.770 | +0.093 | 3.938 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 56.57 | 56.57 | 15.654 | 15.545 | +0.109 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 5.25 | 312 | -5.821 | -5.973 | +0.152 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 312 | 5.25 | 49.344 | 49.424 | -0.080 | 2.471 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 56.57 | 97.98 | 16.982 | 17.125 | -0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 5.25 | 316 | -25.068 | -25.131 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 316 | 5.25 | 78.863 | 78.770 | +0.093 | 3.938 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 56.57 | 97.98 | 1.243 | 1.180 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 5.25 | 316 | -37.865 | -37.927 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 316 | 5.25 | 60.080 | 60.105 | -0.026 | 3.005 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 56.57 | 97.98 | -4.056 | -3.900 | -0.156 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 5.25 | 316 | -41.572 | -41.634 | +0.063 | 2.082 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 316 | 5.25 | 49.612 | 49.721 | -0.109 | 2.486 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 56.57 | 97.98 | 1.243 | 1.180 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 5.25 | 316 | -37.865 | -37.927 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 316 | 5.25 | 60.080 | 60.105 | -0.026 | 3.005 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 56.57 | 56.57 | 18.700 | 18.593 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 5.25 | 316 | -6.000 | -6.022 | +0.022 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 312 | 5.25 | 58.670 | 58.717 | -0.047 | 2.936 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 56.57 | 56.57 | 17.002 | 16.894 | +0.108 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 5.25 | 316 | -7.189 | -7.337 | +0.148 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 312 | 5.25 | 56.037 | 56.195 | -0.159 | 2.810 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 56.57 | 56.57 | 18.700 | 18.593 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 5.25 | 316 | -6.000 | -6.022 | +0.022 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 312 | 5.25 | 58.670 | 58.717 | -0.047 | 2.936 | pass |

Slews that refinement added to each table, beyond the header's template:

| table | constrained-pin slews added, ps | related-pin slews added, ps |
|---|---|---|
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
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 | none | none |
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
