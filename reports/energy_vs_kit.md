# Event energy against the kit

For every event of the events file, each library's prediction is what a power engine adds up
for that event: the output arc's internal power where the output moves, and the moving pin's
internal power in that state, summed over every internal_power group of every pg pin, under
method A. The kit's figures are the sums of its VDD and VSS groups (asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib), as OpenSTA's
report_power adds them. Ours are VDD groups only, because all our energy is measured at the VDD
source. The error is ours less the kit's, over the kit's. The median of its absolute value must
be at most 40% in every table kind and overall.

Made by `pewter-arcs check energy-vs-kit --flavour R --corner tt --library build/lib/pewter_asap7_R_tt_sample.lib --events build/data/DFFHQNx2_ASAP7_75t_R_tt_events.csv --report reports/energy_vs_kit.md --plot build/reports/energy_vs_kit.png` at commit c37fe5c.

| table kind | events | median of abs(error) | bound | result |
|---|---|---|---|---|
| CLK fall_power, output still | 28 | 11.3% | 40% | pass |
| CLK rise_power, output still | 14 | 19.5% | 40% | pass |
| CLK to QN fall_power | 49 | 9.4% | 40% | pass |
| CLK to QN rise_power | 49 | 10.6% | 40% | pass |
| overall | 140 | 10.6% | 40% | pass |

Not compared, because our library does not write these tables yet (each has its row in `signoff/pending`): D fall_power, output still, D rise_power, output still.

## Error histogram, all compared events

```
    below -60%    0
  -60% to -50%    0
  -50% to -40%    0
  -40% to -30%    0
  -30% to -20%    5 ###
  -20% to -10%   66 ########################################
   -10% to +0%   41 #########################
   +0% to +10%    6 ####
  +10% to +20%   17 ##########
  +20% to +30%    5 ###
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
   +0% to +10%    6 ##############
  +10% to +20%   17 ########################################
  +20% to +30%    5 ############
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
  -30% to -20%    5 ######################
  -20% to -10%    9 ########################################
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
  -20% to -10%   17 #####################
   -10% to +0%   32 ########################################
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
  -20% to -10%   40 ########################################
   -10% to +0%    9 #########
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
| CLK fall_power | D=0 QN=0 | 5 ps 1.132/1.023 (+11%), 10 ps 1.126/1.016 (+11%), 20 ps 1.117/1.003 (+11%), 40 ps 1.110/0.997 (+11%), 80 ps 1.107/1.000 (+11%), 160 ps 1.120/1.021 (+10%), 320 ps 1.165/1.085 (+7%) |
| CLK fall_power | D=0 QN=1 | 5 ps 0.720/0.615 (+17%), 10 ps 0.714/0.608 (+17%), 20 ps 0.705/0.595 (+18%), 40 ps 0.698/0.592 (+18%), 80 ps 0.699/0.598 (+17%), 160 ps 0.717/0.623 (+15%), 320 ps 0.768/0.692 (+11%) |
| CLK fall_power | D=1 QN=0 | 5 ps 0.737/0.607 (+22%), 10 ps 0.731/0.600 (+22%), 20 ps 0.723/0.588 (+23%), 40 ps 0.714/0.585 (+22%), 80 ps 0.713/0.591 (+21%), 160 ps 0.725/0.617 (+17%), 320 ps 0.763/0.685 (+11%) |
| CLK fall_power | D=1 QN=1 | 5 ps 0.981/0.893 (+10%), 10 ps 0.975/0.884 (+10%), 20 ps 0.966/0.873 (+11%), 40 ps 0.955/0.864 (+11%), 80 ps 0.954/0.871 (+10%), 160 ps 0.973/0.901 (+8%), 320 ps 1.031/0.983 (+5%) |
| CLK rise_power | D=0 QN=1 | 5 ps 0.485/0.598 (-19%), 10 ps 0.479/0.592 (-19%), 20 ps 0.470/0.581 (-19%), 40 ps 0.461/0.578 (-20%), 80 ps 0.460/0.581 (-21%), 160 ps 0.474/0.600 (-21%), 320 ps 0.520/0.660 (-21%) |
| CLK rise_power | D=1 QN=0 | 5 ps 0.492/0.601 (-18%), 10 ps 0.487/0.595 (-18%), 20 ps 0.479/0.584 (-18%), 40 ps 0.470/0.581 (-19%), 80 ps 0.469/0.585 (-20%), 160 ps 0.483/0.603 (-20%), 320 ps 0.527/0.663 (-20%) |
