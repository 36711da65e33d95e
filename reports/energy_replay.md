# Energy replay

Each point is a single edge, or one whole clock cycle, simulated directly after a settled state
with its own deck template (`decks/replay_edge.sp`, 0.5 ps step cap, default tolerances). The
measured part of the cell is the VDD energy over the window less the load's C VDD² on a rising
output and less the library's leakage. The library's part is what a power engine adds for the
same edges: the arc's internal power, the internal power of every pin that moved in that
state, and the split model's switching term (method A: C VDD² on a rising output, method B:
half of C VDD² a toggle), less the same load share, interpolated as OpenSTA does. Every point
must be within max(5%, 0.05 fJ) of the measured part.

Made by `pewter-arcs check energy --flavour R --corner tt --library build/lib/pewter_asap7_R_tt_sample.lib --library build/lib/pewter_asap7_R_tt_sample_split.lib --report reports/energy_replay.md` at commit c37fe5c.

## pewter_asap7_R_tt_sample.lib

switching_power_split_model false (method A), 21 points, cells DFFHQNx2_ASAP7_75t_R. Worst point: DFFHQNx2_ASAP7_75t_R, CLK fall, outputs still, D=1 QN=0, slew 14.495 ps, load 1.44 fF: measured 0.6978 fJ, library 0.7274 fJ, error +0.0297 fJ against a bound of 0.0500 fJ.

| edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|
| CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1361 | -0.0038 | 0.0570 | pass |
| CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.1981 | -0.0013 | 0.0600 | pass |
| CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4847 | -0.0002 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4924 | +0.0004 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1317 | -0.0063 | 0.0569 | pass |
| CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7196 | -0.0023 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7374 | +0.0283 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9815 | -0.0024 | 0.0500 | pass |
| cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8557 | -0.0119 | 0.0934 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1531 | -0.0231 | 0.0588 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1613 | -0.0067 | 0.0584 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1496 | -0.0066 | 0.0578 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.1767 | -0.0002 | 0.0588 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2022 | 1.2007 | -0.0015 | 0.0601 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1832 | 1.1838 | +0.0005 | 0.0592 | pass |
| CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4779 | +0.0000 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4858 | +0.0006 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1179 | -0.0039 | 0.0561 | pass |
| CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.7021 | +0.0011 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.7274 | +0.0297 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9548 | +0.0020 | 0.0500 | pass |

## pewter_asap7_R_tt_sample_split.lib

switching_power_split_model true (method B), 21 points, cells DFFHQNx2_ASAP7_75t_R. Worst point: DFFHQNx2_ASAP7_75t_R, CLK fall, outputs still, D=1 QN=0, slew 14.495 ps, load 1.44 fF: measured 0.6978 fJ, library 0.7274 fJ, error +0.0297 fJ against a bound of 0.0500 fJ.

| edge and state before it | origin | slew ps | load fF | measured fJ | library fJ | error fJ | bound fJ | result |
|---|---|---|---|---|---|---|---|---|
| CLK rise, QN rise, D=0 QN=0 | fixed, lightest load | 5 | 1.44 | 1.1399 | 1.1361 | -0.0038 | 0.0570 | pass |
| CLK rise, QN fall, D=1 QN=1 | fixed, lightest load | 5 | 1.44 | 1.1994 | 1.1981 | -0.0013 | 0.0600 | pass |
| CLK rise, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.4849 | 0.4847 | -0.0002 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.4920 | 0.4924 | +0.0004 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | fixed | 5 | 1.44 | 1.1380 | 1.1317 | -0.0063 | 0.0569 | pass |
| CLK fall, outputs still, D=0 QN=1 | fixed | 5 | 1.44 | 0.7219 | 0.7196 | -0.0023 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | fixed | 5 | 1.44 | 0.7091 | 0.7374 | +0.0283 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | fixed | 5 | 1.44 | 0.9838 | 0.9815 | -0.0024 | 0.0500 | pass |
| cycle: CLK rise, QN rise, D=0 QN=0, then CLK fall, outputs still, D=0 QN=1 | fixed, whole cycle | 5 | 1.44 | 1.8676 | 1.8557 | -0.0119 | 0.0934 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 19.478 | 87.41 | 1.1762 | 1.1531 | -0.0232 | 0.0588 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 18.82 | 38.249 | 1.1680 | 1.1613 | -0.0067 | 0.0584 | pass |
| CLK rise, QN rise, D=0 QN=0 | drawn, seed 8 | 186.277 | 7.324 | 1.1562 | 1.1496 | -0.0066 | 0.0578 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 30.893 | 6.786 | 1.1769 | 1.1767 | -0.0002 | 0.0588 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 7.801 | 10.555 | 1.2022 | 1.2007 | -0.0015 | 0.0601 | pass |
| CLK rise, QN fall, D=1 QN=1 | drawn, seed 8 | 13.643 | 4.196 | 1.1832 | 1.1838 | +0.0005 | 0.0592 | pass |
| CLK rise, outputs still, D=0 QN=1 | drawn, seed 8 | 10.78 | 1.44 | 0.4779 | 0.4779 | +0.0000 | 0.0500 | pass |
| CLK rise, outputs still, D=1 QN=0 | drawn, seed 8 | 11.198 | 1.44 | 0.4852 | 0.4858 | +0.0006 | 0.0500 | pass |
| CLK fall, outputs still, D=0 QN=0 | drawn, seed 8 | 147.533 | 1.44 | 1.1218 | 1.1179 | -0.0039 | 0.0561 | pass |
| CLK fall, outputs still, D=0 QN=1 | drawn, seed 8 | 29.037 | 1.44 | 0.7009 | 0.7021 | +0.0011 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=0 | drawn, seed 8 | 14.495 | 1.44 | 0.6978 | 0.7274 | +0.0297 | 0.0500 | pass |
| CLK fall, outputs still, D=1 QN=1 | drawn, seed 8 | 58.378 | 1.44 | 0.9528 | 0.9548 | +0.0020 | 0.0500 | pass |
