# Energy replay

Each point is a single edge, or a whole clock cycle (an edge that toggles the output and the
clock edge after it), simulated directly after a clock cycle that held the outputs, with its own
deck template (`decks/replay_edge.sp`, 0.5 ps step cap, default tolerances but abstol
1e-11 A). The
measured part of the cell is the VDD energy over the window less the load's C VDD² on a rising
output and less the library's leakage. The library's part is what a power engine adds for the
same edges: the arc's internal power, the internal power of every pin that moved in that
state, and the split model's switching term (method A: C VDD² on a rising output, method B:
half of C VDD² a toggle), less the same load share, interpolated as OpenSTA does. Every point
must be within max(5%, 0.05 fJ) of the measured part. The library books to each arc the
excess that the first clock edge after the toggle costs, so a single toggling edge reads that
excess high, and the whole cycle judges the booking.

Made by `pewter-arcs check energy --flavour R --corner tt --library build/lib/pewter_asap7_R_tt_sample.lib --library build/lib/pewter_asap7_R_tt_sample_split.lib --report reports/energy_replay.md` at commit a39c0be.

## pewter_asap7_R_tt_sample.lib

switching_power_split_model false (method A), 227 points, cells DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R, ICGx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R. Worst point: ICGx1_ASAP7_75t_R, CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1, slew 5 ps, load 0.72 fF: measured 1.5220 fJ, library 1.5644 fJ, error +0.0424 fJ against a bound of 0.0761 fJ.

| cell | edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1399 | -0.0000 | 0.0570 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.2250 | +0.0256 | 0.0600 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4825 | -0.0024 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4898 | -0.0021 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1324 | -0.0056 | 0.0569 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7188 | -0.0031 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7063 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9800 | -0.0038 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.2689 | 0.2645 | -0.0044 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.2779 | 0.2732 | -0.0047 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.5113 | 0.5021 | -0.0091 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.4702 | 0.4620 | -0.0082 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | -0.0802 | -0.0811 | -0.0009 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | -0.0488 | -0.0511 | -0.0023 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | 0.0986 | 0.0972 | -0.0014 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | 0.0881 | 0.0858 | -0.0023 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8587 | -0.0089 | 0.0934 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN fall, D=1 QN=1, then CLK fall, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 1.44 | 1.9397 | 1.9313 | -0.0084 | 0.0970 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1689 | -0.0073 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1736 | +0.0056 | 0.0584 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1468 | -0.0094 | 0.0578 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.2037 | +0.0269 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2021 | 1.2282 | +0.0261 | 0.0601 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1832 | 1.2106 | +0.0274 | 0.0592 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4751 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4833 | -0.0019 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1165 | -0.0053 | 0.0561 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.6993 | -0.0016 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.6953 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9508 | -0.0020 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 1.44 | 0.2605 | 0.2569 | -0.0036 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 1.44 | 0.2702 | 0.2671 | -0.0031 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 1.44 | 0.5515 | 0.5459 | -0.0056 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 1.44 | 0.4666 | 0.4589 | -0.0078 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 1.44 | -0.0829 | -0.0839 | -0.0010 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 1.44 | -0.0490 | -0.0508 | -0.0018 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 1.44 | 0.0985 | 0.0971 | -0.0014 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 1.44 | 0.0866 | 0.0847 | -0.0019 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.1857 | 1.1838 | -0.0019 | 0.0593 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.2238 | 1.2474 | +0.0236 | 0.0612 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | fixed | 5 | 0.72 | 0.8525 | 0.8487 | -0.0038 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.4915 | 0.4895 | -0.0020 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.4784 | 0.4765 | -0.0019 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | fixed | 5 | 0.72 | 0.7830 | 0.7802 | -0.0028 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.7046 | 0.7007 | -0.0039 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.7174 | 0.7142 | -0.0032 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | -0.0759 | -0.0769 | -0.0010 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | -0.0459 | -0.0482 | -0.0023 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | 0.0944 | 0.0930 | -0.0014 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | 0.0850 | 0.0826 | -0.0024 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.2667 | 0.2622 | -0.0045 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.2759 | 0.2711 | -0.0048 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.5168 | 0.5072 | -0.0096 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.4753 | 0.4667 | -0.0085 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN rise, D=0 QN=0, then CLK rise, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.6820 | 1.6733 | -0.0087 | 0.0841 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN fall, D=1 QN=1, then CLK rise, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7333 | 1.7239 | -0.0094 | 0.0867 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 43.705 | 1.2061 | 1.1976 | -0.0086 | 0.0603 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 19.125 | 1.2035 | 1.2021 | -0.0014 | 0.0602 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 3.662 | 1.1961 | 1.1884 | -0.0078 | 0.0598 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 3.393 | 1.2155 | 1.2405 | +0.0250 | 0.0608 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 5.278 | 1.2339 | 1.2584 | +0.0245 | 0.0617 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 2.098 | 1.2199 | 1.2447 | +0.0249 | 0.0610 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | drawn, seed 8 | 10.78 | 0.72 | 0.8462 | 0.8420 | -0.0042 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 11.198 | 0.72 | 0.4852 | 0.4831 | -0.0021 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 147.533 | 0.72 | 0.4690 | 0.4671 | -0.0019 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | drawn, seed 8 | 29.037 | 0.72 | 0.7669 | 0.7648 | -0.0020 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 14.495 | 0.72 | 0.6953 | 0.6923 | -0.0030 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 58.378 | 0.72 | 0.6960 | 0.6939 | -0.0022 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 0.72 | -0.0797 | -0.0807 | -0.0011 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 0.72 | -0.0465 | -0.0486 | -0.0021 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 0.72 | 0.0916 | 0.0902 | -0.0014 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 0.72 | 0.0837 | 0.0819 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 0.72 | 0.2590 | 0.2549 | -0.0041 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 0.72 | 0.2698 | 0.2657 | -0.0041 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 0.72 | 0.5164 | 0.5070 | -0.0094 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 0.72 | 0.4708 | 0.4629 | -0.0079 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.8538 | 0.8773 | +0.0234 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | fixed, lightest load | 5 | 0.72 | 0.9368 | 0.9352 | -0.0016 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | fixed, lightest load | 5 | 0.72 | 0.7316 | 0.7255 | -0.0061 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.4926 | 0.5160 | +0.0234 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.3707 | 0.3696 | -0.0011 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.3406 | 0.3387 | -0.0020 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.5663 | 0.5632 | -0.0031 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.5915 | 0.5891 | -0.0023 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | -0.0445 | -0.0468 | -0.0024 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | -0.0762 | -0.0772 | -0.0010 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | 0.0842 | 0.0817 | -0.0025 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | 0.0946 | 0.0934 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q rise, D=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.4739 | 1.4664 | -0.0075 | 0.0737 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q fall, D=0 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.5075 | 1.4984 | -0.0091 | 0.0754 | pass |
| DHLx1_ASAP7_75t_R | cycle: D fall, Q fall, CLK=1 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.3022 | 1.2887 | -0.0136 | 0.0651 | pass |
| DHLx1_ASAP7_75t_R | cycle: D rise, Q rise, CLK=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.1127 | 1.1051 | -0.0076 | 0.0556 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 19.478 | 43.705 | 0.8692 | 0.8898 | +0.0206 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 18.82 | 19.125 | 0.8665 | 0.8911 | +0.0246 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 186.277 | 3.662 | 0.8854 | 0.9041 | +0.0187 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 30.893 | 3.393 | 0.9318 | 0.9317 | -0.0001 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 7.801 | 5.278 | 0.9561 | 0.9549 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 13.643 | 2.098 | 0.9398 | 0.9385 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 10.78 | 1.612 | 0.7367 | 0.7320 | -0.0047 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 147.533 | 4.181 | 0.7476 | 0.7446 | -0.0030 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 14.495 | 8.406 | 0.7512 | 0.7462 | -0.0050 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 61.716 | 10.609 | 0.5056 | 0.5286 | +0.0230 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 221.332 | 1.345 | 0.5124 | 0.5375 | +0.0250 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 23.429 | 2.352 | 0.4980 | 0.5172 | +0.0192 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | drawn, seed 8 | 5.361 | 0.72 | 0.3701 | 0.3691 | -0.0010 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | drawn, seed 8 | 10.639 | 0.72 | 0.3341 | 0.3322 | -0.0019 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | drawn, seed 8 | 25.811 | 0.72 | 0.5502 | 0.5485 | -0.0017 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | drawn, seed 8 | 25.666 | 0.72 | 0.5742 | 0.5724 | -0.0018 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | drawn, seed 8 | 64.997 | 0.72 | -0.0451 | -0.0472 | -0.0021 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | drawn, seed 8 | 32.798 | 0.72 | -0.0793 | -0.0804 | -0.0011 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | drawn, seed 8 | 62.506 | 0.72 | 0.0809 | 0.0797 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | drawn, seed 8 | 12.643 | 0.72 | 0.0936 | 0.0919 | -0.0017 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.5220 | 1.5644 | +0.0424 | 0.0761 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.0520 | 1.0479 | -0.0041 | 0.0526 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.0520 | 1.0479 | -0.0041 | 0.0526 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.0518 | 1.0475 | -0.0043 | 0.0526 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0 | fixed, lightest load | 5 | 0.72 | 0.1074 | 0.1032 | -0.0042 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0 | fixed, lightest load | 5 | 0.72 | 0.1074 | 0.1031 | -0.0043 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0 | fixed, lightest load | 5 | 0.72 | 0.0925 | 0.0886 | -0.0039 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, outputs still, ENA=0 SE=0 GCLK=0 | fixed | 5 | 0.72 | -0.2767 | -0.2771 | -0.0004 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=0 GCLK=0 | fixed | 5 | 0.72 | 0.6354 | 0.6311 | -0.0042 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=1 GCLK=0 | fixed | 5 | 0.72 | 1.3130 | 1.3008 | -0.0122 | 0.0657 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=0 GCLK=0 | fixed | 5 | 0.72 | 1.3130 | 1.3010 | -0.0121 | 0.0657 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=1 GCLK=0 | fixed | 5 | 0.72 | 1.3132 | 1.3013 | -0.0119 | 0.0657 | pass |
| ICGx1_ASAP7_75t_R | ENA rise, outputs still, SE=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.7837 | 0.7701 | -0.0137 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA rise, outputs still, SE=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.0759 | 0.0716 | -0.0043 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA fall, outputs still, SE=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.8922 | 0.8835 | -0.0087 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA fall, outputs still, SE=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.3556 | 0.3522 | -0.0034 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE rise, outputs still, ENA=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.7824 | 0.7682 | -0.0141 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE rise, outputs still, ENA=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.0759 | 0.0712 | -0.0047 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE fall, outputs still, ENA=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.9319 | 0.9213 | -0.0106 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE fall, outputs still, ENA=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.3940 | 0.3885 | -0.0055 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1, then CLK rise, outputs still, ENA=0 SE=0 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.3012 | 1.2872 | -0.0140 | 0.0651 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1, then CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.1441 | 1.1511 | +0.0070 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1, then CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.1441 | 1.1511 | +0.0070 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1, then CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.1438 | 1.1361 | -0.0077 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0, then CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1 | fixed, whole cycle | 5 | 0.72 | 1.1601 | 1.1511 | -0.0090 | 0.0580 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0, then CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1 | fixed, whole cycle | 5 | 0.72 | 1.1601 | 1.1511 | -0.0090 | 0.0580 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0, then CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1 | fixed, whole cycle | 5 | 0.72 | 1.1443 | 1.1361 | -0.0082 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1 | drawn, seed 8 | 19.478 | 43.705 | 1.5094 | 1.5446 | +0.0351 | 0.0755 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1 | drawn, seed 8 | 18.82 | 19.125 | 1.0252 | 1.0200 | -0.0052 | 0.0513 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1 | drawn, seed 8 | 186.277 | 3.662 | 1.1876 | 1.1869 | -0.0008 | 0.0594 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1 | drawn, seed 8 | 30.893 | 3.393 | 1.0165 | 1.0143 | -0.0022 | 0.0508 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0 | drawn, seed 8 | 7.801 | 5.278 | 0.1058 | 0.0985 | -0.0073 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0 | drawn, seed 8 | 13.643 | 2.098 | 0.0810 | 0.0763 | -0.0047 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0 | drawn, seed 8 | 10.78 | 1.612 | 0.0711 | 0.0664 | -0.0047 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, outputs still, ENA=0 SE=0 GCLK=0 | drawn, seed 8 | 147.533 | 0.72 | -0.2480 | -0.2469 | +0.0012 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=0 GCLK=0 | drawn, seed 8 | 29.037 | 0.72 | 0.6255 | 0.6239 | -0.0016 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=1 GCLK=0 | drawn, seed 8 | 14.495 | 0.72 | 1.2945 | 1.2851 | -0.0095 | 0.0647 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=0 GCLK=0 | drawn, seed 8 | 58.378 | 0.72 | 1.2876 | 1.2800 | -0.0076 | 0.0644 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=1 GCLK=0 | drawn, seed 8 | 61.716 | 0.72 | 1.2886 | 1.2814 | -0.0072 | 0.0644 | pass |
| ICGx1_ASAP7_75t_R | ENA rise, outputs still, SE=0 CLK=0 GCLK=0 | drawn, seed 8 | 73.674 | 0.72 | 0.7627 | 0.7502 | -0.0125 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA fall, outputs still, SE=0 CLK=0 GCLK=0 | drawn, seed 8 | 221.332 | 0.72 | 0.9195 | 0.9119 | -0.0076 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE rise, outputs still, ENA=0 CLK=0 GCLK=0 | drawn, seed 8 | 9.338 | 0.72 | 0.7790 | 0.7653 | -0.0138 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE fall, outputs still, ENA=0 CLK=0 GCLK=0 | drawn, seed 8 | 23.429 | 0.72 | 0.9218 | 0.9120 | -0.0099 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0106 | 1.0116 | +0.0010 | 0.0505 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=1 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0101 | 1.0130 | +0.0028 | 0.0505 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=0 SI=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0044 | 1.0053 | +0.0009 | 0.0502 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=1 SI=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0042 | 1.0070 | +0.0028 | 0.0502 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=0 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0087 | 1.0356 | +0.0268 | 0.0504 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0090 | 1.0343 | +0.0253 | 0.0505 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=0 SI=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0014 | 1.0268 | +0.0254 | 0.0501 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=1 SI=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0018 | 1.0272 | +0.0254 | 0.0501 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.4928 | 0.4911 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=0 SI=1 QN=1 | fixed | 5 | 0.72 | 0.4921 | 0.4906 | -0.0015 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=1 SI=0 QN=0 | fixed | 5 | 0.72 | 0.5169 | 0.5152 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5174 | 0.5156 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.4872 | 0.4854 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5094 | 0.5073 | -0.0021 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=1 SI=0 QN=1 | fixed | 5 | 0.72 | 0.4869 | 0.4853 | -0.0016 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5098 | 0.5077 | -0.0021 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=0 | fixed | 5 | 0.72 | 1.1279 | 1.1225 | -0.0053 | 0.0564 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.7530 | 0.7496 | -0.0034 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 1.1817 | 1.1760 | -0.0056 | 0.0591 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=1 QN=1 | fixed | 5 | 0.72 | 0.7533 | 0.7496 | -0.0037 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=0 QN=0 | fixed | 5 | 0.72 | 0.7318 | 0.7286 | -0.0032 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=0 QN=1 | fixed | 5 | 0.72 | 1.0273 | 1.0221 | -0.0052 | 0.0514 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.7319 | 0.7288 | -0.0031 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=1 QN=1 | fixed | 5 | 0.72 | 1.0278 | 1.0227 | -0.0050 | 0.0514 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=0 QN=0 | fixed | 5 | 0.72 | 1.1316 | 1.1265 | -0.0052 | 0.0566 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.7584 | 0.7549 | -0.0035 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.7364 | 0.7333 | -0.0032 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=1 QN=1 | fixed | 5 | 0.72 | 1.0178 | 1.0138 | -0.0040 | 0.0509 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=0 QN=0 | fixed | 5 | 0.72 | 1.1846 | 1.1780 | -0.0066 | 0.0592 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=0 QN=1 | fixed | 5 | 0.72 | 0.7594 | 0.7557 | -0.0038 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.7364 | 0.7332 | -0.0032 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=1 QN=1 | fixed | 5 | 0.72 | 1.0183 | 1.0144 | -0.0039 | 0.0509 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=0 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.3268 | 0.3233 | -0.0035 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | -0.0119 | -0.0117 | +0.0002 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE fall, outputs still, CLK=0 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.9814 | 0.9649 | -0.0166 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE fall, outputs still, CLK=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5189 | 0.5076 | -0.0113 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D rise, outputs still, CLK=0 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | 0.2692 | 0.2644 | -0.0049 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D rise, outputs still, CLK=1 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | -0.0591 | -0.0590 | +0.0000 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D fall, outputs still, CLK=0 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | 0.7484 | 0.7270 | -0.0213 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D fall, outputs still, CLK=1 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | 0.3118 | 0.2946 | -0.0172 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI rise, outputs still, CLK=0 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | 0.2501 | 0.2462 | -0.0039 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI rise, outputs still, CLK=1 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | -0.0789 | -0.0785 | +0.0004 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI fall, outputs still, CLK=0 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | 0.6140 | 0.5997 | -0.0143 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI fall, outputs still, CLK=1 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | 0.1891 | 0.1803 | -0.0088 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=0 D=1 SI=0 QN=0 | fixed, named | 70.31 | 12.33 | 0.6674 | 0.6530 | -0.0144 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=1 D=1 SI=0 QN=0 | fixed, named | 7.19 | 4.508 | 0.1971 | 0.1800 | -0.0172 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=0 D=0 SI=0 QN=0, then CLK fall, outputs still, SE=0 D=0 SI=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7685 | 1.7612 | -0.0074 | 0.0884 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=0 D=0 SI=1 QN=0, then CLK fall, outputs still, SE=0 D=0 SI=1 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7708 | 1.7626 | -0.0082 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=1 D=0 SI=0 QN=0, then CLK fall, outputs still, SE=1 D=0 SI=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7677 | 1.7602 | -0.0075 | 0.0884 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=1 D=1 SI=0 QN=0, then CLK fall, outputs still, SE=1 D=1 SI=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7702 | 1.7627 | -0.0074 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=0 D=1 SI=0 QN=1, then CLK fall, outputs still, SE=0 D=1 SI=0 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7723 | 1.7641 | -0.0082 | 0.0886 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=0 D=1 SI=1 QN=1, then CLK fall, outputs still, SE=0 D=1 SI=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7724 | 1.7631 | -0.0093 | 0.0886 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=1 D=0 SI=1 QN=1, then CLK fall, outputs still, SE=1 D=0 SI=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7694 | 1.7600 | -0.0093 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=1 D=1 SI=1 QN=1, then CLK fall, outputs still, SE=1 D=1 SI=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7698 | 1.7605 | -0.0093 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=0 QN=0 | drawn, seed 8 | 19.478 | 43.705 | 1.0271 | 1.0238 | -0.0034 | 0.0514 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=1 QN=0 | drawn, seed 8 | 18.82 | 19.125 | 1.0224 | 1.0257 | +0.0032 | 0.0511 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=0 SI=0 QN=0 | drawn, seed 8 | 186.277 | 3.662 | 1.0184 | 1.0127 | -0.0057 | 0.0509 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=1 SI=0 QN=0 | drawn, seed 8 | 30.893 | 3.393 | 0.9928 | 0.9912 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=0 QN=1 | drawn, seed 8 | 7.801 | 5.278 | 1.0223 | 1.0486 | +0.0264 | 0.0511 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=1 QN=1 | drawn, seed 8 | 13.643 | 2.098 | 1.0068 | 1.0318 | +0.0250 | 0.0503 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=0 SI=1 QN=1 | drawn, seed 8 | 10.78 | 1.612 | 0.9995 | 1.0250 | +0.0255 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=1 SI=1 QN=1 | drawn, seed 8 | 147.533 | 4.181 | 0.9923 | 1.0178 | +0.0255 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=1 SI=0 QN=0 | drawn, seed 8 | 14.495 | 0.72 | 0.5069 | 0.5056 | -0.0014 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=0 SI=0 QN=1 | drawn, seed 8 | 58.378 | 0.72 | 0.4667 | 0.4659 | -0.0008 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=0 | drawn, seed 8 | 61.716 | 0.72 | 1.1018 | 1.0973 | -0.0045 | 0.0551 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=1 | drawn, seed 8 | 73.674 | 0.72 | 0.7298 | 0.7270 | -0.0028 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=0 D=0 SI=1 QN=0 | drawn, seed 8 | 221.332 | 0.72 | 0.3347 | 0.3321 | -0.0026 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE fall, outputs still, CLK=0 D=0 SI=1 QN=0 | drawn, seed 8 | 9.338 | 0.72 | 0.9746 | 0.9579 | -0.0167 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D rise, outputs still, CLK=0 SE=0 SI=0 QN=0 | drawn, seed 8 | 23.429 | 0.72 | 0.2597 | 0.2552 | -0.0044 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D fall, outputs still, CLK=0 SE=0 SI=0 QN=0 | drawn, seed 8 | 16.332 | 0.72 | 0.7406 | 0.7199 | -0.0206 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI rise, outputs still, CLK=0 SE=1 D=0 QN=0 | drawn, seed 8 | 5.361 | 0.72 | 0.2496 | 0.2458 | -0.0038 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI fall, outputs still, CLK=0 SE=1 D=0 QN=0 | drawn, seed 8 | 10.639 | 0.72 | 0.6094 | 0.5950 | -0.0144 | 0.0500 | pass |

## pewter_asap7_R_tt_sample_split.lib

switching_power_split_model true (method B), 227 points, cells DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R, ICGx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R. Worst point: ICGx1_ASAP7_75t_R, CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1, slew 5 ps, load 0.72 fF: measured 1.5220 fJ, library 1.5644 fJ, error +0.0424 fJ against a bound of 0.0761 fJ.

| cell | edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1399 | -0.0000 | 0.0570 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.2250 | +0.0256 | 0.0600 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4825 | -0.0024 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4898 | -0.0021 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1324 | -0.0056 | 0.0569 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7188 | -0.0031 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7063 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9800 | -0.0038 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.2689 | 0.2645 | -0.0044 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.2779 | 0.2732 | -0.0047 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 1.44 | 0.5113 | 0.5021 | -0.0091 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 1.44 | 0.4702 | 0.4620 | -0.0082 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | -0.0802 | -0.0811 | -0.0009 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | -0.0488 | -0.0511 | -0.0023 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 1.44 | 0.0986 | 0.0972 | -0.0014 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 1.44 | 0.0881 | 0.0858 | -0.0023 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8587 | -0.0089 | 0.0934 | pass |
| DFFHQNx2_ASAP7_75t_R | cycle: CLK rise, QN fall, D=1 QN=1, then CLK fall, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 1.44 | 1.9397 | 1.9313 | -0.0084 | 0.0970 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1689 | -0.0072 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1736 | +0.0056 | 0.0584 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1468 | -0.0094 | 0.0578 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.2037 | +0.0269 | 0.0588 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2021 | 1.2282 | +0.0261 | 0.0601 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1832 | 1.2106 | +0.0274 | 0.0592 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4751 | -0.0028 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4833 | -0.0019 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1165 | -0.0053 | 0.0561 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.6993 | -0.0016 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.6953 | -0.0025 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9508 | -0.0020 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 1.44 | 0.2605 | 0.2569 | -0.0036 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 1.44 | 0.2702 | 0.2671 | -0.0031 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 1.44 | 0.5515 | 0.5459 | -0.0056 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 1.44 | 0.4666 | 0.4589 | -0.0078 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 1.44 | -0.0829 | -0.0839 | -0.0010 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 1.44 | -0.0490 | -0.0508 | -0.0018 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 1.44 | 0.0985 | 0.0971 | -0.0014 | 0.0500 | pass |
| DFFHQNx2_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 1.44 | 0.0866 | 0.0847 | -0.0019 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.1857 | 1.1838 | -0.0019 | 0.0593 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.2238 | 1.2474 | +0.0236 | 0.0612 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | fixed | 5 | 0.72 | 0.8525 | 0.8487 | -0.0038 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.4915 | 0.4895 | -0.0020 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.4784 | 0.4765 | -0.0019 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | fixed | 5 | 0.72 | 0.7830 | 0.7802 | -0.0028 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 0.72 | 0.7046 | 0.7007 | -0.0039 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 0.72 | 0.7174 | 0.7142 | -0.0032 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | -0.0759 | -0.0769 | -0.0010 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | -0.0459 | -0.0482 | -0.0023 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | fixed | 5 | 0.72 | 0.0944 | 0.0930 | -0.0014 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | fixed | 5 | 0.72 | 0.0850 | 0.0826 | -0.0024 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.2667 | 0.2622 | -0.0045 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.2759 | 0.2711 | -0.0048 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | fixed | 5 | 0.72 | 0.5168 | 0.5072 | -0.0096 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | fixed | 5 | 0.72 | 0.4753 | 0.4667 | -0.0085 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN rise, D=0 QN=0, then CLK rise, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.6820 | 1.6733 | -0.0087 | 0.0841 | pass |
| DFFLQNx1_ASAP7_75t_R | cycle: CLK fall, QN fall, D=1 QN=1, then CLK rise, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7333 | 1.7239 | -0.0094 | 0.0867 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 43.705 | 1.2061 | 1.1976 | -0.0086 | 0.0603 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 19.125 | 1.2035 | 1.2021 | -0.0014 | 0.0602 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 3.662 | 1.1961 | 1.1884 | -0.0078 | 0.0598 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 3.393 | 1.2155 | 1.2405 | +0.0250 | 0.0608 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 5.278 | 1.2339 | 1.2584 | +0.0245 | 0.0617 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 2.098 | 1.2199 | 1.2447 | +0.0249 | 0.0610 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=0 | drawn, seed 8 | 10.78 | 0.72 | 0.8462 | 0.8420 | -0.0042 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 11.198 | 0.72 | 0.4852 | 0.4831 | -0.0021 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 147.533 | 0.72 | 0.4690 | 0.4671 | -0.0019 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK rise, outputs still, D=1 QN=1 | drawn, seed 8 | 29.037 | 0.72 | 0.7669 | 0.7648 | -0.0020 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 14.495 | 0.72 | 0.6953 | 0.6923 | -0.0030 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 58.378 | 0.72 | 0.6960 | 0.6939 | -0.0022 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=0 | drawn, seed 8 | 61.716 | 0.72 | -0.0797 | -0.0807 | -0.0011 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=0 QN=1 | drawn, seed 8 | 73.674 | 0.72 | -0.0465 | -0.0486 | -0.0021 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=0 | drawn, seed 8 | 221.332 | 0.72 | 0.0916 | 0.0902 | -0.0014 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=0 QN=1 | drawn, seed 8 | 9.338 | 0.72 | 0.0837 | 0.0819 | -0.0018 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=0 | drawn, seed 8 | 23.429 | 0.72 | 0.2590 | 0.2549 | -0.0041 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D rise, outputs still, CLK=1 QN=1 | drawn, seed 8 | 16.332 | 0.72 | 0.2698 | 0.2657 | -0.0041 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=0 | drawn, seed 8 | 5.361 | 0.72 | 0.5164 | 0.5070 | -0.0094 | 0.0500 | pass |
| DFFLQNx1_ASAP7_75t_R | D fall, outputs still, CLK=1 QN=1 | drawn, seed 8 | 10.639 | 0.72 | 0.4708 | 0.4629 | -0.0079 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.8538 | 0.8773 | +0.0234 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | fixed, lightest load | 5 | 0.72 | 0.9368 | 0.9352 | -0.0016 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | fixed, lightest load | 5 | 0.72 | 0.7316 | 0.7255 | -0.0061 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | fixed, lightest load | 5 | 0.72 | 0.4926 | 0.5160 | +0.0234 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.3707 | 0.3696 | -0.0011 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.3406 | 0.3387 | -0.0020 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | fixed | 5 | 0.72 | 0.5663 | 0.5632 | -0.0031 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | fixed | 5 | 0.72 | 0.5915 | 0.5891 | -0.0023 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | -0.0445 | -0.0468 | -0.0024 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | -0.0762 | -0.0772 | -0.0010 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | fixed | 5 | 0.72 | 0.0842 | 0.0817 | -0.0025 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | fixed | 5 | 0.72 | 0.0946 | 0.0934 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q rise, D=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.4739 | 1.4664 | -0.0075 | 0.0737 | pass |
| DHLx1_ASAP7_75t_R | cycle: CLK rise, Q fall, D=0 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.5075 | 1.4984 | -0.0091 | 0.0754 | pass |
| DHLx1_ASAP7_75t_R | cycle: D fall, Q fall, CLK=1 Q=1, then CLK fall, outputs still, D=0 Q=0 | fixed, whole cycle | 5 | 0.72 | 1.3022 | 1.2887 | -0.0136 | 0.0651 | pass |
| DHLx1_ASAP7_75t_R | cycle: D rise, Q rise, CLK=1 Q=0, then CLK fall, outputs still, D=1 Q=1 | fixed, whole cycle | 5 | 0.72 | 1.1127 | 1.1051 | -0.0076 | 0.0556 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 19.478 | 43.705 | 0.8692 | 0.8899 | +0.0207 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 18.82 | 19.125 | 0.8665 | 0.8911 | +0.0246 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q rise, D=1 Q=0 | drawn, seed 8 | 186.277 | 3.662 | 0.8854 | 0.9041 | +0.0187 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 30.893 | 3.393 | 0.9318 | 0.9317 | -0.0001 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 7.801 | 5.278 | 0.9561 | 0.9549 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, Q fall, D=0 Q=1 | drawn, seed 8 | 13.643 | 2.098 | 0.9398 | 0.9385 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 10.78 | 1.612 | 0.7367 | 0.7320 | -0.0047 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 147.533 | 4.181 | 0.7476 | 0.7446 | -0.0030 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, Q fall, CLK=1 Q=1 | drawn, seed 8 | 14.495 | 8.406 | 0.7512 | 0.7462 | -0.0050 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 61.716 | 10.609 | 0.5056 | 0.5286 | +0.0230 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 221.332 | 1.345 | 0.5124 | 0.5375 | +0.0250 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, Q rise, CLK=1 Q=0 | drawn, seed 8 | 23.429 | 2.352 | 0.4980 | 0.5172 | +0.0192 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=0 Q=0 | drawn, seed 8 | 5.361 | 0.72 | 0.3701 | 0.3691 | -0.0010 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK rise, outputs still, D=1 Q=1 | drawn, seed 8 | 10.639 | 0.72 | 0.3341 | 0.3322 | -0.0019 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=0 Q=0 | drawn, seed 8 | 25.811 | 0.72 | 0.5502 | 0.5485 | -0.0017 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | CLK fall, outputs still, D=1 Q=1 | drawn, seed 8 | 25.666 | 0.72 | 0.5742 | 0.5724 | -0.0018 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=0 | drawn, seed 8 | 64.997 | 0.72 | -0.0451 | -0.0472 | -0.0021 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D rise, outputs still, CLK=0 Q=1 | drawn, seed 8 | 32.798 | 0.72 | -0.0793 | -0.0804 | -0.0011 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=0 | drawn, seed 8 | 62.506 | 0.72 | 0.0809 | 0.0797 | -0.0012 | 0.0500 | pass |
| DHLx1_ASAP7_75t_R | D fall, outputs still, CLK=0 Q=1 | drawn, seed 8 | 12.643 | 0.72 | 0.0936 | 0.0919 | -0.0017 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.5220 | 1.5644 | +0.0424 | 0.0761 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.0520 | 1.0479 | -0.0041 | 0.0526 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.0520 | 1.0479 | -0.0041 | 0.0526 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1 | fixed, lightest load | 5 | 0.72 | 1.0518 | 1.0475 | -0.0043 | 0.0526 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0 | fixed, lightest load | 5 | 0.72 | 0.1074 | 0.1032 | -0.0042 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0 | fixed, lightest load | 5 | 0.72 | 0.1074 | 0.1031 | -0.0043 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0 | fixed, lightest load | 5 | 0.72 | 0.0925 | 0.0886 | -0.0039 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, outputs still, ENA=0 SE=0 GCLK=0 | fixed | 5 | 0.72 | -0.2767 | -0.2771 | -0.0004 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=0 GCLK=0 | fixed | 5 | 0.72 | 0.6354 | 0.6311 | -0.0042 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=1 GCLK=0 | fixed | 5 | 0.72 | 1.3130 | 1.3008 | -0.0122 | 0.0657 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=0 GCLK=0 | fixed | 5 | 0.72 | 1.3130 | 1.3010 | -0.0121 | 0.0657 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=1 GCLK=0 | fixed | 5 | 0.72 | 1.3132 | 1.3013 | -0.0119 | 0.0657 | pass |
| ICGx1_ASAP7_75t_R | ENA rise, outputs still, SE=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.7837 | 0.7701 | -0.0137 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA rise, outputs still, SE=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.0759 | 0.0716 | -0.0043 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA fall, outputs still, SE=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.8922 | 0.8835 | -0.0087 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA fall, outputs still, SE=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.3556 | 0.3522 | -0.0034 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE rise, outputs still, ENA=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.7824 | 0.7682 | -0.0141 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE rise, outputs still, ENA=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.0759 | 0.0712 | -0.0047 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE fall, outputs still, ENA=0 CLK=0 GCLK=0 | fixed | 5 | 0.72 | 0.9319 | 0.9213 | -0.0106 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE fall, outputs still, ENA=0 CLK=1 GCLK=0 | fixed | 5 | 0.72 | 0.3940 | 0.3885 | -0.0055 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1, then CLK rise, outputs still, ENA=0 SE=0 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.3012 | 1.2872 | -0.0140 | 0.0651 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1, then CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.1441 | 1.1511 | +0.0070 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1, then CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.1441 | 1.1511 | +0.0070 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1, then CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0 | fixed, whole cycle | 5 | 0.72 | 1.1438 | 1.1361 | -0.0077 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0, then CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1 | fixed, whole cycle | 5 | 0.72 | 1.1601 | 1.1511 | -0.0090 | 0.0580 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0, then CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1 | fixed, whole cycle | 5 | 0.72 | 1.1601 | 1.1511 | -0.0090 | 0.0580 | pass |
| ICGx1_ASAP7_75t_R | cycle: CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0, then CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1 | fixed, whole cycle | 5 | 0.72 | 1.1443 | 1.1361 | -0.0082 | 0.0572 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=0 GCLK=1 | drawn, seed 8 | 19.478 | 43.705 | 1.5094 | 1.5446 | +0.0351 | 0.0755 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=0 SE=1 GCLK=1 | drawn, seed 8 | 18.82 | 19.125 | 1.0252 | 1.0200 | -0.0052 | 0.0513 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=0 GCLK=1 | drawn, seed 8 | 186.277 | 3.662 | 1.1876 | 1.1869 | -0.0008 | 0.0594 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, GCLK fall, ENA=1 SE=1 GCLK=1 | drawn, seed 8 | 30.893 | 3.393 | 1.0165 | 1.0143 | -0.0022 | 0.0508 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=0 SE=1 GCLK=0 | drawn, seed 8 | 7.801 | 5.278 | 0.1058 | 0.0985 | -0.0073 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=0 GCLK=0 | drawn, seed 8 | 13.643 | 2.098 | 0.0810 | 0.0763 | -0.0047 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, GCLK rise, ENA=1 SE=1 GCLK=0 | drawn, seed 8 | 10.78 | 1.612 | 0.0711 | 0.0664 | -0.0047 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK rise, outputs still, ENA=0 SE=0 GCLK=0 | drawn, seed 8 | 147.533 | 0.72 | -0.2480 | -0.2469 | +0.0012 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=0 GCLK=0 | drawn, seed 8 | 29.037 | 0.72 | 0.6255 | 0.6239 | -0.0016 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=0 SE=1 GCLK=0 | drawn, seed 8 | 14.495 | 0.72 | 1.2945 | 1.2851 | -0.0095 | 0.0647 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=0 GCLK=0 | drawn, seed 8 | 58.378 | 0.72 | 1.2876 | 1.2800 | -0.0076 | 0.0644 | pass |
| ICGx1_ASAP7_75t_R | CLK fall, outputs still, ENA=1 SE=1 GCLK=0 | drawn, seed 8 | 61.716 | 0.72 | 1.2886 | 1.2814 | -0.0072 | 0.0644 | pass |
| ICGx1_ASAP7_75t_R | ENA rise, outputs still, SE=0 CLK=0 GCLK=0 | drawn, seed 8 | 73.674 | 0.72 | 0.7627 | 0.7502 | -0.0125 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | ENA fall, outputs still, SE=0 CLK=0 GCLK=0 | drawn, seed 8 | 221.332 | 0.72 | 0.9195 | 0.9119 | -0.0076 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE rise, outputs still, ENA=0 CLK=0 GCLK=0 | drawn, seed 8 | 9.338 | 0.72 | 0.7790 | 0.7653 | -0.0138 | 0.0500 | pass |
| ICGx1_ASAP7_75t_R | SE fall, outputs still, ENA=0 CLK=0 GCLK=0 | drawn, seed 8 | 23.429 | 0.72 | 0.9218 | 0.9120 | -0.0099 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0106 | 1.0116 | +0.0010 | 0.0505 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=1 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0101 | 1.0130 | +0.0028 | 0.0505 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=0 SI=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0044 | 1.0053 | +0.0009 | 0.0502 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=1 SI=0 QN=0 | fixed, lightest load | 5 | 0.72 | 1.0042 | 1.0070 | +0.0028 | 0.0502 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=0 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0087 | 1.0356 | +0.0268 | 0.0504 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0090 | 1.0343 | +0.0253 | 0.0505 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=0 SI=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0014 | 1.0268 | +0.0254 | 0.0501 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=1 SI=1 QN=1 | fixed, lightest load | 5 | 0.72 | 1.0018 | 1.0272 | +0.0254 | 0.0501 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.4928 | 0.4911 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=0 SI=1 QN=1 | fixed | 5 | 0.72 | 0.4921 | 0.4906 | -0.0015 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=1 SI=0 QN=0 | fixed | 5 | 0.72 | 0.5169 | 0.5152 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5174 | 0.5156 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.4872 | 0.4854 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5094 | 0.5073 | -0.0021 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=1 SI=0 QN=1 | fixed | 5 | 0.72 | 0.4869 | 0.4853 | -0.0016 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=1 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5098 | 0.5077 | -0.0021 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=0 | fixed | 5 | 0.72 | 1.1279 | 1.1225 | -0.0053 | 0.0564 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.7530 | 0.7496 | -0.0034 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 1.1817 | 1.1760 | -0.0056 | 0.0591 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=1 QN=1 | fixed | 5 | 0.72 | 0.7533 | 0.7496 | -0.0037 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=0 QN=0 | fixed | 5 | 0.72 | 0.7318 | 0.7286 | -0.0032 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=0 QN=1 | fixed | 5 | 0.72 | 1.0273 | 1.0221 | -0.0052 | 0.0514 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.7319 | 0.7288 | -0.0031 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=1 SI=1 QN=1 | fixed | 5 | 0.72 | 1.0278 | 1.0227 | -0.0050 | 0.0514 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=0 QN=0 | fixed | 5 | 0.72 | 1.1316 | 1.1265 | -0.0052 | 0.0566 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=0 QN=1 | fixed | 5 | 0.72 | 0.7584 | 0.7549 | -0.0035 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.7364 | 0.7333 | -0.0032 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=0 SI=1 QN=1 | fixed | 5 | 0.72 | 1.0178 | 1.0138 | -0.0040 | 0.0509 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=0 QN=0 | fixed | 5 | 0.72 | 1.1846 | 1.1780 | -0.0066 | 0.0592 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=0 QN=1 | fixed | 5 | 0.72 | 0.7594 | 0.7557 | -0.0038 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=1 QN=0 | fixed | 5 | 0.72 | 0.7364 | 0.7332 | -0.0032 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=1 D=1 SI=1 QN=1 | fixed | 5 | 0.72 | 1.0183 | 1.0144 | -0.0039 | 0.0509 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=0 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.3268 | 0.3233 | -0.0035 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | -0.0119 | -0.0117 | +0.0002 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE fall, outputs still, CLK=0 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.9814 | 0.9649 | -0.0166 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE fall, outputs still, CLK=1 D=0 SI=1 QN=0 | fixed | 5 | 0.72 | 0.5189 | 0.5076 | -0.0113 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D rise, outputs still, CLK=0 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | 0.2692 | 0.2644 | -0.0049 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D rise, outputs still, CLK=1 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | -0.0591 | -0.0590 | +0.0000 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D fall, outputs still, CLK=0 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | 0.7484 | 0.7270 | -0.0213 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D fall, outputs still, CLK=1 SE=0 SI=0 QN=0 | fixed | 5 | 0.72 | 0.3118 | 0.2946 | -0.0172 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI rise, outputs still, CLK=0 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | 0.2501 | 0.2462 | -0.0039 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI rise, outputs still, CLK=1 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | -0.0789 | -0.0785 | +0.0004 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI fall, outputs still, CLK=0 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | 0.6140 | 0.5997 | -0.0143 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI fall, outputs still, CLK=1 SE=1 D=0 QN=0 | fixed | 5 | 0.72 | 0.1891 | 0.1803 | -0.0088 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=0 D=1 SI=0 QN=0 | fixed, named | 70.31 | 12.33 | 0.6674 | 0.6530 | -0.0144 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=1 D=1 SI=0 QN=0 | fixed, named | 7.19 | 4.508 | 0.1971 | 0.1800 | -0.0172 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=0 D=0 SI=0 QN=0, then CLK fall, outputs still, SE=0 D=0 SI=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7685 | 1.7612 | -0.0074 | 0.0884 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=0 D=0 SI=1 QN=0, then CLK fall, outputs still, SE=0 D=0 SI=1 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7708 | 1.7626 | -0.0082 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=1 D=0 SI=0 QN=0, then CLK fall, outputs still, SE=1 D=0 SI=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7677 | 1.7602 | -0.0075 | 0.0884 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN rise, SE=1 D=1 SI=0 QN=0, then CLK fall, outputs still, SE=1 D=1 SI=0 QN=1 | fixed, whole cycle | 5 | 0.72 | 1.7702 | 1.7627 | -0.0074 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=0 D=1 SI=0 QN=1, then CLK fall, outputs still, SE=0 D=1 SI=0 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7723 | 1.7641 | -0.0082 | 0.0886 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=0 D=1 SI=1 QN=1, then CLK fall, outputs still, SE=0 D=1 SI=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7724 | 1.7631 | -0.0093 | 0.0886 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=1 D=0 SI=1 QN=1, then CLK fall, outputs still, SE=1 D=0 SI=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7694 | 1.7600 | -0.0093 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | cycle: CLK rise, QN fall, SE=1 D=1 SI=1 QN=1, then CLK fall, outputs still, SE=1 D=1 SI=1 QN=0 | fixed, whole cycle | 5 | 0.72 | 1.7698 | 1.7605 | -0.0093 | 0.0885 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=0 QN=0 | drawn, seed 8 | 19.478 | 43.705 | 1.0271 | 1.0238 | -0.0033 | 0.0514 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=0 D=0 SI=1 QN=0 | drawn, seed 8 | 18.82 | 19.125 | 1.0224 | 1.0257 | +0.0032 | 0.0511 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=0 SI=0 QN=0 | drawn, seed 8 | 186.277 | 3.662 | 1.0184 | 1.0127 | -0.0057 | 0.0509 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN rise, SE=1 D=1 SI=0 QN=0 | drawn, seed 8 | 30.893 | 3.393 | 0.9928 | 0.9912 | -0.0017 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=0 QN=1 | drawn, seed 8 | 7.801 | 5.278 | 1.0223 | 1.0486 | +0.0264 | 0.0511 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=0 D=1 SI=1 QN=1 | drawn, seed 8 | 13.643 | 2.098 | 1.0068 | 1.0318 | +0.0250 | 0.0503 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=0 SI=1 QN=1 | drawn, seed 8 | 10.78 | 1.612 | 0.9995 | 1.0250 | +0.0255 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, QN fall, SE=1 D=1 SI=1 QN=1 | drawn, seed 8 | 147.533 | 4.181 | 0.9923 | 1.0178 | +0.0255 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=1 SI=0 QN=0 | drawn, seed 8 | 14.495 | 0.72 | 0.5069 | 0.5056 | -0.0014 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK rise, outputs still, SE=0 D=0 SI=0 QN=1 | drawn, seed 8 | 58.378 | 0.72 | 0.4667 | 0.4659 | -0.0008 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=0 | drawn, seed 8 | 61.716 | 0.72 | 1.1018 | 1.0973 | -0.0045 | 0.0551 | pass |
| SDFHx1_ASAP7_75t_R | CLK fall, outputs still, SE=0 D=0 SI=0 QN=1 | drawn, seed 8 | 73.674 | 0.72 | 0.7298 | 0.7270 | -0.0028 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE rise, outputs still, CLK=0 D=0 SI=1 QN=0 | drawn, seed 8 | 221.332 | 0.72 | 0.3347 | 0.3321 | -0.0026 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SE fall, outputs still, CLK=0 D=0 SI=1 QN=0 | drawn, seed 8 | 9.338 | 0.72 | 0.9746 | 0.9579 | -0.0167 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D rise, outputs still, CLK=0 SE=0 SI=0 QN=0 | drawn, seed 8 | 23.429 | 0.72 | 0.2597 | 0.2552 | -0.0044 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | D fall, outputs still, CLK=0 SE=0 SI=0 QN=0 | drawn, seed 8 | 16.332 | 0.72 | 0.7406 | 0.7199 | -0.0206 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI rise, outputs still, CLK=0 SE=1 D=0 QN=0 | drawn, seed 8 | 5.361 | 0.72 | 0.2496 | 0.2458 | -0.0038 | 0.0500 | pass |
| SDFHx1_ASAP7_75t_R | SI fall, outputs still, CLK=0 SE=1 D=0 QN=0 | drawn, seed 8 | 10.639 | 0.72 | 0.6094 | 0.5950 | -0.0144 | 0.0500 | pass |
