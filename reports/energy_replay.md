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

Made by `pewter-arcs check energy --flavour R --corner tt --library build/lib/pewter_asap7_R_tt_sample.lib --library build/lib/pewter_asap7_R_tt_sample_split.lib --report reports/energy_replay.md` at commit 8c2c2e2.

## pewter_asap7_R_tt_sample.lib

switching_power_split_model false (method A), 22 points, cells DFFHQNx2_ASAP7_75t_R. Worst point: DFFHQNx2_ASAP7_75t_R, CLK rise, QN fall, D=1 QN=1, slew 30.893 ps, load 6.786 fF: measured 1.1769 fJ, library 1.2038 fJ, error +0.0269 fJ against a bound of 0.0588 fJ.

| edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|
| CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1393 | -0.0007 | 0.0570 | pass |
| CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.2239 | +0.0245 | 0.0600 | pass |
| CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4824 | -0.0025 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4895 | -0.0025 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1326 | -0.0054 | 0.0569 | pass |
| CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7188 | -0.0031 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7058 | -0.0033 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9804 | -0.0034 | 0.0500 | pass |
| cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8581 | -0.0095 | 0.0934 | pass |
| cycle: CLK rise, QN fall, D=1 QN=1, then CLK fall, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 1.44 | 1.9397 | 1.9298 | -0.0099 | 0.0970 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1713 | -0.0050 | 0.0588 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1720 | +0.0039 | 0.0584 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1443 | -0.0119 | 0.0578 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.2038 | +0.0269 | 0.0588 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2022 | 1.2282 | +0.0261 | 0.0601 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1833 | 1.2103 | +0.0270 | 0.0592 | pass |
| CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4751 | -0.0028 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4827 | -0.0025 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1168 | -0.0050 | 0.0561 | pass |
| CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.6994 | -0.0015 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.6950 | -0.0028 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9514 | -0.0014 | 0.0500 | pass |

## pewter_asap7_R_tt_sample_split.lib

switching_power_split_model true (method B), 22 points, cells DFFHQNx2_ASAP7_75t_R. Worst point: DFFHQNx2_ASAP7_75t_R, CLK rise, QN fall, D=1 QN=1, slew 30.893 ps, load 6.786 fF: measured 1.1769 fJ, library 1.2038 fJ, error +0.0269 fJ against a bound of 0.0588 fJ.

| edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|
| CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1393 | -0.0007 | 0.0570 | pass |
| CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.2239 | +0.0245 | 0.0600 | pass |
| CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4824 | -0.0025 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4895 | -0.0025 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1326 | -0.0054 | 0.0569 | pass |
| CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7188 | -0.0031 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7058 | -0.0033 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9804 | -0.0034 | 0.0500 | pass |
| cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8581 | -0.0095 | 0.0934 | pass |
| cycle: CLK rise, QN fall, D=1 QN=1, then CLK fall, outputs still, D=1 QN=0 | fixed, whole cycle | 5 | 1.44 | 1.9397 | 1.9298 | -0.0099 | 0.0970 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1713 | -0.0050 | 0.0588 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1720 | +0.0039 | 0.0584 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1443 | -0.0119 | 0.0578 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.2038 | +0.0269 | 0.0588 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2022 | 1.2282 | +0.0261 | 0.0601 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1833 | 1.2103 | +0.0270 | 0.0592 | pass |
| CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4751 | -0.0028 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4827 | -0.0025 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1168 | -0.0050 | 0.0561 | pass |
| CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.6994 | -0.0015 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.6950 | -0.0028 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9514 | -0.0014 | 0.0500 | pass |
