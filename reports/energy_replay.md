# Energy replay

Each point is a single edge, or a whole clock cycle (an edge that toggles the output and the
clock edge after it), simulated directly after a clock cycle that held the outputs, with its own
deck template (`decks/replay_edge.sp`, 0.5 ps step cap, default tolerances). The
measured part of the cell is the VDD energy over the window less the load's C VDD² on a rising
output and less the library's leakage. The library's part is what a power engine adds for the
same edges: the arc's internal power, the internal power of every pin that moved in that
state, and the split model's switching term (method A: C VDD² on a rising output, method B:
half of C VDD² a toggle), less the same load share, interpolated as OpenSTA does. Every point
must be within max(5%, 0.05 fJ) of the measured part. The library books to each arc the
excess that the first clock edge after the toggle costs, so a single toggling edge reads that
excess high, and the whole cycle judges the booking.

Made by `pewter-arcs check energy --flavour R --corner tt --library build/lib/pewter_asap7_R_tt_sample.lib --library build/lib/pewter_asap7_R_tt_sample_split.lib --report reports/energy_replay.md` at commit 7405668.

## pewter_asap7_R_tt_sample.lib

switching_power_split_model false (method A), 112 points, cells DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R. Worst point: DHLx1_ASAP7_75t_R, D rise, Q rise, CLK=1 Q=0, slew 221.332 ps, load 1.345 fF: measured 0.5124 fJ, library 0.5382 fJ, error +0.0258 fJ against a bound of 0.0500 fJ.

| cell | edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1399 | -0.0000 | 0.0570 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.2255 | +0.0261 | 0.0600 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4824 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4895 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1326 | -0.0054 | 0.0569 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7188 | -0.0031 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7058 | -0.0033 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9804 | -0.0034 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.2688 | 0.2642 | -0.0047 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.2834 | 0.2739 | -0.0095 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.5130 | 0.5052 | -0.0078 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.4698 | 0.4616 | -0.0083 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | -0.0802 | -0.0811 | -0.0009 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | -0.0413 | -0.0420 | -0.0007 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | 0.0995 | 0.0984 | -0.0011 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | 0.0881 | 0.0854 | -0.0026 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8587 | -0.0089 | 0.0934 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN fall, D=1 QN=1, then CLK fall, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 1.44 | 1.9397 | 1.9313 | -0.0084 | 0.0970 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1689 | -0.0073 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1734 | +0.0053 | 0.0584 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1469 | -0.0093 | 0.0578 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.2042 | +0.0273 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2022 | 1.2285 | +0.0264 | 0.0601 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1833 | 1.2109 | +0.0277 | 0.0592 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4751 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4827 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1168 | -0.0050 | 0.0561 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.6994 | -0.0015 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.6950 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9514 | -0.0014 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 1.44 | 0.2604 | 0.2566 | -0.0038 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 1.44 | 0.2750 | 0.2676 | -0.0074 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 1.44 | 0.5529 | 0.5495 | -0.0034 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 1.44 | 0.4662 | 0.4584 | -0.0078 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 1.44 | -0.0829 | -0.0840 | -0.0010 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 1.44 | -0.0415 | -0.0417 | -0.0002 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 1.44 | 0.0994 | 0.0983 | -0.0011 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 1.44 | 0.0866 | 0.0848 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.1857 | 1.1840 | -0.0017 | 0.0593 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.2238 | 1.2473 | +0.0235 | 0.0612 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | fixed | 5 | 0.72 | 0.8525 | 0.8490 | -0.0035 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.4915 | 0.4893 | -0.0022 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.4784 | 0.4766 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | fixed | 5 | 0.72 | 0.7830 | 0.7802 | -0.0028 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.7046 | 0.7002 | -0.0043 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.7174 | 0.7138 | -0.0036 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | -0.0759 | -0.0767 | -0.0008 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | -0.0449 | -0.0471 | -0.0023 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | 0.0952 | 0.0941 | -0.0011 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | 0.0850 | 0.0823 | -0.0027 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.2667 | 0.2619 | -0.0048 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.2767 | 0.2719 | -0.0048 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.5186 | 0.5105 | -0.0081 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.4753 | 0.4669 | -0.0084 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN rise, D=0 QN=0, then CLK rise, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.6820 | 1.6733 | -0.0087 | 0.0841 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN fall, D=1 QN=1, then CLK rise, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7333 | 1.7239 | -0.0094 | 0.0867 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 43.705 | 1.2062 | 1.1980 | -0.0082 | 0.0603 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 19.125 | 1.2035 | 1.2024 | -0.0011 | 0.0602 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 3.662 | 1.1961 | 1.1882 | -0.0080 | 0.0598 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 3.393 | 1.2155 | 1.2405 | +0.0250 | 0.0608 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 5.278 | 1.2339 | 1.2584 | +0.0245 | 0.0617 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 2.098 | 1.2199 | 1.2447 | +0.0248 | 0.0610 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | drawn, seed 8 | 10.78 | 0.72 | 0.8462 | 0.8429 | -0.0033 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 11.198 | 0.72 | 0.4852 | 0.4828 | -0.0024 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 147.533 | 0.72 | 0.4690 | 0.4682 | -0.0008 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | drawn, seed 8 | 29.037 | 0.72 | 0.7669 | 0.7647 | -0.0022 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 14.495 | 0.72 | 0.6953 | 0.6919 | -0.0034 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 58.378 | 0.72 | 0.6960 | 0.6935 | -0.0026 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 0.72 | -0.0797 | -0.0809 | -0.0012 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 0.72 | -0.0455 | -0.0475 | -0.0020 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 0.72 | 0.0925 | 0.0908 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 0.72 | 0.0837 | 0.0815 | -0.0021 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 0.72 | 0.2589 | 0.2546 | -0.0043 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 0.72 | 0.2706 | 0.2662 | -0.0043 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 0.72 | 0.5182 | 0.5103 | -0.0079 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 0.72 | 0.4709 | 0.4630 | -0.0078 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.8538 | 0.8774 | +0.0235 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | fixed, lightest load | 5 | 0.72 | 0.9368 | 0.9353 | -0.0016 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | fixed, lightest load | 5 | 0.72 | 0.7316 | 0.7285 | -0.0030 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.4926 | 0.5160 | +0.0234 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.3707 | 0.3692 | -0.0015 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.3406 | 0.3386 | -0.0021 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.5663 | 0.5630 | -0.0033 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.5915 | 0.5891 | -0.0024 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | -0.0434 | -0.0457 | -0.0023 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | -0.0762 | -0.0772 | -0.0011 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | 0.0842 | 0.0814 | -0.0027 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | 0.0955 | 0.0947 | -0.0007 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q rise, D=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.4739 | 1.4664 | -0.0075 | 0.0737 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q fall, D=0 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.5075 | 1.4983 | -0.0092 | 0.0754 | pass |
| DHLx1_ASAP7_75t_R | cycle: D fall, Q fall, CLK=1 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.3022 | 1.2916 | -0.0107 | 0.0651 | pass |
| DHLx1_ASAP7_75t_R | cycle: D rise, Q rise, CLK=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.1127 | 1.1051 | -0.0076 | 0.0556 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 19.478 | 43.705 | 0.8692 | 0.8897 | +0.0205 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 18.82 | 19.125 | 0.8666 | 0.8909 | +0.0243 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 186.277 | 3.662 | 0.8854 | 0.9048 | +0.0194 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 30.893 | 3.393 | 0.9318 | 0.9318 | -0.0000 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 7.801 | 5.278 | 0.9561 | 0.9549 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 13.643 | 2.098 | 0.9398 | 0.9386 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 10.78 | 1.612 | 0.7367 | 0.7349 | -0.0018 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 147.533 | 4.181 | 0.7476 | 0.7474 | -0.0002 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 14.495 | 8.406 | 0.7512 | 0.7492 | -0.0021 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 61.716 | 10.609 | 0.5056 | 0.5279 | +0.0224 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 221.332 | 1.345 | 0.5124 | 0.5382 | +0.0258 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 23.429 | 2.352 | 0.4980 | 0.5170 | +0.0190 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | drawn, seed 8 | 5.361 | 0.72 | 0.3701 | 0.3687 | -0.0014 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | drawn, seed 8 | 10.639 | 0.72 | 0.3341 | 0.3319 | -0.0022 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | drawn, seed 8 | 25.811 | 0.72 | 0.5502 | 0.5482 | -0.0020 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | drawn, seed 8 | 25.666 | 0.72 | 0.5742 | 0.5728 | -0.0015 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | drawn, seed 8 | 64.997 | 0.72 | -0.0440 | -0.0460 | -0.0020 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | drawn, seed 8 | 32.798 | 0.72 | -0.0793 | -0.0805 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | drawn, seed 8 | 62.506 | 0.72 | 0.0809 | 0.0797 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | drawn, seed 8 | 12.643 | 0.72 | 0.0945 | 0.0931 | -0.0014 | 0.0500 | pass |

## pewter_asap7_R_tt_sample_split.lib

switching_power_split_model true (method B), 112 points, cells DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R. Worst point: DHLx1_ASAP7_75t_R, D rise, Q rise, CLK=1 Q=0, slew 221.332 ps, load 1.345 fF: measured 0.5124 fJ, library 0.5382 fJ, error +0.0258 fJ against a bound of 0.0500 fJ.

| cell | edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1399 | -0.0000 | 0.0570 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.2255 | +0.0261 | 0.0600 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4824 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4895 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1326 | -0.0054 | 0.0569 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7188 | -0.0031 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7058 | -0.0033 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9804 | -0.0034 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.2688 | 0.2642 | -0.0047 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.2834 | 0.2739 | -0.0095 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.5130 | 0.5052 | -0.0078 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.4698 | 0.4616 | -0.0083 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | -0.0802 | -0.0811 | -0.0009 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | -0.0413 | -0.0420 | -0.0007 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | 0.0995 | 0.0984 | -0.0011 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | 0.0881 | 0.0854 | -0.0026 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8587 | -0.0089 | 0.0934 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN fall, D=1 QN=1, then CLK fall, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 1.44 | 1.9397 | 1.9313 | -0.0084 | 0.0970 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1689 | -0.0074 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1734 | +0.0054 | 0.0584 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1469 | -0.0093 | 0.0578 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.2042 | +0.0273 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2022 | 1.2285 | +0.0264 | 0.0601 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1833 | 1.2109 | +0.0277 | 0.0592 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4751 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4827 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1168 | -0.0050 | 0.0561 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.6994 | -0.0015 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.6950 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9514 | -0.0014 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 1.44 | 0.2604 | 0.2566 | -0.0038 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 1.44 | 0.2750 | 0.2676 | -0.0074 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 1.44 | 0.5529 | 0.5495 | -0.0034 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 1.44 | 0.4662 | 0.4584 | -0.0078 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 1.44 | -0.0829 | -0.0840 | -0.0010 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 1.44 | -0.0415 | -0.0417 | -0.0002 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 1.44 | 0.0994 | 0.0983 | -0.0011 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 1.44 | 0.0866 | 0.0848 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.1857 | 1.1840 | -0.0017 | 0.0593 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.2238 | 1.2473 | +0.0235 | 0.0612 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | fixed | 5 | 0.72 | 0.8525 | 0.8490 | -0.0035 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.4915 | 0.4893 | -0.0022 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.4784 | 0.4766 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | fixed | 5 | 0.72 | 0.7830 | 0.7802 | -0.0028 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.7046 | 0.7002 | -0.0043 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.7174 | 0.7138 | -0.0036 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | -0.0759 | -0.0767 | -0.0008 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | -0.0449 | -0.0471 | -0.0023 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | 0.0952 | 0.0941 | -0.0011 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | 0.0850 | 0.0823 | -0.0027 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.2667 | 0.2619 | -0.0048 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.2767 | 0.2719 | -0.0048 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.5186 | 0.5105 | -0.0081 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.4753 | 0.4669 | -0.0084 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN rise, D=0 QN=0, then CLK rise, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.6820 | 1.6733 | -0.0087 | 0.0841 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN fall, D=1 QN=1, then CLK rise, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7333 | 1.7239 | -0.0094 | 0.0867 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 43.705 | 1.2062 | 1.1980 | -0.0082 | 0.0603 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 19.125 | 1.2035 | 1.2024 | -0.0011 | 0.0602 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 3.662 | 1.1961 | 1.1882 | -0.0080 | 0.0598 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 3.393 | 1.2155 | 1.2405 | +0.0250 | 0.0608 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 5.278 | 1.2339 | 1.2584 | +0.0245 | 0.0617 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 2.098 | 1.2199 | 1.2447 | +0.0248 | 0.0610 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | drawn, seed 8 | 10.78 | 0.72 | 0.8462 | 0.8429 | -0.0033 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 11.198 | 0.72 | 0.4852 | 0.4828 | -0.0024 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 147.533 | 0.72 | 0.4690 | 0.4682 | -0.0008 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | drawn, seed 8 | 29.037 | 0.72 | 0.7669 | 0.7647 | -0.0022 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 14.495 | 0.72 | 0.6953 | 0.6919 | -0.0034 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 58.378 | 0.72 | 0.6960 | 0.6935 | -0.0026 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 0.72 | -0.0797 | -0.0809 | -0.0012 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 0.72 | -0.0455 | -0.0475 | -0.0020 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 0.72 | 0.0925 | 0.0908 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 0.72 | 0.0837 | 0.0815 | -0.0021 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 0.72 | 0.2589 | 0.2546 | -0.0043 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 0.72 | 0.2706 | 0.2662 | -0.0043 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 0.72 | 0.5182 | 0.5103 | -0.0079 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 0.72 | 0.4709 | 0.4630 | -0.0078 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.8538 | 0.8774 | +0.0235 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | fixed, lightest load | 5 | 0.72 | 0.9368 | 0.9353 | -0.0016 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | fixed, lightest load | 5 | 0.72 | 0.7316 | 0.7285 | -0.0030 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.4926 | 0.5160 | +0.0234 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.3707 | 0.3692 | -0.0015 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.3406 | 0.3386 | -0.0021 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.5663 | 0.5630 | -0.0033 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.5915 | 0.5891 | -0.0024 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | -0.0434 | -0.0457 | -0.0023 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | -0.0762 | -0.0772 | -0.0011 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | 0.0842 | 0.0814 | -0.0027 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | 0.0955 | 0.0947 | -0.0007 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q rise, D=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.4739 | 1.4664 | -0.0075 | 0.0737 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q fall, D=0 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.5075 | 1.4983 | -0.0092 | 0.0754 | pass |
| DHLx1_ASAP7_75t_R | cycle: D fall, Q fall, CLK=1 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.3022 | 1.2916 | -0.0107 | 0.0651 | pass |
| DHLx1_ASAP7_75t_R | cycle: D rise, Q rise, CLK=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.1127 | 1.1051 | -0.0076 | 0.0556 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 19.478 | 43.705 | 0.8692 | 0.8896 | +0.0204 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 18.82 | 19.125 | 0.8666 | 0.8909 | +0.0243 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 186.277 | 3.662 | 0.8854 | 0.9048 | +0.0194 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 30.893 | 3.393 | 0.9318 | 0.9318 | -0.0000 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 7.801 | 5.278 | 0.9561 | 0.9549 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 13.643 | 2.098 | 0.9398 | 0.9386 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 10.78 | 1.612 | 0.7367 | 0.7349 | -0.0018 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 147.533 | 4.181 | 0.7476 | 0.7474 | -0.0002 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 14.495 | 8.406 | 0.7512 | 0.7492 | -0.0020 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 61.716 | 10.609 | 0.5056 | 0.5279 | +0.0224 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 221.332 | 1.345 | 0.5124 | 0.5382 | +0.0258 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 23.429 | 2.352 | 0.4980 | 0.5170 | +0.0190 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | drawn, seed 8 | 5.361 | 0.72 | 0.3701 | 0.3687 | -0.0014 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | drawn, seed 8 | 10.639 | 0.72 | 0.3341 | 0.3319 | -0.0022 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | drawn, seed 8 | 25.811 | 0.72 | 0.5502 | 0.5482 | -0.0020 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | drawn, seed 8 | 25.666 | 0.72 | 0.5742 | 0.5728 | -0.0015 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | drawn, seed 8 | 64.997 | 0.72 | -0.0440 | -0.0460 | -0.0020 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | drawn, seed 8 | 32.798 | 0.72 | -0.0793 | -0.0805 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | drawn, seed 8 | 62.506 | 0.72 | 0.0809 | 0.0797 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | drawn, seed 8 | 12.643 | 0.72 | 0.0945 | 0.0931 | -0.0014 | 0.0500 | pass |
