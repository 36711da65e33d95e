# Change of the sample with the lead-ins and the probe load

The sample of commit e94791a, whose measured edges follow their own lead-ins and whose constraint
probes drive 0.413778 fF (the smallest input capacitance written), against the sample of commit
7e917f1, whose probes drove the lightest load of each cell's delay table (1.44 fF on DFFHQNx2)
after a settled cycle. Made by `pewter-arcs report-change --full --common` on the two committed
samples (`git show COMMIT:lib/pewter_asap7_R_tt_sample.lib`), of which this file keeps the
summary and the constraint rows as the command printed them. Tables whose points differ are
compared on the union of their points, each by its own interpolation.

## Summary

| kind | tables | worst change | where |
|---|---|---|---|
| delay | 14 | -0.0426 ps | DHLx1_ASAP7_75t_R Q timing combinational from D, when 1 cell_fall |
| slew | 14 | -0.1571 ps | SDFHx1_ASAP7_75t_R QN timing rising_edge from CLK, when 1 rise_transition |
| energy | 214 | -0.0701 fJ | SDFHx1_ASAP7_75t_R D internal_power from -, when !CLK * !SE * !SI * !QN fall_power |
| constraint | 20 | +5.376 ps | DFFHQNx2_ASAP7_75t_R CLK timing min_pulse_width from CLK, when D rise_constraint |
| capacitance | 26 | -0.01116 fF | SDFHx1_ASAP7_75t_R D  fall_capacitance |
| leakage | 66 | +0 pW | DFFHQNx2_ASAP7_75t_R  when !CLK * !D * !QN leakage |

## Every constraint table

| cell | pin | group | table | worst change | at a value of | share |
|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK | timing min_pulse_width from CLK, when D | fall_constraint | +0 ps | 18.47 ps | 0.00% |
| DFFHQNx2_ASAP7_75t_R | CLK | timing min_pulse_width from CLK, when D | rise_constraint | +5.376 ps | 57.34 ps | 9.38% |
| DFFHQNx2_ASAP7_75t_R | D | timing setup_rising from CLK, when 1 | fall_constraint | +0.6082 ps | 3.804 ps | 15.99% |
| DFFHQNx2_ASAP7_75t_R | D | timing setup_rising from CLK, when 1 | rise_constraint | -1.628 ps | -1.035 ps | 157.32% |
| DFFLQNx1_ASAP7_75t_R | CLK | timing min_pulse_width from CLK, when !D | fall_constraint | +0.905 ps | 36.2 ps | 2.50% |
| DFFLQNx1_ASAP7_75t_R | CLK | timing min_pulse_width from CLK, when !D | rise_constraint | +0 ps | 19.8 ps | 0.00% |
| DFFLQNx1_ASAP7_75t_R | D | timing hold_falling from CLK, when 1 | fall_constraint | +0.2827 ps | -10.89 ps | 2.60% |
| DFFLQNx1_ASAP7_75t_R | D | timing hold_falling from CLK, when 1 | rise_constraint | +0.3244 ps | 33.31 ps | 0.97% |
| DHLx1_ASAP7_75t_R | CLK | timing min_pulse_width from CLK, when D | rise_constraint | +0.3812 ps | 17.39 ps | 2.19% |
| DHLx1_ASAP7_75t_R | D | timing hold_falling from CLK, when 1 | fall_constraint | +1.525 ps | -40.72 ps | 3.74% |
| DHLx1_ASAP7_75t_R | D | timing hold_falling from CLK, when 1 | rise_constraint | +0.6916 ps | -28.3 ps | 2.44% |
| DHLx1_ASAP7_75t_R | D | timing setup_falling from CLK, when 1 | fall_constraint | +1.716 ps | 44.37 ps | 3.87% |
| DHLx1_ASAP7_75t_R | D | timing setup_falling from CLK, when 1 | rise_constraint | -1.158 ps | 34.5 ps | 3.36% |
| ICGx1_ASAP7_75t_R | CLK | timing min_pulse_width from CLK, when ENA + SE | rise_constraint | -2.78 ps | 12.53 ps | 22.20% |
| ICGx1_ASAP7_75t_R | ENA | timing hold_rising from CLK, when !SE | rise_constraint | -1.03 ps | -76.47 ps | 1.35% |
| ICGx1_ASAP7_75t_R | ENA | timing setup_rising from CLK, when !SE | fall_constraint | +1.261 ps | 79.87 ps | 1.58% |
| ICGx1_ASAP7_75t_R | ENA | timing setup_rising from CLK, when !SE | rise_constraint | -0.7208 ps | 92.79 ps | 0.78% |
| SDFHx1_ASAP7_75t_R | SI | timing setup_rising from CLK, when 1 | rise_constraint | -0.751 ps | -2.388 ps | 31.45% |
| SDFHx1_ASAP7_75t_R | SI | timing setup_rising from CLK, when SE * !D | rise_constraint | -0.5649 ps | -4.358 ps | 12.96% |
| SDFHx1_ASAP7_75t_R | SI | timing setup_rising from CLK, when SE * D | rise_constraint | -0.751 ps | -2.388 ps | 31.45% |

The pulse widths moved most, with the load: DFFHQNx2's high pulse when D by up to +5.4 ps (its
table no longer needs the point at 60 ps that refinement had added at 7e917f1), and ICGx1's high
pulse by up to -2.8 ps.
ICGx1's setup of a falling ENA moved by +0.14 to +1.25 ps with the enabled cycle of its new
lead-in alone (a build of the same code with only the lead-in changed, design review M10). The
SDFHx1 QN power groups keyed by D are gone, and those keyed by SE and the unselected data input
are new (design review M8).
