# Step settings of each deck kind against fine-step runs

## DFFHQNx2_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 --flavour R --corner tt --report reports/step_settings.md` at commit ab16297. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances, step capped at 0.25 ps; leakage holds 0.25 ps over every edge and
then grows). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
477 runs: 4 simulated in this call (10 CPU s), 473 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 67.13 ps | 67.52 ps | 0.3856 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 67.37 ps | 67.52 ps | 0.1414 ps | 0.5 ps | pass |
| still | cell_transient.sp | 10 ps | 6 | hidden-power energy, D 40 ps, rise CLK=0 QN=0 | 0.2572 fJ | 0.255 fJ | -0.002187 fJ | 0.005143 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, hold D rise at -1.828 ps, slews 5 and 5 ps | 56.55 ps | 56.66 ps | 0.1151 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 16 | boundary, hold D fall, slews 320 and 320 ps | 43.36 ps | 43.21 ps | -0.147 ps | 0.5 ps | pass |
| leakage | cell_transient.sp | 1000 ps | 8 | leakage, CLK1_D0_QN1 | 184.8 pW | 184.9 pW | 0.1285 pW | 1.848 pW | pass |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 10 | CLK to QN 320 ps 1.44 fF, rise to fall D=1 QN=1 | -0.1051 ps | 0.5 ps |
| arc | slew | 10 | CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 0.3856 ps | 0.5 ps |
| arc | arc energy | 10 | CLK to QN 5 ps 92.16 fF, rise to fall D=1 QN=1 | -0.003458 fJ | 0.01227 fJ |
| arc | clock-only energy | 10 | CLK to QN 40 ps 11.52 fF, rise to fall D=1 QN=1, next clock edge | -0.003835 fJ | 0.01 fJ |
| arc restart | delay | 10 | CLK to QN 5 ps 1.44 fF, rise to fall D=1 QN=1 | 0.01488 ps | 0.5 ps |
| arc restart | slew | 10 | CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 0.1414 ps | 0.5 ps |
| arc restart | arc energy | 10 | CLK to QN 320 ps 92.16 fF, rise to fall D=1 QN=1 | -0.0004333 fJ | 0.0125 fJ |
| arc restart | clock-only energy | 10 | CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0, next clock edge | 0.0003303 fJ | 0.01 fJ |
| still | clock-only energy | 18 | CLK 40 ps, fall D=1 QN=0 | -0.003975 fJ | 0.01 fJ |
| still | hidden-power energy | 24 | D 40 ps, rise CLK=0 QN=0 | -0.002187 fJ | 0.005143 fJ |
| constraint | delay | 4 | hold D rise at -1.828 ps, slews 5 and 5 ps | 0.1151 ps | 0.5 ps |
| constraint | description | 2 | pulse CLK rise when D=0 at 36.87 ps, slews 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 16 | hold D fall, slews 320 and 320 ps | -0.147 ps | 0.5 ps |
| leakage | leakage | 8 | CLK1_D0_QN1 | 0.1285 pW | 1.848 pW |

Misses: 0.

## DFFLQNx1_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 --flavour R --corner tt --report reports/step_settings.md` at commit ab16297. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances, step capped at 0.25 ps; leakage holds 0.25 ps over every edge and
then grows). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
492 runs: 0 simulated in this call (0 CPU s), 492 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 40 ps 5.76 fF, fall to rise D=0 QN=0 | 62.39 ps | 62.66 ps | 0.2704 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 5 ps 46.08 fF, fall to fall D=1 QN=1 | 326.4 ps | 326.4 ps | -0.01687 ps | 0.5 ps | pass |
| still | cell_transient.sp | 10 ps | 6 | hidden-power energy, D 5 ps, rise CLK=1 QN=1 | 0.2742 fJ | 0.2719 fJ | -0.00233 fJ | 0.005484 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, hold D rise at 13.69 ps, slews 5 and 5 ps | 49.93 ps | 50.02 ps | 0.09244 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 16 | boundary, hold D rise, slews 320 and 320 ps | 48.29 ps | 48.37 ps | 0.07842 ps | 0.5 ps | pass |
| leakage | cell_transient.sp | 1000 ps | 8 | leakage, CLK0_D1_QN1 | 163.7 pW | 163.4 pW | -0.3206 pW | 1.637 pW | pass |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 10 | CLK to QN 40 ps 5.76 fF, fall to fall D=1 QN=1 | -0.08761 ps | 0.5 ps |
| arc | slew | 10 | CLK to QN 40 ps 5.76 fF, fall to rise D=0 QN=0 | 0.2704 ps | 0.5 ps |
| arc | arc energy | 10 | CLK to QN 5 ps 46.08 fF, fall to fall D=1 QN=1 | -0.004667 fJ | 0.01249 fJ |
| arc | clock-only energy | 10 | CLK to QN 40 ps 5.76 fF, fall to fall D=1 QN=1, next clock edge | -0.003568 fJ | 0.01 fJ |
| arc restart | delay | 10 | CLK to QN 5 ps 46.08 fF, fall to fall D=1 QN=1 | -0.0067 ps | 0.5 ps |
| arc restart | slew | 10 | CLK to QN 5 ps 46.08 fF, fall to fall D=1 QN=1 | -0.01687 ps | 0.5 ps |
| arc restart | arc energy | 10 | CLK to QN 320 ps 46.08 fF, fall to fall D=1 QN=1 | -0.0001196 fJ | 0.01307 fJ |
| arc restart | clock-only energy | 10 | CLK to QN 40 ps 5.76 fF, fall to fall D=1 QN=1, next clock edge | -0.000332 fJ | 0.01 fJ |
| still | clock-only energy | 18 | CLK 40 ps, fall D=1 QN=0 | -0.004018 fJ | 0.01 fJ |
| still | hidden-power energy | 24 | D 5 ps, rise CLK=1 QN=1 | -0.00233 fJ | 0.005484 fJ |
| constraint | delay | 4 | hold D rise at 13.69 ps, slews 5 and 5 ps | 0.09244 ps | 0.5 ps |
| constraint | description | 2 | pulse CLK rise when D=0 at 21.8 ps, slews 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 16 | hold D rise, slews 320 and 320 ps | 0.07842 ps | 0.5 ps |
| leakage | leakage | 8 | CLK0_D1_QN1 | -0.3206 pW | 1.637 pW |

Misses: 0.

## DHLx1_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 --flavour R --corner tt --report reports/step_settings.md` at commit ab16297. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances, step capped at 0.25 ps; leakage holds 0.25 ps over every edge and
then grows). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
392 runs: 4 simulated in this call (4 CPU s), 388 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 10 | slew, D to Q 320 ps 0.72 fF, fall to fall CLK=1 Q=1 | 17.45 ps | 17.72 ps | 0.2654 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 10 | slew, CLK to Q 40 ps 5.76 fF, rise to rise D=1 Q=0 | 56.37 ps | 56.13 ps | -0.2383 ps | 0.5 ps | pass |
| still | cell_transient.sp | 10 ps | 6 | hidden-power energy, D 5 ps, rise CLK=0 Q=0 | -0.04458 fJ | -0.04573 fJ | -0.001154 fJ | 0.003 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, setup D rise at 2.25 ps, slews 5 and 5 ps | 22.75 ps | 22.78 ps | 0.03065 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 12 | boundary, hold D fall, slews 5 and 5 ps | -8.047 ps | -8.04 ps | 0.006334 ps | 0.5 ps | pass |
| leakage | cell_transient.sp | 1000 ps | 6 | leakage, CLK1_D0_Q0 | 143 pW | 143.4 pW | 0.3396 pW | 1.43 pW | pass |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 20 | CLK to Q 320 ps 0.72 fF, rise to rise D=1 Q=0 | -0.2067 ps | 0.5 ps |
| arc | slew | 20 | D to Q 320 ps 0.72 fF, fall to fall CLK=1 Q=1 | 0.2654 ps | 0.5 ps |
| arc | arc energy | 20 | D to Q 5 ps 0.72 fF, rise to rise CLK=1 Q=0 | -0.003355 fJ | 0.01 fJ |
| arc | clock-only energy | 20 | CLK to Q 40 ps 5.76 fF, rise to rise D=1 Q=0, next clock edge | -0.003337 fJ | 0.01 fJ |
| arc restart | delay | 20 | CLK to Q 320 ps 0.72 fF, rise to rise D=1 Q=0 | -0.0232 ps | 0.5 ps |
| arc restart | slew | 20 | CLK to Q 40 ps 5.76 fF, rise to rise D=1 Q=0 | -0.2383 ps | 0.5 ps |
| arc restart | arc energy | 20 | CLK to Q 40 ps 5.76 fF, rise to fall D=0 Q=1 | 0.0002883 fJ | 0.01 fJ |
| arc restart | clock-only energy | 20 | D to Q 5 ps 46.08 fF, rise to rise CLK=1 Q=0, next clock edge | -0.0001292 fJ | 0.01 fJ |
| still | clock-only energy | 12 | CLK 5 ps, fall D=0 Q=0 | -0.003021 fJ | 0.01 fJ |
| still | hidden-power energy | 12 | D 5 ps, rise CLK=0 Q=0 | -0.001154 fJ | 0.003 fJ |
| constraint | delay | 2 | setup D rise at 2.25 ps, slews 5 and 5 ps | 0.03065 ps | 0.5 ps |
| constraint | description | 4 | hold D rise at 4.961 ps, slews 5 and 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 12 | hold D fall, slews 5 and 5 ps | 0.006334 ps | 0.5 ps |
| leakage | leakage | 6 | CLK1_D0_Q0 | 0.3396 pW | 1.43 pW |

Misses: 0.
