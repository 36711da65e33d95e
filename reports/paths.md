# Mapping and timed paths on the sample

The mapping check maps `tests/cases/map_design.v` onto the written library with
`yosys/map.tcl`. The path check times a four-stage DFFHQNx2 shift register, a DHLx1 latch that
drives a DFFHQNx2 flip-flop, a scan chain of two SDFHx1 (the first takes the data input on SI,
its QN drives the second's SI over 10 fF, SE held high and D held low) and two DFFHQNx2 on a
clock gated by ICGx1 (GCLK drives both CLK pins over 10 fF, the first flip-flop's QN drives the
second's D over 10 fF, SE held low) with OpenSTA (`sta/paths.tcl`, our Liberty, a SPEF of lumped
net capacitors that the check writes, case analysis on the two tie ports, the clock propagated
from its port with a 20 ps slew) and with ngspice (`decks/path_bench.sp`, the kit's netlists of
the same cells and capacitors, constant sources on the tie ports and on ICGx1's enable port,
default tolerances but abstol 1e-11 A, 1 ps step cap). Arrivals run from the clock port's 50%
crossing to the capturing data pin's 50% crossing (D, or SI for SDFHx1), so the gated path's
arrival holds ICGx1's CLK to GCLK delay and the GCLK net. The data
toggles every cycle, a quarter period after the falling clock edge, so every stage moves both
ways and the latch opens with D unlike Q at every rising edge. Cycles 4 to 9 are judged, each
against the bound of 10%.

## Paths

From `make check-paths` (`pewter-arcs check paths build/lib/pewter_asap7_R_tt_sample.lib
--flavour R --corner tt --build build/paths`) in the 2-core CI of commit 7c97fa9 (a clean clone,
nothing reused).

| path | net | data edge | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| s1/CLK to s2/D | n1, 2 fF | rise | 65.59 | 65.26 | +0.51% |
| s1/CLK to s2/D | n1, 2 fF | fall | 70.06 | 69.82 | +0.34% |
| s2/CLK to s3/D | n2, 10 fF | rise | 88.52 | 88.36 | +0.19% |
| s2/CLK to s3/D | n2, 10 fF | fall | 93.30 | 93.41 | -0.12% |
| s3/CLK to s4/D | n3, 40 fF | rise | 152.34 | 152.17 | +0.11% |
| s3/CLK to s4/D | n3, 40 fF | fall | 150.18 | 150.29 | -0.07% |
| l1/CLK to f1/D (DHLx1 into DFFHQNx2) | nl, 10 fF | rise | 83.58 | 83.03 | +0.67% |
| l1/CLK to f1/D (DHLx1 into DFFHQNx2) | nl, 10 fF | fall | 76.06 | 75.97 | +0.11% |
| c1/CLK to c2/SI (SDFHx1 scan chain) | nc, 10 fF | rise | 102.46 | 102.17 | +0.29% |
| c1/CLK to c2/SI (SDFHx1 scan chain) | nc, 10 fF | fall | 100.19 | 99.93 | +0.26% |
| h1/CLK to h2/D (DFFHQNx2 on ICGx1's GCLK) | nh, 10 fF | rise | 165.30 | 164.08 | +0.74% |
| h1/CLK to h2/D (DFFHQNx2 on ICGx1's GCLK) | nh, 10 fF | fall | 170.46 | 169.56 | +0.53% |

Propagating the clock changed no OpenSTA arrival of the other paths: on the sample of commit
d425502 they were the same to six decimals with the ideal clock and with the propagated one.
set_clock_transition holds for an ideal clock only, so the clock port takes the same 20 ps as an
input transition, and its net carries no delay.

The scan chain hangs off the data input, which is an ideal source in ngspice and an ideal input
port in OpenSTA, so it adds no load to any judged net: on the same library the design without
the chain gave the same OpenSTA arrivals and ngspice arrivals within 3e-5 ps. The other paths
moved from the figures at 5d2429f by at most 0.07 ps with the rebuilt library. OpenSTA times the
scan path through SDFHx1's single CLK to QN arc, whose tables hold the slowest side state;
`tests/test_pathcheck.py` holds that arrival against the written cell_rise and cell_fall at
20 ps and 10 fF plus SI's capacitance, to 0.01 ps.

Worst: h1/CLK to h2/D, D rising, +0.74%, where the arrival holds ICGx1's CLK to GCLK delay
into 10 fF and both gated CLK pins. Before ICGx1 the worst was l1/CLK to f1/D, D rising,
+0.66% (+0.67% at e94791a and fe92ed4). Until commit 381ce56 the data toggled at the falling clock edge, and s1 to s2 read 65.25 and 69.78 ps. OpenSTA times the latch path through DHLx1's
rising_edge arc (CLK to Q). No latch is an endpoint, so OpenSTA prints no time-borrowing lines.

The SPEF joins each driving pin to its load pin with a resistance of 1 milliohm. Without it the
reduced net held only the lumped capacitor, and OpenSTA left the D pin's 0.55 fF out of the
load: the s2 to s3 arrival read 87.10 ps where the table at 20 ps and 10.55 fF gives 88.51 ps.
`tests/test_pathcheck.py` holds that arrival against the hand interpolation of the written
cell_rise table (to 0.01 ps), and the ngspice arrival against the characterisation's own run of
CLK to QN at 20 ps and 10.55 fF (to 1%).

## Setup of the clock gate's enable

ICGx1's ENA sits on a port that ngspice holds high. OpenSTA times that port as an input at the
clock's rising edge with a 20 ps slew, since a pin held by case analysis carries no setup check.
From the same run:

| ENA edge | arrival ps | required ps | slack ps | OpenSTA setup ps | written setup, when !SE, ps |
|---|---|---|---|---|---|
| rise | 0.00 | 556.10 | 556.10 | 43.90 | 43.90 |
| fall | 0.00 | 565.41 | 565.41 | 34.59 | 34.59 |

OpenSTA 3.1.0 makes no inferred clock-gating check on ICGx1. It infers one only where the enable
reaches the gated clock through a combinational arc and the output's function names both the
clock and the enable, as on an AND gate in a clock path, and ICGx1's ENA has only setup and hold
arcs to CLK while GCLK's state function names CLK and the internal IQ. What OpenSTA makes is a
setup check on ENA against the rising CLK from the library's setup_rising arc. The report names
ICGx1 a "rising clock gating-check end-point", because the cell carries
clock_gating_integrated_cell, but the check line reads "library setup time" and the path sits in
the clock's path group. The check fails if that end-point name or any line of the check is
missing. With SE held low, OpenSTA takes the table with when !SE over the one without when,
whichever is larger (tried on copies of the kit's Liberty with either table raised by half,
which `tests/test_pathcheck.py` holds), and its setup time must be that table's value at 20 ps on
both pins, to 0.01 ps. Our library writes only the table with when !SE, because ENA has no setup
while SE is high.

## Reset release

The path check also holds a reset release when the library holds DFFASRHQNx1: r1, a DFFHQNx2
whose D takes the `reset` port, drives RESETN of r2, a DFFASRHQNx1 with SETN and D tied high,
over `resetn` (10 fF), and r2's QN drives the D of r3, a DFFHQNx2, over `nr` (10 fF), all on the
ungated clock. The `reset` port is high only before clock edges 4 and 7, so RESETN falls after
edges 4 and 7 and rises after 5 and 8, and r2 captures again at 6 and 9. OpenSTA times through
the RESETN to QN arc with `sta_preset_clear_arcs_enabled` set, checks removal of the release
against the same clock edge and recovery against the next, and each slack must equal the
written table at OpenSTA's own slews within 0.01 ps. The bench starts the path's nets from `.ic`
at their released levels, because its operating point failed with gmin and source stepping once
these cells were added. On the committed sample, which lacks DFFASRHQNx1, the check prints
`not timed: reset release r1 to r2 to r3` and times the rest.

From `pewter-arcs check paths /tmp/six2/six.lib --flavour R --corner tt --build
/tmp/paths_release` on a trial library of the code of commit a39c0be: the five sample cells with
the sample's tables, and DFFASRHQNx1 with the recovery, removal and low-pulse tables of RESETN
when D * SETN and CLK * SETN (2 resets judged):

| path | net | edge | OpenSTA ps | ngspice ps | error |
|---|---|---|---|---|---|
| r1/CLK to r2/RESETN | resetn, 10 fF | RESETN fall | 93.79 | 93.76 | +0.04% |
| r1/CLK to r2/RESETN | resetn, 10 fF | RESETN rise | 89.02 | 88.89 | +0.15% |
| r1/CLK to r3/D, through RESETN to QN | nr, 10 fF | D rise | 216.80 | 215.05 | +0.81% |
| r2/CLK to r3/D | nr, 10 fF | D fall | 109.36 | 109.41 | -0.05% |
| r2/RESETN to r2/QN, the arc alone | nr, 10 fF | QN rise | 123.01 | 121.30 | +1.41% |

| check on r2/RESETN rise | slews ps (RESETN, CLK) | OpenSTA time ps | written ps, when D * SETN | slack ps | slack by the written table ps |
|---|---|---|---|---|---|
| recovery | 64.20, 20.00 | -22.251 | -22.25 | 533.227 | 533.227 |
| removal | 64.20, 20.00 | 30.074 | 30.07 | 58.951 | 58.951 |

The check passed with 46 arrivals within 10% (the twelve of the table above unchanged) and both
slacks within 0.01 ps, in 135 s of wall time on two cores. From fresh folders on shared cores,
one run each: 78 and 94 s on the sample, 111 and 128 s with the path on a test library, so the
path adds about 33 s once the sample holds DFFASRHQNx1; until then CI runs the same deck as
before.

## Mapped cells

From `make check-map` (`pewter-arcs check map build/lib/pewter_asap7_R_tt_sample.lib
--flavour R --corner tt --cells DFFHQNx2 DFFLQNx1 DHLx1 SDFHx1 ICGx1`) in the same CI run.

| design module | register kind | cells |
|---|---|---|
| rising_shift | rising edge | DFFHQNx2_ASAP7_75t_R 4, INVx1_ASAP7_75t_R 3, XNOR2xp5_ASAP7_75t_R 1 |
| falling_shift | falling edge | DFFLQNx1_ASAP7_75t_R 4, INVx1_ASAP7_75t_R 4, NOR2xp33_ASAP7_75t_R 1 |
| high_latch | latch, transparent while high | DHLx1_ASAP7_75t_R 2, XOR2xp5_ASAP7_75t_R 1 |

SDFHx1 and ICGx1 are named as not inferred: Yosys infers no scan flip-flop from a plain
register and no clock gate at all, and dfflibmap puts no register on either. The written flip-flops have QN only, so the logic that abc maps around them holds inverters.
The design is read with `read_slang`, because `read_verilog` warns of every latch, even one
written as `always_latch`, and the check fails on any warning. A copy of the sample without
DHLx1 fails with `latch held[0] of high_latch is left as Yosys's $_DLATCH_P_` (from Yosys's
error that it cannot legalize the latch), tested in `tests/test_mapcheck.py`.

`make lib` at a39c0be ran the check on the six-cell library, where the set-and-reset module
(`tests/cases/map_set_reset.v`, read by `read_verilog`) mapped as `set_reset_flop:
DFFASRHQNx1_ASAP7_75t_R 2, HB1xp67_ASAP7_75t_R 2, INVx1_ASAP7_75t_R 3, NAND2xp33_ASAP7_75t_R 2,
XOR2xp5_ASAP7_75t_R 1`. Among the gates around the registers is the logic that holds RESETN
inactive while SETN is low (resetn | !setn in a one-register trial mapped with abc's generic
gates), which Yosys adds because its `$_DFFSR_` cells give the reset priority.

## Time added to CI

Each check from a fresh build folder (`rm -rf` of it, then `pewter-arcs check paths` or
`check map` on the committed sample), whole-process figures, median of 3 runs (paths) and 5
runs (map) after one warm-up run, at commit 4ed5362:

| check | 2 cores (`taskset -c 0,1`), wall s | 8 cores, wall s |
|---|---|---|
| `check paths` (one ngspice run of 6.3 ns, and OpenSTA) | 44.0 | 42.6 |
| `check map` (Yosys, with the kit's Liberty unpacked) | 4.7 | 3.9 |

With the latch path (commit 5d2429f, the same method on cores 2 and 3 while a 2-core CI ran on
cores 0 and 1): `check paths` 50.1 s (runs of 50.1, 44.5 and 55.4 s) and `check map`
with three modules 4.3 s, medians after one warm-up run. The 8-core figures were not measured
again.

The path bench is one single-thread run, so more cores do not shorten it. The tests that come
with the checks run the bench once more in their own folder. The whole `.ci/run` at commit
5eb304e took 446 s on 2 cores and 363 s on 8 (clean clones, empty HOME), against 411 s on 2
cores at 7c517d3 before the checks; the 8-core figure before them was not measured.

With the scan chain the path bench's single ngspice run took 178 s of analysis at the default
abstol against 53 s without it (`.option acct`: 42,060 transient iterations against 17,463, on
the uncommitted tree over 3082674); at abstol 1e-11, the bench's setting since 260f96c, it was
not timed on its own. Since commit ea2e034 CI runs the path check in its own build folder
(`build/paths`) beside the energy replay, because its single ngspice run holds one core.

With the gated pair, `pewter-arcs check paths` on the sample of commit 17367bd from fresh build
folders took 112 s of wall time at the median of three runs (97, 112 and 130 s), each on its own
core (5, 6 and 7) at the same time, with no warm-up run.
