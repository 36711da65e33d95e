# Step settings of DFFHQNx2 against fine-step runs

Made by `pewter-arcs check steps --report reports/step_settings.md` at commit 49a3b10. Each deck kind runs a fixed list of points
with its settings and again with `decks/cell_transient_reference.sp` (the simulator's
default tolerances, step capped at 0.25 ps; leakage holds 0.25 ps over every edge and
then grows). 74 runs: 0 simulated in this call (0 CPU s), 74 reused from the run cache.

| deck kind | template | step cap | points | worst quantity | reference | ours | error | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| discovery | cell_transient.sp | 10 ps | 1 | description, cell description | 0 differing fields | 0 differing fields | 0 differing fields | 0 differing fields | pass |
| arc | cell_transient.sp | 10 ps | 5 | slew, CLK 5 ps 1.44 fF, rise to fall D=1 QN=1 | 24.8 ps | 25.11 ps | 0.311 ps | 0.5 ps | pass |
| still | cell_transient.sp | 10 ps | 6 | hidden-power energy, D 40 ps, rise CLK=0 QN=0 | 0.2572 fJ | 0.255 fJ | -0.002187 fJ | 0.005143 fJ | pass |
| constraint | cell_transient.sp | 10 ps | 6 | delay, hold D fall at 14 ps, slews 5 ps | 61.93 ps | 61.99 ps | 0.05808 ps | 0.5 ps | pass |
| leakage | cell_transient.sp | 1000 ps | 8 | leakage, CLK1_D0_QN1 | 184.8 pW | 184.9 pW | 0.1285 pW | 1.848 pW | pass |

Points: discovery runs every walk of the cell with both settings and compares the
descriptions; arc runs the corners and the middle of the CLK to output table; still
runs each input at its first, middle and last slew; constraint runs setup and hold
probes near and clear of the boundary and a pulse on either side of it; leakage runs
every state.

Worst of each quantity:

| deck kind | quantity | compared | worst point | error | bound |
|---|---|---|---|---|---|
| discovery | description | 1 | cell description | 0 differing fields | 0 differing fields |
| arc | delay | 10 | CLK 320 ps 1.44 fF, rise to fall D=1 QN=1 | -0.2285 ps | 0.5 ps |
| arc | slew | 10 | CLK 5 ps 1.44 fF, rise to fall D=1 QN=1 | 0.311 ps | 0.5 ps |
| arc | arc energy | 10 | CLK 5 ps 92.16 fF, rise to fall D=1 QN=1 | -0.00455 fJ | 0.01227 fJ |
| arc | clock-only energy | 10 | CLK 40 ps 11.52 fF, rise to fall D=1 QN=1, next clock edge | -0.004005 fJ | 0.01 fJ |
| still | clock-only energy | 18 | CLK 40 ps, fall D=1 QN=0 | -0.003975 fJ | 0.01 fJ |
| still | hidden-power energy | 24 | D 40 ps, rise CLK=0 QN=0 | -0.002187 fJ | 0.005143 fJ |
| constraint | delay | 4 | hold D fall at 14 ps, slews 5 ps | 0.05808 ps | 0.5 ps |
| constraint | description | 2 | pulse CLK rise when D=1 at 45 ps, slews 5 ps | 0 differing fields | 0 differing fields |
| leakage | leakage | 8 | CLK1_D0_QN1 | 0.1285 pW | 1.848 pW |

Misses: 0.
