# Discovered arcs against the kit

Each cell below was discovered from its netlist by simulation alone and then compared with `asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`. Sensitising states give the inputs and the stored output before the edge. A role's source is `function` where the captured function decided it and `name` otherwise. Side states of a setup or hold arc are the levels of the other data inputs in which the pin changes the captured value, held against the kit's `when` groups of that arc; the kit's group without `when` stands for the table without `when` that is written here as well. A pulse width arc has one class of data states per captured level. Side states of a recovery or removal arc are the levels of the data inputs in which the clock takes in another value than the released pin forced, and those of a non-sequential arc between two asynchronous pins are the levels of the other inputs in which the order of release decides the stored value; both hold every other asynchronous pin at its inactive level. An arc whose kit groups carry a `when` has each of its sensitising states here held against them. A kit group that holds several sensitising or side states is listed, because each of them is written as a `when` of its own; discovery keeps apart every state that it simulated, even where a pin's level does not decide the outcome, and the listing names the pin that splits them.

Made by `pewter-arcs report-arcs DFFHQNx2_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R ICGx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R` at commit aa7fa8e.

## DFFHQNx2_ASAP7_75t_R

| pin | direction here | role here (source) | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | clock (function) | input | clock |
| D | input | data (function) | input |  |
| QN | output | output (name) | output |  |

QN next_state here `!D`; in the kit QN function `IQN` with ff (IQN, IQNN) next_state `!D`: equal.

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | QN | rising_edge | non_unate | non_unate | CLK rise, QN fall: D=1 QN=1; CLK rise, QN rise: D=0 QN=0 |

| related pin | pin | constraint | discovered here | in kit | side states here | side states against kit |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: D, !D) | captured 1 (D); captured 0 (!D) | same |
| CLK | D | hold_rising | listed | yes (when: none) | any | same |
| CLK | D | setup_rising | listed | yes (when: none) | any | same |

Mismatches:

- none: pins, next state, arcs, timing types, senses, constraint arcs and their side states agree with the kit.

## DFFLQNx1_ASAP7_75t_R

| pin | direction here | role here (source) | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | clock (function) | input | clock |
| D | input | data (function) | input |  |
| QN | output | output (name) | output |  |

QN next_state here `!D`; in the kit QN function `IQN` with ff (IQN, IQNN) next_state `!D`: equal.

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | QN | falling_edge | non_unate | non_unate | CLK fall, QN fall: D=1 QN=1; CLK fall, QN rise: D=0 QN=0 |

| related pin | pin | constraint | discovered here | in kit | side states here | side states against kit |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: D, !D) | captured 1 (D); captured 0 (!D) | same |
| CLK | D | hold_falling | listed | yes (when: none) | any | same |
| CLK | D | setup_falling | listed | yes (when: none) | any | same |

Mismatches:

- none: pins, next state, arcs, timing types, senses, constraint arcs and their side states agree with the kit.

## DHLx1_ASAP7_75t_R

| pin | direction here | role here (source) | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | enable (function) | input | clock |
| D | input | data (function) | input |  |
| Q | output | output (name) | output |  |

Q data_in here `D`; in the kit Q function `IQ` with latch (IQ, IQN) data_in `D`: equal.

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | Q | rising_edge | non_unate | non_unate | CLK rise, Q fall: D=0 Q=1; CLK rise, Q rise: D=1 Q=0 |
| D | Q | combinational | positive_unate | positive_unate | D fall, Q fall: CLK=1 Q=1; D rise, Q rise: CLK=1 Q=0 |

| related pin | pin | constraint | discovered here | in kit | side states here | side states against kit |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: D, !D) | captured 1 (D); captured 0 (!D) | same |
| CLK | D | hold_falling | listed | yes (when: none) | any | same |
| CLK | D | setup_falling | listed | yes (when: none) | any | same |

Mismatches:

- none: pins, next state, arcs, timing types, senses, constraint arcs and their side states agree with the kit.

## SDFHx1_ASAP7_75t_R

| pin | direction here | role here (source) | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | clock (function) | input | clock |
| D | input | data (function) | input |  |
| QN | output | output (name) | output |  |
| SE | input | select (function) | input |  |
| SI | input | scan_data (function) | input |  |

QN next_state here `SE * !SI + !D * !SE`; in the kit QN function `IQN` with ff (IQN, IQNN) next_state `(!D * !SE) + (!D * !SI) + (SE * !SI)`: equal.

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | QN | rising_edge | non_unate | non_unate | CLK rise, QN fall: D=1 QN=1 SE=0 SI=0, D=1 QN=1 SE=0 SI=1, D=0 QN=1 SE=1 SI=1, D=1 QN=1 SE=1 SI=1; CLK rise, QN rise: D=0 QN=0 SE=0 SI=0, D=0 QN=0 SE=0 SI=1, D=0 QN=0 SE=1 SI=0, D=1 QN=0 SE=1 SI=0 |

| related pin | pin | constraint | discovered here | in kit | side states here | side states against kit |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: (D * SE * SI) + (D * !SE) + (!D * SE * SI), (D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)) | captured 1 (D * !SE + SE * SI); captured 0 (SE * !SI + !D * !SE) | same |
| CLK | D | hold_rising | listed | yes (when: (!SE * SI), (!SE * !SI), none) | SE=0 SI=0; SE=0 SI=1 | same |
| CLK | D | setup_rising | listed | yes (when: (!SE * SI), (!SE * !SI), none) | SE=0 SI=0; SE=0 SI=1 | same |
| CLK | SE | hold_rising | listed | yes (when: (D * !SI), (!D * SI), none) | D=0 SI=1; D=1 SI=0 | same |
| CLK | SE | setup_rising | listed | yes (when: (D * !SI), (!D * SI), none) | D=0 SI=1; D=1 SI=0 | same |
| CLK | SI | hold_rising | listed | yes (when: (D * SE), (!D * SE), none) | SE=1 D=0; SE=1 D=1 | same |
| CLK | SI | setup_rising | listed | yes (when: (D * SE), (!D * SE), none) | SE=1 D=0; SE=1 D=1 | same |

Mismatches:

- none: pins, next state, arcs, timing types, senses, constraint arcs and their side states agree with the kit.

## ICGx1_ASAP7_75t_R

| pin | direction here | role here (source) | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | clock (function) | input | clock, clock_gate_clock_pin |
| ENA | input | gate_enable (name) | input | clock_gate_enable_pin |
| GCLK | output | output (name) | output | clock_gate_out_pin |
| IQ | state variable |  | internal | internal_node IQ |
| SE | input | test_enable (name) | input | clock_gate_test_pin |

The enable inputs ENA and SE of this clock gate enter its enable only through an OR, so their names decided which is the enable and which the test enable.

clock_gating_integrated_cell here `latch_posedge_precontrol`; in the kit `latch_posedge_precontrol`: equal.

GCLK function here `CLK * IQ`; in the kit GCLK state_function `CLK & IQ`: equal.

IQ latched while CLK is low here `ENA + SE`; in the kit statetable (CLK ENA SE : IQ) latches `ENA + SE` then and holds otherwise: equal.

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | GCLK | combinational | positive_unate | positive_unate | CLK fall, GCLK fall: ENA=0 GCLK=1 SE=0, ENA=0 GCLK=1 SE=1, ENA=1 GCLK=1 SE=0, ENA=1 GCLK=1 SE=1; CLK rise, GCLK rise: ENA=0 GCLK=0 SE=1, ENA=1 GCLK=0 SE=0, ENA=1 GCLK=0 SE=1 |
| CLK | GCLK | combinational_fall | positive_unate | positive_unate | when ENA + SE: ENA=0 GCLK=1 SE=1, ENA=1 GCLK=1 SE=0, ENA=1 GCLK=1 SE=1; when !ENA * !SE: ENA=0 GCLK=1 SE=0 |

| related pin | pin | timing type | when here | side states here | kit when | against kit |
|---|---|---|---|---|---|---|
| CLK | GCLK | combinational_fall | ENA + SE | ENA=0 SE=1; ENA=1 SE=0; ENA=1 SE=1 | (ENA) + (!ENA * SE) | same |
| CLK | GCLK | combinational_fall | !ENA * !SE | ENA=0 SE=0 | (!ENA * !SE) | same |

| related pin | pin | constraint | discovered here | in kit | side states here | side states against kit |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: (ENA) + (!ENA * SE), (!ENA * !SE)) | captured 1 (ENA + SE); captured 0 (!ENA * !SE) | same |
| CLK | ENA | hold_rising | listed | yes (when: !SE, none) | SE=0 | same |
| CLK | ENA | setup_rising | listed | yes (when: !SE, none) | SE=0 | same |
| CLK | SE | hold_rising | listed | yes (when: !ENA, none) | ENA=0 | same |
| CLK | SE | setup_rising | listed | yes (when: !ENA, none) | ENA=0 | same |

Mismatches:

- none: pins, clock-gate attributes, output function, latched enable, arcs, timing types, senses, conditions, constraint arcs and their side states agree with the kit.

## DFFASRHQNx1_ASAP7_75t_R

| pin | direction here | role here (source) | direction in kit | kit attribute |
|---|---|---|---|---|
| CLK | input | clock (function) | input | clock |
| D | input | data (function) | input |  |
| QN | output | output (name) | output |  |
| RESETN | input | set, active low (function) | input | preset |
| SETN | input | reset, active low (function) | input | clear |

QN next_state here `!D`; in the kit QN function `IQN` with ff (IQN, IQNN) next_state `!D`: equal.

QN here: clear `!SETN`, preset `!RESETN`, clear_preset_var1 `L`, clear_preset_var2 `H` (QN low while both are active, as simulated; the second variable is its complement); in the kit: clear `!SETN`, preset `!RESETN`, clear_preset_var1 `L`, clear_preset_var2 `L`: they differ in clear_preset_var2.

| related pin | pin | timing type | sense here | sense in kit | sensitising states here |
|---|---|---|---|---|---|
| CLK | QN | rising_edge | non_unate | non_unate | CLK rise, QN fall: D=1 QN=1 RESETN=1 SETN=1; CLK rise, QN rise: D=0 QN=0 RESETN=1 SETN=1 |
| RESETN | QN | preset | negative_unate | negative_unate | RESETN fall, QN rise: CLK=0 D=0 QN=0 SETN=1, CLK=0 D=1 QN=0 SETN=1, CLK=1 D=0 QN=0 SETN=1, CLK=1 D=1 QN=0 SETN=1 |
| SETN | QN | clear | positive_unate | positive_unate | SETN fall, QN fall: CLK=0 D=0 QN=1 RESETN=0, CLK=0 D=0 QN=1 RESETN=1, CLK=0 D=1 QN=1 RESETN=0, CLK=0 D=1 QN=1 RESETN=1, CLK=1 D=0 QN=1 RESETN=0, CLK=1 D=0 QN=1 RESETN=1, CLK=1 D=1 QN=1 RESETN=0, CLK=1 D=1 QN=1 RESETN=1 |
| SETN | QN | preset | positive_unate | positive_unate | SETN rise, QN rise: CLK=0 D=0 QN=0 RESETN=0, CLK=0 D=1 QN=0 RESETN=0, CLK=1 D=0 QN=0 RESETN=0, CLK=1 D=1 QN=0 RESETN=0 |

| related pin | pin | timing type | when here | side states here | kit when | against kit |
|---|---|---|---|---|---|---|
| RESETN | QN | preset | !CLK * !D * SETN | CLK=0 D=0 SETN=1 | (!CLK * !D * SETN) | same |
| RESETN | QN | preset | !CLK * D * SETN | CLK=0 D=1 SETN=1 | (!CLK * D * SETN) | same |
| RESETN | QN | preset | CLK * !D * SETN | CLK=1 D=0 SETN=1 | (CLK * SETN) | differ |
| RESETN | QN | preset | CLK * D * SETN | CLK=1 D=1 SETN=1 | (CLK * SETN) | differ |
| SETN | QN | clear | !CLK * !D * !RESETN | CLK=0 D=0 RESETN=0 | (!CLK * !D * !RESETN) | same |
| SETN | QN | clear | !CLK * !D * RESETN | CLK=0 D=0 RESETN=1 | (!CLK * !D * RESETN) | same |
| SETN | QN | clear | !CLK * D * !RESETN | CLK=0 D=1 RESETN=0 | (!CLK * D * !RESETN) | same |
| SETN | QN | clear | !CLK * D * RESETN | CLK=0 D=1 RESETN=1 | (!CLK * D * RESETN) | same |
| SETN | QN | clear | CLK * !D * !RESETN | CLK=1 D=0 RESETN=0 | (CLK * !RESETN) | differ |
| SETN | QN | clear | CLK * !D * RESETN | CLK=1 D=0 RESETN=1 | (CLK * RESETN) | differ |
| SETN | QN | clear | CLK * D * !RESETN | CLK=1 D=1 RESETN=0 | (CLK * !RESETN) | differ |
| SETN | QN | clear | CLK * D * RESETN | CLK=1 D=1 RESETN=1 | (CLK * RESETN) | differ |
| SETN | QN | preset | !CLK * !D * !RESETN | CLK=0 D=0 RESETN=0 | (!CLK * !D * !RESETN) | same |
| SETN | QN | preset | !CLK * D * !RESETN | CLK=0 D=1 RESETN=0 | (!CLK * D * !RESETN) | same |
| SETN | QN | preset | CLK * !D * !RESETN | CLK=1 D=0 RESETN=0 | (CLK * !RESETN) | differ |
| SETN | QN | preset | CLK * D * !RESETN | CLK=1 D=1 RESETN=0 | (CLK * !RESETN) | differ |

| related pin | pin | constraint | discovered here | in kit | side states here | side states against kit |
|---|---|---|---|---|---|---|
| CLK | CLK | min_pulse_width | listed | yes (when: (D * RESETN * SETN), (!D * RESETN * SETN)) | captured 1 (D * RESETN * SETN); captured 0 (RESETN * SETN * !D) | same |
| CLK | D | hold_rising | listed | yes (when: (RESETN * SETN), none) | RESETN=1 SETN=1 | same |
| CLK | D | setup_rising | listed | yes (when: (RESETN * SETN), none) | RESETN=1 SETN=1 | same |
| CLK | RESETN | recovery_rising | listed | yes (when: (D * SETN), none) | D=1 SETN=1 | same |
| CLK | RESETN | removal_rising | listed | yes (when: (D * SETN), none) | D=1 SETN=1 | same |
| RESETN | RESETN | min_pulse_width | listed | yes (when: (CLK * SETN), (!CLK * SETN)) | low pulse; forced 1 (CLK * SETN); forced 1 (SETN * !CLK) | same |
| SETN | RESETN | non_seq_hold_rising | listed | yes (when: CLK, !CLK, none) | CLK=0 D=0; CLK=0 D=1; CLK=1 D=0; CLK=1 D=1 | differ |
| SETN | RESETN | non_seq_setup_rising | listed | yes (when: CLK, !CLK, none) | CLK=0 D=0; CLK=0 D=1; CLK=1 D=0; CLK=1 D=1 | differ |
| CLK | SETN | recovery_rising | listed | yes (when: (!D * RESETN), none) | D=0 RESETN=1 | same |
| CLK | SETN | removal_rising | listed | yes (when: (!D * RESETN), none) | D=0 RESETN=1 | same |
| RESETN | SETN | non_seq_hold_rising | listed | yes (when: CLK, !CLK, none) | CLK=0 D=0; CLK=0 D=1; CLK=1 D=0; CLK=1 D=1 | differ |
| RESETN | SETN | non_seq_setup_rising | listed | yes (when: CLK, !CLK, none) | CLK=0 D=0; CLK=0 D=1; CLK=1 D=0; CLK=1 D=1 | differ |
| SETN | SETN | min_pulse_width | listed | yes (when: (CLK * RESETN), (!CLK * RESETN)) | low pulse; forced 0 (CLK * RESETN); forced 0 (RESETN * !CLK) | same |

Mismatches:

- QN: clear_preset_var2 H here, L in the kit; no output shows the second variable, so it is written here as the complement of the first, which is simulated
- arc preset of QN from RESETN: kit when `(CLK * SETN)` holds 2 states that are apart here (CLK=1 D=0 SETN=1; CLK=1 D=1 SETN=1): our sensitising states split by D where the kit's do not
- arc clear of QN from SETN: kit when `(CLK * RESETN)` holds 2 states that are apart here (CLK=1 D=0 RESETN=1; CLK=1 D=1 RESETN=1): our sensitising states split by D where the kit's do not
- arc clear of QN from SETN: kit when `(CLK * !RESETN)` holds 2 states that are apart here (CLK=1 D=0 RESETN=0; CLK=1 D=1 RESETN=0): our sensitising states split by D where the kit's do not
- arc preset of QN from SETN: kit when `(CLK * !RESETN)` holds 2 states that are apart here (CLK=1 D=0 RESETN=0; CLK=1 D=1 RESETN=0): our sensitising states split by D where the kit's do not
- constraint non_seq_hold_rising of RESETN against SETN: kit when `CLK` holds 2 side states that are apart here (CLK=1 D=0; CLK=1 D=1): our side states split by D where the kit's do not
- constraint non_seq_hold_rising of RESETN against SETN: kit when `!CLK` holds 2 side states that are apart here (CLK=0 D=0; CLK=0 D=1): our side states split by D where the kit's do not
- constraint non_seq_setup_rising of RESETN against SETN: kit when `CLK` holds 2 side states that are apart here (CLK=1 D=0; CLK=1 D=1): our side states split by D where the kit's do not
- constraint non_seq_setup_rising of RESETN against SETN: kit when `!CLK` holds 2 side states that are apart here (CLK=0 D=0; CLK=0 D=1): our side states split by D where the kit's do not
- constraint non_seq_hold_rising of SETN against RESETN: kit when `CLK` holds 2 side states that are apart here (CLK=1 D=0; CLK=1 D=1): our side states split by D where the kit's do not
- constraint non_seq_hold_rising of SETN against RESETN: kit when `!CLK` holds 2 side states that are apart here (CLK=0 D=0; CLK=0 D=1): our side states split by D where the kit's do not
- constraint non_seq_setup_rising of SETN against RESETN: kit when `CLK` holds 2 side states that are apart here (CLK=1 D=0; CLK=1 D=1): our side states split by D where the kit's do not
- constraint non_seq_setup_rising of SETN against RESETN: kit when `!CLK` holds 2 side states that are apart here (CLK=0 D=0; CLK=0 D=1): our side states split by D where the kit's do not
