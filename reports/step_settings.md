# Step settings of each deck kind against fine-step runs

## DFFHQNx2_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 --build /tmp/steps_all --workers 2 --report reports/step_settings.md` at commit 17367bd. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances but abstol 1e-11 A, step capped at 0.25 ps; leakage is the
operating point after a
set-up run at that step). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
493 runs: 0 simulated in this call (0 CPU s), 493 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 67.13 ps | 67.57 ps | 0.4451 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 67.44 ps | 67.57 ps | 0.1343 ps | 0.5 ps | pass |
| still | cell_transient.sp | 5 ps | 6 | hidden-power energy, D 5 ps, rise CLK=0 QN=1 | 0.2762 fJ | 0.274 fJ | -0.002189 fJ | 0.005525 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, hold D rise at -1.828 ps, slews 5 and 5 ps | 56.55 ps | 56.66 ps | 0.1153 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 16 | boundary, hold D fall, slews 320 and 320 ps | 43.36 ps | 43.21 ps | -0.1545 ps | 0.5 ps | pass |
| leakage | cell_operating_point.sp | 10 ps | 8 | leakage, CLK1_D1_QN1 | 197 pW | 196.9 pW | -0.103 pW | 1.97 pW | pass |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 10 | CLK to QN 320 ps 92.16 fF, rise to fall D=1 QN=1 | -0.1069 ps | 0.5 ps |
| arc | slew | 10 | CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 0.4451 ps | 0.5 ps |
| arc | arc energy | 10 | CLK to QN 5 ps 92.16 fF, rise to fall D=1 QN=1 | -0.003606 fJ | 0.01227 fJ |
| arc | clock-only energy | 10 | CLK to QN 40 ps 11.52 fF, rise to fall D=1 QN=1, next clock edge | -0.003839 fJ | 0.01 fJ |
| arc restart | delay | 10 | CLK to QN 40 ps 11.52 fF, rise to fall D=1 QN=1 | -0.01875 ps | 0.5 ps |
| arc restart | slew | 10 | CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0 | 0.1343 ps | 0.5 ps |
| arc restart | arc energy | 10 | CLK to QN 320 ps 92.16 fF, rise to fall D=1 QN=1 | -0.0004407 fJ | 0.01249 fJ |
| arc restart | clock-only energy | 10 | CLK to QN 40 ps 11.52 fF, rise to rise D=0 QN=0, next clock edge | 0.0001302 fJ | 0.01 fJ |
| still | clock-only energy | 18 | CLK 40 ps, fall D=1 QN=0 | -0.003312 fJ | 0.01 fJ |
| still | hidden-power energy | 24 | D 5 ps, rise CLK=0 QN=1 | -0.002189 fJ | 0.005525 fJ |
| constraint | delay | 4 | hold D rise at -1.828 ps, slews 5 and 5 ps | 0.1153 ps | 0.5 ps |
| constraint | description | 2 | pulse CLK rise when D=1 at 52.16 ps, slews 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 16 | hold D fall, slews 320 and 320 ps | -0.1545 ps | 0.5 ps |
| leakage | leakage | 8 | CLK1_D1_QN1 | -0.103 pW | 1.97 pW |

Misses: 0.

## DFFLQNx1_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 --build /tmp/steps_all --workers 2 --report reports/step_settings.md` at commit 17367bd. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances but abstol 1e-11 A, step capped at 0.25 ps; leakage is the
operating point after a
set-up run at that step). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
508 runs: 0 simulated in this call (0 CPU s), 508 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 40 ps 5.76 fF, fall to rise D=0 QN=0 | 62.39 ps | 62.64 ps | 0.2502 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 320 ps 0.72 fF, fall to fall D=1 QN=1 | 19.37 ps | 19.4 ps | 0.02148 ps | 0.5 ps | pass |
| still | cell_transient.sp | 5 ps | 6 | hidden-power energy, D 5 ps, rise CLK=1 QN=1 | 0.2742 fJ | 0.2719 fJ | -0.002278 fJ | 0.005484 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, hold D rise at 13.69 ps, slews 5 and 5 ps | 49.93 ps | 50.02 ps | 0.09249 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 16 | boundary, hold D rise, slews 320 and 320 ps | 48.29 ps | 48.37 ps | 0.07885 ps | 0.5 ps | pass |
| leakage | cell_operating_point.sp | 10 ps | 8 | leakage, CLK0_D1_QN1 | 161.5 pW | 161.7 pW | 0.1438 pW | 1.615 pW | pass |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 10 | CLK to QN 40 ps 5.76 fF, fall to fall D=1 QN=1 | -0.08691 ps | 0.5 ps |
| arc | slew | 10 | CLK to QN 40 ps 5.76 fF, fall to rise D=0 QN=0 | 0.2502 ps | 0.5 ps |
| arc | arc energy | 10 | CLK to QN 5 ps 46.08 fF, fall to fall D=1 QN=1 | -0.004717 fJ | 0.01249 fJ |
| arc | clock-only energy | 10 | CLK to QN 40 ps 5.76 fF, fall to fall D=1 QN=1, next clock edge | -0.003236 fJ | 0.01 fJ |
| arc restart | delay | 10 | CLK to QN 5 ps 0.72 fF, fall to fall D=1 QN=1 | -0.005939 ps | 0.5 ps |
| arc restart | slew | 10 | CLK to QN 320 ps 0.72 fF, fall to fall D=1 QN=1 | 0.02148 ps | 0.5 ps |
| arc restart | arc energy | 10 | CLK to QN 320 ps 46.08 fF, fall to fall D=1 QN=1 | -0.00012 fJ | 0.01307 fJ |
| arc restart | clock-only energy | 10 | CLK to QN 5 ps 46.08 fF, fall to fall D=1 QN=1, next clock edge | 0.0002008 fJ | 0.01 fJ |
| still | clock-only energy | 18 | CLK 5 ps, fall D=0 QN=1 | -0.003759 fJ | 0.01 fJ |
| still | hidden-power energy | 24 | D 5 ps, rise CLK=1 QN=1 | -0.002278 fJ | 0.005484 fJ |
| constraint | delay | 4 | hold D rise at 13.69 ps, slews 5 and 5 ps | 0.09249 ps | 0.5 ps |
| constraint | description | 2 | pulse CLK rise when D=1 at 22 ps, slews 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 16 | hold D rise, slews 320 and 320 ps | 0.07885 ps | 0.5 ps |
| leakage | leakage | 8 | CLK0_D1_QN1 | 0.1438 pW | 1.615 pW |

Misses: 0.

## DHLx1_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 --build /tmp/steps_all --workers 2 --report reports/step_settings.md` at commit 17367bd. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances but abstol 1e-11 A, step capped at 0.25 ps; leakage is the
operating point after a
set-up run at that step). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
405 runs: 0 simulated in this call (0 CPU s), 405 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 10 | slew, D to Q 320 ps 0.72 fF, fall to fall CLK=1 Q=1 | 17.45 ps | 17.72 ps | 0.2656 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 10 | slew, CLK to Q 40 ps 5.76 fF, rise to rise D=1 Q=0 | 56.41 ps | 56.13 ps | -0.2809 ps | 0.5 ps | pass |
| still | cell_transient.sp | 5 ps | 6 | hidden-power energy, D 5 ps, rise CLK=0 Q=0 | -0.04458 fJ | -0.04553 fJ | -0.0009504 fJ | 0.003 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, setup D rise at 2.25 ps, slews 5 and 5 ps | 22.75 ps | 22.78 ps | 0.03062 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 12 | boundary, hold D fall, slews 320 and 320 ps | -15.99 ps | -15.82 ps | 0.1732 ps | 0.5 ps | pass |
| leakage | cell_operating_point.sp | 10 ps | 6 | leakage, CLK0_D1_Q1 | 122.5 pW | 122.6 pW | 0.05859 pW | 1.225 pW | pass |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 20 | CLK to Q 320 ps 0.72 fF, rise to rise D=1 Q=0 | -0.2067 ps | 0.5 ps |
| arc | slew | 20 | D to Q 320 ps 0.72 fF, fall to fall CLK=1 Q=1 | 0.2656 ps | 0.5 ps |
| arc | arc energy | 20 | D to Q 5 ps 0.72 fF, rise to rise CLK=1 Q=0 | -0.003355 fJ | 0.01 fJ |
| arc | clock-only energy | 20 | CLK to Q 40 ps 5.76 fF, rise to rise D=1 Q=0, next clock edge | -0.003335 fJ | 0.01 fJ |
| arc restart | delay | 20 | CLK to Q 320 ps 0.72 fF, rise to rise D=1 Q=0 | -0.02334 ps | 0.5 ps |
| arc restart | slew | 20 | CLK to Q 40 ps 5.76 fF, rise to rise D=1 Q=0 | -0.2809 ps | 0.5 ps |
| arc restart | arc energy | 20 | CLK to Q 40 ps 5.76 fF, rise to fall D=0 Q=1 | 0.0002497 fJ | 0.01 fJ |
| arc restart | clock-only energy | 20 | CLK to Q 40 ps 5.76 fF, rise to rise D=1 Q=0, next clock edge | -0.0004516 fJ | 0.01 fJ |
| still | clock-only energy | 12 | CLK 5 ps, fall D=0 Q=0 | -0.002821 fJ | 0.01 fJ |
| still | hidden-power energy | 12 | D 5 ps, rise CLK=0 Q=0 | -0.0009504 fJ | 0.003 fJ |
| constraint | delay | 2 | setup D rise at 2.25 ps, slews 5 and 5 ps | 0.03062 ps | 0.5 ps |
| constraint | description | 4 | hold D rise at 4.961 ps, slews 5 and 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 12 | hold D fall, slews 320 and 320 ps | 0.1732 ps | 0.5 ps |
| leakage | leakage | 6 | CLK0_D1_Q1 | 0.05859 pW | 1.225 pW |

Misses: 0.

## SDFHx1_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 --build /tmp/steps_all --workers 2 --report reports/step_settings.md` at commit 17367bd. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances but abstol 1e-11 A, step capped at 0.25 ps; leakage is the
operating point after a
set-up run at that step). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
2232 runs: 9 simulated in this call (20 CPU s), 2223 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 40 ps 5.76 fF, rise to rise SE=1 D=1 SI=0 QN=0 | 62.37 ps | 62.73 ps | 0.3563 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 5 | slew, CLK to QN 5 ps 46.08 fF, rise to fall SE=0 D=1 SI=0 QN=1 | 326.5 ps | 326.6 ps | 0.04207 ps | 0.5 ps | pass |
| still | cell_transient.sp | 5 ps | 12 | hidden-power energy, SE 40 ps, rise CLK=1 D=1 SI=0 QN=0 | 0.1671 fJ | 0.1639 fJ | -0.003163 fJ | 0.003342 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, hold SE rise when D=0 SI=1 at -7.202 ps, slews 5 and 5 ps | 51.32 ps | 51.41 ps | 0.09061 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 80 | boundary, pulse CLK rise when SE=1 D=0 SI=0, slews 320 ps | 207 ps | 206.7 ps | -0.25 ps | 0.5 ps | pass |
| leakage | cell_operating_point.sp | 10 ps | 32 | leakage, CLK1_SE0_D1_SI1_QN0 | 164.2 pW | 166.2 pW | 2.088 pW | 1.642 pW | MISS |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 40 | CLK to QN 320 ps 0.72 fF, rise to fall SE=1 D=0 SI=1 QN=1 | -0.1218 ps | 0.5 ps |
| arc | slew | 40 | CLK to QN 40 ps 5.76 fF, rise to rise SE=1 D=1 SI=0 QN=0 | 0.3563 ps | 0.5 ps |
| arc | arc energy | 40 | CLK to QN 40 ps 5.76 fF, rise to fall SE=1 D=0 SI=1 QN=1 | -0.002994 fJ | 0.01 fJ |
| arc | clock-only energy | 40 | CLK to QN 40 ps 5.76 fF, rise to fall SE=0 D=1 SI=1 QN=1, next clock edge | -0.004242 fJ | 0.01 fJ |
| arc restart | delay | 40 | CLK to QN 320 ps 46.08 fF, rise to fall SE=0 D=1 SI=0 QN=1 | 0.01317 ps | 0.5 ps |
| arc restart | slew | 40 | CLK to QN 5 ps 46.08 fF, rise to fall SE=0 D=1 SI=0 QN=1 | 0.04207 ps | 0.5 ps |
| arc restart | arc energy | 40 | CLK to QN 40 ps 5.76 fF, rise to fall SE=1 D=1 SI=1 QN=1 | 0.0002344 fJ | 0.01 fJ |
| arc restart | clock-only energy | 40 | CLK to QN 5 ps 0.72 fF, rise to rise SE=0 D=0 SI=0 QN=0, next clock edge | 0.0001477 fJ | 0.01 fJ |
| still | clock-only energy | 72 | CLK 40 ps, fall SE=0 D=1 SI=0 QN=1 | -0.003878 fJ | 0.01 fJ |
| still | hidden-power energy | 288 | SE 40 ps, rise CLK=1 D=1 SI=0 QN=0 | -0.003163 fJ | 0.003342 fJ |
| constraint | delay | 4 | hold SE rise when D=0 SI=1 at -7.202 ps, slews 5 and 5 ps | 0.09061 ps | 0.5 ps |
| constraint | description | 2 | pulse CLK rise when SE=0 D=1 SI=0 at 39.42 ps, slews 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 80 | pulse CLK rise when SE=1 D=0 SI=0, slews 320 ps | -0.25 ps | 0.5 ps |
| leakage | leakage | 32 | CLK1_SE0_D1_SI1_QN0 | 2.088 pW | 1.642 pW |

Misses: 1.
- leakage, CLK1_SE0_D1_SI1_QN0, leakage: error 2.088 pW against 1.642 pW

## ICGx1_ASAP7_75t_R

Made by `pewter-arcs check steps DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1 --build /tmp/steps_all --workers 2 --report reports/step_settings.md` at commit 17367bd. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances but abstol 1e-11 A, step capped at 0.25 ps; leakage is the
operating point after a
set-up run at that step). Arc and constraint runs start from the state that a set-up run left
(`decks/cell_restart.sp`), and the rows marked restart hold them against the same runs
made whole from time zero with the same settings.
885 runs: 0 simulated in this call (0 CPU s), 885 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_restart.sp | 7 ps | 5 | slew, CLK to GCLK 40 ps 5.76 fF, rise to rise ENA=1 SE=0 GCLK=0 | 54.56 ps | 54.86 ps | 0.2964 ps | 0.5 ps | pass |
| arc restart | cell_restart.sp | 7 ps | 5 | slew, CLK to GCLK 40 ps 5.76 fF, rise to rise ENA=1 SE=1 GCLK=0 | 54.72 ps | 54.61 ps | -0.1117 ps | 0.5 ps | pass |
| still | cell_transient.sp | 5 ps | 9 | hidden-power energy, ENA 40 ps, fall SE=0 CLK=1 GCLK=0 | 0.3423 fJ | 0.3395 fJ | -0.002762 fJ | 0.006846 fJ | pass |
| constraint | cell_restart.sp | 10 ps | 6 | delay, setup ENA rise when SE=0 at 39.47 ps, slews 5 and 5 ps | 14.09 ps | 14.1 ps | 0.004847 ps | 0.5 ps | pass |
| constraint restart | cell_restart.sp | 10 ps | 30 | boundary, setup ENA fall when SE=0, slews 320 and 320 ps | 72.75 ps | 73.16 ps | 0.4023 ps | 0.5 ps | pass |
| leakage | cell_operating_point.sp | 10 ps | 12 | leakage, ENA1_SE1_CLK0_GCLK0 | 209.9 pW | 210 pW | 0.0972 pW | 2.099 pW | pass |

Points, all taken from the cell's own description: discovery runs every walk of the cell with both settings and compares the descriptions; arc runs the corners and the middle of each timed arc's table; still runs each input at its first, middle and last slew; constraint restart searches every constraint table at its first and last corner; constraint runs, for the first table of each kind, probes 2 ps and 15 ps past the boundary found; leakage runs every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 35 | CLK to GCLK 320 ps 0.72 fF, rise to rise ENA=0 SE=1 GCLK=0 | -0.1486 ps | 0.5 ps |
| arc | slew | 35 | CLK to GCLK 40 ps 5.76 fF, rise to rise ENA=1 SE=0 GCLK=0 | 0.2964 ps | 0.5 ps |
| arc | arc energy | 35 | CLK to GCLK 5 ps 46.08 fF, fall to fall ENA=0 SE=0 GCLK=1 | -0.006988 fJ | 0.01535 fJ |
| arc | clock-only energy | 5 | CLK to GCLK 320 ps 46.08 fF, fall to fall ENA=0 SE=0 GCLK=1, next clock edge | 0.0009244 fJ | 0.01 fJ |
| arc restart | delay | 35 | CLK to GCLK 40 ps 5.76 fF, rise to rise ENA=1 SE=1 GCLK=0 | -0.02498 ps | 0.5 ps |
| arc restart | slew | 35 | CLK to GCLK 40 ps 5.76 fF, rise to rise ENA=1 SE=1 GCLK=0 | -0.1117 ps | 0.5 ps |
| arc restart | arc energy | 35 | CLK to GCLK 40 ps 5.76 fF, fall to fall ENA=0 SE=1 GCLK=1 | 0.0003697 fJ | 0.01021 fJ |
| arc restart | clock-only energy | 5 | CLK to GCLK 5 ps 46.08 fF, fall to fall ENA=0 SE=0 GCLK=1, next clock edge | 0.0003627 fJ | 0.01 fJ |
| still | clock-only energy | 15 | CLK 5 ps, fall ENA=0 SE=1 GCLK=0 | -0.004877 fJ | 0.01309 fJ |
| still | hidden-power energy | 72 | ENA 40 ps, fall SE=0 CLK=1 GCLK=0 | -0.002762 fJ | 0.006846 fJ |
| constraint | delay | 2 | setup ENA rise when SE=0 at 39.47 ps, slews 5 and 5 ps | 0.004847 ps | 0.5 ps |
| constraint | description | 4 | hold ENA rise when SE=0 at -28.9 ps, slews 5 and 5 ps | 0 differing fields | 0 differing fields |
| constraint restart | boundary | 30 | setup ENA fall when SE=0, slews 320 and 320 ps | 0.4023 ps | 0.5 ps |
| leakage | leakage | 12 | ENA1_SE1_CLK0_GCLK0 | 0.0972 pW | 2.099 pW |

Misses: 0.
