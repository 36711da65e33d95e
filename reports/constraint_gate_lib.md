# Constraint gate

Made by `pewter-arcs check constraints /tmp/libc/lib/pewter_asap7_R_tt.lib --build /tmp/libc --workers 4 --report /tmp/libc/constraint_gate_lib.md` at commit 17367bd, on `pewter_asap7_R_tt.lib`. Each point is a direct search (whole runs, its own reference probe, a 10 ps bracket, 0.25 ps) at a point the table never saw; the written value is the table's bilinear value there. The bound is 5% or 2 ps of the direct value, whichever is larger.

| table | constrained-pin slew, ps | related-pin slew, ps | written, ps | direct, ps | error, ps | bound, ps | verdict |
|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R hold D fall | 56.57 | 97.98 | 25.986 | 26.012 | -0.025 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 5.25 | 316 | 55.149 | 55.047 | +0.102 | 2.752 | pass |
| DFFHQNx2_ASAP7_75t_R hold D fall | 312 | 5.25 | -8.822 | -8.884 | +0.062 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 56.57 | 56.57 | -4.431 | -4.671 | +0.239 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 5.25 | 312 | 15.240 | 15.278 | -0.038 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R hold D rise | 312 | 5.25 | -26.661 | -26.883 | +0.223 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 48.340 | 48.037 | +0.303 | 2.402 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 204.253 | 204.141 | +0.112 | 10.207 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 56.57 | 46.963 | 46.851 | +0.112 | 2.343 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 203.796 | 203.684 | +0.112 | 10.184 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 48.99 | 44.180 | 43.877 | +0.303 | 2.194 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.206 | 202.093 | +0.112 | 10.105 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 69.28 | 61.674 | 61.370 | +0.303 | 3.069 | pass |
| DFFHQNx2_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 205.662 | 205.674 | -0.013 | 10.284 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 56.57 | 97.98 | -10.237 | -10.299 | +0.062 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 5.25 | 316 | -46.262 | -46.449 | +0.188 | 2.322 | pass |
| DFFHQNx2_ASAP7_75t_R setup D fall | 316 | 5.25 | 42.547 | 42.448 | +0.099 | 2.122 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 56.57 | 56.57 | 10.792 | 10.673 | +0.119 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 5.25 | 312 | -10.942 | -11.228 | +0.286 | 2.000 | pass |
| DFFHQNx2_ASAP7_75t_R setup D rise | 312 | 5.25 | 40.700 | 40.729 | -0.029 | 2.036 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -4.147 | -4.247 | +0.101 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 21.020 | 20.906 | +0.114 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -29.187 | -29.466 | +0.279 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 28.309 | 28.339 | -0.030 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 63.493 | 63.398 | +0.095 | 3.170 | pass |
| DFFLQNx1_ASAP7_75t_R hold D rise | 312 | 5.25 | -12.493 | -12.919 | +0.426 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 56.57 | 55.860 | 55.113 | +0.747 | 2.756 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=0 |  | 312 | 209.904 | 209.916 | -0.013 | 10.496 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 48.99 | 47.740 | 47.436 | +0.303 | 2.372 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK fall when D=1 |  | 312 | 206.518 | 206.405 | +0.113 | 10.320 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.052 | 46.940 | +0.113 | 2.347 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.115 | 202.128 | -0.013 | 10.106 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 46.654 | 46.541 | +0.113 | 2.327 | pass |
| DFFLQNx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 202.449 | 202.336 | +0.113 | 10.117 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 9.519 | 9.392 | +0.126 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 5.25 | 316 | -18.563 | -18.523 | -0.039 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D fall | 312 | 5.25 | 42.744 | 42.771 | -0.027 | 2.139 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -19.619 | -19.883 | +0.264 | 2.000 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -59.169 | -59.232 | +0.062 | 2.962 | pass |
| DFFLQNx1_ASAP7_75t_R setup D rise | 312 | 5.25 | 31.773 | 31.861 | -0.088 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | -11.239 | -11.325 | +0.086 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 5.25 | 312 | 10.210 | 10.125 | +0.085 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D fall | 312 | 5.25 | -40.079 | -39.981 | -0.098 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 56.57 | 97.98 | 16.805 | 16.889 | -0.084 | 2.000 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 5.25 | 316 | 51.093 | 51.123 | -0.029 | 2.556 | pass |
| DHLx1_ASAP7_75t_R hold D rise | 316 | 5.25 | -32.376 | -32.717 | +0.341 | 2.000 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 56.57 | 47.285 | 47.173 | +0.112 | 2.359 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=0 |  | 312 | 202.311 | 202.198 | +0.113 | 10.110 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 56.57 | 44.299 | 44.187 | +0.113 | 2.209 | pass |
| DHLx1_ASAP7_75t_R pulse CLK rise when D=1 |  | 312 | 200.237 | 200.125 | +0.112 | 10.006 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 56.57 | 56.57 | 17.945 | 17.458 | +0.486 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 5.25 | 316 | 23.456 | 23.527 | -0.071 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D fall | 312 | 5.25 | 52.237 | 52.444 | -0.207 | 2.622 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 56.57 | 97.98 | -12.983 | -13.180 | +0.196 | 2.000 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -46.667 | -46.621 | -0.046 | 2.331 | pass |
| DHLx1_ASAP7_75t_R setup D rise | 316 | 5.25 | 40.462 | 40.376 | +0.086 | 2.019 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 56.57 | 56.57 | -32.875 | -33.152 | +0.276 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 5.25 | 312 | -18.183 | -18.282 | +0.098 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | 312 | 5.25 | -67.276 | -67.449 | +0.172 | 3.372 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 56.57 | 56.57 | -55.450 | -56.049 | +0.599 | 2.802 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 5.25 | 312 | -83.911 | -84.260 | +0.349 | 4.213 | pass |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | 312 | 5.25 | -68.002 | -68.217 | +0.215 | 3.411 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 56.57 | 56.57 | -31.087 | -31.186 | +0.099 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 5.25 | 312 | -18.588 | -18.687 | +0.099 | 2.000 | pass |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | 312 | 5.25 | -60.783 | -61.050 | +0.267 | 3.052 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 56.57 | 56.57 | -56.504 | -57.296 | +0.791 | 2.865 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 5.25 | 312 | -84.506 | -84.730 | +0.224 | 4.237 | pass |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | 312 | 5.25 | -71.628 | -71.843 | +0.215 | 3.592 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA + SE |  | 56.57 | 49.023 | 48.910 | +0.113 | 2.446 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA + SE |  | 312 | 195.548 | 195.054 | +0.494 | 9.753 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 |  | 56.57 | 41.529 | 41.226 | +0.303 | 2.061 | pass |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 |  | 312 | 199.255 | 199.143 | +0.113 | 9.957 | pass |
| ICGx1_ASAP7_75t_R pulse CLK rise when ENA + SE |  | 56.57 | 39.397 | 39.285 | +0.113 | 2.000 | pass |
| ICGx1_ASAP7_75t_R pulse CLK rise when ENA + SE |  | 312 | 195.175 | 195.062 | +0.113 | 9.753 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 56.57 | 56.57 | 41.019 | 41.225 | -0.207 | 2.061 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 5.25 | 312 | 27.819 | 27.473 | +0.345 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | 312 | 5.25 | 78.966 | 79.180 | -0.214 | 3.959 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 56.57 | 56.57 | 61.171 | 61.443 | -0.272 | 3.072 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 5.25 | 312 | 96.289 | 96.509 | -0.220 | 4.825 | pass |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | 312 | 5.25 | 74.762 | 74.926 | -0.164 | 3.746 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 56.57 | 56.57 | 39.232 | 39.133 | +0.099 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 5.25 | 312 | 27.937 | 27.995 | -0.058 | 2.000 | pass |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | 312 | 5.25 | 72.672 | 72.456 | +0.216 | 3.623 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 56.57 | 56.57 | 62.330 | 62.636 | -0.306 | 3.132 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 5.25 | 312 | 96.770 | 96.923 | -0.153 | 4.846 | pass |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | 312 | 5.25 | 78.394 | 78.462 | -0.068 | 3.923 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 56.57 | 56.57 | 7.539 | 7.589 | -0.049 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 5.25 | 316 | 47.877 | 47.645 | +0.232 | 2.382 | pass |
| SDFHx1_ASAP7_75t_R hold D fall | 316 | 5.25 | -17.109 | -17.137 | +0.028 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 56.57 | 56.57 | 7.539 | 7.589 | -0.049 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 5.25 | 316 | 47.877 | 47.645 | +0.232 | 2.382 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 316 | 5.25 | -17.109 | -17.137 | +0.028 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 56.57 | 56.57 | 7.267 | 7.338 | -0.071 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 5.25 | 316 | 46.591 | 46.345 | +0.246 | 2.317 | pass |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | 312 | 5.25 | -17.149 | -17.292 | +0.143 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 56.57 | 56.57 | -15.553 | -15.911 | +0.359 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 5.25 | 312 | 5.117 | 5.225 | -0.109 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise | 312 | 5.25 | -50.296 | -50.537 | +0.242 | 2.527 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 56.57 | 56.57 | -15.553 | -15.911 | +0.359 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 5.25 | 312 | 4.791 | 4.849 | -0.057 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | 312 | 5.25 | -50.585 | -50.671 | +0.087 | 2.534 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 56.57 | 56.57 | -15.818 | -16.047 | +0.229 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 5.25 | 312 | 5.117 | 5.225 | -0.109 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | 312 | 5.25 | -50.302 | -50.542 | +0.240 | 2.527 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 56.57 | 56.57 | 10.811 | 10.888 | -0.077 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 5.25 | 316 | 51.611 | 51.374 | +0.237 | 2.569 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall | 316 | 5.25 | -16.243 | -16.366 | +0.123 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 56.57 | 56.57 | 10.811 | 10.888 | -0.077 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 5.25 | 316 | 51.611 | 51.374 | +0.237 | 2.569 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | 312 | 5.25 | -16.071 | -16.177 | +0.106 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 56.57 | 56.57 | -35.759 | -36.173 | +0.414 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 5.25 | 312 | -10.330 | -10.442 | +0.112 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 316 | 5.25 | -81.665 | -81.888 | +0.223 | 4.094 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 97.98 | 56.57 | -13.436 | -13.420 | -0.015 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 5.25 | 316 | 35.866 | 35.771 | +0.095 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise | 316 | 5.25 | -34.802 | -35.025 | +0.224 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 56.57 | 56.57 | -9.541 | -9.652 | +0.111 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 5.25 | 312 | 8.906 | 9.017 | -0.111 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | 312 | 5.25 | -34.554 | -34.778 | +0.224 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 97.98 | 56.57 | -18.090 | -18.056 | -0.034 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 5.25 | 316 | 35.866 | 35.771 | +0.095 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 316 | 5.25 | -57.487 | -57.874 | +0.387 | 2.894 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 56.57 | 97.98 | 18.297 | 18.192 | +0.105 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 5.25 | 316 | 50.489 | 50.235 | +0.253 | 2.512 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall | 312 | 5.25 | -15.576 | -15.909 | +0.333 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 56.57 | 97.98 | 18.297 | 18.192 | +0.105 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 5.25 | 316 | 50.489 | 50.235 | +0.253 | 2.512 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | 312 | 5.25 | -15.576 | -15.909 | +0.333 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 56.57 | 56.57 | 8.162 | 8.248 | -0.086 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 5.25 | 316 | 48.043 | 47.939 | +0.104 | 2.397 | pass |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | 312 | 5.25 | -19.354 | -19.348 | -0.006 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 56.57 | 56.57 | -10.454 | -10.560 | +0.106 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 5.25 | 312 | 10.270 | 10.400 | -0.129 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise | 312 | 5.25 | -40.225 | -40.479 | +0.254 | 2.024 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 56.57 | 56.57 | -10.454 | -10.560 | +0.106 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 5.25 | 312 | 10.270 | 10.400 | -0.129 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | 312 | 5.25 | -40.225 | -40.479 | +0.254 | 2.024 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 56.57 | 56.57 | -12.282 | -12.514 | +0.232 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 5.25 | 312 | 9.220 | 8.982 | +0.238 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | 312 | 5.25 | -42.541 | -42.632 | +0.090 | 2.132 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI |  | 56.57 | 49.866 | 50.100 | -0.234 | 2.505 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI |  | 312 | 204.360 | 204.248 | +0.112 | 10.212 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE |  | 56.57 | 49.258 | 48.955 | +0.303 | 2.448 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE |  | 312 | 204.862 | 204.749 | +0.112 | 10.237 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI |  | 48.99 | 47.710 | 47.091 | +0.619 | 2.355 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI |  | 312 | 205.195 | 205.082 | +0.112 | 10.254 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE |  | 48.99 | 42.921 | 42.618 | +0.303 | 2.131 | pass |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE |  | 312 | 201.927 | 201.940 | -0.012 | 10.097 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 56.57 | 97.98 | 1.406 | 1.344 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 5.25 | 316 | -36.455 | -36.518 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall | 316 | 5.25 | 55.364 | 55.099 | +0.265 | 2.755 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 56.57 | 56.57 | 6.981 | 6.765 | +0.217 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 5.25 | 316 | -39.179 | -39.242 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 316 | 5.25 | 51.352 | 51.432 | -0.080 | 2.572 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 56.57 | 97.98 | 1.406 | 1.344 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 5.25 | 316 | -36.455 | -36.518 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=1 | 316 | 5.25 | 55.364 | 55.099 | +0.265 | 2.755 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 56.57 | 56.57 | 23.213 | 22.987 | +0.226 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 5.25 | 316 | -0.979 | -0.999 | +0.020 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise | 312 | 5.25 | 66.451 | 66.513 | -0.062 | 3.326 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 56.57 | 56.57 | 22.609 | 22.351 | +0.258 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 5.25 | 316 | -1.377 | -1.395 | +0.018 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=0 | 312 | 5.25 | 65.763 | 65.822 | -0.059 | 3.291 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 56.57 | 56.57 | 23.213 | 22.987 | +0.226 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 5.25 | 316 | -0.979 | -0.999 | +0.020 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup D rise when SE=0 SI=1 | 312 | 5.25 | 66.451 | 66.513 | -0.062 | 3.326 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 56.57 | 97.98 | 38.476 | 38.708 | -0.232 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 5.25 | 316 | 14.461 | 14.193 | +0.268 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall | 316 | 5.25 | 92.936 | 92.977 | -0.041 | 4.649 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 56.57 | 97.98 | -1.805 | -1.742 | -0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 5.25 | 316 | -41.299 | -41.486 | +0.188 | 2.074 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=0 SI=1 | 316 | 5.25 | 55.600 | 55.724 | -0.124 | 2.786 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 56.57 | 56.57 | 42.381 | 42.404 | -0.023 | 2.120 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 5.25 | 312 | 14.638 | 14.370 | +0.268 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE fall when D=1 SI=0 | 316 | 5.25 | 92.936 | 92.977 | -0.041 | 4.649 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 56.57 | 97.98 | 17.170 | 17.340 | -0.170 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 5.25 | 316 | -4.772 | -4.801 | +0.029 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise | 316 | 5.25 | 78.887 | 78.794 | +0.093 | 3.940 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 56.57 | 56.57 | 16.391 | 16.281 | +0.109 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 5.25 | 312 | -4.590 | -4.744 | +0.154 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=0 SI=1 | 312 | 5.25 | 49.486 | 49.642 | -0.156 | 2.482 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 56.57 | 97.98 | 17.170 | 17.340 | -0.170 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 5.25 | 316 | -24.754 | -24.941 | +0.188 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SE rise when D=1 SI=0 | 316 | 5.25 | 78.887 | 78.794 | +0.093 | 3.940 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 56.57 | 97.98 | 1.354 | 1.292 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 5.25 | 316 | -37.810 | -37.872 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall | 316 | 5.25 | 60.308 | 60.208 | +0.099 | 3.010 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 56.57 | 97.98 | -3.948 | -3.885 | -0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 5.25 | 316 | -41.451 | -41.639 | +0.188 | 2.082 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=0 | 316 | 5.25 | 49.692 | 49.775 | -0.083 | 2.489 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 56.57 | 97.98 | 1.354 | 1.292 | +0.063 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 5.25 | 316 | -37.810 | -37.872 | +0.062 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI fall when SE=1 D=1 | 316 | 5.25 | 60.308 | 60.208 | +0.099 | 3.010 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 56.57 | 56.57 | 19.057 | 18.950 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 5.25 | 316 | -5.331 | -5.353 | +0.022 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise | 312 | 5.25 | 58.830 | 58.867 | -0.037 | 2.943 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 56.57 | 56.57 | 17.215 | 17.108 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 5.25 | 316 | -6.728 | -6.875 | +0.147 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=0 | 312 | 5.25 | 55.876 | 55.913 | -0.036 | 2.796 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 56.57 | 56.57 | 19.057 | 18.950 | +0.107 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 5.25 | 316 | -5.331 | -5.353 | +0.022 | 2.000 | pass |
| SDFHx1_ASAP7_75t_R setup SI rise when SE=1 D=1 | 312 | 5.25 | 58.830 | 58.867 | -0.037 | 2.943 | pass |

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
| ICGx1_ASAP7_75t_R hold ENA fall when SE=0 | none | none |
| ICGx1_ASAP7_75t_R hold ENA rise when SE=0 | none | none |
| ICGx1_ASAP7_75t_R hold SE fall when ENA=0 | none | none |
| ICGx1_ASAP7_75t_R hold SE rise when ENA=0 | none | none |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA + SE | none | none |
| ICGx1_ASAP7_75t_R pulse CLK fall when ENA=0 SE=0 | none | none |
| ICGx1_ASAP7_75t_R pulse CLK rise when ENA + SE | none | none |
| ICGx1_ASAP7_75t_R setup ENA fall when SE=0 | none | none |
| ICGx1_ASAP7_75t_R setup ENA rise when SE=0 | none | none |
| ICGx1_ASAP7_75t_R setup SE fall when ENA=0 | none | none |
| ICGx1_ASAP7_75t_R setup SE rise when ENA=0 | none | none |
| SDFHx1_ASAP7_75t_R hold D fall | 240 | 240 |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=0 | 240 | 240 |
| SDFHx1_ASAP7_75t_R hold D fall when SE=0 SI=1 | none | 240 |
| SDFHx1_ASAP7_75t_R hold D rise | none | none |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=0 | none | none |
| SDFHx1_ASAP7_75t_R hold D rise when SE=0 SI=1 | none | none |
| SDFHx1_ASAP7_75t_R hold SE fall | 240 | 240 |
| SDFHx1_ASAP7_75t_R hold SE fall when D=0 SI=1 | none | 240 |
| SDFHx1_ASAP7_75t_R hold SE fall when D=1 SI=0 | 240 | none |
| SDFHx1_ASAP7_75t_R hold SE rise | 120, 240 | 240 |
| SDFHx1_ASAP7_75t_R hold SE rise when D=0 SI=1 | none | none |
| SDFHx1_ASAP7_75t_R hold SE rise when D=1 SI=0 | 120, 240 | 240 |
| SDFHx1_ASAP7_75t_R hold SI fall | none | 120, 240 |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=0 | none | 120, 240 |
| SDFHx1_ASAP7_75t_R hold SI fall when SE=1 D=1 | none | 240 |
| SDFHx1_ASAP7_75t_R hold SI rise | none | none |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=0 | none | none |
| SDFHx1_ASAP7_75t_R hold SI rise when SE=1 D=1 | none | none |
| SDFHx1_ASAP7_75t_R pulse CLK fall when D * !SE + SE * SI | none | none |
| SDFHx1_ASAP7_75t_R pulse CLK fall when SE * !SI + !D * !SE | none | none |
| SDFHx1_ASAP7_75t_R pulse CLK rise when D * !SE + SE * SI | none | 60 |
| SDFHx1_ASAP7_75t_R pulse CLK rise when SE * !SI + !D * !SE | none | 60 |
| SDFHx1_ASAP7_75t_R setup D fall | 240 | 120, 240 |
| SDFHx1_ASAP7_75t_R setup D fall when SE=0 SI=0 | 240 | 240 |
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
