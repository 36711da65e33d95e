# Event energy against the kit

For every event of the events file, each library's prediction is what a power engine adds up
for that event: the output arc's internal power where the output moves, and the moving pin's
internal power in that state, summed over every internal_power group of every pg pin, under
method A. The kit's figures are the sums of its VDD and VSS groups (asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib), as OpenSTA's
report_power adds them. Ours are VDD groups only, because all our energy is measured at the VDD
source. The error is ours less the kit's, over the kit's. The median of its absolute value must
be at most 40% in every table kind and overall.

Made by `pewter-arcs check energy-vs-kit --flavour R --corner tt --library build/lib/pewter_asap7_R_tt_sample.lib --events build/data/DFFHQNx2_ASAP7_75t_R_tt_events.csv --report reports/energy_vs_kit.md --plot build/reports/energy_vs_kit.png` at commit 8c2c2e2.

| table kind | events | median of abs(error) | bound | result |
|---|---|---|---|---|
| CLK fall_power, output still | 28 | 11.0% | 40% | pass |
| CLK rise_power, output still | 14 | 19.9% | 40% | pass |
| CLK to QN fall_power | 49 | 7.3% | 40% | pass |
| CLK to QN rise_power | 49 | 10.4% | 40% | pass |
| overall | 140 | 10.1% | 40% | pass |

Not compared, because our library does not write these tables yet (each has its row in `signoff/pending`): D fall_power, output still, D rise_power, output still.

## Error histogram, all compared events

```
    below -60%    0
  -60% to -50%    0
  -50% to -40%    0
  -40% to -30%    0
  -30% to -20%    7 #####
  -20% to -10%   43 ############################
   -10% to +0%   62 ########################################
   +0% to +10%    6 ####
  +10% to +20%   22 ##############
  +20% to +30%    0
  +30% to +40%    0
  +40% to +50%    0
  +50% to +60%    0
+60% and above    0
```

### CLK fall_power, output still

```
    below -60%    0
  -60% to -50%    0
  -50% to -40%    0
  -40% to -30%    0
  -30% to -20%    0
  -20% to -10%    0
   -10% to +0%    0
   +0% to +10%    6 ###########
  +10% to +20%   22 ########################################
  +20% to +30%    0
  +30% to +40%    0
  +40% to +50%    0
  +50% to +60%    0
+60% and above    0
```

### CLK rise_power, output still

```
    below -60%    0
  -60% to -50%    0
  -50% to -40%    0
  -40% to -30%    0
  -30% to -20%    7 ########################################
  -20% to -10%    7 ########################################
   -10% to +0%    0
   +0% to +10%    0
  +10% to +20%    0
  +20% to +30%    0
  +30% to +40%    0
  +40% to +50%    0
  +50% to +60%    0
+60% and above    0
```

### CLK to QN fall_power

```
    below -60%    0
  -60% to -50%    0
  -50% to -40%    0
  -40% to -30%    0
  -30% to -20%    0
  -20% to -10%    2 ##
   -10% to +0%   47 ########################################
   +0% to +10%    0
  +10% to +20%    0
  +20% to +30%    0
  +30% to +40%    0
  +40% to +50%    0
  +50% to +60%    0
+60% and above    0
```

### CLK to QN rise_power

```
    below -60%    0
  -60% to -50%    0
  -50% to -40%    0
  -40% to -30%    0
  -30% to -20%    0
  -20% to -10%   34 ########################################
   -10% to +0%   15 ##################
   +0% to +10%    0
  +10% to +20%    0
  +20% to +30%    0
  +30% to +40%    0
  +40% to +50%    0
  +50% to +60%    0
+60% and above    0
```

## Pin tables where the output stays still, entry by entry

Each entry is ours/kit in fJ at that slew, with the error.

| table | state | entries |
|---|---|---|
| CLK fall_power | D=0 QN=0 | 5 ps 1.133/1.023 (+11%), 10 ps 1.126/1.016 (+11%), 20 ps 1.116/1.003 (+11%), 40 ps 1.108/0.997 (+11%), 80 ps 1.106/1.000 (+11%), 160 ps 1.119/1.021 (+10%), 320 ps 1.164/1.085 (+7%) |
| CLK fall_power | D=0 QN=1 | 5 ps 0.719/0.615 (+17%), 10 ps 0.712/0.608 (+17%), 20 ps 0.703/0.595 (+18%), 40 ps 0.695/0.592 (+17%), 80 ps 0.697/0.598 (+17%), 160 ps 0.715/0.623 (+15%), 320 ps 0.766/0.692 (+11%) |
| CLK fall_power | D=1 QN=0 | 5 ps 0.706/0.607 (+16%), 10 ps 0.699/0.600 (+16%), 20 ps 0.690/0.588 (+17%), 40 ps 0.683/0.585 (+17%), 80 ps 0.685/0.591 (+16%), 160 ps 0.704/0.617 (+14%), 320 ps 0.756/0.685 (+10%) |
| CLK fall_power | D=1 QN=1 | 5 ps 0.980/0.893 (+10%), 10 ps 0.973/0.884 (+10%), 20 ps 0.962/0.873 (+10%), 40 ps 0.952/0.864 (+10%), 80 ps 0.951/0.871 (+9%), 160 ps 0.969/0.901 (+8%), 320 ps 1.028/0.983 (+5%) |
| CLK rise_power | D=0 QN=1 | 5 ps 0.482/0.598 (-19%), 10 ps 0.476/0.592 (-20%), 20 ps 0.467/0.581 (-20%), 40 ps 0.458/0.578 (-21%), 80 ps 0.459/0.581 (-21%), 160 ps 0.472/0.600 (-21%), 320 ps 0.518/0.660 (-22%) |
| CLK rise_power | D=1 QN=0 | 5 ps 0.489/0.601 (-19%), 10 ps 0.484/0.595 (-19%), 20 ps 0.476/0.584 (-19%), 40 ps 0.466/0.581 (-20%), 80 ps 0.467/0.585 (-20%), 160 ps 0.481/0.603 (-20%), 320 ps 0.526/0.663 (-21%) |
