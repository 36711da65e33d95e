# Discovered arcs against the kit

Each cell below was discovered from its netlist by simulation alone and then compared with `asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`. Sensitising states give the inputs and the stored output before the edge.

Made by `pewter-arcs report-arcs DFFHQNx2_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R` at commit 5d2429f.

## DFFHQNx2_ASAP7_75t_R

| pin | direction here | role here | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | clock | input | clock |
| D | input | data | input |  |
| QN | output | output | output |  |

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | QN | rising_edge | non_unate | non_unate | CLK rise, QN fall: D=1 QN=1; CLK rise, QN rise: D=0 QN=0 |

| related pin | pin | constraint | discovered here | in kit |
|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: D, !D) |
| CLK | D | hold_rising | listed | yes (when: none) |
| CLK | D | setup_rising | listed | yes (when: none) |

Mismatches:

- none: pins, arcs, timing types, senses and constraint arcs agree with the kit.

## DFFLQNx1_ASAP7_75t_R

| pin | direction here | role here | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | clock | input | clock |
| D | input | data | input |  |
| QN | output | output | output |  |

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | QN | falling_edge | non_unate | non_unate | CLK fall, QN fall: D=1 QN=1; CLK fall, QN rise: D=0 QN=0 |

| related pin | pin | constraint | discovered here | in kit |
|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: D, !D) |
| CLK | D | hold_falling | listed | yes (when: none) |
| CLK | D | setup_falling | listed | yes (when: none) |

Mismatches:

- none: pins, arcs, timing types, senses and constraint arcs agree with the kit.

## DHLx1_ASAP7_75t_R

| pin | direction here | role here | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | enable | input | clock |
| D | input | data | input |  |
| Q | output | output | output |  |

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | Q | rising_edge | non_unate | non_unate | CLK rise, Q fall: D=0 Q=1; CLK rise, Q rise: D=1 Q=0 |
| D | Q | combinational | positive_unate | positive_unate | D fall, Q fall: CLK=1 Q=1; D rise, Q rise: CLK=1 Q=0 |

| related pin | pin | constraint | discovered here | in kit |
|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: D, !D) |
| CLK | D | hold_falling | listed | yes (when: none) |
| CLK | D | setup_falling | listed | yes (when: none) |

Mismatches:

- none: pins, arcs, timing types, senses and constraint arcs agree with the kit.
